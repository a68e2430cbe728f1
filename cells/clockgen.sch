v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mclkbn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {light load on the clock pin} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=Mclkbp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {light load on the clock pin} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mstart1na L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=start1}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=start1mid}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=p2db}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {phase start: waits for the other phase to clear} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Mstart1nb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=start1mid}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {phase start: waits for the other phase to clear} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Mstart1pa L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=start1}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=p2db}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {phase start: waits for the other phase to clear} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mstart1pb L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=start1}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {phase start: waits for the other phase to clear} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mstart2na L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=start2}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=start2mid}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {weaker than mstrobenb: start2 switches at a higher hold level} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Mstart2nb L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=start2mid}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {phase start: waits for the other phase to clear} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=Mstart2pa L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=start2}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=hold}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vdd}
T {phase start: waits for the other phase to clear} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=Mstart2pb L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 270 0 0 {name=l38 lab=start2}
C {lab_pin.sym} 240 240 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} 280 240 0 0 {name=l40 lab=vdd}
T {phase start: waits for the other phase to clear} 300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=Mp1n L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 540 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l43 lab=start1}
C {lab_pin.sym} 540 240 0 0 {name=l44 lab=vss}
T {300 fF and the next gates under 0.5 ns at ss_cold} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=Mp1p L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 270 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 760 240 0 0 {name=l47 lab=start1}
C {lab_pin.sym} 800 240 0 0 {name=l48 lab=vdd}
T {300 fF and the next gates under 0.5 ns at ss_cold} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=Mp1bn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 0 {name=l49 lab=p1b}
C {lab_pin.sym} 1060 270 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1020 240 0 0 {name=l51 lab=p1}
C {lab_pin.sym} 1060 240 0 0 {name=l52 lab=vss}
T {300 fF under 0.5 ns at ss_cold} 1080 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=Mp1bp L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1320 270 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 1280 240 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 1320 240 0 0 {name=l56 lab=vdd}
T {300 fF under 0.5 ns at ss_cold} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=Mp1dna L=0.15 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 210 0 0 {name=l57 lab=p1d}
C {lab_pin.sym} 1580 270 0 0 {name=l58 lab=p1dmid}
C {lab_pin.sym} 1540 240 0 0 {name=l59 lab=start1}
C {lab_pin.sym} 1580 240 0 0 {name=l60 lab=vss}
T {rises with p1: 500 fF under 0.5 ns at ss_cold} 1600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=Mp1dnb L=0.15 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 210 0 0 {name=l61 lab=p1dmid}
C {lab_pin.sym} 1840 270 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1800 240 0 0 {name=l63 lab=late}
C {lab_pin.sym} 1840 240 0 0 {name=l64 lab=vss}
T {rises with p1: 500 fF under 0.5 ns at ss_cold} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Mp1dpa L=0.15 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l66 lab=p1d}
C {lab_pin.sym} -20 480 0 0 {name=l67 lab=start1}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=vdd}
T {rises with p1: 500 fF under 0.5 ns at ss_cold} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=Mp1dpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 510 0 0 {name=l70 lab=p1d}
C {lab_pin.sym} 240 480 0 0 {name=l71 lab=late}
C {lab_pin.sym} 280 480 0 0 {name=l72 lab=vdd}
T {small: holds the output only between the two input edges} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=Mp1dbn L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l73 lab=p1db}
C {lab_pin.sym} 540 510 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l75 lab=p1d}
C {lab_pin.sym} 540 480 0 0 {name=l76 lab=vss}
T {300 fF under 0.5 ns at ss_cold} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=Mp1dbp L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 800 510 0 0 {name=l78 lab=p1db}
C {lab_pin.sym} 760 480 0 0 {name=l79 lab=p1d}
C {lab_pin.sym} 800 480 0 0 {name=l80 lab=vdd}
T {300 fF under 0.5 ns at ss_cold} 820 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=Mp2n L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l81 lab=p2}
C {lab_pin.sym} 1060 510 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l83 lab=start2}
C {lab_pin.sym} 1060 480 0 0 {name=l84 lab=vss}
T {500 fF and the next gates under 0.5 ns at ss_cold} 1080 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=Mp2p L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 510 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 1280 480 0 0 {name=l87 lab=start2}
C {lab_pin.sym} 1320 480 0 0 {name=l88 lab=vdd}
T {500 fF and the next gates under 0.5 ns at ss_cold} 1340 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=Mp2bn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 450 0 0 {name=l89 lab=p2b}
C {lab_pin.sym} 1580 510 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1540 480 0 0 {name=l91 lab=p2}
C {lab_pin.sym} 1580 480 0 0 {name=l92 lab=vss}
T {300 fF under 0.5 ns at ss_cold} 1600 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 480 0 0 {name=Mp2bp L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 450 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1840 510 0 0 {name=l94 lab=p2b}
C {lab_pin.sym} 1800 480 0 0 {name=l95 lab=p2}
C {lab_pin.sym} 1840 480 0 0 {name=l96 lab=vdd}
T {300 fF under 0.5 ns at ss_cold} 1860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mp2dna L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=p2d}
C {lab_pin.sym} 20 750 0 0 {name=l98 lab=p2dmid}
C {lab_pin.sym} -20 720 0 0 {name=l99 lab=start2}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
T {rises with p2: 500 fF under 0.5 ns at ss_cold} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=Mp2dnb L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l101 lab=p2dmid}
C {lab_pin.sym} 280 750 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 240 720 0 0 {name=l103 lab=p2b}
C {lab_pin.sym} 280 720 0 0 {name=l104 lab=vss}
T {rises with p2: 500 fF under 0.5 ns at ss_cold} 300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=Mp2dpa L=0.15 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 540 750 0 0 {name=l106 lab=p2d}
C {lab_pin.sym} 500 720 0 0 {name=l107 lab=start2}
C {lab_pin.sym} 540 720 0 0 {name=l108 lab=vdd}
T {rises with p2: 500 fF under 0.5 ns at ss_cold} 560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 720 0 0 {name=Mp2dpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 800 750 0 0 {name=l110 lab=p2d}
C {lab_pin.sym} 760 720 0 0 {name=l111 lab=p2b}
C {lab_pin.sym} 800 720 0 0 {name=l112 lab=vdd}
T {small: holds the output only between the two input edges} 820 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=Mp2dbn L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l113 lab=p2db}
C {lab_pin.sym} 1060 750 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1020 720 0 0 {name=l115 lab=p2d}
C {lab_pin.sym} 1060 720 0 0 {name=l116 lab=vss}
T {300 fF under 0.5 ns at ss_cold} 1080 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=Mp2dbp L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1320 750 0 0 {name=l118 lab=p2db}
C {lab_pin.sym} 1280 720 0 0 {name=l119 lab=p2d}
C {lab_pin.sym} 1320 720 0 0 {name=l120 lab=vdd}
T {300 fF under 0.5 ns at ss_cold} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=Mlaten L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l121 lab=late}
C {lab_pin.sym} 1580 750 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1540 720 0 0 {name=l123 lab=p1}
C {lab_pin.sym} 1580 720 0 0 {name=l124 lab=vss}
T {weak pull-up: p1d falls 0.3 to 2 ns after p1} 1600 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 720 0 0 {name=Mlatep L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1840 750 0 0 {name=l126 lab=late}
C {lab_pin.sym} 1800 720 0 0 {name=l127 lab=p1}
C {lab_pin.sym} 1840 720 0 0 {name=l128 lab=vdd}
T {weak pull-up: p1d falls 0.3 to 2 ns after p1} 1860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mholdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l129 lab=hold}
C {lab_pin.sym} 20 990 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l131 lab=p1d}
C {lab_pin.sym} 20 960 0 0 {name=l132 lab=vss}
T {weak pull-up: hold ramps over the decision time} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=Mholdp L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 280 990 0 0 {name=l134 lab=hold}
C {lab_pin.sym} 240 960 0 0 {name=l135 lab=p1d}
C {lab_pin.sym} 280 960 0 0 {name=l136 lab=vdd}
T {weak pull-up: hold ramps over the decision time} 300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=Mstrobena L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l_mstrobena_d sig_type=std_logic lab=strobe}
C {lab_pin.sym} 500 960 0 0 {name=l_mstrobena_g sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 990 0 0 {name=l_mstrobena_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l_mstrobena_b sig_type=std_logic lab=vss}
T {two comparator tails} 560 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=Mstrobenb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l_mstrobenb_d sig_type=std_logic lab=strobe}
C {lab_pin.sym} 760 960 0 0 {name=l_mstrobenb_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 990 0 0 {name=l_mstrobenb_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 960 0 0 {name=l_mstrobenb_b sig_type=std_logic lab=vss}
T {strong against its pull-ups: strobe falls at a lower hold level than start2} 820 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=Mstrobepa L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l_mstrobepa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l_mstrobepa_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 990 0 0 {name=l_mstrobepa_d sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 1060 960 0 0 {name=l_mstrobepa_b sig_type=std_logic lab=vdd}
T {weak series pull-up, so strobe falls early on hold} 1080 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 960 0 0 {name=Mstrobepb L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l_mstrobepb_s sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 1280 960 0 0 {name=l_mstrobepb_g sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 990 0 0 {name=l_mstrobepb_d sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1320 960 0 0 {name=l_mstrobepb_b sig_type=std_logic lab=vdd}
T {weak series pull-up, so strobe falls early on hold} 1340 1000 0 0 0.2 0.2 {}
C {capa.sym} 1560 960 0 0 {name=Cwirestrobe m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 930 0 0 {name=l145 lab=strobe}
C {lab_pin.sym} 1560 990 0 0 {name=l146 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -570 0 0 {name=p2 lab=p1}
C {opin.sym} -400 -540 0 0 {name=p3 lab=p1b}
C {opin.sym} -400 -510 0 0 {name=p4 lab=p1d}
C {opin.sym} -400 -480 0 0 {name=p5 lab=p1db}
C {opin.sym} -400 -450 0 0 {name=p6 lab=p2}
C {opin.sym} -400 -420 0 0 {name=p7 lab=p2b}
C {opin.sym} -400 -390 0 0 {name=p8 lab=p2d}
C {opin.sym} -400 -360 0 0 {name=p9 lab=p2db}
C {opin.sym} -400 -330 0 0 {name=p10 lab=strobe}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=vss}
