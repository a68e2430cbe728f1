v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MREFP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l_mrefp_s sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 380 100 0 0 {name=l_mrefp_g sig_type=std_logic lab=refp_gate}
C {lab_pin.sym} 420 130 0 0 {name=l_mrefp_d sig_type=std_logic lab=plate}
C {lab_pin.sym} 420 100 0 0 {name=l_mrefp_b sig_type=std_logic lab=vdd}
T {3.5 kohm at 1.4 V, ss_cold} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MREFN L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l_mrefn_d sig_type=std_logic lab=plate}
C {lab_pin.sym} 800 100 0 0 {name=l_mrefn_g sig_type=std_logic lab=refn_gate}
C {lab_pin.sym} 840 130 0 0 {name=l_mrefn_s sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 840 100 0 0 {name=l_mrefn_b sig_type=std_logic lab=vss}
T {2.9 kohm at 0.4 V, ss_cold} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MCMN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l_mcmn_d sig_type=std_logic lab=plate}
C {lab_pin.sym} 1220 100 0 0 {name=l_mcmn_g sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1260 130 0 0 {name=l_mcmn_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 100 0 0 {name=l_mcmn_b sig_type=std_logic lab=vss}
T {lvt, carries the plate below 0.8 V} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 100 0 0 {name=MCMP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l_mcmp_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1640 100 0 0 {name=l_mcmp_g sig_type=std_logic lab=cm_gate_b}
C {lab_pin.sym} 1680 130 0 0 {name=l_mcmp_d sig_type=std_logic lab=plate}
C {lab_pin.sym} 1680 100 0 0 {name=l_mcmp_b sig_type=std_logic lab=vdd}
T {lvt, 6.5 kohm at 0.9 V, ss_cold} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=MFOOT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l_mfoot_d sig_type=std_logic lab=foot}
C {lab_pin.sym} 2060 100 0 0 {name=l_mfoot_g sig_type=std_logic lab=p2d}
C {lab_pin.sym} 2100 130 0 0 {name=l_mfoot_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 100 0 0 {name=l_mfoot_b sig_type=std_logic lab=vss}
T {shared, one decision conducts at a time} 2120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MUP L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l_mup_d sig_type=std_logic lab=refp_gate}
C {lab_pin.sym} 380 400 0 0 {name=l_mup_g sig_type=std_logic lab=up}
C {lab_pin.sym} 420 430 0 0 {name=l_mup_s sig_type=std_logic lab=foot}
C {lab_pin.sym} 420 400 0 0 {name=l_mup_b sig_type=std_logic lab=vss}
T {up to gate in one stage} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=MTP L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l_mtp_d sig_type=std_logic lab=refp_gate}
C {lab_pin.sym} 800 400 0 0 {name=l_mtp_g sig_type=std_logic lab=tp}
C {lab_pin.sym} 840 430 0 0 {name=l_mtp_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 400 0 0 {name=l_mtp_b sig_type=std_logic lab=vss}
T {test path as fast as up} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MPUP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l_mpup_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l_mpup_g sig_type=std_logic lab=up}
C {lab_pin.sym} 1260 430 0 0 {name=l_mpup_d sig_type=std_logic lab=refp_pull}
C {lab_pin.sym} 1260 400 0 0 {name=l_mpup_b sig_type=std_logic lab=vdd}
T {restores the gate in under 1 ns} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=MPP2DREFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l_mpp2drefp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 400 0 0 {name=l_mpp2drefp_g sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1680 430 0 0 {name=l_mpp2drefp_d sig_type=std_logic lab=refp_pull}
C {lab_pin.sym} 1680 400 0 0 {name=l_mpp2drefp_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=MPTP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l_mptp_s sig_type=std_logic lab=refp_pull}
C {lab_pin.sym} 2060 400 0 0 {name=l_mptp_g sig_type=std_logic lab=tp}
C {lab_pin.sym} 2100 430 0 0 {name=l_mptp_d sig_type=std_logic lab=refp_gate}
C {lab_pin.sym} 2100 400 0 0 {name=l_mptp_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MDN L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l_mdn_d sig_type=std_logic lab=refn_gate_b}
C {lab_pin.sym} 380 700 0 0 {name=l_mdn_g sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 730 0 0 {name=l_mdn_s sig_type=std_logic lab=foot}
C {lab_pin.sym} 420 700 0 0 {name=l_mdn_b sig_type=std_logic lab=vss}
T {dn input load as up} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 700 0 0 {name=MTN L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=l_mtn_d sig_type=std_logic lab=refn_gate_b}
C {lab_pin.sym} 800 700 0 0 {name=l_mtn_g sig_type=std_logic lab=tn}
C {lab_pin.sym} 840 730 0 0 {name=l_mtn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 700 0 0 {name=l_mtn_b sig_type=std_logic lab=vss}
T {test path as fast as dn} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=MPDN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 0 {name=l_mpdn_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l_mpdn_g sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 730 0 0 {name=l_mpdn_d sig_type=std_logic lab=refn_pull}
C {lab_pin.sym} 1260 700 0 0 {name=l_mpdn_b sig_type=std_logic lab=vdd}
T {as mpup} 1280 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 700 0 0 {name=MPP2DREFN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 0 {name=l_mpp2drefn_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 700 0 0 {name=l_mpp2drefn_g sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1680 730 0 0 {name=l_mpp2drefn_d sig_type=std_logic lab=refn_pull}
C {lab_pin.sym} 1680 700 0 0 {name=l_mpp2drefn_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 700 0 0 {name=MPTN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l_mptn_s sig_type=std_logic lab=refn_pull}
C {lab_pin.sym} 2060 700 0 0 {name=l_mptn_g sig_type=std_logic lab=tn}
C {lab_pin.sym} 2100 730 0 0 {name=l_mptn_d sig_type=std_logic lab=refn_gate_b}
C {lab_pin.sym} 2100 700 0 0 {name=l_mptn_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNREFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l_mnrefn_d sig_type=std_logic lab=refn_gate}
C {lab_pin.sym} 380 1000 0 0 {name=l_mnrefn_g sig_type=std_logic lab=refn_gate_b}
C {lab_pin.sym} 420 1030 0 0 {name=l_mnrefn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l_mnrefn_b sig_type=std_logic lab=vss}
T {drives 1 fF gate} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MPREFN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 970 0 0 {name=l_mprefn_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1000 0 0 {name=l_mprefn_g sig_type=std_logic lab=refn_gate_b}
C {lab_pin.sym} 840 1030 0 0 {name=l_mprefn_d sig_type=std_logic lab=refn_gate}
C {lab_pin.sym} 840 1000 0 0 {name=l_mprefn_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MZA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l_mza_d sig_type=std_logic lab=cm_gate_b}
C {lab_pin.sym} 1220 1000 0 0 {name=l_mza_g sig_type=std_logic lab=za}
C {lab_pin.sym} 1260 1030 0 0 {name=l_mza_s sig_type=std_logic lab=cm_stack}
C {lab_pin.sym} 1260 1000 0 0 {name=l_mza_b sig_type=std_logic lab=vss}
T {stack of three into 17 fF} 1280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1000 0 0 {name=MZB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 0 {name=l_mzb_d sig_type=std_logic lab=cm_stack}
C {lab_pin.sym} 1640 1000 0 0 {name=l_mzb_g sig_type=std_logic lab=zb}
C {lab_pin.sym} 1680 1030 0 0 {name=l_mzb_s sig_type=std_logic lab=foot}
C {lab_pin.sym} 1680 1000 0 0 {name=l_mzb_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1000 0 0 {name=MTZ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l_mtz_d sig_type=std_logic lab=cm_gate_b}
C {lab_pin.sym} 2060 1000 0 0 {name=l_mtz_g sig_type=std_logic lab=tz}
C {lab_pin.sym} 2100 1030 0 0 {name=l_mtz_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1000 0 0 {name=l_mtz_b sig_type=std_logic lab=vss}
T {drives 17 fF} 2120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPP2DCM L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l_mpp2dcm_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l_mpp2dcm_g sig_type=std_logic lab=p2d}
C {lab_pin.sym} 420 1330 0 0 {name=l_mpp2dcm_d sig_type=std_logic lab=cm_pull}
C {lab_pin.sym} 420 1300 0 0 {name=l_mpp2dcm_b sig_type=std_logic lab=vdd}
T {static pull-up with mpza and mpzb} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1300 0 0 {name=MPTZ L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 0 {name=l_mptz_s sig_type=std_logic lab=cm_pull}
C {lab_pin.sym} 800 1300 0 0 {name=l_mptz_g sig_type=std_logic lab=tz}
C {lab_pin.sym} 840 1330 0 0 {name=l_mptz_d sig_type=std_logic lab=cm_gate_b}
C {lab_pin.sym} 840 1300 0 0 {name=l_mptz_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MNCM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l_mncm_d sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1220 1300 0 0 {name=l_mncm_g sig_type=std_logic lab=cm_gate_b}
C {lab_pin.sym} 1260 1330 0 0 {name=l_mncm_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l_mncm_b sig_type=std_logic lab=vss}
T {drives 2 fF of mcmn gate} 1280 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1300 0 0 {name=MPCM L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l_mpcm_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 1300 0 0 {name=l_mpcm_g sig_type=std_logic lab=cm_gate_b}
C {lab_pin.sym} 1680 1330 0 0 {name=l_mpcm_d sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1680 1300 0 0 {name=l_mpcm_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 1600 0 0 {name=MPZA L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1570 0 0 {name=l_mpza_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1600 0 0 {name=l_mpza_g sig_type=std_logic lab=za}
C {lab_pin.sym} 840 1630 0 0 {name=l_mpza_d sig_type=std_logic lab=cm_pull}
C {lab_pin.sym} 840 1600 0 0 {name=l_mpza_b sig_type=std_logic lab=vdd}
T {keeps cm_gate_b driven when za is low} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=MPZB L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l_mpzb_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l_mpzb_g sig_type=std_logic lab=zb}
C {lab_pin.sym} 1260 1630 0 0 {name=l_mpzb_d sig_type=std_logic lab=cm_pull}
C {lab_pin.sym} 1260 1600 0 0 {name=l_mpzb_b sig_type=std_logic lab=vdd}
T {as mpza} 1280 1640 0 0 0.2 0.2 {}
C {capa.sym} 400 1600 0 0 {name=cwire_plate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1570 0 0 {name=l_cwire_plate_p sig_type=std_logic lab=plate}
C {lab_pin.sym} 400 1630 0 0 {name=l_cwire_plate_m sig_type=std_logic lab=vss}
T {plate wire share} 440 1640 0 0 0.2 0.2 {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=plate}
C {ipin.sym} 0 140 0 0 {name=p2 lab=up}
C {ipin.sym} 0 180 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 220 0 0 {name=p4 lab=za}
C {ipin.sym} 0 260 0 0 {name=p5 lab=zb}
C {ipin.sym} 0 300 0 0 {name=p6 lab=p2d}
C {ipin.sym} 0 340 0 0 {name=p7 lab=tp}
C {ipin.sym} 0 380 0 0 {name=p8 lab=tn}
C {ipin.sym} 0 420 0 0 {name=p9 lab=tz}
C {iopin.sym} 0 460 0 0 {name=p10 lab=vrefp}
C {iopin.sym} 0 500 0 0 {name=p11 lab=vrefn}
C {iopin.sym} 0 540 0 0 {name=p12 lab=vcm}
C {iopin.sym} 0 580 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 620 0 0 {name=p14 lab=vss}
