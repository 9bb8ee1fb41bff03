Channel S-parameters and line impedance, 50 ohm ports
.include root/benches/channel.sp

* VICTIM THROUGH, NEIGHBOURS TERMINATED
Vvictim victim_src 0 dc 0 ac 1
Rvictim_src victim_src v_near 50
Xchannel a_near v_near b_near a_far v_far b_far channel3
Rv_far v_far 0 50
Ra_near a_near 0 50
Ra_far a_far 0 50
Rb_near b_near 0 50
Rb_far b_far 0 50

* SINGLE LINE THROUGH
Vsingle single_src 0 dc 0 ac 1
Rsingle_src single_src single_near 50
Xsingle single_near single_far channel1
Rsingle_far single_far 0 50

* SINGLE LINE, FAR END OPEN AND SHORTED
* The 1 Gohm resistors only give the operating point a DC path.
Iopen 0 open_near dc 0 ac 1
Xopen open_near open_far channel1
Ropen_near open_near 0 1e9
Ropen_far open_far 0 1e9
Ishort 0 short_near dc 0 ac 1
Xshort short_near 0 channel1

.control
set wr_singlescale
set wr_vecnames
ac lin 501 1k 50.000001g
wrdata channel_ac_lin.txt v(v_far) v(a_near) v(a_far) v(b_near) v(b_far) v(single_far) v(open_near) v(short_near)
ac dec 40 10meg 20g
wrdata channel_ac_dec.txt v(v_far) v(a_near) v(a_far) v(b_near) v(b_far) v(single_far) v(open_near) v(short_near)
.endc

.end
