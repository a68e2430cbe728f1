sampler stress across device terminals at both input extremes and in test mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/sampler.spice
.param vdd=1.8
.include switch_phases.inc

vdd vdd 0 {vdd}

vcmi_source vcmi_supply 0 0.45
rcmi vcmi_supply vcmi 50
ccmi vcmi 0 1n

* one sampler with its 250 fF unit, the left plate pulled to the far extreme in p2 (and always in test mode)
* the zero-volt sources only give the supply and control terminals a name inside the case
.subckt stress_case p1 p1d p1db p2d p2db vcmi vdd level=0.4 opposite=1.4 testlevel=0 hold=1e12
vsupply vdd supply 0
vground ground 0 0
vp1d p1d p1d_pin 0
vp1db p1db p1db_pin 0

vin in_source 0 {level}
rin in_source in 50
vtest test_source 0 {testlevel*vdd}
rtest test_source test 1k
vfar far_source 0 {opposite}
rfar far_source far 50

xdut in out p1d_pin p1db_pin test supply ground sampler

xunit right out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xright1 right p1 vcmi ground sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xright2 right p2d vcmi ground sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfarn out p2d far ground sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfarp out p2db far supply sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rhold out far {hold}
.ends stress_case

xlow p1 p1d p1db p2d p2db vcmi vdd stress_case level=0.4 opposite=1.4
xhigh p1 p1d p1db p2d p2db vcmi vdd stress_case level=1.4 opposite=0.4
xtestlow p1 p1d p1db p2d p2db vcmi vdd stress_case level=0.4 opposite=1.4 testlevel=1 hold=2k
xtesthigh p1 p1d p1db p2d p2db vcmi vdd stress_case level=1.4 opposite=0.4 testlevel=1 hold=2k

.control
set num_threads=1

* terminals of every device: drain, gate, source, body
set devices = ( mswitch mfollow mcharge mdischarge mlift mdrop mrelease mstart mkeep mpenable1 mpenable2 mnenable1 mnenable2 mpdischarge mndischarge )
set drains = ( in in xdut.boot_top xdut.boot_bottom xdut.gate xdut.gate xdut.pass_gate xdut.pass_gate xdut.pass_gate xdut.enable_stack1 xdut.enable xdut.enable xdut.enable xdut.discharge xdut.discharge )
set gates = ( xdut.gate xdut.gate xdut.gate xdut.discharge xdut.pass_gate xdut.pass_gate xdut.enable xdut.enable xdut.gate test p1db_pin test p1db_pin xdut.enable xdut.enable )
set sources = ( out xdut.boot_bottom supply ground xdut.boot_top xdut.boot_bottom supply xdut.boot_bottom xdut.boot_bottom supply xdut.enable_stack1 ground ground supply ground )
set bodies = ( xdut.boot_bottom xdut.boot_bottom xdut.boot_top ground xdut.boot_top xdut.boot_bottom supply xdut.boot_bottom xdut.boot_bottom supply supply ground ground supply ground )
set nodes = ( in out test supply ground p1db_pin xdut.gate xdut.boot_top xdut.boot_bottom xdut.pass_gate xdut.enable xdut.enable_stack1 xdut.discharge )
set cases = ( xlow xhigh xtestlow xtesthigh )

foreach case $cases
  foreach node $nodes
    save {$case}.$node
  end
end
save vdd

* the first cycle starts from an operating point with the right plates floating, so it is not judged
tran 31.25p 1.2u 195n 0.5n
set raw = $curplot
linearize
set even = $curplot
setplot $raw

let stress_max_v = 0
set worst_device = none
set worst_case = none
let k = 1
repeat 15
  set device = $devices[$&k]
  let device_max = 0
  foreach case $cases
    let vd = v({$case}.$drains[$&k])
    let vg = v({$case}.$gates[$&k])
    let vs = v({$case}.$sources[$&k])
    let vb = v({$case}.$bodies[$&k])
    let upper = 0.5*(vd + vg + abs(vd - vg))
    let upper = 0.5*(upper + vs + abs(upper - vs))
    let upper = 0.5*(upper + vb + abs(upper - vb))
    let lower = 0.5*(vd + vg - abs(vd - vg))
    let lower = 0.5*(lower + vs - abs(lower - vs))
    let lower = 0.5*(lower + vb - abs(lower - vb))
    let spread = vecmax(upper - lower)
    if spread > device_max
      let device_max = spread
    end
    if spread > stress_max_v
      let stress_max_v = spread
      set worst_device = $device
      set worst_case = $case
    end
  end
  echo "stress of $device: $&device_max V"
  let k = k + 1
end

let supply = v(vdd)
let stress_margin_mv = 1000*(supply[0] - stress_max_v)
echo "worst device: $worst_device in $worst_case"
print stress_max_v
print stress_margin_mv

* the same spread, held for 1 ns (32 points), tells edge kicks from lasting stress
setplot $even
let stress_held_v = 0
let k = 1
repeat 15
  foreach case $cases
    let vd = v({$case}.$drains[$&k])
    let vg = v({$case}.$gates[$&k])
    let vs = v({$case}.$sources[$&k])
    let vb = v({$case}.$bodies[$&k])
    let upper = 0.5*(vd + vg + abs(vd - vg))
    let upper = 0.5*(upper + vs + abs(upper - vs))
    let upper = 0.5*(upper + vb + abs(upper - vb))
    let lower = 0.5*(vd + vg - abs(vd - vg))
    let lower = 0.5*(lower + vs - abs(lower - vs))
    let lower = 0.5*(lower + vb - abs(lower - vb))
    let held = upper - lower
    foreach shift 1 2 4 8 16
      let top = length(held) - 1
      let last = top - $shift
      let early = held[0,$&last]
      let late = held[$shift,$&top]
      let held = 0.5*(early + late - abs(early - late))
    end
    if vecmax(held) > stress_held_v
      let stress_held_v = vecmax(held)
    end
  end
  let k = k + 1
end
print stress_held_v
.endc
.end
