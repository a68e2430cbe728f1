navsig start-up from a supply ramp with every node at 0 V
.include cells.inc

.param vdd=1.8
.option klu
.param period=195.3125n ramp=1u

* supply, references and bias current ramp together from zero, each through its source impedance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 1n
vrefpsource refp_source 0 pwl(0 0 {ramp} 1.4)
rrefp refp_source vrefp 20
crefp vrefp 0 200p
vrefnsource refn_source 0 pwl(0 0 {ramp} 0.4)
rrefn refn_source vrefn 20
crefn vrefn 0 200p
vcmsource cm_source 0 pwl(0 0 {ramp} 0.9)
rcm cm_source vcm 20
ccm vcm 0 200p
vcmisource cmi_source 0 pwl(0 0 {ramp} 0.45)
rcmi cmi_source vcmi 20
ccmi vcmi 0 200p
ibias vdd ibias pwl(0 0 {ramp} 10u)
vbench vddbench 0 pwl(0 0 {ramp} {vdd})

* clock runs from the start; reset, test and the levels stay low
vclock clock_source 0 pulse(0 {vdd} {period} 0.2n 0.2n {period/2-0.2n} {period})
xclock1 clock_source 0 0 vddbench vddbench clock_inverted sky130_fd_sc_hd__inv_2
xclock2 clock_inverted 0 0 vddbench vddbench clk sky130_fd_sc_hd__inv_4
rinp vcm inp 50
cinp inp 0 2p
rinn vcm inn 50
cinn inn 0 2p

xdut inp inn plus minus clk 0 0 0 0 vrefp vrefn vcm vcmi ibias vdd 0 navsig

.save v(clk) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.xnetwork_xsp1_boot_top) v(xdut.xint1.xnetwork_xsp1_boot_bottom)
+ v(xdut.xint1.xnetwork_xsp2_boot_top) v(xdut.xint1.xnetwork_xsp2_boot_bottom)
+ v(xdut.xint1.xnetwork_xsn1_boot_top) v(xdut.xint1.xnetwork_xsn1_boot_bottom)
+ v(xdut.xint1.xnetwork_xsn2_boot_top) v(xdut.xint1.xnetwork_xsn2_boot_bottom)
.tran 10n {40*period} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup_waves.txt v(clk) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.xnetwork_xsp1_boot_top) v(xdut.xint1.xnetwork_xsp1_boot_bottom)
+ v(xdut.xint1.xnetwork_xsp2_boot_top) v(xdut.xint1.xnetwork_xsp2_boot_bottom)
+ v(xdut.xint1.xnetwork_xsn1_boot_top) v(xdut.xint1.xnetwork_xsn1_boot_bottom)
+ v(xdut.xint1.xnetwork_xsn2_boot_top) v(xdut.xint1.xnetwork_xsn2_boot_bottom)
.endc
.end
