v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MSWITCH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l_mswitch_d sig_type=std_logic lab=in}
C {lab_pin.sym} 380 100 0 0 {name=l_mswitch_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 130 0 0 {name=l_mswitch_s sig_type=std_logic lab=out}
C {lab_pin.sym} 420 100 0 0 {name=l_mswitch_b sig_type=std_logic lab=boot_bottom}
T {body on the bottom plate, so vgs and vbs stay fixed while it tracks} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MFOLLOW L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l_mfollow_d sig_type=std_logic lab=in}
C {lab_pin.sym} 800 100 0 0 {name=l_mfollow_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 840 130 0 0 {name=l_mfollow_s sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 840 100 0 0 {name=l_mfollow_b sig_type=std_logic lab=boot_bottom}
T {weak, so the bottom plate rises behind the sampled plate} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MCHARGE L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l_mcharge_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l_mcharge_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 130 0 0 {name=l_mcharge_d sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1260 100 0 0 {name=l_mcharge_b sig_type=std_logic lab=boot_top}
T {well on boot_top, refills 100 fF within p2} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=MDISCHARGE L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l_mdischarge_d sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1640 100 0 0 {name=l_mdischarge_g sig_type=std_logic lab=discharge}
C {lab_pin.sym} 1680 130 0 0 {name=l_mdischarge_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l_mdischarge_b sig_type=std_logic lab=vss}
T {holds the bottom plate while the gate lifts, its own gate is the delay load} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=MLIFT L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l_mlift_s sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 2060 100 0 0 {name=l_mlift_g sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 2100 130 0 0 {name=l_mlift_d sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 100 0 0 {name=l_mlift_b sig_type=std_logic lab=boot_top}
T {gate settles in about 1 ns at tt and stays within vdd of the sampled plate} 2120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDROP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l_mdrop_d sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 400 0 0 {name=l_mdrop_g sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 420 430 0 0 {name=l_mdrop_s sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 420 400 0 0 {name=l_mdrop_b sig_type=std_logic lab=boot_bottom}
T {ties the gate to the bottom plate when off} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MRELEASE L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l_mrelease_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l_mrelease_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 840 430 0 0 {name=l_mrelease_d sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 840 400 0 0 {name=l_mrelease_b sig_type=std_logic lab=vdd}
T {overrides mkeep at turn-off} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MSTART L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l_mstart_d sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1220 400 0 0 {name=l_mstart_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 1260 430 0 0 {name=l_mstart_s sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1260 400 0 0 {name=l_mstart_b sig_type=std_logic lab=boot_bottom}
T {pulls pass_gate onto the bottom plate at turn-on} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 400 0 0 {name=MKEEP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l_mkeep_d sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1640 400 0 0 {name=l_mkeep_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 1680 430 0 0 {name=l_mkeep_s sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1680 400 0 0 {name=l_mkeep_b sig_type=std_logic lab=boot_bottom}
T {weak, so mrelease wins at turn-off} 1700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=MPENABLE1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l_mpenable1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 400 0 0 {name=l_mpenable1_g sig_type=std_logic lab=test}
C {lab_pin.sym} 2100 430 0 0 {name=l_mpenable1_d sig_type=std_logic lab=enable_stack1}
C {lab_pin.sym} 2100 400 0 0 {name=l_mpenable1_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MPENABLE2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l_mpenable2_s sig_type=std_logic lab=enable_stack1}
C {lab_pin.sym} 380 700 0 0 {name=l_mpenable2_g sig_type=std_logic lab=p1db}
C {lab_pin.sym} 420 730 0 0 {name=l_mpenable2_d sig_type=std_logic lab=enable}
C {lab_pin.sym} 420 700 0 0 {name=l_mpenable2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 700 0 0 {name=MNENABLE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=l_mnenable1_d sig_type=std_logic lab=enable}
C {lab_pin.sym} 800 700 0 0 {name=l_mnenable1_g sig_type=std_logic lab=test}
C {lab_pin.sym} 840 730 0 0 {name=l_mnenable1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 700 0 0 {name=l_mnenable1_b sig_type=std_logic lab=vss}
T {minimum nor} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=MNENABLE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 0 {name=l_mnenable2_d sig_type=std_logic lab=enable}
C {lab_pin.sym} 1220 700 0 0 {name=l_mnenable2_g sig_type=std_logic lab=p1db}
C {lab_pin.sym} 1260 730 0 0 {name=l_mnenable2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l_mnenable2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 700 0 0 {name=MPDISCHARGE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 0 {name=l_mpdischarge_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 700 0 0 {name=l_mpdischarge_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 1680 730 0 0 {name=l_mpdischarge_d sig_type=std_logic lab=discharge}
C {lab_pin.sym} 1680 700 0 0 {name=l_mpdischarge_b sig_type=std_logic lab=vdd}
T {minimum} 1700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 700 0 0 {name=MNDISCHARGE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l_mndischarge_d sig_type=std_logic lab=discharge}
C {lab_pin.sym} 2060 700 0 0 {name=l_mndischarge_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 2100 730 0 0 {name=l_mndischarge_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 700 0 0 {name=l_mndischarge_b sig_type=std_logic lab=vss}
T {minimum, falls 0.45 ns after enable at tt} 2120 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CBOOT W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l_cboot_c0 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 400 1030 0 0 {name=l_cboot_c1 sig_type=std_logic lab=boot_bottom}
T {100 fF: about 0.9 vdd on the gate after sharing} 440 1040 0 0 0.2 0.2 {}
C {capa.sym} 820 1000 0 0 {name=cwire_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 970 0 0 {name=l_cwire_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 820 1030 0 0 {name=l_cwire_out_m sig_type=std_logic lab=vss}
T {plate wire share} 860 1040 0 0 0.2 0.2 {}
C {capa.sym} 1240 1000 0 0 {name=cwire_gate m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 970 0 0 {name=l_cwire_gate_p sig_type=std_logic lab=gate}
C {lab_pin.sym} 1240 1030 0 0 {name=l_cwire_gate_m sig_type=std_logic lab=vss}
T {gate wire} 1280 1040 0 0 0.2 0.2 {}
C {capa.sym} 1660 1000 0 0 {name=cwire_well m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1660 970 0 0 {name=l_cwire_well_p sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1660 1030 0 0 {name=l_cwire_well_m sig_type=std_logic lab=vdd}
T {isolated well under the bottom-plate devices} 1700 1040 0 0 0.2 0.2 {}
C {ipin.sym} 0 100 0 0 {name=p1 lab=in}
C {opin.sym} 0 140 0 0 {name=p2 lab=out}
C {ipin.sym} 0 180 0 0 {name=p3 lab=p1d}
C {ipin.sym} 0 220 0 0 {name=p4 lab=p1db}
C {ipin.sym} 0 260 0 0 {name=p5 lab=test}
C {iopin.sym} 0 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 340 0 0 {name=p7 lab=vss}
