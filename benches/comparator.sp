strongarm offset and decision time behind its summer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/clockgen.spice
.include ../build/cells/summer.spice
.include ../build/cells/strongarm.spice
.param vdd=1.8
.param period=195.3125n
.param cycles=19
.param ustart=0.35 ustop=0.65

vdd vdd 0 {vdd}
vclock vdd vddclock 0
.include quant_clock.inc
.include quant_references.inc

* input ramp through the pin resistance
vup upsource 0 pwl(0 {0.9+ustart/2} {cycles*period+300n} {0.9+ustop/2})
vun unsource 0 pwl(0 {0.9-ustart/2} {cycles*period+300n} {0.9-ustop/2})
rup upsource up 100
run unsource un 100

* integrator outputs at rest
rx1p vcm x1p 200
rx1n vcm x1n 200
rx2p vcm x2p 200
rx2n vcm x2n 200

* u branch select as in the quantizer
xselect p2d 0 0 0 vdd vdd uselect sky130_fd_sc_hd__nor2_1
xselectb uselect 0 0 vdd vdd uselectb sky130_fd_sc_hd__inv_1

xsummer up un x1p x1n x2p x2n outp outn p2 p2b p2d uselect uselectb vrefn vrefp vcm vdd 0 summer
xcompare outp outn dp dn q qb strobe p2b vdd 0 strongarm

* gates of the code-line drivers behind the output latch
xcq q 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 mf=1
xcqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 mf=1

.control
set num_threads=1

* coarse ramp over the whole range, about 15 mV a cycle
save outp outn q strobe p1 vdd
tran 2n 4.0u
meas tran supply find v(vdd) at=10n
let middle = 0.5*supply
set middle = "$&middle"
meas tran flip when v(q)=$&middle rise=1 td=400n
let before = flip - 6n
let earlier = flip - 6n - 195.3125n
meas tran vnowp find v(outp) when v(p1)=$&middle fall=1 td=$&before
meas tran vnown find v(outn) when v(p1)=$&middle fall=1 td=$&before
meas tran vlastp find v(outp) when v(p1)=$&middle fall=1 td=$&earlier
meas tran vlastn find v(outn) when v(p1)=$&middle fall=1 td=$&earlier
meas tran vfirstp find v(outp) when v(p1)=$&middle fall=1 td=400n
meas tran vfirstn find v(outn) when v(p1)=$&middle fall=1 td=400n
meas tran vendp find v(outp) when v(p1)=$&middle fall=1 td=3.7u
meas tran vendn find v(outn) when v(p1)=$&middle fall=1 td=3.7u
meas tran tfirst when v(p1)=$&middle fall=1 td=400n
meas tran tend when v(p1)=$&middle fall=1 td=3.7u
let vnow = vnowp - vnown
let vlast = vlastp - vlastn
let vfirst = vfirstp - vfirstn
let vend = vendp - vendn
let slope = (vend - vfirst)/(tend - tfirst)
let rate = (0.65 - 0.35)/(19*195.3125e-9 + 300e-9)
let gain = slope/rate
let utrip = 0.35 + rate*tfirst + ((vnow + vlast)/2 - vfirst)/gain

* fine ramp of about 2 mV a cycle from 12 cycles below the coarse trip point, placed so that
* its samples fall on those of a 150-cycle ramp from 0.35 V to 0.65 V
let fine = (0.65 - 0.35)/(150*195.3125e-9 + 300e-9)
let step = fine*195.3125e-9
let ufine = 0.35 + step*floor((utrip - 0.35)/step - 12)
let ufineend = ufine + fine*(24*195.3125e-9 + 300e-9)
set ufine = "$&ufine"
set ufineend = "$&ufineend"
set gain = "$&gain"
alterparam ustart = $ufine
alterparam ustop = $ufineend
alterparam cycles = 24
reset
save outp outn q strobe p1 vdd
tran 1n 5.0u
meas tran flip when v(q)=$middle rise=1 td=400n
let before = flip - 6n
let earlier = flip - 6n - 195.3125n
meas tran vnowp find v(outp) when v(p1)=$middle fall=1 td=$&before
meas tran vnown find v(outn) when v(p1)=$middle fall=1 td=$&before
meas tran vlastp find v(outp) when v(p1)=$middle fall=1 td=$&earlier
meas tran vlastn find v(outn) when v(p1)=$middle fall=1 td=$&earlier
meas tran vfirstp find v(outp) when v(p1)=$middle fall=1 td=400n
meas tran vfirstn find v(outn) when v(p1)=$middle fall=1 td=400n
meas tran tfirst when v(p1)=$middle fall=1 td=400n
let vnow = vnowp - vnown
let vlast = vlastp - vlastn
let vfirst = vfirstp - vfirstn
let trip = (vnow + vlast)/2
let comp_offset_mv = trip*1e3

* input for 10 mV beyond the trip point, then 10 mV below it
let fine = (0.65 - 0.35)/(150*195.3125e-9 + 300e-9)
let utrip = $ufine + fine*tfirst + (trip - vfirst)/$gain
let uabove = utrip + 0.010/$gain
let ubelow = utrip - 0.010/$gain
set uabove = "$&uabove"
set ubelow = "$&ubelow"
set comp_offset_mv = "$&comp_offset_mv"
alterparam ustart = $uabove
alterparam ustop = $uabove
alterparam cycles = 1
reset
save strobe dp dn vdd
tran 1n 430n
meas tran upper trig v(strobe) val=$middle rise=1 td=395n targ v(dp) val=$middle rise=1 td=395n
set upper = "$&upper"

alterparam ustart = $ubelow
alterparam ustop = $ubelow
reset
save strobe dp dn vdd
tran 1n 430n
meas tran lower trig v(strobe) val=$middle rise=1 td=395n targ v(dn) val=$middle rise=1 td=395n

let decide_10mv_ns = $upper*1e9
if lower > $upper
  let decide_10mv_ns = lower*1e9
end

echo "comp_offset_mv = $comp_offset_mv"
print decide_10mv_ns
.endc
.end
