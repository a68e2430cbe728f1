quantizer decision and code against the rise of p2d near a threshold tie
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/clockgen.spice
.include ../build/cells/summer.spice
.include ../build/cells/strongarm.spice
.include ../build/cells/dacswitch.spice
.include ../netlist/quantizer.spice
.param vdd=1.8
.param period=195.3125n

* the cycle strobed near 108 ns sets the code before, the one near 304 ns is the tie at one threshold
* side 1 is the +0.5 FS threshold and -1 the -0.5 FS one, and the trip point is in uV from it,
* in two parameters because an alterparam value keeps six digits
* prior is the code before and other the trip point of the other threshold, which sets a code of -1 or +1 before
.param side=1 shift=0 fraction=0 prior=0 other=-0.5
.param small=10u large=10m
.param threshold={0.5*side+(shift+fraction)*1e-6}
.param before={(1-abs(prior))*(threshold-side*large) + abs(prior)*(other+prior*large)}

vdd vdd 0 {vdd}
vclock vdd vddclock 0
* clk starts low, so the summers reset before the first strobe
vsource source 0 pulse({vdd} 0 10n 0.2n 0.2n {period/2-0.2n} {period})
xdriver source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vddclock 0 clockgen

* switch gates of the rest of the core
xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp1d p1d 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcp1db p1db 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
xcp2d p2d 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 mf=1
xcp2db p2db 0 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06 mf=1
.include quant_references.inc

* one input a cycle, changed in p2: the code before, the tie, then 10 mV inside and 10 mV beyond the threshold
vup upsource 0 pwl(0 {0.9+before/2} 200n {0.9+before/2} 201n {0.9+(threshold+side*small)/2}
+ 400n {0.9+(threshold+side*small)/2} 401n {0.9+(threshold-side*large)/2} 595n {0.9+(threshold-side*large)/2}
+ 596n {0.9+(threshold+side*large)/2})
vun unsource 0 pwl(0 {0.9-before/2} 200n {0.9-before/2} 201n {0.9-(threshold+side*small)/2}
+ 400n {0.9-(threshold+side*small)/2} 401n {0.9-(threshold-side*large)/2} 595n {0.9-(threshold-side*large)/2}
+ 596n {0.9-(threshold+side*large)/2})
rup upsource up 100
run unsource un 100

* integrator outputs at rest
rx1p vcm x1p 200
rx1n vcm x1n 200
rx2p vcm x2p 200
rx2n vcm x2n 200

xquantizer up un x1p x1n x2p x2n plus plusb belowb minus hp ln p2 p2b p2d 0 strobe vrefp vrefn vcm vdd 0 quantizer

* the four dac switches of int1 on their plates, test levels off, and the drawn wiring of the code lines
xdp1 platep1 plus minus plusb belowb p2d 0 0 0 vrefp vrefn vcm vdd 0 dacswitch
xdp2 platep2 plus minus plusb belowb p2d 0 0 0 vrefp vrefn vcm vdd 0 dacswitch m=3
xdn1 platen1 minus plus plusb belowb p2d 0 0 0 vrefp vrefn vcm vdd 0 dacswitch
xdn2 platen2 minus plus plusb belowb p2d 0 0 0 vrefp vrefn vcm vdd 0 dacswitch m=3
xcsp1 0 platep1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsp2 0 platep2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=3
xcsn1 0 platen1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1
xcsn2 0 platen2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=3
.include code_wiring.inc

.control
set num_threads=1

* four transitions, each 10 uV beyond the trip point found after its own code before:
* 0 to +1, 0 to -1, -1 to +1 and +1 to -1
* the search runs in x, the distance from the threshold towards the side where its comparator sets
let falls = 0
let race = 1
let decide = 0
let code_errors = 0
let straddled = 1
let fine_runs = 0
let bracket_uv = 0
let margins = vector(5)
foreach transition 1 2 3 4
  setplot const
  let side = 1
  let prior = 0
  let other = -0.5
  if $transition = 2 or $transition = 4
    let side = -1
  end
  if $transition = 3
    let prior = -1
    let other = -0.5 + lowtrip*1e-6
  end
  if $transition = 4
    let prior = 1
    let other = 0.5 + hightrip*1e-6
  end
  if side > 0
    set code = plus
    set latch = xquantizer.xcomparehigh
  else
    set code = minus
    set latch = xquantizer.xcomparelow
  end
  set side = "$&side"
  set prior = "$&prior"
  set other = "$&other"
  alterparam side = $side
  alterparam prior = $prior
  alterparam other = $other

  * coarse bisection at 1 ns steps, which tip the latch by numerical error near a tie
  * every transition takes its own, since the code before moves the trip point by more than 2 mV at ss_cold
  let low = -100000
  let high = 100000
  let step = 0
  while step < 12
    let middle = (low + high)/2
    let shift = $side*middle
    set trial = "$&shift"
    alterparam shift = $trial
    alterparam fraction = 0
    alterparam small = 0
    reset
    save $code
    tran 1n 325n
    let last = v($code)[length(v($code)) - 1]
    set decision = "$&last"
    setplot const
    if $decision > 0.9
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  * fine search at 20 ps steps
  * the coarse result lands up to 2.9 mV from the fine trip point (0 to -1 at tt), so the bracket starts 5 mV either side
  * each decision moves one end of the bracket, and the latch differential sampled over the strobe places the next trial
  let low = middle - 5000
  let high = middle + 5000
  let samples = 64
  let index = vector(samples)
  let figure = vector(samples)
  let lowfigure = vector(samples)
  let highfigure = vector(samples)
  let lastfigure = vector(samples)
  let previousfigure = vector(samples)
  let lowknown = 0
  let highknown = 0
  let lastx = 0
  let previousx = 0
  let direction = 0
  let limit = 0
  let back1 = high - low
  let back2 = high - low
  let back3 = high - low
  let runs = 0
  while runs < 14 and high - low > 0.25
    let width = high - low
    let trial = (low + high)/2
    let found = 0

    * regula falsi (Illinois) at the latest sample where both ends are still linear
    if lowknown and highknown
      let usable = (lowfigure lt 0)*(highfigure gt 0)*(abs(lowfigure) lt limit)*(abs(highfigure) lt limit)
      let pick = vecmax(usable*(index + 1)) - 1
      if pick >= 0
        let estimate = low - lowfigure[pick]*width/(highfigure[pick] - lowfigure[pick])
        let found = 1
      end
    end

    * all runs on one side so far: secant through the last two
    if (lowknown + highknown = 1) and (runs > 1)
      let usable = (lastfigure*direction gt 0)*(previousfigure*direction gt 0)*(abs(lastfigure) lt limit)*(abs(previousfigure) lt limit)
      let usable = usable*(abs(lastfigure - previousfigure) gt 0)
      let pick = vecmax(usable*(index + 1)) - 1
      if pick >= 0
        let estimate = lastx - lastfigure[pick]*(lastx - previousx)/(lastfigure[pick] - previousfigure[pick])
        let found = 1
      end
    end

    * keep 0.1 uV from either end, so that an estimate at the tie ends the search on the next decision
    if found
      if estimate < low + 0.1
        let estimate = low + 0.1
      end
      if estimate > high - 0.1
        let estimate = high - 0.1
      end

      * the halving acts only on the third run from one side, so the bracket gets three runs to halve
      if estimate > low and estimate < high and width <= back3/2
        let trial = estimate
      end
    end

    let shift = $side*trial
    let whole = floor(shift)
    let part = shift - whole
    set whole = "$&whole"
    set part = "$&part"
    let trial = $side*($whole + $part)
    alterparam shift = $whole
    alterparam fraction = $part
    alterparam small = 0
    reset
    save hp xquantizer.hn xquantizer.lp ln $code strobe vdd {$latch}.latchp {$latch}.latchn
    tran 1n 325n 0 0.02n

    * a comparator output that falls before the strobe does is a reversal
    let half = 0.5*v(vdd)[0]
    let count = 0
    meas tran opened when v(strobe)=$&half rise=1 td=295n
    meas tran closed when v(strobe)=$&half fall=1 td=295n
    foreach rail hp xquantizer.hn xquantizer.lp ln
      let drop = 1
      meas tran drop when v($rail)=$&half fall=1 td=$&opened
      if drop < closed
        let count = count + 1
      end
    end

    let spread = v({$latch}.latchn) - v({$latch}.latchp)
    let sample = 0
    while sample < samples
      let moment = opened + (closed - opened)*sample/samples
      meas tran level find spread at=$&moment
      let const.figure[sample] = level
      let sample = sample + 1
    end
    let const.limit = v(vdd)[0]/3
    let decided = v($code)[length(v($code)) - 1] gt 0.9
    set decision = "$&decided"
    set count = "$&count"
    setplot const
    let falls = falls + $count
    let shown = $side*trial
    echo transition $transition: fine run at $&shown uV from the threshold decides $decision

    let previousx = lastx
    let previousfigure = lastfigure
    let lastx = trial
    let lastfigure = figure
    if $decision = 1
      if direction = 1
        let lowfigure = lowfigure/2
      end
      let high = trial
      let highfigure = figure
      let highknown = 1
      let direction = 1
    else
      if direction = -1
        let highfigure = highfigure/2
      end
      let low = trial
      let lowfigure = figure
      let lowknown = 1
      let direction = -1
    end
    let back3 = back2
    let back2 = back1
    let back1 = width
    let runs = runs + 1
  end

  * a tie outside the starting bracket leaves one end untried
  let trip = $side*(low + high)/2
  if $transition = 1
    let hightrip = trip
  end
  if $transition = 2
    let lowtrip = trip
  end
  if $transition = 3
    let highafterminus = trip
  end
  if $transition = 4
    let lowafterplus = trip
  end
  if lowknown + highknown < 2
    let straddled = 0
  end
  if high - low > bracket_uv
    let bracket_uv = high - low
  end
  let fine_runs = fine_runs + runs

  * 10 uV beyond the trip point; after 0 to +1 also 10 mV inside and 10 mV beyond it
  let whole = floor(trip)
  let part = trip - whole
  set whole = "$&whole"
  set part = "$&part"
  alterparam shift = $whole
  alterparam fraction = $part
  alterparam small = 10u
  reset
  save hp xquantizer.hn xquantizer.lp ln plus plusb belowb minus strobe p2d vdd
  if $transition = 1
    tran 1n 730n 0 0.02n
  else
    tran 1n 340n 0 0.02n
  end

  let codes = vector(4)*0
  let codes[0] = $prior
  let codes[1] = $side
  let cycles = 2
  if $transition = 1
    let codes[3] = 1
    let cycles = 4
  end
  meas tran supply find v(vdd) at=10n
  let half = 0.5*supply

  let cycle = 1
  while cycle < cycles
    let from = cycle*195.3125n + 100n
    meas tran opened when v(strobe)=$&half rise=1 td=$&from
    meas tran closed when v(strobe)=$&half fall=1 td=$&from
    meas tran connect when v(p2d)=$&half rise=1 td=$&from
    let until = opened + 30n
    foreach rail hp xquantizer.hn xquantizer.lp ln
      let drop = 1
      meas tran drop when v($rail)=$&half fall=1 td=$&opened
      if drop < closed
        let const.falls = const.falls + 1
      end
    end

    * results go to the constants plot, since every run starts a plot of its own
    * the last crossing of any code line in the 30 ns after the strobe makes the dac gates valid, before or after p2d
    * every line whose level changes must cross, and every line must end at the level of the cycle's code
    let now = codes[cycle]
    let then = codes[cycle - 1]
    let latest = opened
    foreach line plus plusb belowb minus
      let target = now gt 0
      let previous = then gt 0
      strcmp name $line plusb
      if $name = 0
        let target = now le 0
        let previous = then le 0
      end
      strcmp name $line belowb
      if $name = 0
        let target = now ge 0
        let previous = then ge 0
      end
      strcmp name $line minus
      if $name = 0
        let target = now lt 0
        let previous = then lt 0
      end
      let moved = 0
      meas tran moved when v($line)=$&half cross=last from=$&opened to=$&until
      if moved > latest
        let latest = moved
      end
      let final = -1
      meas tran final find v($line) at=$&until
      if (final gt half) ne target or final < -0.5 or (target ne previous and moved = 0)
        let const.code_errors = const.code_errors + 1
        echo transition $transition, cycle $&cycle: $line does not reach the code $&now
      end
    end
    if cycle = 1
      let const.margins[$transition] = connect - latest
      if connect - latest < const.race
        let const.race = connect - latest
      end
    else
      if latest - opened > const.decide
        let const.decide = latest - opened
      end
    end
    let cycle = cycle + 1
  end
end

* a transition that did not happen has no margin
setplot const
if straddled = 0 or code_errors > 0
  let race = 0
end
let race_margin_ns = race*1e9
let race_zero_plus_ns = margins[1]*1e9
let race_zero_minus_ns = margins[2]*1e9
let race_minus_plus_ns = margins[3]*1e9
let race_plus_minus_ns = margins[4]*1e9
let strobe_to_valid_10mv_ns = decide*1e9
let strobe_falls = falls
let trip_fs = 0.5 + hightrip*1e-6
let trip_low_fs = -0.5 + lowtrip*1e-6
let trip_after_minus_fs = 0.5 + highafterminus*1e-6
let trip_low_after_plus_fs = -0.5 + lowafterplus*1e-6

print race_margin_ns
print race_zero_plus_ns
print race_zero_minus_ns
print race_minus_plus_ns
print race_plus_minus_ns
print strobe_to_valid_10mv_ns
print strobe_falls
print code_errors
print trip_fs
print trip_low_fs
print trip_after_minus_fs
print trip_low_after_plus_fs
print bracket_uv
print fine_runs
.endc
.end
