summer scale, weights and threshold from known inputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/clockgen.spice
.include ../build/cells/summer.spice
.include ../build/cells/strongarm.spice
.param vdd=1.8
.param period=195.3125n

vdd vdd 0 {vdd}
vclock vdd vddclock 0
.include quant_clock.inc
.include quant_references.inc

* one input a cycle, each changed in p2: none twice, U = 1, X1 = 0.25, X2 = 0.25, U = 1 in test mode
vup upsource 0 pwl(0 0.9 450n 0.9 451n 1.4 645n 1.4 646n 0.9 1035n 0.9 1036n 1.4)
vun unsource 0 pwl(0 0.9 450n 0.9 451n 0.4 645n 0.4 646n 0.9 1035n 0.9 1036n 0.4)
vx1p x1psource 0 pwl(0 0.9 645n 0.9 646n 1.025 840n 1.025 841n 0.9)
vx1n x1nsource 0 pwl(0 0.9 645n 0.9 646n 0.775 840n 0.775 841n 0.9)
vx2p x2psource 0 pwl(0 0.9 840n 0.9 841n 1.025 1035n 1.025 1036n 0.9)
vx2n x2nsource 0 pwl(0 0.9 840n 0.9 841n 0.775 1035n 0.775 1036n 0.9)
rup upsource up 100
run unsource un 100
rx1p x1psource x1p 200
rx1n x1nsource x1n 200
rx2p x2psource x2p 200
rx2n x2nsource x2n 200
vtest testsource 0 pwl(0 {vdd} 1035n {vdd} 1035.2n 0)
xtest testsource 0 0 vdd vdd test sky130_fd_sc_hd__inv_2

* u branch select as in the quantizer
xselect p2d test 0 0 vdd vdd uselect sky130_fd_sc_hd__nor2_1
xselectb uselect 0 0 vdd vdd uselectb sky130_fd_sc_hd__inv_1

xsummer up un x1p x1n x2p x2n outp outn p2 p2b p2d uselect uselectb vrefn vrefp vcm vdd 0 summer
xcompare outp outn dp dn q qb strobe p2b vdd 0 strongarm
xcdp dp 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 mf=1
xcdn dn 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 mf=1

.control
set num_threads=1
save outp outn p1 vdd
tran 1n 1200n

meas tran supply find v(vdd) at=10n
let middle = 0.5*supply
meas tran rest1 find v(outp) when v(p1)=$&middle fall=1 td=395n
meas tran rest2 find v(outn) when v(p1)=$&middle fall=1 td=395n
meas tran u1 find v(outp) when v(p1)=$&middle fall=1 td=590n
meas tran u2 find v(outn) when v(p1)=$&middle fall=1 td=590n
meas tran first1 find v(outp) when v(p1)=$&middle fall=1 td=785n
meas tran first2 find v(outn) when v(p1)=$&middle fall=1 td=785n
meas tran second1 find v(outp) when v(p1)=$&middle fall=1 td=980n
meas tran second2 find v(outn) when v(p1)=$&middle fall=1 td=980n
meas tran test1 find v(outp) when v(p1)=$&middle fall=1 td=1175n
meas tran test2 find v(outn) when v(p1)=$&middle fall=1 td=1175n

let rest = rest1 - rest2
let summer_scale = (u1 - u2) - rest
let threshold_fs = -rest/summer_scale
let weight_x1 = ((first1 - first2) - rest)/(0.25*summer_scale)
let weight_x2 = ((second1 - second2) - rest)/(0.25*summer_scale)
let test_residue_fs = ((test1 - test2) - rest)/summer_scale
let common_mode_mv = (rest1 + rest2)/2*1e3

print summer_scale
print threshold_fs
print weight_x1
print weight_x2
print test_residue_fs
print common_mode_mv
.endc
.end
