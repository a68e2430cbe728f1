navsig second integrator loop gain by double injection, switches held in each phase, next stage as load
.include fixture.inc

* phases held from the supply; the control section flips the gains between p1 and p2
ep1 p1 0 vdd 0 0
ep1b p1b 0 vdd 0 1
ep1d p1d 0 vdd 0 0
ep1db p1db 0 vdd 0 1
ep2 p2 0 vdd 0 1
ep2b p2b 0 vdd 0 0
ep2d p2d 0 vdd 0 1
ep2db p2db 0 vdd 0 0

vclock clock_source 0 0
vinp inp 0 0.9
vinn inn 0 0.9
vx1p x1p 0 0.9
vx1n x1n 0 0.9

xbias ibias vbp vbpc vbnc vbcm vdd 0 bias
xnetwork x1p x1n outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db 0 vdd vcm vcmi vdd 0 int2_network
xota sump sumn drivep driven cmfb vbp vbpc vbnc vbcm vdd 0 ota2
xcmfb outp outn cmfb p1 p1b p2 p2b vcm vbcm vdd 0 cmfb
xquant inp inn x1p x1n outp outn qplus qplusb qbelowb qminus qhigh qlow p2 p2b p2d 0 0 vrefp vrefn vcm vdd 0 quantizer

* injection at the amplifier outputs: driver side drivep/driven, load side outp/outn
vinjp outp drivep dc 0 ac 0
vinjn outn driven dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* bench-only dc paths: held switches leave the summing nodes and the cmfb node without one.
* the inductors short at dc and are open above a few hertz; the cmfb path follows the
* level shift that the switched capacitors hold in operation
lsump sump vcmi 1e12
lsumn sumn vcmi 1e12
ecmservo cmservo 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb cmservo 1e12

* without a start near the held level, p1 converges only through the transient fallback,
* whose end point is not the dc solution
.nodeset v(outp)=0.9 v(outn)=0.9 v(drivep)=0.9 v(driven)=0.9

.include loop_control.inc
.end
