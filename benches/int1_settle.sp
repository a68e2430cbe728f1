navsig first integrator settling: 1.0 V differential output step in a lengthened p2
.include fixture.inc

* 16 ordinary cycles from 100 ns let the common mode settle after the reset, then two
* cycles with p2 stretched to 400 ns; stretched cycle k starts at t0 + k long
.param long=497.66n t0={100n+16*period} t1={t0+long} t2={t0+2*long}
vordinary ordinary 0 pulse(0 {vdd} 100n 0.2n 0.2n {period/2-0.2n} {period} 16)
vstretched clock_source ordinary pulse(0 {vdd} {t0} 0.2n 0.2n {period/2-0.2n} {long} 2)

* cycle 0 resets, the ordinary cycles take u = 0 and a zero code, stretched cycle 0 takes
* u = 0 and +1 (x1 to -0.5 V), stretched cycle 1 u = +1 FS and -1 (x1 to +0.5 V)
vreset reset_source 0 pwl(0 {vdd} {100n+period-10n} {vdd} {100n+period-9.8n} 0)
vplus plus_source 0 pwl(0 0 {t0+period/2+1.5n} 0 {t0+period/2+1.7n} {vdd} {t1+1n} {vdd} {t1+1.2n} 0)
vminus minus_source 0 pwl(0 0 {t1+period/2+1.5n} 0 {t1+period/2+1.7n} {vdd})
vinp inp_source 0 pwl(0 0.9 {t0+150n} 0.9 {t0+170n} 1.4)
vinn inn_source 0 pwl(0 0.9 {t0+150n} 0.9 {t0+170n} 0.4)
xbufreset reset_source 0 0 vddbench vddbench reset sky130_fd_sc_hd__buf_2
xinvreset reset_source 0 0 vddbench vddbench resetb sky130_fd_sc_hd__inv_2
xbufplus plus_source 0 0 vddbench vddbench plus sky130_fd_sc_hd__buf_2
xinvplus plus_source 0 0 vddbench vddbench plusb sky130_fd_sc_hd__inv_2
xbufminus minus_source 0 0 vddbench vddbench minus sky130_fd_sc_hd__buf_2
xinvminus minus_source 0 0 vddbench vddbench belowb sky130_fd_sc_hd__inv_2
rinp inp_source inp 50
cinp inp 0 2p
rinn inn_source inn 50
cinn inn 0 2p

xclockgen clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 clockgen
xbias ibias vbp vbpc vbnc vbcm vdd 0 bias
xint1 inp inn x1p x1n plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb 0 0 0
+ vrefp vrefn vcm vcmi vbp vbpc vbnc vbcm vdd 0 int1

* next stage as load: the second integrator and both summers with their comparators
xint2 x1p x1n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vcm vcmi vbp vbpc vbnc vbcm vdd 0 int2
xquant inp inn x1p x1n x2p x2n qplus qplusb qbelowb qminus qhigh qlow p2 p2b p2d 0 strobe vrefp vrefn vcm vdd 0 quantizer

.save v(x1p) v(x1n) v(p2) v(vdd)
.tran 2n {t2}

.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)
let half = v(vdd)[length(v(vdd))-1]/2
let stop = 100e-9 + 16*195.3125e-9 + 2*497.66e-9 - 2e-9
meas tran p2_rise when v(p2)=$&half rise=18
meas tran x1_start find x1 at=$&p2_rise
meas tran x1_final find x1 at=$&stop
let error = abs(x1 - x1_final)
meas tran last_out when error=0.0005 cross=last
let common = 500*(v(x1p) + v(x1n))
meas tran vocm_mv find common at=$&p2_rise
let settle_ns = (last_out - p2_rise)*1e9
let x1_step_mv = (x1_final - x1_start)*1000
print settle_ns x1_step_mv
.endc
.end
