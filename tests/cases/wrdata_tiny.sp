wrdata format sample for the measurement tests
vdd_dq vdd 0 0.7
rsupply vdd a 100
rload a 0 1k
vpulse in 0 pulse(0 0.7 20p 20p 20p 30p 200p)
rsource in b 50
cload b 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 100p
wrdata wrdata_tiny.txt v(b) v(a) i(vdd_dq)
.endc
.end
