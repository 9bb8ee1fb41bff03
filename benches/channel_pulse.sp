Channel pulse response, 125 ps pulse with 30 ps edges, 50 ohm ports
.include root/benches/channel.sp

* SOURCE AND PORTS
Vvictim victim_src 0 pwl(0 0 100p 0 130p 1 225p 1 255p 0)
Rvictim_src victim_src v_near 50
Xchannel a_near v_near b_near a_far v_far b_far channel3
Rv_far v_far 0 50
Ra_near a_near 0 50
Ra_far a_far 0 50
Rb_near b_near 0 50
Rb_far b_far 0 50

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 4n 0 0.5p
wrdata channel_pulse.txt v(victim_src) v(v_near) v(v_far) v(a_near) v(a_far) v(b_near) v(b_far)
.endc

.end
