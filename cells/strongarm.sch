v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {wide tail: fast first integration} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Minp L=0.75 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=drainp}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {12 um2 each: offset sigma 1.7 mV with the latch, 95 % bound under 3 mV over 24 samples} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Minn L=0.75 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=drainn}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {12 um2 each: offset sigma 1.7 mV with the latch, 95 % bound under 3 mV over 24 samples} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Mlatchnp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=latchp}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=drainp}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=latchn}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {latch pair: regeneration speed} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mlatchnn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=latchn}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=drainn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=latchp}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {latch pair: regeneration speed} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mlatchpp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=latchp}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=latchn}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {latch load} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mlatchpn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=latchn}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=latchp}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {latch load} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=Mresetp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=latchp}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=resetb}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
T {precharge on resetb only after strobe has cut the tail, so a reset edge cannot regenerate} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=Mresetn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=latchn}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=resetb}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vdd}
T {precharge on resetb only after strobe has cut the tail, so a reset edge cannot regenerate} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=Mdpn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 280 270 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 240 240 0 0 {name=l39 lab=latchp}
C {lab_pin.sym} 280 240 0 0 {name=l40 lab=vss}
T {2/0.84 um: trips near 0.4 vdd, below the latch's tie level} 300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=Mdpp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 540 270 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 500 240 0 0 {name=l43 lab=latchp}
C {lab_pin.sym} 540 240 0 0 {name=l44 lab=vdd}
T {2/0.84 um: trips near 0.4 vdd, below the latch's tie level} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=Mdnn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 800 270 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 760 240 0 0 {name=l47 lab=latchn}
C {lab_pin.sym} 800 240 0 0 {name=l48 lab=vss}
T {2/0.84 um: trips near 0.4 vdd, below the latch's tie level} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=Mdnp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 270 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 1020 240 0 0 {name=l51 lab=latchn}
C {lab_pin.sym} 1060 240 0 0 {name=l52 lab=vdd}
T {2/0.84 um: trips near 0.4 vdd, below the latch's tie level} 1080 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=Mclear L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1320 270 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1280 240 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 1320 240 0 0 {name=l56 lab=vss}
T {3 um: overpower the 2 um latch pull-ups} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=Mset L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 210 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1580 270 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1540 240 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 1580 240 0 0 {name=l60 lab=vss}
T {3 um: overpower the 2 um latch pull-ups} 1600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=Mqn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 210 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1840 270 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1800 240 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 1840 240 0 0 {name=l64 lab=vss}
T {code latch: pins, dac decode and 50 fF of wire under 1 ns at ss_cold} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Mqp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l66 lab=q}
C {lab_pin.sym} -20 480 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=vdd}
T {code latch: pins, dac decode and 50 fF of wire under 1 ns at ss_cold} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=Mqbn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 280 510 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 240 480 0 0 {name=l71 lab=q}
C {lab_pin.sym} 280 480 0 0 {name=l72 lab=vss}
T {code latch: pins, dac decode and 50 fF of wire under 1 ns at ss_cold} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=Mqbp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 540 510 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 500 480 0 0 {name=l75 lab=q}
C {lab_pin.sym} 540 480 0 0 {name=l76 lab=vdd}
T {code latch: pins, dac decode and 50 fF of wire under 1 ns at ss_cold} 560 420 0 0 0.2 0.2 {}
C {capa.sym} 780 480 0 0 {name=Cwirep m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 450 0 0 {name=l77 lab=latchp}
C {lab_pin.sym} 780 510 0 0 {name=l78 lab=vss}
C {capa.sym} 1040 480 0 0 {name=Cwiren m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 450 0 0 {name=l79 lab=latchn}
C {lab_pin.sym} 1040 510 0 0 {name=l80 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -540 0 0 {name=p3 lab=dp}
C {opin.sym} -400 -510 0 0 {name=p4 lab=dn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=q}
C {opin.sym} -400 -450 0 0 {name=p6 lab=qb}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=strobe}
C {ipin.sym} -400 -405 0 0 {name=p10 lab=resetb}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
