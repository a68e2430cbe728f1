navsig -3 dBFS sine at bin 3 of a 2048-cycle record, transistors, devices noiseless
.include core.inc

* 7.5 kHz is exactly 3 cycles of a 2048-period record; the record starts at cycle 64
.param amplitude=0.353973 frequency={3/(2048*period)}
vreset reset_source 0 pwl(0 {vdd} {3*period-10n} {vdd} {3*period-9.8n} 0)
vtest test_source 0 0
vtneg tneg_source 0 0
vtpos tpos_source 0 0
vinp inp_source 0 sin(0.9 {amplitude} {frequency} 0 0 0)
vinn inn_source 0 sin(0.9 {-amplitude} {frequency} 0 0 0)
rreset reset_source reset 1k
rtest test_source test 1k
rtneg tneg_source tneg 1k
rtpos tpos_source tpos 1k

.save v(clk) v(plus) v(minus) v(xdut.x2p) v(xdut.x2n) v(xdut.p2d)
+ v(xdut.xint1.xnetwork_xdp1_refp_gate) v(xdut.xint1.xnetwork_xdp1_refn_gate) v(xdut.xint1.xnetwork_xdp1_cm_gate)
.tran 10n {2113*period+10n}

.control
set num_threads=1
run
let x2_size = 1000*abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x2_peak_mv max x2_size from=3u

* from each rising clock edge to the fall of p2d: x2 has settled, the code and the dac gates hold
let half = 0.5*vecmax(v(clk))
let window = (v(clk) gt half)*(v(xdut.p2d) gt half)
let settled = x2_size*window
meas tran x2_settled_mv max settled from=3u

* p side of unit 1 against the pins; a cycle read wrong all through its window counts one
let refp = v(xdut.xint1.xnetwork_xdp1_refp_gate) lt half
let refn = v(xdut.xint1.xnetwork_xdp1_refn_gate) gt half
let zero = v(xdut.xint1.xnetwork_xdp1_cm_gate) gt half
let code = (v(plus) gt half) - (v(minus) gt half)
let wrong = ((((refp + refn + zero) ne 1) + ((refp - refn) ne code)) gt 0)*window
meas tran wrong_time integ wrong from=3u
meas tran window_time integ window from=3u
* 2098 windows, from cycle 16 to the end of the run
let dac_mismatch_cycles = 2098*wrong_time/window_time
print dac_mismatch_cycles
set wr_singlescale
set wr_vecnames
wrdata sine_waves.txt v(clk) v(plus) v(minus)
.endc
.end
