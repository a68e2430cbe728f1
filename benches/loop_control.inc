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
  let worst = 1
  foreach device @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt @m.xota.xm8.msky130_fd_pr__nfet_01v8 @m.xota.xm9.msky130_fd_pr__nfet_01v8 @m.xota.xm10.msky130_fd_pr__nfet_01v8 @m.xota.xm11.msky130_fd_pr__nfet_01v8 @m.xota.xm12.msky130_fd_pr__nfet_01v8 @m.xota.xm13.msky130_fd_pr__nfet_01v8
    let margin = {$device}[vds] - {$device}[vdsat]
    if margin < worst
      let worst = margin
    end
  end
  let headroom = 1000*worst
  echo "headroom_p{$phase}_mv = $&headroom"
  if worst < least
    let least = worst
  end

  alter vinjp acmag=0.5
  alter vinjn acmag=0.5
  alter vinjn acphase=180
  ac dec 40 1e3 3e9
  let va = v(drivep) - v(driven)
  let vb = v(outp) - v(outn)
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
  alter vinjp acmag=0.5
  alter vinjn acmag=0.5
  alter vinjn acphase=0
  ac dec 40 1e3 3e9
  let va = v(drivep) + v(driven)
  let vb = v(outp) + v(outn)
  set voltage_plot = $curplot
  alter vinjp acmag=0
  alter vinjn acmag=0
  alter iinjp acmag=0.5
  alter iinjn acmag=0.5
  alter iinjn acphase=0
  ac dec 40 1e3 3e9
  let ia = -i(vinjp) - i(vinjn)
  let va = {$voltage_plot}.va
  let vb = {$voltage_plot}.vb
  wrdata loop_cm_p{$phase}.txt va vb ia
  alter iinjp acmag=0
  alter iinjn acmag=0
end
let headroom_mv = 1000*least
echo "headroom_mv = $&headroom_mv"
.endc
