tolzq duty detector: switch currents against the average, pad to average response and settling
.include header.spice
.include cells.spice

* SUPPLY AND CONTROL
Vsupply vdd 0 {vdd}
Ven_level en_level 0 {vdd}
Ren en_level en 1k

* PAD FROM A DRIVER-LIKE SOURCE
* The source is 48 ohm like the driver. The step for the settling run comes 10 ps after the start.
Vpad pad_source 0 dc 0 ac 1 PWL(0 0 10p 0 25p {vdd/2})
Rpad pad_source pad 48
Xpad pad vdd 0 pad_esd

* AVERAGE FORCED FOR THE SWITCH SWEEP
* The control block opens Ravg for the response and settling runs
Vavg avg_force 0 {vdd/2}
Ravg avg_force avg 1m

Xdetector pad en avg vdd 0 duty_detector

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vq = @vsupply[dc]
let low = 0.3 * vq
let high = 0.7 * vq
let step = vq / 100

* SWITCH CURRENT, PAD AT EACH RAIL
alter vpad dc = $&vq
dc vavg $&low $&high $&step
wrdata duty_detector_high.txt i(vavg)
alter vpad dc = 0
dc vavg $&low $&high $&step
wrdata duty_detector_low.txt i(vavg)

* RESPONSE FROM THE PAD, BIASED AT VDDQ/2, TO THE AVERAGE
alter ravg resistance = 1e12
let mid = vq / 2
alter vpad dc = $&mid
ac dec 40 1e4 1e11
let gain = v(avg)
wrdata duty_detector_ac.txt mag(gain)

* SETTLING FROM A DISCHARGED AVERAGE
tran 1n 300n uic
wrdata duty_detector_tran.txt v(avg)
quit 0
.endc
.end
