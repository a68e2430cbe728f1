navsig conversion of +0.5 FS and -0.5 FS DC through the input pins
.include core.inc

* segments start at cycles 2 and 147, each with one reset cycle
.param step={148*period-10n}
vreset reset_source 0 pwl(0 {vdd} {3*period-10n} {vdd} {3*period-9.8n} 0
+ {148*period-10n} 0 {148*period-9.8n} {vdd} {149*period-10n} {vdd} {149*period-9.8n} 0)
vtest test_source 0 0
vtneg tneg_source 0 0
vtpos tpos_source 0 0
vinp inp_source 0 pwl(0 1.15 {step} 1.15 {step+20n} 0.65)
vinn inn_source 0 pwl(0 0.65 {step} 0.65 {step+20n} 1.15)
rreset reset_source reset 1k
rtest test_source test 1k
rtneg tneg_source tneg 1k
rtpos tpos_source tpos 1k

.save v(clk) v(plus) v(minus) v(xdut.strobe) v(xdut.p2d) v(xdut.hp) v(xdut.xquant.hn) v(xdut.xquant.lp) v(xdut.ln)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.xnetwork_xdp1_refp_gate) v(xdut.xint1.xnetwork_xdp1_refn_gate) v(xdut.xint1.xnetwork_xdp1_cm_gate)
.tran 10n {293*period+10n}

.control
set num_threads=1
run
let x1_size = 1000*abs(v(xdut.x1p) - v(xdut.x1n))
meas tran x1_peak_mv max x1_size from=3u
let x2_size = 1000*abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x2_peak_mv max x2_size from=3u
set wr_singlescale
set wr_vecnames
* the code reader takes the DAC switch gates by their short names
let refp_gate = v(xdut.xint1.xnetwork_xdp1_refp_gate)
let refn_gate = v(xdut.xint1.xnetwork_xdp1_refn_gate)
let cm_gate = v(xdut.xint1.xnetwork_xdp1_cm_gate)
wrdata convert_waves.txt v(clk) v(plus) v(minus) v(xdut.strobe) v(xdut.p2d) v(xdut.hp) v(xdut.xquant.hn) v(xdut.xquant.lp) v(xdut.ln) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) refp_gate refn_gate cm_gate
.endc
.end
