* first integrator: c1 = Cs/Ci = 1 pF / 2 pF
.subckt int1 inp inn x1p x1n plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb test tpos tneg
+ vrefp vrefn vcm vcmi vbp vbpc vbnc vbcm vdd vss
xnetwork inp inn x1p x1n sump sumn plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb test tpos tneg
+ vrefp vrefn vcm vcmi vdd vss int1_network
xota sump sumn x1p x1n cmfb vbp vbpc vbnc vbcm vdd vss ota1
xcmfb x1p x1n cmfb p1 p1b p2 p2b vcm vbcm vdd vss cmfb
.ends int1

* everything around the amplifier, so that the loop benches can break the loop at its outputs
.subckt int1_network inp inn x1p x1n sump sumn plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb test tpos tneg
+ vrefp vrefn vcm vcmi vdd vss

* samplers, unit 1 and units 2 to 4
xsp1 inp lp1 p1d p1db test vdd vss sampler
xsp2 inp lp2 p1d p1db test vdd vss sampler m=3
xsn1 inn ln1 p1d p1db test vdd vss sampler
xsn2 inn ln2 p1d p1db test vdd vss sampler m=3

* test levels in p1d, shared by the four dac switches
xtest p1d test tpos tneg p1t p1tp p1tn p1tz vdd vss testlevel

* dac switches on the latched code: the p side follows it, the n side its mirror
* belowb is the low comparator's latch, so the zero decode also holds off vcm when both comparators are set
* units 2 to 4 sample vcm in test mode
xdp1 lp1 plus minus plusb belowb p2d p1tp p1tn p1tz vrefp vrefn vcm vdd vss dacswitch
xdp2 lp2 plus minus plusb belowb p2d vss vss p1t vrefp vrefn vcm vdd vss dacswitch m=3
xdn1 ln1 minus plus plusb belowb p2d p1tn p1tp p1tz vrefp vrefn vcm vdd vss dacswitch
xdn2 ln2 minus plus plusb belowb p2d vss vss p1t vrefp vrefn vcm vdd vss dacswitch m=3

* sampling capacitors, 250 fF units, bottom plate on the driven side
xcsp1 rp lp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp4 rp lp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 rn ln1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn4 rn ln2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* right plates: vcmi in p1 (the sampling instant is the fall of p1), summing node in p2
* 2 um: 1 pF settles in a few ns, and little charge is injected
xmrp1 rp p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn1 rn p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp2 rp p2 sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn2 rn p2 sump vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitors, eight 250 fF units a side
* the p-side charge enters sumn, whose capacitors lead to x1p, so x1 = x1p - x1n gains +0.5 (u - v)
xcip1 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip5 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip6 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip7 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip8 sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset: outputs shorted by a low-threshold gate at 0.9 V, inputs by an nfet at 0.45 V
* small devices: the short has a whole cycle to discharge Ci, and off they load the outputs little
xmro x1p reset x1n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrop x1p resetb x1n vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmri sump reset sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends int1_network
