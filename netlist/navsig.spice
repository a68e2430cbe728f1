* modulator core
.subckt navsig inp inn plus minus clk reset test tpos tneg vrefp vrefn vcm vcmi ibias vdd vss

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss clockgen
xbias ibias vbp vbpc vbnc vbcm vdd vss bias

* reset complement for the pfets of the reset gates, minimum size because reset is static
xmresetp resetb reset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn resetb reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

xint1 inp inn x1p x1n plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb test tpos tneg
+ vrefp vrefn vcm vcmi vbp vbpc vbnc vbcm vdd vss int1
xint2 x1p x1n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vcm vcmi vbp vbpc vbnc vbcm vdd vss int2

xquant inp inn x1p x1n x2p x2n plus plusb belowb minus hp ln p2 p2b p2d test strobe vrefp vrefn vcm vdd vss quantizer
.ends navsig
