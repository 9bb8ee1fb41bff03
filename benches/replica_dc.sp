replica_dc: resistance of the zq replica's pull-up path at every trim code, zq forced at VDDQ/2
.include header.spice
.include cells.spice
.include root/circuits/zq_replica.sp

* SUPPLY AND PIN FORCE
vsupply vdd 0 {vdd}
vzq zq 0 {vdd/2}
vzqd zqd 0 {vdd/2}

* STATIC INPUTS THROUGH 1 KOHM
ven en_src 0 {vdd}
vtpb0 tpb0_src 0 0
vtpb1 tpb1_src 0 0
vtpb2 tpb2_src 0 0
vtpb3 tpb3_src 0 0
vtn0 tn0_src 0 0
vtn1 tn1_src 0 0
vtn2 tn2_src 0 0
vtn3 tn3_src 0 0
ren en_src en 1k
rtpb0 tpb0_src tpb0 1k
rtpb1 tpb1_src tpb1 1k
rtpb2 tpb2_src tpb2 1k
rtpb3 tpb3_src tpb3 1k
rtn0 tn0_src tn0 1k
rtn1 tn1_src tn1 1k
rtn2 tn2_src tn2 1k
rtn3 tn3_src tn3 1k

xreplica en tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zq zqd vdd 0 zq_replica

.options klu
.control
set num_threads=1
let vq = @vsupply[dc]
let ohms = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = vq - (floor($code) % 2) * vq
  alter vtpb0 dc = $&level
  let level = vq - (floor($code / 2) % 2) * vq
  alter vtpb1 dc = $&level
  let level = vq - (floor($code / 4) % 2) * vq
  alter vtpb2 dc = $&level
  let level = vq - (floor($code / 8) % 2) * vq
  alter vtpb3 dc = $&level
  op
  let current = i(vzq)
  if current <= 0
    echo "error: no current from the pull-up path at code $code"
    quit 1
  end
  let const.ohms[$code] = vq / 2 / current
  destroy all
end
echo "supply_v = $&vq"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ohm = ohms[$code]
  echo "replica_pu_ohm_$code = $&ohm"
end
quit 0
.endc
.end
