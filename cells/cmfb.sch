v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cmfb}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {100 fF: light load on the outputs} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=cmfb}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=outn}
T {100 fF: light load on the outputs} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=innerp}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=outerp}
T {100 fF, equal to the sense capacitor} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=innern}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=outern}
T {100 fF, equal to the sense capacitor} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 lab=outerp}
C {lab_pin.sym} 1300 30 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 1260 0 0 0 {name=l11 lab=p2}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=vss}
T {minimum lvt gate: least charge injection} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 1620 30 0 0 {name=l14 lab=outerp}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=p2b}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vdd}
T {minimum lvt gate: least charge injection} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=innerp}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=vbcm}
C {lab_pin.sym} -20 220 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {minimum lvt gate: least charge injection} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 220 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l21 lab=vbcm}
C {lab_pin.sym} 340 250 0 0 {name=l22 lab=innerp}
C {lab_pin.sym} 300 220 0 0 {name=l23 lab=p2b}
C {lab_pin.sym} 340 220 0 0 {name=l24 lab=vdd}
T {minimum lvt gate: least charge injection} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 220 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l25 lab=outerp}
C {lab_pin.sym} 660 250 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 620 220 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 660 220 0 0 {name=l28 lab=vss}
T {minimum lvt gate: least charge injection} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 220 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 980 250 0 0 {name=l30 lab=outerp}
C {lab_pin.sym} 940 220 0 0 {name=l31 lab=p1b}
C {lab_pin.sym} 980 220 0 0 {name=l32 lab=vdd}
T {minimum lvt gate: least charge injection} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 220 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l33 lab=innerp}
C {lab_pin.sym} 1300 250 0 0 {name=l34 lab=cmfb}
C {lab_pin.sym} 1260 220 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 1300 220 0 0 {name=l36 lab=vss}
T {minimum lvt gate: least charge injection} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 220 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l37 lab=cmfb}
C {lab_pin.sym} 1620 250 0 0 {name=l38 lab=innerp}
C {lab_pin.sym} 1580 220 0 0 {name=l39 lab=p1b}
C {lab_pin.sym} 1620 220 0 0 {name=l40 lab=vdd}
T {minimum lvt gate: least charge injection} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l41 lab=outern}
C {lab_pin.sym} 20 470 0 0 {name=l42 lab=vcm}
C {lab_pin.sym} -20 440 0 0 {name=l43 lab=p2}
C {lab_pin.sym} 20 440 0 0 {name=l44 lab=vss}
T {minimum lvt gate: least charge injection} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 440 0 0 {name=M10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 340 470 0 0 {name=l46 lab=outern}
C {lab_pin.sym} 300 440 0 0 {name=l47 lab=p2b}
C {lab_pin.sym} 340 440 0 0 {name=l48 lab=vdd}
T {minimum lvt gate: least charge injection} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 440 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 410 0 0 {name=l49 lab=innern}
C {lab_pin.sym} 660 470 0 0 {name=l50 lab=vbcm}
C {lab_pin.sym} 620 440 0 0 {name=l51 lab=p2}
C {lab_pin.sym} 660 440 0 0 {name=l52 lab=vss}
T {minimum lvt gate: least charge injection} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 440 0 0 {name=M12 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l53 lab=vbcm}
C {lab_pin.sym} 980 470 0 0 {name=l54 lab=innern}
C {lab_pin.sym} 940 440 0 0 {name=l55 lab=p2b}
C {lab_pin.sym} 980 440 0 0 {name=l56 lab=vdd}
T {minimum lvt gate: least charge injection} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 440 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l57 lab=outern}
C {lab_pin.sym} 1300 470 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1260 440 0 0 {name=l59 lab=p1}
C {lab_pin.sym} 1300 440 0 0 {name=l60 lab=vss}
T {minimum lvt gate: least charge injection} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 440 0 0 {name=M14 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1620 470 0 0 {name=l62 lab=outern}
C {lab_pin.sym} 1580 440 0 0 {name=l63 lab=p1b}
C {lab_pin.sym} 1620 440 0 0 {name=l64 lab=vdd}
T {minimum lvt gate: least charge injection} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=innern}
C {lab_pin.sym} 20 690 0 0 {name=l66 lab=cmfb}
C {lab_pin.sym} -20 660 0 0 {name=l67 lab=p1}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=vss}
T {minimum lvt gate: least charge injection} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 660 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l69 lab=cmfb}
C {lab_pin.sym} 340 690 0 0 {name=l70 lab=innern}
C {lab_pin.sym} 300 660 0 0 {name=l71 lab=p1b}
C {lab_pin.sym} 340 660 0 0 {name=l72 lab=vdd}
T {minimum lvt gate: least charge injection} 260 710 0 0 0.2 0.2 {}
C {capa.sym} 640 660 0 0 {name=Cwire1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 630 0 0 {name=l73 lab=cmfb}
C {lab_pin.sym} 640 690 0 0 {name=l74 lab=vss}
T {int2's routing; int1's cmfb is simulated from its extraction} 580 710 0 0 0.2 0.2 {}
C {capa.sym} 960 660 0 0 {name=Cwire2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 630 0 0 {name=l75 lab=cmfb}
C {lab_pin.sym} 960 690 0 0 {name=l76 lab=p1}
T {drawn cell: gate wiring of the p1 switches} 900 710 0 0 0.2 0.2 {}
C {capa.sym} 1280 660 0 0 {name=Cwire3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 630 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 1280 690 0 0 {name=l78 lab=p1b}
T {drawn cell: p1b, equal to p1, so the edges cancel} 1220 710 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=outn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=p1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=p1b}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=p2}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=p2b}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=vcm}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=vbcm}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
