* int1 as the stack is drawn, with the summing nodes on pins
* p2db reaches no device in int1, so the stack has no pin for it
.subckt int1_core inp inn sump sumn x1p x1n plus plusb belowb minus vcmi p1 p1b p1d p1db p2 p2b p2d reset resetb
+ test tpos tneg vrefp vrefn vcm vbp vbpc vbnc vbcm vdd vss
xnetwork inp inn x1p x1n sump sumn plus plusb belowb minus p1 p1b p1d p1db p2 p2b p2d p2db reset resetb test tpos tneg
+ vrefp vrefn vcm vcmi vdd vss int1_network
xota sump sumn x1p x1n cmfb vbp vbpc vbnc vbcm vdd vss ota1
xcmfb x1p x1n cmfb p1 p1b p2 p2b vcm vbcm vdd vss cmfb
.ends int1_core
