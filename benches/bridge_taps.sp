bridge_taps: zq_bridge tap voltage at every code and vmid, DC, into the comparator's inputs
.include header.spice
.include cells.spice

* SUPPLY
vsupply vdd 0 {vdd}

* TAP CODE THROUGH 1 KOHM
vs0_level s0_level 0 0
vs1_level s1_level 0 0
vs2_level s2_level 0 0
vs3_level s3_level 0 0
vs4_level s4_level 0 0
vs5_level s5_level 0 0
rs0 s0_level s0 1k
rs1 s1_level s1 1k
rs2 s2_level s2 1k
rs3 s3_level s3 1k
rs4 s4_level s4 1k
rs5 s5_level s5 1k

* COMPARATOR CONTROLS
* vmid on the input, chop 0, clock low between decisions
vsel0_level sel0_level 0 0
vsel1_level sel1_level 0 0
vchop_level chop_level 0 0
rsel0 sel0_level sel0 1k
rsel1 sel1_level sel1 1k
rchop chop_level chop 1k
vclock clock_src 0 0
rclock clock_src clk 100

* OTHER SENSED NODES
* zq and zqd at VDDQ/2 behind 120 ohm as the replica holds them, avg behind its 10 kohm divider
vzq zq_source 0 {vdd/2}
rzq zq_source zq 120
xpad zq vdd 0 pad_esd
vzqd zqd_source 0 {vdd/2}
rzqd zqd_source zqd 120
ravg_up vdd avg 20k
ravg_down avg 0 20k

* BRIDGE AND ITS LOAD
xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator dvt=0
cdec dec 0 1f

* Source stepping straight away, as in zq_check.sp, where plain Newton fails on the comparator
.options klu noopiter gminsteps=0

.control
set num_threads=1
set numdgt=9
let rail = @vsupply[dc]
echo "supply_v = $&rail"

* One operating point a code, each bit of the code on its own source. The values are kept in the
* const plot and printed after the last run, because ngspice's notes on source stepping go to
* stderr and would otherwise split a printed line in the log.
let taps = vector(33)
let mids = vector(33)
let code = 0
while code < 33
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * rail
    let rest = floor(rest / 2)
    if bit = 0
      alter vs0_level dc = $&level
    end
    if bit = 1
      alter vs1_level dc = $&level
    end
    if bit = 2
      alter vs2_level dc = $&level
    end
    if bit = 3
      alter vs3_level dc = $&level
    end
    if bit = 4
      alter vs4_level dc = $&level
    end
    if bit = 5
      alter vs5_level dc = $&level
    end
    let bit = bit + 1
  end
  op
  let const.taps[code] = v(vref)
  let const.mids[code] = v(vmid)
  destroy all
  let code = code + 1
end
let code = 0
while code < 33
  let tap = taps[code]
  let mid = mids[code]
  echo "vref_code$&code = $&tap"
  echo "vmid_code$&code = $&mid"
  let code = code + 1
end
quit 0
.endc
.end
