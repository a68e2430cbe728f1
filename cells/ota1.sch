v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.6 W=170 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=foldn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=tail}
T {100 um2 each: 3 sigma offset under 4 mV, low flicker noise} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M2 L=0.6 W=170 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=foldp}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=tail}
T {100 um2 each: 3 sigma offset under 4 mV, low flicker noise} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M3 L=2 W=253.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {86 uA, 2% under two top sources for its larger vds: output cm at vcm} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M4 L=2 W=129.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=topp}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {44 uA, L=2 and wide so vdsat stays near 0.18 V} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M5 L=2 W=129.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=topn}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {44 uA, L=2 and wide so vdsat stays near 0.18 V} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M6 L=0.5 W=88 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=topp}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {44 uA, wide for vdsat near 0.11 V: swing to 1.25 V} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M7 L=0.5 W=88 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=topn}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=outn}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=vbpc}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {44 uA, wide for vdsat near 0.11 V: swing to 1.25 V} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M8 L=1 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 340 250 0 0 {name=l30 lab=foldp}
C {lab_pin.sym} 300 220 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} 340 220 0 0 {name=l32 lab=vss}
T {L=1 for gain, low vdsat for swing to 0.55 V} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M9 L=1 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 660 250 0 0 {name=l34 lab=foldn}
C {lab_pin.sym} 620 220 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 660 220 0 0 {name=l36 lab=vss}
T {L=1 for gain, low vdsat for swing to 0.55 V} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=M10 L=10 W=96.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l37 lab=foldp}
C {lab_pin.sym} 980 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 940 220 0 0 {name=l39 lab=vbcm}
C {lab_pin.sym} 980 220 0 0 {name=l40 lab=vss}
T {77 uA, L=10 keeps sink flicker noise low} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M11 L=10 W=96.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l41 lab=foldn}
C {lab_pin.sym} 1300 250 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l43 lab=vbcm}
C {lab_pin.sym} 1300 220 0 0 {name=l44 lab=vss}
T {77 uA, L=10 keeps sink flicker noise low} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M12 L=4 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l45 lab=foldp}
C {lab_pin.sym} 1620 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l47 lab=cmfb}
C {lab_pin.sym} 1620 220 0 0 {name=l48 lab=vss}
T {11 uA cmfb share at vbcm, L=4 keeps the cmfb node near 0.2 pF} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 L=4 W=6.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=foldn}
C {lab_pin.sym} 20 470 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=cmfb}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {11 uA cmfb share at vbcm, L=4 keeps the cmfb node near 0.2 pF} -60 490 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=vbcm}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
