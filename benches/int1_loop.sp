navsig first integrator loop gain by double injection at the ota1 gates, switches held in each phase, next stage as load
.include ../netlist/int2.spice
.include ../netlist/quantizer.spice

* next-stage cells for a configuration that lists int1 alone; where signoff supplies them, its copies come first
.include ../build/cells/bias.spice
.include ../build/cells/ota2.spice
.include ../build/cells/cmfb.spice
.include ../build/cells/summer.spice
.include ../build/cells/strongarm.spice
.option klu

* supply and references, each through its source resistance and decoupling
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 1n
vrefpsource refp_source 0 1.4
rrefp refp_source vrefp 20
crefp vrefp 0 200p
vrefnsource refn_source 0 0.4
rrefn refn_source vrefn 20
crefn vrefn 0 200p
vcmsource cm_source 0 0.9
rcm cm_source vcm 20
ccm vcm 0 200p
vcmisource cmi_source 0 0.45
rcmi cmi_source vcmi 20
ccmi vcmi 0 200p
ibias vdd ibias 10u

* phases held from the supply; the control section flips the gains between p1 and p2
ep1 p1 0 vdd 0 0
ep1b p1b 0 vdd 0 1
ep1d p1d 0 vdd 0 0
ep1db p1db 0 vdd 0 1
ep2 p2 0 vdd 0 1
ep2b p2b 0 vdd 0 0
ep2d p2d 0 vdd 0 1
ep2db p2db 0 vdd 0 0

* code held at zero, so the left plates sit at vcm in p2
eplusb plusb 0 vdd 0 1
ebelowb belowb 0 vdd 0 1
vinp inp 0 0.9
vinn inn 0 0.9

xbias ibias vbp vbpc vbnc vbcm vdd 0 bias
xdut inp inn outp outn 0 plusb belowb 0 p1 p1b p1d p1db p2 p2b p2d p2db 0 vdd 0 0 0
+ vrefp vrefn vcm vcmi vbp vbpc vbnc vbcm vdd 0 sump sump_gate sumn sumn_gate cmfb cmfb_gate int1_cut
xint2 outp outn x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db 0 vdd vcm vcmi vbp vbpc vbnc vbcm vdd 0 int2
xquant inp inn outp outn x2p x2n qplus qplusb qbelowb qminus qhigh qlow p2 p2b p2d 0 0 vrefp vrefn vcm vdd 0 quantizer

* injection at the cut: the summing nodes and the cmfb net drive, the ota1 gates load
vinjp sump_gate sump dc 0 ac 0
vinjn sumn_gate sumn dc 0 ac 0
iinjp 0 sump_gate dc 0 ac 0
iinjn 0 sumn_gate dc 0 ac 0
vinjc cmfb_gate cmfb dc 0 ac 0
iinjc 0 cmfb_gate dc 0 ac 0

* bench-only dc paths: held switches leave the summing nodes and the cmfb node without one.
* the inductors short at dc and are open above a few hertz; the cmfb path follows the
* level shift that the switched capacitors hold in operation
lsump sump vcmi 1e12
lsumn sumn vcmi 1e12
ecmservo cmservo 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb cmservo 1e12

* without a start near the held level, p1 converges only through the transient fallback,
* whose end point is not the dc solution
.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let least = 1
foreach phase 2 1
  if $phase = 1
    alter ep1 gain=1
    alter ep1b gain=0
    alter ep1d gain=1
    alter ep1db gain=0
    alter ep2 gain=0
    alter ep2b gain=1
    alter ep2d gain=0
    alter ep2db gain=1
  end
  op
  let vocm = 1000*(v(outp) + v(outn))/2
  echo "vocm_p{$phase}_mv = $&vocm"

  * extracted devices may have drain and source swapped, so the margin takes |vds|
  let worst = 1
  foreach device $amplifier_devices
    let margin = abs({$device}[vds]) - {$device}[vdsat]
    if margin < worst
      let worst = margin
    end
  end
  let headroom = 1000*worst
  echo "headroom_p{$phase}_mv = $&headroom"
  if worst < least
    let least = worst
  end

  * differential loop
  alter vinjp acmag=0.5
  alter vinjn acmag=0.5
  alter vinjn acphase=180
  ac dec 40 1e3 3e9
  let va = v(sump) - v(sumn)
  let vb = v(sump_gate) - v(sumn_gate)
  set voltage_plot = $curplot
  alter vinjp acmag=0
  alter vinjn acmag=0
  alter iinjp acmag=0.5
  alter iinjn acmag=0.5
  alter iinjn acphase=180
  ac dec 40 1e3 3e9
  let ia = i(vinjn) - i(vinjp)
  let va = {$voltage_plot}.va
  let vb = {$voltage_plot}.vb
  wrdata loop_diff_p{$phase}.txt va vb ia
  alter iinjp acmag=0
  alter iinjn acmag=0

  * cmfb loop
  alter vinjc acmag=1
  ac dec 40 1e3 3e9
  let va = v(cmfb)
  let vb = v(cmfb_gate)
  set voltage_plot = $curplot
  alter vinjc acmag=0
  alter iinjc acmag=1
  ac dec 40 1e3 3e9
  let ia = -i(vinjc)
  let va = {$voltage_plot}.va
  let vb = {$voltage_plot}.vb
  wrdata loop_cm_p{$phase}.txt va vb ia
  alter iinjc acmag=0
end
let headroom_mv = 1000*least
echo "headroom_mv = $&headroom_mv"
.endc
.end
