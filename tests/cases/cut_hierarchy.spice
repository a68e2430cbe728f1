* amplifier, switch network and common-mode sense as separate cells, the amplifier instance doubled by m
.subckt amp inp inn outp outn cmfb vbp vdd vss
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.6 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.6 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 outp vss foldp vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 outn vss foldn vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt network x1p x1n sump sumn p2 vss
xmrp rp p2 sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn rn p2 sump vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcip sump x1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin sumn x1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends network

.subckt sense outp outn cmfb vss
C1 cmfb outp 100f
C2 cmfb outn 100f
.ends sense

.subckt loop x1p x1n p2 vbp vdd vss
xnetwork x1p x1n sump sumn p2 vss network
xota sump sumn x1p x1n cmfb vbp vdd vss amp m=2
xcmfb x1p x1n cmfb vss sense
.ends loop
