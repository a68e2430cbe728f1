Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Spectrum window
---------------

An ideal loop read 76 to 77 dB SNDR through numpy's Hann window against 86.6 to 102 dB through a periodic one. The symmetric window is not zero at the record's ends, so a bin-3 tone leaks into the noise bins 5 to 8 at about -77 dBc. The spectrum script uses the periodic window, and a test holds the symmetric one below the row.

Bench helpers
-------------

The first version of the code reader took the level held at each rising clock edge as the decision of that cycle. The decision made during p1 of a cycle is only read at the next rising edge, so every count window was shifted by one cycle. The reader now drops the first edge, and a test checks the alignment on a waveform with known codes.

Integrator sign
---------------

The first whole-core run at +0.5 FS settled into long runs of +1 and -1 codes, with X1 and X2 beyond ±1.7 V. Both integrators had a gain of -0.5 instead of +0.5. The charge that the p-side sampling capacitor delivers in p2 raises the output on the far side of the feedback capacitor it meets, so with the p-side capacitor on the summing node whose feedback capacitors lead to x1n, x1 = x1p - x1n fell. The p-side sampling capacitors of both integrators now switch onto sumn, whose feedback capacitors lead to the p-side output.

Common mode at start
--------------------

After the DC operating point and a reset, both integrators' output common modes sat near 0.2 V and took about 35 cycles to reach 0.9 V. While they were low, the summers' top plates fell to 0.4 V during p1 and the comparators decided wrongly. Two nodes were slow. vbcm was charged by 5 µA into about 22 pF of long sink gates, so the sinks stayed weak for about 4 µs. The switched-capacitor CMFB then moved about 2.3 pF of CMFB-controlled sink gate a side with 100 fF refresh capacitors, correcting about 4 % of the error each cycle. The vbcm branch of the bias cell now runs at 20 µA, and the CMFB-controlled sinks are L = 4 µm devices carrying 1/8 of the sink current, about 0.2 pF a side. The whole core's common modes now settle in 11 to 13 cycles from a supply ramp.

PMOS current sources
--------------------

A regular pfet_01v8 at L = 4 µm passed only 9 nA at 1 V source to gate at -40 C, because its threshold is near 1.2 V there. Every PMOS source and cascode in the OTAs and the bias cell is a pfet_01v8_lvt.

OTA output common mode
----------------------

With vbcm taken from a plain diode, the output common mode sat 60 to 80 mV below vcm, because the mirror's Vds differed from the OTA's. vbcm now comes from a replica of one OTA branch. When the CMFB devices were later shortened to L = 4 µm at the density of the L = 10 µm sinks, the common mode rose 32 to 44 mV, because the shorter device's threshold differs and its small gm could not absorb the tail's excess. Its width and both tails were trimmed, which puts every corner within 10 mV of vcm.

ota1 noise and slew
-------------------

A 36/1.4 µm input pair gave -97.7 dBFS in band at ss_hot, at the edge of the budget. The pair is now 170/0.6 µm (102 µm² each) with sinks at L = 10 µm. The slew rate first stopped near 41 V/µs, because half the tail charges about 1.9 pF a side and the step through Ci first kicks the output the wrong way. The tail is now 88 µA with 44 µA top sources.

ota2 gain at full swing
-----------------------

At 1.25 V output the L = 0.5 µm PMOS cascode sat at the edge of saturation, so ota2's gain fell to 40.8 dB at ss_hot at ±0.35 V per side. Raising vbpc or widening the cascode did not help. L = 2 µm cascodes at lower current density with vbpc raised give 47.3 dB, and a 20 µm² input pair restores the GBW that their drain capacitance took.

Comparator output latch
-----------------------

The first SR latch hung on the StrongARM's latch nodes, so its state loaded them and a slow ramp flipped about 7 mV late, depending on the previous decision. The SR latch is now a NOR pair driven from the dual-rail outputs.

Summer inputs and kickback
--------------------------

With the summer inputs opened at the fall of p1d, every left plate floated and the top plates were held only by about 30 fF of parasitics, so switch charge moved them 30 to 50 mV while the comparator decided. The inputs now stay closed until p2 rises, which is why the summers take p2, p2b and p2d rather than the p1 phases of the plan's phase table. The comparator's kickback then reached the two sides through unequal switch resistances (the threshold plates sit at 0.4 V and 1.4 V), which gave a 3 mV offset with minimum switches. Input switches of 4/8 µm low-threshold devices bring it to 0.2 to 1.1 mV.

Summer weights at the capacitor corners
---------------------------------------

Single 200 fF capacitors gave weights from 3.86 to 4.13 across the capacitor corners, because the kit's MIM model adds a fixed edge to each side. Every summer capacitor is now built from 25 fF units, which gives 4.00 ± 0.02.

Comparator offset
-----------------

A 4/0.5 µm input pair gave an offset sigma near 4 mV. An 8/0.75 µm pair with 2 µm latch NMOS gives 2.3 mV over 16 fixed-seed samples.

DAC switch size
---------------

The first DAC switch was 46 devices, about 18 of them a test-mode decode repeated in all four instances, and the four made up a third of the core's transistors. The test-level decode is now one shared cell, and each DAC switch is 26 devices with one p2d transistor at the foot of all three pull-down stacks (only one code conducts at a time). The test-level outputs are precharged nodes, which float through part of p1d. At ff_hot a test-level node floating low reaches 0.28 V, which stays below threshold. The vcm gate was precharged too until a pulse on the raw comparator rails discharged it for the rest of p2d, and it now has static pull-ups on za and zb.

Sampler stress
--------------

The first sampler let its bootstrap capacitor's bottom plate float at turn-on, and the gate drew its charge from the floating pair, so the bottom plate dipped to about -0.4 V and one device saw 2.25 V gate to source at ff_hot. Its shield device, with vdd on its gate, sat between the boosted gate and a node that could not rise above vdd - Vtn, so it saw vin + Vtn (2.1 V at ss_cold with a 1.4 V input). The gate is now driven by a small inverter (mlift, mdrop) whose rails are the two plates of the capacitor, so the gate always lies between boot_bottom and boot_top. Every device that touches the gate, apart from mcharge, sits in an isolated well on boot_bottom, which follows the input in p1 and is grounded in p2, so the switch also loses its body effect. The grounded clamp, its shield and the test device are gone, and a minimum inverter from enable drives mdischarge, whose large gate delays the release of the bottom plate until the gate has risen. The sustained stress is now vdd, and the stress bench still finds kicks of 73 to 104 mV above vdd lasting well under 1 ns at the clock edges, on the clock pin itself (from its driver) and on the internal logic nodes (see Sampler edge kicks).

Sampler turn-off at high input
------------------------------

With a minimum-length keeper and a 0.42 µm release device, the switch stayed on through p2 at a 1.4 V input (tt). The keeper, whose gate is the boosted gate, held pass_gate on the bottom plate against the release device, so mlift stayed on, while the follower fought the discharge device and left the bottom plate at 0.89 V. The keeper is now a weak 0.42/1 µm device and the release device is 2 µm wide, so pass_gate always reaches vdd and mdrop ties the gate to the falling bottom plate.

Sampler gate ahead of its plate
-------------------------------

A strong follower lifted the bottom plate, and with it the gate, to vin + vdd within 0.2 ns of turn-on, while the sampled plate (250 fF behind the switch) still sat at its DAC level. The gate then stood 1.91 V above the switch drain at tt. The follower is now 0.42/0.5 µm and the gate lifts through a 0.5 µm device, so the sampled plate leads the bottom plate.

Sampler edge kicks
------------------

Every rail-to-rail gate in the sampler (the enable nor, the discharge inverter, the release device) sees exactly vdd while it holds a level, and each clock edge kicks its output past a rail through the gate-drain capacitance for a few tens of picoseconds. The kit inverter that drives p1db in the bench overshoots by 55 to 70 mV on its own. The stress bench therefore also prints stress_held_v, the largest voltage that any device holds for 1 ns, which stays within 11 mV of vdd at every corner. The instantaneous figure misses the margin row by 73 to 104 mV, and that row is open.

Isolated well junction
----------------------

The kit's isolated-well diode (the parasitic pw2dn model) stopped the transient with a timestep too small as soon as the bottom plate moved. Its junction capacitance, about 12 fF at the expected well area, is carried instead by the estimated load cwire_well from boot_bottom to vdd.

Comparator decision reversed at ss_cold
---------------------------------------

In the convert bench at ss_cold (cycle 271 of the run), the +0.5 FS comparator first raised hn, then about 3.5 ns after the strobe reversed to hp, which set plus while the -0.5 FS comparator had set minus. Both outputs were then high for a cycle, and the bench refused the count window. The strobe was the inverse of p1, so both comparators evaluated through all of p2 while the summers reset their top plates and X1 moved, and a decision still open at p2 was finished by the reset rather than by Y. The DAC switches decoded the raw comparator rails with a precharged vcm gate, so the reversal also shorted vrefp to vrefn through the plates. The strobe now ends as hold rises, before p2 starts, so the comparators decide on fixed inputs and are in reset before the summers are. The output latch of each StrongARM holds the code from the end of the strobe, an undecided comparator keeps its previous decision, and both comparators set read +1. The pins and the DAC decode take these latched lines, and the vcm gate of each DAC switch is static.

Strobe ending after p2
----------------------

The first strobe was a NOR of p1 and hold with a strong series pull-up. It fell 0.52 ns after p2 began to rise at tt, because the NOR switched at a higher level of the slow hold ramp than the start2 gate. The NOR now has a 4 um pull-down on hold against a weak 3 um series pull-up, and start2's hold device is 4 um, so strobe is at 10 % of vdd 0.35 to 0.75 ns before p2 reaches half of vdd. The hold pull-up keeps its 0.8 um length. The strobe then lasts 1.43 ns at ff_hot and 3.63 ns at ss_cold, so even a decision at its very end reaches the pins within 5 ns of the clock's fall, and p1 fall to p2 rise is 4.82 ns at ss_cold.

Comparator flips at the end of the strobe
-----------------------------------------

With the precharge devices on the strobe, the slow strobe edge turned the precharge on while the tail still conducted, and a comparator could regenerate again during its own reset. The convert bench at ss_cold showed 6 strobes of 292 whose decision changed as the strobe fell. Squaring the strobe with two inverters after hold made it worse in simulation: the 0.5 to 0.8 ns time steps taken across the sharp edge flipped decided latches in 30 strobes of the same run, and the 150-cycle comparator ramp at tt with 1 ns steps changed its output 19 to 32 times away from the trip point (never with 20 ps steps). The precharge devices now take p2b, so the strobe only cuts the tail and precharge begins after p2 rises, and the strobe keeps the NOR's own edge. The comparator ramp then changes its output only within 0.4 us of the trip point, but convert at ss_cold still showed 2 such flips in 292 strobes, each in a 1.2 ns step across the strobe's fall. The core benches therefore place a breakpoint every 0.5 ns in the window where the strobe falls, which removed both and cut the run from 12.0 to 10.9 CPU-minutes.

Race bench trip window
----------------------

After the precharge moved to p2b, the race bench at ss_cold reported a margin of 0 ns, because the cycle 10 uV above the bisected trip point decided 0. The coarse bisection runs at 1 ns steps, and its result had landed more than 200 uV from the trip point that the fine steps then searched around, so the fine steps converged on the edge of their window. The fine search now spans 2 mV either side in 14 steps, which ends in a bracket of 0.24 uV.

Undecided comparators in the reset cycles
-----------------------------------------

The code reader refused convert at tt, because neither comparator decided within the 2.1 ns strobe of the first reset cycle. The integrators' common modes are still far from vcm in the first cycles after the operating point, so the summers hand the comparators a low common mode and the decision is slow. In the second reset cycle the low comparator's rail crossed its threshold only as the strobe fell. An undecided comparator keeps its latched code by design, so the reader now leaves it out of that cycle's race margin, and it judges comparator faults in the counted cycles while printing the count over all strobes beside them (1 at tt, in that reset cycle).

Via enclosure on device columns
-------------------------------

The first ota1 layout had 5472 Magic DRC errors of metal1 overlap of via1. A via1 of 0.26 µm had been painted on each 0.23 µm metal1 column of the kit's transistors, so metal1 did not enclose it. Every via is now drawn with its own metal1 and metal2, each 30 nm beyond the via on one axis.

Straps on minimum-width switches
--------------------------------

The CMFB switches are 0.42 µm wide, which leaves no room for two straps in the diffusion, so one column takes a strap in the diffusion and the other rises above the guard ring to its own. The first layout made the lower strap 0.5 µm high. Its via metal reached the gate pad and the ring tie, which gave 112 Magic DRC errors of metal1 and metal2 spacing. That strap is now 0.26 µm high.

MIM top plate contact
---------------------

The first CMFB layout failed LVS with outp, outn and cmfb shorted. Its script took the largest metal4 rectangle of the kit's MIM cell as the top plate, but that rectangle belongs to the strip that brings the bottom plate up to metal4, because the top plate's metal4 lies inside the MIM contact. The top plate is now reached at the MIM contact and the bottom plate at its via3.

Fold-node wiring in ota1
------------------------

The first extraction of ota1 put 259 fF of wiring on foldp and 233 fF on foldn, against the 3 fF that the schematic estimates, and 159 fF on each output. Every device had a metal2 strap in each free slot of its diffusion, so each long sink carried about ten fold-node straps over its vss columns and out to the channel. Two straps a net and device, and the sinks stacked on the axis in two halves each (ABBA) rather than side by side, bring the fold nodes to 93 and 88 fF and the outputs to 36 fF.

Stale instances in the layout build
-----------------------------------

After the ota1 sinks were moved, LVS found vbcm shorted to vss and sink fingers of 15.5 and 11.8 µm in place of 19.25 µm. Magic had loaded ota1.mag from the previous run and only its paint was erased, so the old device instances stayed under the new ones. Each cell is now cleared of instances before it is drawn, and the layout target deletes the old .mag and GDS files first.

Buses below the leaf cells
--------------------------

The first extraction of the sampler put 34 fF of wiring on the boosted gate and 35 fF on boot_top, against the 2 fF that the schematic estimates for the gate, and the DAC switch plate carried 28 fF against 10 fF. A net with devices on both sides of a leaf had its two channel tracks joined by a bus below the last row, so a net used only near the top ran its tracks down the whole cell. The leaves now join the two tracks in the row gap nearest the net's devices. This brings the gate to 21 fF, boot_top to 14 fF and the plate to 8 fF, and the total wiring of the sampler, the DAC switch and the test-level decode from 261, 405 and 201 fF to 196, 257 and 139 fF. The gate is still ten times its estimate, and boot_bottom carries 56 fF, 20 fF of it to vdd.

Plate trunks in the int1 stack
------------------------------

The first stack of the whole int1 placed the samplers and DAC switches of units 2 to 4 between unit 1 and the sampling array, so the metal5 trunk of lp1 ran past six parts and extracted at 164 fF against the 15 fF estimate, and ln1 at 178 fF. Unit 1 of each side now sits next to the sampling array, which brings lp1 to 113 fF and ln1 to 71 fF. lp2 and ln2 still read 275 and 254 fF against 40 fF, because each trunk runs from its farthest part to the arrays.

Loop benches at the transient fallback
--------------------------------------

int1_loop at tt reported an output common mode of 810 mV in p1 against 903 mV in p2. Newton's method found no operating point in the held p1 state, so ngspice fell back to a short transient whose end point is not the dc solution, and both the common mode and the margins came from that point. A .nodeset of the outputs at 0.9 V now lets the dc solution converge in both phases (903.4 mV in each at tt), which moved the differential margin from 72.0 to 72.9 degrees. Both loop benches also print the least Vds - Vdsat of their OTA at each phase, and that figure is a row.

Settling bench during common-mode start-up
------------------------------------------

The int1 settling bench started from the dc operating point, where the switched-capacitor CMFB leaves the output common mode near 0.2 V, and measured its step in the third cycle. The common mode was then still rising (770 mV at tt, and 1.0 to 1.1 V with an overshoot at ff and 1.62 V, 85 C), so the step carried a common-mode tail of about 1.2 mV that decayed over 60 ns and read 113 ns at that crossing. Sixteen ordinary cycles now precede the two stretched ones, which brings the common mode to 871 mV at tt before the step.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at four crossings of the locked ranges (benches/crossed.toml): ss at 1.98 V and -40 C, ff at 1.62 V and 85 C, ss at 1.62 V and -40 C with low resistors and capacitors, and ff at 1.98 V and 85 C with high ones. ota1_ac, ota_op, ota1_noise, ota2_ac, int1_loop and int2_loop held every row at all four. Three rows missed at ff, 1.62 V and 85 C. int1_settle read 113.5 ns there because its bench measured during the common-mode start-up, which is mended above (37.6 ns now). ota2_swing_gain read 44.6 dB against 45 dB, because the output PMOS cascode leaves saturation at 1.25 V. Its margin is set by vbpc and the cascode's threshold alone, and raising vbpc by widening the bias cell's triode device from 3.2 to 4.4 µm gave 46.5 dB there but cost ota1 3 dB of gain at ss_cold, so it was reverted and the miss is listed. switch_droop read 829 µV against 100 µV, because the lvt PMOS of the vcm gate has a threshold of 0.14 V there and its gate sits only 0.22 V above a plate at 1.4 V. It leaks 2.1 nA, which moves a driven plate by 7 µV, and a plate floats only between p1d and p2d, so the miss is listed with no change. The sampler, comparator, summer, clock generator and DAC switch were redesigned during this work and have not yet been run at the crossings.

Clock edge and solver tolerance
-------------------------------

Two cheaper simulations were tried on the whole core at tt. A clock source with 2 ns edges cut the accepted time points of a 30-cycle run by 31 %, but clk then rose in about 360 ps into the clock generator, and convert read 67 and -60 with 58 comparator faults and 105 cycles whose DAC level differed from the pins, against 64, -64 and none with 0.2 ns edges (clk in about 95 ps). The edges went back to 0.2 ns and the dependence is listed as open. On an intermediate quantizer with those 2 ns edges, reltol = 2e-3 cut the CPU time of convert at tt from 742 to 413 s but raised the cycles whose DAC level differed from the pins from 33 to 199 and moved a count, so it was refused. A larger maximum step (40 ns against 10 ns) saved 9 % of the time points and no time, and itl4 changed nothing.

Comparator rails at a tie
-------------------------

At ss_hot the race bench counted 3 comparator rails that fell while the strobe was high, all in the sub-µV steps of its bisection. At a tie both latch nodes of the StrongARM fall together and wait near 0.80 V, half of the 1.62 V supply, until regeneration starts. The rail inverters (1/2 µm) switched at 0.82 V there, so both rails rose to about 0.7 V, and one could cross half of vdd before the other side won and pulled it back. The rail inverters are now 2/0.84 µm. They switch at 0.69 to 0.82 V over the four corners, about 0.4 vdd, and their outputs stay under 60 mV with the input at half of vdd. The race bench now counts no falls at any corner, with race margins of 1.69 ns at tt, 1.90 ns at ss_cold, 2.69 ns at ss_hot and 1.08 ns at ff_hot. The weaker pull-up slows the decision at 10 mV in the comparator bench at ss_cold from 0.70 to 0.91 ns.

Clock edge and coarse time steps
--------------------------------

With 2 ns edges at the clock source, convert at tt had read 58 comparator faults. A 63-cycle core run at tt reproduced 19 faults in 62 strobes, and every one was a rail found high as the strobe rose. In each, a single time step of about 0.55 ns carried both the strobe's rise and a fast decision, and the reader interpolated the rail at the strobe's middle, where it already looked high. The clock generator does not depend on the edge. Driven through 100 Ω at ss_cold, its p1 fall to p2 rise read 4.818 and 4.814 ns with 0.2 and 2 ns edges at the source, and its strobe lasted 3.622 and 3.621 ns. A buffered clock input, one more inverter ahead of the phase logic, gave the same figures within 10 ps, so it was not kept. The reader now takes a rail's level at the last sample before the strobe passes 10 % of vdd, and looks for decisions from that crossing on. The same run then shows no fault outside the first reset cycle.

Time-step guide
---------------

The core benches had placed a breakpoint every 0.5 ns for 4.5 ns after each falling clock edge, because single time steps across the strobe's fall had flipped decided comparators. The guide cost 19 % more Newton iterations in a 23-cycle core run at tt (18150 against 15228). It is gone. With the skewed rail inverters, the reader above and 1 ns clock edges, convert reads +64 and -64 with no comparator fault in the counted cycles and no cycle whose DAC level differs from the pins at all four corners.

Cost of the core simulation
---------------------------

In a 53-cycle power run at tt the core took 123 accepted and 34 rejected time points and 670 Newton iterations a cycle, and loading the device models took 73 % of the transient time, so the cost follows iterations times devices. About 80 of the accepted points lie within 2 ns after the two clock edges, where 15 to 20 gate outputs switch one after another. The clock generator is not the cost itself. With every phase from an ideal source the iterations stayed the same (15327 against 15228 in 23 cycles), and without the quantizer they fell by 8 %. The kit inverter pair that drove clk from a 0.2 ns source edge was replaced by the driver's 100 Ω output resistance and a 1 ns edge, which cut the iterations by 19 % (12367). Edges of 0.5 and 2 ns through the same resistance gave 14358 and 15209, because a slower ramp costs more iterations at each point than it saves in points. Run side by side with the previous benches at tt, the first 83 cycles of convert took 80 s of CPU against 155 s (546 against 806 iterations a cycle), and the 53-cycle power run 45 s of transient analysis against 60 s.

Charge tolerance
----------------

A charge floor of 1e-13 C for the truncation-error test (chgtol, ten times the default) cut the Newton iterations of a 23-cycle core run at tt by a further 17 % and the CPU time of convert at tt from 7.3 to 4.7 minutes. Convert then read +63 against +64, its largest X1 rose from 494 to 1120 mV and X1 at the end of p2 from 250 to 500 mV, and its least race margin fell from 1.73 to 0.96 ns, so the option was refused.
