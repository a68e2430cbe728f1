v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cup1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=plateup}
T {25 fF unit, Cu is two units so Cth/Cu is exact} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=Cup2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=plateup}
T {25 fF unit} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=Cx1p1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=Cx1p2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=Cx1p3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Cx1p4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=Cx1p5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1560 30 0 0 {name=l14 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=Cx1p6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1820 30 0 0 {name=l16 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=Cx1p7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 240 0 0 {name=Cx1p8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 260 270 0 0 {name=l20 lab=platex1p}
T {eight units: weight 4 at every capacitor corner} 300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 240 0 0 {name=Cx2p1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 520 270 0 0 {name=l22 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 240 0 0 {name=Cx2p2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 780 270 0 0 {name=l24 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 240 0 0 {name=Cx2p3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 210 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1040 270 0 0 {name=l26 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 1080 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 240 0 0 {name=Cx2p4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 1300 270 0 0 {name=l28 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 240 0 0 {name=Cx2p5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 210 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1560 270 0 0 {name=l30 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 1600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 240 0 0 {name=Cx2p6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1820 270 0 0 {name=l32 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=Cx2p7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 0 510 0 0 {name=l34 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 480 0 0 {name=Cx2p8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 260 510 0 0 {name=l36 lab=platex2p}
T {eight units: weight 4 at every capacitor corner} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=Cun1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 520 510 0 0 {name=l38 lab=plateun}
T {25 fF unit, Cu is two units so Cth/Cu is exact} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 480 0 0 {name=Cun2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 780 510 0 0 {name=l40 lab=plateun}
T {25 fF unit} 820 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 480 0 0 {name=Cx1n1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1040 510 0 0 {name=l42 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 1080 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 480 0 0 {name=Cx1n2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1300 510 0 0 {name=l44 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 1340 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 480 0 0 {name=Cx1n3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 450 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1560 510 0 0 {name=l46 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 1600 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 480 0 0 {name=Cx1n4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1820 510 0 0 {name=l48 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 1860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=Cx1n5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 0 750 0 0 {name=l50 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 720 0 0 {name=Cx1n6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 260 750 0 0 {name=l52 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=Cx1n7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 520 750 0 0 {name=l54 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 720 0 0 {name=Cx1n8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 780 750 0 0 {name=l56 lab=platex1n}
T {eight units: weight 4 at every capacitor corner} 820 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 720 0 0 {name=Cx2n1 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1040 750 0 0 {name=l58 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 1080 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 720 0 0 {name=Cx2n2 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1300 750 0 0 {name=l60 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 720 0 0 {name=Cx2n3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1560 750 0 0 {name=l62 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 1600 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 720 0 0 {name=Cx2n4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 1820 750 0 0 {name=l64 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 1860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=Cx2n5 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 0 990 0 0 {name=l66 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 960 0 0 {name=Cx2n6 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 260 990 0 0 {name=l68 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=Cx2n7 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 520 990 0 0 {name=l70 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 960 0 0 {name=Cx2n8 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 930 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 780 990 0 0 {name=l72 lab=platex2n}
T {eight units: weight 4 at every capacitor corner} 820 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 960 0 0 {name=Cthp model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 930 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1040 990 0 0 {name=l74 lab=plateth}
T {one unit stepping thn to thp: threshold 0.5 FS} 1080 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 960 0 0 {name=Cthn model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1300 990 0 0 {name=l76 lab=vcm}
T {fixed unit: equal load on both sides} 1340 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 960 0 0 {name=Mupn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 930 0 0 {name=l77 lab=up}
C {lab_pin.sym} 1580 990 0 0 {name=l78 lab=plateup}
C {lab_pin.sym} 1540 960 0 0 {name=l79 lab=uselect}
C {lab_pin.sym} 1580 960 0 0 {name=l80 lab=vss}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 1600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 960 0 0 {name=Mupp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 930 0 0 {name=l81 lab=up}
C {lab_pin.sym} 1840 990 0 0 {name=l82 lab=plateup}
C {lab_pin.sym} 1800 960 0 0 {name=l83 lab=uselectb}
C {lab_pin.sym} 1840 960 0 0 {name=l84 lab=vdd}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 1860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=Mx1pn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 lab=x1p}
C {lab_pin.sym} 20 1230 0 0 {name=l86 lab=platex1p}
C {lab_pin.sym} -20 1200 0 0 {name=l87 lab=p2b}
C {lab_pin.sym} 20 1200 0 0 {name=l88 lab=vss}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1200 0 0 {name=Mx1pp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l89 lab=x1p}
C {lab_pin.sym} 280 1230 0 0 {name=l90 lab=platex1p}
C {lab_pin.sym} 240 1200 0 0 {name=l91 lab=p2d}
C {lab_pin.sym} 280 1200 0 0 {name=l92 lab=vdd}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=Mx2pn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l93 lab=x2p}
C {lab_pin.sym} 540 1230 0 0 {name=l94 lab=platex2p}
C {lab_pin.sym} 500 1200 0 0 {name=l95 lab=p2b}
C {lab_pin.sym} 540 1200 0 0 {name=l96 lab=vss}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1200 0 0 {name=Mx2pp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l97 lab=x2p}
C {lab_pin.sym} 800 1230 0 0 {name=l98 lab=platex2p}
C {lab_pin.sym} 760 1200 0 0 {name=l99 lab=p2d}
C {lab_pin.sym} 800 1200 0 0 {name=l100 lab=vdd}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 820 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=Munn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l101 lab=un}
C {lab_pin.sym} 1060 1230 0 0 {name=l102 lab=plateun}
C {lab_pin.sym} 1020 1200 0 0 {name=l103 lab=uselect}
C {lab_pin.sym} 1060 1200 0 0 {name=l104 lab=vss}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 1080 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1200 0 0 {name=Munp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l105 lab=un}
C {lab_pin.sym} 1320 1230 0 0 {name=l106 lab=plateun}
C {lab_pin.sym} 1280 1200 0 0 {name=l107 lab=uselectb}
C {lab_pin.sym} 1320 1200 0 0 {name=l108 lab=vdd}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 1340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=Mx1nn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l109 lab=x1n}
C {lab_pin.sym} 1580 1230 0 0 {name=l110 lab=platex1n}
C {lab_pin.sym} 1540 1200 0 0 {name=l111 lab=p2b}
C {lab_pin.sym} 1580 1200 0 0 {name=l112 lab=vss}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 1600 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1200 0 0 {name=Mx1np L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l113 lab=x1n}
C {lab_pin.sym} 1840 1230 0 0 {name=l114 lab=platex1n}
C {lab_pin.sym} 1800 1200 0 0 {name=l115 lab=p2d}
C {lab_pin.sym} 1840 1200 0 0 {name=l116 lab=vdd}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=Mx2nn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l117 lab=x2n}
C {lab_pin.sym} 20 1470 0 0 {name=l118 lab=platex2n}
C {lab_pin.sym} -20 1440 0 0 {name=l119 lab=p2b}
C {lab_pin.sym} 20 1440 0 0 {name=l120 lab=vss}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1440 0 0 {name=Mx2np L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l121 lab=x2n}
C {lab_pin.sym} 280 1470 0 0 {name=l122 lab=platex2n}
C {lab_pin.sym} 240 1440 0 0 {name=l123 lab=p2d}
C {lab_pin.sym} 280 1440 0 0 {name=l124 lab=vdd}
T {4 um lvt: kickback offset under 1 mV at ss_cold} 300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1440 0 0 {name=Mthpn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l125 lab=thp}
C {lab_pin.sym} 540 1470 0 0 {name=l126 lab=plateth}
C {lab_pin.sym} 500 1440 0 0 {name=l127 lab=p2b}
C {lab_pin.sym} 540 1440 0 0 {name=l128 lab=vss}
T {nmos alone: thp is the 0.4 V reference} 560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1440 0 0 {name=Mthnp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 0 {name=l137 lab=thn}
C {lab_pin.sym} 1320 1470 0 0 {name=l138 lab=plateth}
C {lab_pin.sym} 1280 1440 0 0 {name=l139 lab=p2b}
C {lab_pin.sym} 1320 1440 0 0 {name=l140 lab=vdd}
T {pmos alone: thn is the 1.4 V reference} 1340 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1440 0 0 {name=Mrx1pn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 0 {name=l141 lab=vcm}
C {lab_pin.sym} 1580 1470 0 0 {name=l142 lab=platex1p}
C {lab_pin.sym} 1540 1440 0 0 {name=l143 lab=p2}
C {lab_pin.sym} 1580 1440 0 0 {name=l144 lab=vss}
T {left plates to vcm in p2} 1600 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1440 0 0 {name=Mrx1pp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 1840 1470 0 0 {name=l146 lab=platex1p}
C {lab_pin.sym} 1800 1440 0 0 {name=l147 lab=p2b}
C {lab_pin.sym} 1840 1440 0 0 {name=l148 lab=vdd}
T {left plates to vcm in p2} 1860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=Mrx2pn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l149 lab=vcm}
C {lab_pin.sym} 20 1710 0 0 {name=l150 lab=platex2p}
C {lab_pin.sym} -20 1680 0 0 {name=l151 lab=p2}
C {lab_pin.sym} 20 1680 0 0 {name=l152 lab=vss}
T {left plates to vcm in p2} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1680 0 0 {name=Mrx2pp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1650 0 0 {name=l153 lab=vcm}
C {lab_pin.sym} 280 1710 0 0 {name=l154 lab=platex2p}
C {lab_pin.sym} 240 1680 0 0 {name=l155 lab=p2b}
C {lab_pin.sym} 280 1680 0 0 {name=l156 lab=vdd}
T {left plates to vcm in p2} 300 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1680 0 0 {name=Mrx1nn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1650 0 0 {name=l157 lab=vcm}
C {lab_pin.sym} 540 1710 0 0 {name=l158 lab=platex1n}
C {lab_pin.sym} 500 1680 0 0 {name=l159 lab=p2}
C {lab_pin.sym} 540 1680 0 0 {name=l160 lab=vss}
T {left plates to vcm in p2} 560 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1680 0 0 {name=Mrx1np L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1650 0 0 {name=l161 lab=vcm}
C {lab_pin.sym} 800 1710 0 0 {name=l162 lab=platex1n}
C {lab_pin.sym} 760 1680 0 0 {name=l163 lab=p2b}
C {lab_pin.sym} 800 1680 0 0 {name=l164 lab=vdd}
T {left plates to vcm in p2} 820 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1680 0 0 {name=Mrx2nn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 0 {name=l165 lab=vcm}
C {lab_pin.sym} 1060 1710 0 0 {name=l166 lab=platex2n}
C {lab_pin.sym} 1020 1680 0 0 {name=l167 lab=p2}
C {lab_pin.sym} 1060 1680 0 0 {name=l168 lab=vss}
T {left plates to vcm in p2} 1080 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1680 0 0 {name=Mrx2np L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1650 0 0 {name=l169 lab=vcm}
C {lab_pin.sym} 1320 1710 0 0 {name=l170 lab=platex2n}
C {lab_pin.sym} 1280 1680 0 0 {name=l171 lab=p2b}
C {lab_pin.sym} 1320 1680 0 0 {name=l172 lab=vdd}
T {left plates to vcm in p2} 1340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1680 0 0 {name=Mshortun L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 0 {name=l173 lab=plateup}
C {lab_pin.sym} 1580 1710 0 0 {name=l174 lab=plateun}
C {lab_pin.sym} 1540 1680 0 0 {name=l175 lab=p2}
C {lab_pin.sym} 1580 1680 0 0 {name=l176 lab=vss}
T {minimum: u pair shorted in p2 and in test mode} 1600 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1680 0 0 {name=Mshortup L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1650 0 0 {name=l177 lab=plateup}
C {lab_pin.sym} 1840 1710 0 0 {name=l178 lab=plateun}
C {lab_pin.sym} 1800 1680 0 0 {name=l179 lab=uselect}
C {lab_pin.sym} 1840 1680 0 0 {name=l180 lab=vdd}
T {minimum: u pair shorted in p2 and in test mode} 1860 1620 0 0 0.2 0.2 {}
T {only the u plates may return by a pair short. the x plates would float in common mode and pull the top plates 150 mV low} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=Mtoppn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l181 lab=vcm}
C {lab_pin.sym} 20 1950 0 0 {name=l182 lab=outp}
C {lab_pin.sym} -20 1920 0 0 {name=l183 lab=p2}
C {lab_pin.sym} 20 1920 0 0 {name=l184 lab=vss}
T {minimum: junctions and ff_hot leakage load the floating top plate} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1920 0 0 {name=Mtoppp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1890 0 0 {name=l185 lab=vcm}
C {lab_pin.sym} 280 1950 0 0 {name=l186 lab=outp}
C {lab_pin.sym} 240 1920 0 0 {name=l187 lab=p2b}
C {lab_pin.sym} 280 1920 0 0 {name=l188 lab=vdd}
T {minimum: junctions and ff_hot leakage load the floating top plate} 300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1920 0 0 {name=Mtopnn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l189 lab=vcm}
C {lab_pin.sym} 540 1950 0 0 {name=l190 lab=outn}
C {lab_pin.sym} 500 1920 0 0 {name=l191 lab=p2}
C {lab_pin.sym} 540 1920 0 0 {name=l192 lab=vss}
T {minimum: junctions and ff_hot leakage load the floating top plate} 560 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1920 0 0 {name=Mtopnp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l193 lab=vcm}
C {lab_pin.sym} 800 1950 0 0 {name=l194 lab=outn}
C {lab_pin.sym} 760 1920 0 0 {name=l195 lab=p2b}
C {lab_pin.sym} 800 1920 0 0 {name=l196 lab=vdd}
T {minimum: junctions and ff_hot leakage load the floating top plate} 820 1860 0 0 0.2 0.2 {}
C {capa.sym} 520 2160 0 0 {name=Cwirep m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2130 0 0 {name=l221 lab=outp}
C {lab_pin.sym} 520 2190 0 0 {name=l222 lab=vss}
C {capa.sym} 780 2160 0 0 {name=Cwiren m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2130 0 0 {name=l223 lab=outn}
C {lab_pin.sym} 780 2190 0 0 {name=l224 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=un}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=x1p}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=x1n}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=x2p}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=x2n}
C {opin.sym} -400 -420 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -390 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=p2b}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=p2d}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=uselect}
C {ipin.sym} -400 -255 0 0 {name=p18 lab=uselectb}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=thp}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=thn}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=vcm}
C {iopin.sym} -400 -150 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=vss}
