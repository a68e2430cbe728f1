dacswitch decode delay, plate settling, switch overlap and test levels behind the code latch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/dacswitch.spice
.include ../build/cells/testlevel.spice
.include ../build/cells/sampler.spice
.include ../build/cells/strongarm.spice
.include ../netlist/quantizer.spice
.param vdd=1.8
.include switch_phases.inc
.options reltol=1e-5

vdd vdd 0 {vdd}

* references
vrefp_source vrefp_supply 0 1.4
rrefp vrefp_supply vrefp 50
crefp vrefp 0 1n
vrefn_source vrefn_supply 0 0.4
rrefn vrefn_supply vrefn 50
crefn vrefn 0 1n
vcm_source vcm_supply 0 0.9
rcm vcm_supply vcm 50
ccm vcm 0 1n
vcmi_source vcmi_supply 0 0.45
rcmi vcmi_supply vcmi 50
ccmi vcmi 0 1n
vin_source in_supply 0 0.9
rinp in_supply inp 50
rinn in_supply inn 50

* strobe from the fall of p1 until 0.6 ns before p2d
vstrobe strobe_drive 0 pulse({vdd} 0 {start+91n} 0.2n 0.2n 4.4n {period})
xstrobe strobe_drive 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_4

* comparator inputs, 20 mV a cycle, changed in p1
* cycle codes: -1, +1, 0, 0 with both inputs reversed inside p2d, both comparators set, -1
.param over=10m
vhigh highp 0 pwl(0 {0.9-over} {start+period+40n} {0.9-over} {start+period+41n} {0.9+over}
+ {start+2*period+40n} {0.9+over} {start+2*period+41n} {0.9-over}
+ {start+3*period+120n} {0.9-over} {start+3*period+121n} {0.9+over}
+ {start+5*period+40n} {0.9+over} {start+5*period+41n} {0.9-over})
vlow lowp 0 pwl(0 {0.9+over} {start+period+40n} {0.9+over} {start+period+41n} {0.9-over}
+ {start+3*period+120n} {0.9-over} {start+3*period+121n} {0.9+over})
vhighn highn 0 0.9
vlown lown 0 0.9

* the quantizer's comparators, reset in p2d here, and code
xcomparehigh highp highn hp hn high highb strobe p2db vdd 0 strongarm
xcomparelow lowp lown ln lp low lowb strobe p2db vdd 0 strongarm
xcode high highb low plus plusb belowb minus vdd 0 quantizer_code

* test controls, changed in the gap after p2d
.param change=192n
vtest test_drive 0 0
vtpos tpos_drive 0 pwl(0 0 {start+change} 0 {start+change+0.2n} {vdd}
+ {start+period+change} {vdd} {start+period+change+0.2n} 0
+ {start+2*period+change} 0 {start+2*period+change+0.2n} {vdd})
vtneg tneg_drive 0 pwl(0 {vdd} {start+change} {vdd} {start+change+0.2n} 0
+ {start+period+change} 0 {start+period+change+0.2n} {vdd}
+ {start+2*period+change} {vdd} {start+2*period+change+0.2n} 0
+ {start+3*period+change} 0 {start+3*period+change+0.2n} {vdd})
xtest test_drive 0 0 vdd vdd test sky130_fd_sc_hd__inv_2
xtpos tpos_drive 0 0 vdd vdd tpos sky130_fd_sc_hd__inv_2
xtneg tneg_drive 0 0 vdd vdd tneg sky130_fd_sc_hd__inv_2

xtestlevel p1d test tpos tneg p1t p1tp p1tn p1tz vdd 0 testlevel

* unit 1 and the group of units 2 to 4 on each side, wired as in the first integrator
xunitp plate_unitp plus minus plusb belowb p2d p1tp p1tn p1tz vrefp vrefn vcm vdd 0 dacswitch
xgroupp plate_groupp plus minus plusb belowb p2d 0 0 p1t vrefp vrefn vcm vdd 0 dacswitch m=3
xunitn plate_unitn minus plus plusb belowb p2d p1tn p1tp p1tz vrefp vrefn vcm vdd 0 dacswitch
xgroupn plate_groupn minus plus plusb belowb p2d 0 0 p1t vrefp vrefn vcm vdd 0 dacswitch m=3

* samplers held off by test
xsampleunitp inp plate_unitp p1d p1db test vdd 0 sampler
xsamplegroupp inp plate_groupp p1d p1db test vdd 0 sampler m=3
xsampleunitn inn plate_unitn p1d p1db test vdd 0 sampler
xsamplegroupn inn plate_groupn p1d p1db test vdd 0 sampler m=3

* drawn wiring of the code lines
.include code_wiring.inc

* sampling units, bottom plate on the switches
xcunitp vcmi plate_unitp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcgroupp1 vcmi plate_groupp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcgroupp2 vcmi plate_groupp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcgroupp3 vcmi plate_groupp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcunitn vcmi plate_unitn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcgroupn1 vcmi plate_groupn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcgroupn2 vcmi plate_groupn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcgroupn3 vcmi plate_groupn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1

.control
set num_threads=1
save vdd p2d vrefp vrefn vcm plate_unitp plate_groupp plate_unitn plate_groupn
+ xunitp.refp_gate xunitp.refn_gate xunitp.cm_gate xunitp.cm_gate_b
+ xgroupp.refp_gate xgroupp.refn_gate xgroupp.cm_gate xgroupp.cm_gate_b
+ xunitn.refp_gate xunitn.refn_gate xunitn.cm_gate xunitn.cm_gate_b
+ xgroupn.refp_gate xgroupn.refn_gate xgroupn.cm_gate xgroupn.cm_gate_b
tran 0.5n 1175n
let period = 195.3125e-9
let start = 2e-9
let half = v(vdd)[0]/2
let decode = 0
let settle = 0
let overlap = 0
let level_errors = 0
let test_error = 0

* two switches of one plate conducting at once, at 0.3 V of gate drive, anywhere in the run
foreach side unitp groupp unitn groupn
  let refp_on = (v(vrefp) - v(x{$side}.refp_gate)) gt 0.3
  let refn_on = (v(x{$side}.refn_gate) - v(vrefn)) gt 0.3
  let cm_on = ((v(x{$side}.cm_gate) - v(vcm)) gt 0.3) + ((v(vcm) - v(x{$side}.cm_gate_b)) gt 0.3)
  let cm_on = cm_on gt 0
  let both = (refp_on + refn_on + cm_on) gt 1
  meas tran conflict integ both from=1n to=1170n
  let overlap = overlap + conflict
end

* level of every plate at the end of each p2d, against the legal code of that cycle
* p side units: -1 vrefn, +1 vrefp, 0 vcm; the n side mirrors
let cycle = 0
foreach code -1 1 0 0 1 -1
  let at = start + cycle*period + 188e-9
  foreach side unitp groupp unitn groupn
    let sign = 1
    strcmp unit $side unitn
    strcmp group $side groupn
    if $unit eq 0 or $group eq 0
      let sign = -1
    end
    meas tran plate find v(plate_{$side}) at=$&at
    let expected = 0.9 + 0.5*sign*$code
    if abs(plate - expected) > 0.01
      let level_errors = level_errors + 1
    end
  end
  let cycle = cycle + 1
end

* p2d to the gate of the switch that closes, every cycle
let cycle = 0
foreach code -1 1 0 0 1 -1
  let from = start + cycle*period + 90e-9
  foreach side unitp groupp unitn groupn
    let sign = 1
    strcmp unit $side unitn
    strcmp group $side groupn
    if $unit eq 0 or $group eq 0
      let sign = -1
    end
    let level = sign*$code
    if level > 0
      meas tran delay trig v(p2d) val=$&half rise=1 td=$&from targ v(x{$side}.refp_gate) val=$&half fall=1 td=$&from
    end
    if level < 0
      meas tran delay trig v(p2d) val=$&half rise=1 td=$&from targ v(x{$side}.refn_gate) val=$&half rise=1 td=$&from
    end
    if level = 0
      meas tran delay trig v(p2d) val=$&half rise=1 td=$&from targ v(x{$side}.cm_gate_b) val=$&half fall=1 td=$&from
    end
    if delay > decode
      let decode = delay
    end
  end
  let cycle = cycle + 1
end

* plate settling to 0.01 % of its step after p2d rises, against its reference node
* a plate that does not move, as a group already at vcm from test mode, has no step to settle
let cycle = 0
foreach code -1 1 0 0 1 -1
  let opened = start + cycle*period + 90e-9
  let closing = start + cycle*period + 189e-9
  meas tran edge when v(p2d)=$&half rise=1 td=$&opened
  foreach side unitp groupp unitn groupn
    set target = vcm
    let level = $code
    strcmp unit $side unitn
    strcmp group $side groupn
    if $unit eq 0 or $group eq 0
      let level = -$code
    end
    if level > 0
      set target = vrefp
    end
    if level < 0
      set target = vrefn
    end
    let error = v(plate_{$side}) - v($target)
    meas tran initial find error at=$&edge
    meas tran final find error at=$&closing
    let tolerance = 1e-4*abs(initial - final)
    let distance = abs(error - final)
    meas tran settled when distance=$&tolerance cross=last from=$&edge to=$&closing
    let duration = settled - edge
    if abs(initial - final) < 1e-3
      let duration = 0
    end
    if duration > settle
      let settle = duration
    end
  end
  let cycle = cycle + 1
end

* test levels at the end of p1d, cycle 0 tpos, cycle 1 tneg, cycle 4 neither
* the groups sample vcm at every level
let at0 = start + 89e-9
let at1 = start + period + 89e-9
let at4 = start + 4*period + 89e-9
meas tran test_pos find v(plate_unitp) at=$&at0
meas tran test_neg find v(plate_unitp) at=$&at1
meas tran test_zero find v(plate_unitp) at=$&at4
foreach side unitp groupp unitn groupn
  set high = vrefp
  set low = vrefn
  strcmp unit $side unitn
  if $unit eq 0
    set high = vrefn
    set low = vrefp
  end
  strcmp group $side groupp
  strcmp other $side groupn
  if $group eq 0 or $other eq 0
    set high = vcm
    set low = vcm
  end
  let error = v(plate_{$side}) - v($high)
  meas tran deviation0 find error at=$&at0
  let error = v(plate_{$side}) - v($low)
  meas tran deviation1 find error at=$&at1
  let error = v(plate_{$side}) - v(vcm)
  meas tran deviation4 find error at=$&at4
  let deviation0 = abs(deviation0)
  let deviation1 = abs(deviation1)
  let deviation4 = abs(deviation4)
  compose candidates values $&test_error $&deviation0 $&deviation1 $&deviation4
  let test_error = vecmax(candidates)
end

let decode_ns = decode*1e9
let settle_ns = settle*1e9
let overlap_ns = overlap*1e9
let test_pos_mv = test_pos*1e3
let test_neg_mv = test_neg*1e3
let test_zero_mv = test_zero*1e3
let test_error_mv = test_error*1e3
print decode_ns
print settle_ns
print overlap_ns
print level_errors
print test_pos_mv
print test_neg_mv
print test_zero_mv
print test_error_mv
.endc
.end
