* whole core with its pins driven as on the board
.include fixture.inc

* bypass and trtol = 10 (default 7) cut the extracted core's CPU by a fifth
* and kept every count within one in the A/B runs at all four corners
.option bypass=1 trtol=10

vclock clock_source 0 pulse(0 {vdd} {period} 1n 1n {period/2-1n} {period})

* input pins: source resistance and pin capacitance
rinp inp_source inp 50
cinp inp 0 2p
rinn inn_source inn 50
cinn inn 0 2p

xdut inp inn plus minus clk reset test tpos tneg vrefp vrefn vcm vcmi ibias vdd 0 navsig

* output loads: a kit inverter each
xloadp plus 0 0 vddbench vddbench plus_load sky130_fd_sc_hd__inv_1
xloadm minus 0 0 vddbench vddbench minus_load sky130_fd_sc_hd__inv_1
