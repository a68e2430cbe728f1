* second integrator: c2 = Cs2/Ci2 = 250 fF / 500 fF
.subckt int2 x1p x1n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vcm vcmi vbp vbpc vbnc vbcm vdd vss
xnetwork x1p x1n x2p x2n sump sumn p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vcm vcmi vdd vss int2_network
xota sump sumn x2p x2n cmfb vbp vbpc vbnc vbcm vdd vss ota2
xcmfb x2p x2n cmfb p1 p1b p2 p2b vcm vbcm vdd vss cmfb

* estimated wiring of the cmfb node
cwirecmfb cmfb vss 2f
.ends int2

* everything around the amplifier
.subckt int2_network x1p x1n x2p x2n sump sumn p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vcm vcmi vdd vss

* left plates: x1 in p1d, vcm in p2d, low-threshold gates for the mid-rail levels
* 1/0.15 and 2/0.35: 250 fF settles in about 1 ns at ss_cold
xmsp1 x1p p1d lp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 x1p p1db lp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn1 x1n p1d ln vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn2 x1n p1db ln vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzp1 vcm p2d lp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzp2 vcm p2db lp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzn1 vcm p2d ln vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzn2 vcm p2db ln vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitors
xcsp rp lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn rn ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* right plates, 1 um: 250 fF settles in well under a nanosecond
xmrp1 rp p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1 rn p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2 rp p2 sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2 rn p2 sump vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitors, two units a side, wired as in the first integrator
xcip1 sump x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sump x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sumn x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sumn x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset, sized as in the first integrator
xmro x2p reset x2n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrop x2p resetb x2n vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmri sump reset sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wiring
cwirelp lp vss 10f
cwireln ln vss 10f
cwirerp rp vss 5f
cwirern rn vss 5f
cwirexp x2p vss 15f
cwirexn x2n vss 15f
.ends int2_network
