clockgen phases, edges and power with the switch loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/clockgen.spice
.include ../build/cells/strongarm.spice
.param vdd=1.8
.param period=195.3125n

vdd vdd 0 {vdd}
vclock vdd vddclock 0
vsource source 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2-0.2n} {period})
xdriver source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vddclock 0 clockgen

* switch gates of the core
xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp1d p1d 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcp1db p1db 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp2d p2d 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcp2db p2db 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1

* both comparators on the strobe
vcm cmsource 0 0.9
rcm cmsource vcm 50
ccm vcm 0 10p
xhigh vcm vcm highp highn highq highqb strobe p2b vdd 0 strongarm
xlow vcm vcm lowp lown lowq lowqb strobe p2b vdd 0 strongarm

.control
set num_threads=1
save p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vclock#branch
tran 0.1n 600n

meas tran supply find v(vdd) at=10n
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply

meas tran p1fall when v(p1)=$&middle fall=1 td=390n
meas tran p1rise when v(p1)=$&middle rise=1 td=390n
meas tran p1next when v(p1)=$&middle fall=2 td=390n
meas tran p2rise when v(p2)=$&middle rise=1 td=390n
meas tran p2fall when v(p2)=$&middle fall=1 td=390n
meas tran p1dfall when v(p1d)=$&middle fall=1 td=390n
meas tran strobeup when v(strobe)=$&middle rise=1 td=390n
meas tran strobedown when v(strobe)=$&middle fall=1 td=390n
meas tran strobegone when v(strobe)=$&low fall=1 td=390n
meas tran p2half when v(p2)=$&middle rise=1 td=390n
meas tran p1dgone when v(p1d)=$&low fall=1 td=390n
meas tran p2start when v(p2)=$&low rise=1 td=390n
meas tran p2dgone when v(p2d)=$&low fall=1 td=390n
meas tran p1start when v(p1)=$&low rise=1 td=390n

let p1_high_ns = (p1next - p1rise)*1e9
let p2_high_ns = (p2fall - p2rise)*1e9
let p1d_delay_ns = (p1dfall - p1fall)*1e9
let nonoverlap_ns = (p2rise - p1fall)*1e9
let strobe_delay_ns = (strobeup - p1fall)*1e9
let strobe_width_ns = (strobedown - strobeup)*1e9
* the lvt reset gates on vcm begin to conduct as p2 passes half of vdd
let strobe_clear_ns = (p2half - strobegone)*1e9
let clear_ns = (p2start - p1dgone)*1e9
let other = (p1start - p2dgone)*1e9
if other < clear_ns
  let clear_ns = other
end

let edge_max_ns = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db strobe
  meas tran rising trig v($node) val=$&low rise=1 td=390n targ v($node) val=$&high rise=1 td=390n
  meas tran falling trig v($node) val=$&high fall=1 td=390n targ v($node) val=$&low fall=1 td=390n
  if rising*1e9 > edge_max_ns
    let edge_max_ns = rising*1e9
  end
  if falling*1e9 > edge_max_ns
    let edge_max_ns = falling*1e9
  end
end

meas tran charge integ i(vclock) from=400.625n to=595.9375n
let power_mw = charge*supply/195.3125e-9*1e3

print p1_high_ns
print p2_high_ns
print p1d_delay_ns
print nonoverlap_ns
print strobe_delay_ns
print strobe_width_ns
print strobe_clear_ns
print clear_ns
print edge_max_ns
print power_mw
.endc
.end
