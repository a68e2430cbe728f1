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

Integrator floorplan
--------------------

The first top cell of int1 kept the single stack of 247 x 1859 um, whose p and n halves were not mirrored. int1 is now drawn in three columns about one vertical axis. The capacitor arrays, the right-plate switches, ota1, the output reset, the CMFB and the test-level decode are placed on the axis, and the samplers and DAC switches of each half form a column of their own, the n column being the mirror image of the p column. Every net runs on metal5 trunks in the channels on either side of each column, and a net with trunks in several channels is joined by a metal4 bar below the columns. Nets that the centre column can reach from either side are shared out between the two inner channels, so that the jogs of both side columns cross the same number of trunks. This arrangement alone left x1p, x1n, sumn and sump at 331, 313, 214 and 208 fF extracted, because most of their capacitance lies inside the integrating array and the leaf cells.

MIM contact coverage
--------------------

Magic extracted 11.4 fF between the plates of every 250 fF MIM unit in addition to the device, because it counts the metal4 that covers the whole top plate as coupling to the metal3 plate below. The integrating array alone put 97 fF between sumn and x1p this way. The units of both arrays are now generated with a top plate contact over a tenth of the plate (ccov 10), which leaves 2.6 fF a unit, and the spines and plate lines of the two halves sit at mirrored places. A contact over a fifth of the plate took x1p from 331 to 254 fF and sump from 208 to 139 fF, and a tenth took 8 fF more off each.

Output tracks of the CMFB
-------------------------

The CMFB carried 40 fF on each output inside its own cell, because its sense capacitors sat at the bottom, its output gates in the middle, and both tracks of every net ran down to buses below the last row. The sense capacitors and the gates on outp, outn and cmfb are now its top rows, next to ota1, and each net's two tracks are joined in the row gap nearest its devices, which leaves 12 fF. The output reset devices moved from the right-plate switches above the arrays to a cell of their own beside the CMFB, so the x1p and x1n trunks no longer run past the integrating array. The drawn int1 is 483 x 683 um with 187, 190, 132 and 126 fF on x1p, x1n, sumn and sump. Of the 187 fF on x1p, 77 fF lie inside the integrating array (bottom plates and the dummy ring), 34 fF inside ota1, 12 fF inside the CMFB and 6 fF inside the reset cell. Reaching 100 fF on x1p and 60 fF on sump would need the array and ota1 redrawn, with the input pair at the edge of ota1 nearest the array.

Tied inputs of the DAC switches
-------------------------------

The first mirrored floorplan failed LVS with nine gate nets of the DAC switches unconnected. The assembly wired each net of a part once, but the switches of units 2 to 4 have their tp and tn inputs tied to vss, so only one of their three vss terminals was reached. Every terminal of a part is now wired on its own.

Inner probes of the extracted int1
----------------------------------

Once int1 was simulated from its extraction, convert at tt stopped with no such vector xdut.xint1.xnetwork.xdp1.refp_gate. The extracted int1 is one flat subcircuit whose inner nets carry the schematic's path with underscores (xnetwork_xdp1_refp_gate), and signoff rewrites a probe only where the deck itself places the extracted cell, not where it sits inside navsig. The inner nets of units 2 to 4 have no schematic name at all, because each of those samplers and DAC switches is drawn three times. A copy of convert outside the repository that probes xdut.xint1.xnetwork_xdp1_refp_gate and its two neighbours, and writes them under their short names for the code reader, read 64 and -64 at tt with no comparator fault and no cycle whose DAC level differed from the pins. convert, testmode and sine still probe the hierarchical names, and startup probes the bootstrap nodes of xsp2 and xsn2, so these benches give no value on the extracted int1 until their probes change. The extraction also doubles the cost of a run. It holds 451 transistors and 1862 wiring capacitors, where the schematic simulates 216 transistor instances, because the schematic takes the copies of units 2 to 4 once with m = 3 and each multi-finger device once. int1_settle at tt took 121 s of CPU against 66 s on the schematic, and the convert copy 24.6 minutes while other runs shared the machine.

Units 2 to 4 drawn as one part
------------------------------

Units 2 to 4 of each side were drawn as three samplers and three DAC switches, which the extraction wrote as 451 transistors where the schematic simulates 216 instances. Each side now has one sampler3 and one dacswitch3, in which every device is one finger three times as wide as the unit's (the bootstrap capacitor one MIM of 11.99 x 11.99 µm). The first LVS run of this layout failed with 14 MIM capacitors against 18, 95 against 171 nfet_01v8, 84 against 160 pfet_01v8 and 126 nets against 194, because the LVS reader expands a subcircuit call with m = 3 into three copies with inner nets of their own. ngspice instead applies the multiplier to every device of one copy, which is what the startup probes of xsp2 and xsn2 rely on. The LVS netlist now calls copies of the two leaves with m = 3 on every device, and navsig_int1 passes with 248 devices matched and the planted via fault caught at 0.534. The extraction holds 287 transistors and 6849 fF of wiring against 9315 fF, lp2 and ln2 carry 133 and 128 fF against 278 and 269 fF, int1_gain at tt took 65 to 69 s of CPU against 88 to 96 s in two runs on a shared machine, and the drawn int1 is 483 x 643 µm. The inner nets of units 2 to 4 now carry schematic names (xnetwork_xsp2_boot_top).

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

Loop bench blind to the extraction
----------------------------------

The first int1_loop bench broke the loop between int1_network and an ota1 instance of its own, so it would have simulated the schematic amplifier even after int1 was drawn. It is now a command bench on the int1 cell. A script copies int1 from the netlist that is simulated, moves every gate on sump, sumn and cmfb to a new port, refuses the cut unless the moved gates add up to 170, 170 and 13 µm, and takes the headroom from every transistor whose gate is on those ports or on a bias net. Magic writes some fingers with drain and source swapped, so the headroom takes the magnitude of vds. On the schematic the differential margin is unchanged (72.87 degrees at tt, 68.62 at ss_cold). The CMFB margin, now taken at the sink gates rather than at the outputs, moved from 89.45 to 90.57 degrees at tt and reads 86.98 at ss_cold. On a C-only extraction of the present int1 stack the margins are 75.35 and 93.77 degrees at tt and 72.68 and 89.03 at ss_cold, because the extracted wiring on the outputs and summing nodes lowers the unity-gain frequency from 75 to 58 MHz at tt.

Inverted loops in the margin script
-----------------------------------

The loop-gain script refused a loop gain that started near -180 degrees and exited with an error, so a loop wired as positive feedback gave no figure and a planted fault of that kind could not be told from a broken bench. Its phase is now referred to the range from -315 to 45 degrees at the lowest frequency, so an inverted loop reads its margin less 180 degrees. The second integrator with its integrating capacitors crossed to the outputs on their own sides reads -98.94 degrees at tt against 81.06 degrees when wired correctly.

Sampler edge kicks by mechanism
-------------------------------

The stress bench was rerun with every node of its four cases written out, to find the pair of terminals behind each corner's figure. At ss_hot the worst is mrelease, with 1.72 V from vdd to pass_gate at turn-on. mstart ties pass_gate to boot_bottom, which dips to -62 mV while the gate draws its charge from the bootstrap capacitor and mdischarge is already letting go. At ss_cold the worst are mnenable1 and mnenable2, whose drain (enable) is kicked 93 mV above vdd through their gate-drain capacitance as p1db rises. At ff_hot it is mpenable2, between p1db, which the bench's inverter drives past the rail, and enable. With a 1.4 V input the switch turns off only when mdischarge pulls boot_bottom down, because pass_gate reaches only vdd and mlift stays on. The gate then lags boot_top by up to 0.26 V, which puts 1.75 V between gate and boot_bottom at ss_hot with 20 ps steps. In the whole core at ss_hot the same sampler sees up to vdd + 165 mV (mlift, mdrop and mkeep at turn-off), and clockgen drives p1db to vdd + 91 mV, so the bench is not harsher than the core.

Three changes were simulated and none was kept. Resizing the driver and the enable logic, with the switch required to be off within 1.5 ns of p1db rising, gave -100.4 mV at the worst corner against -103.8 mV. An RC filter on p1db (a 0.35 µm poly resistor and a MIM capacitor), with MIM capacitors on enable and discharge and a slower mdischarge, gave -50 mV, but the switch then turned off 4.8 to 5.7 ns after p1db rose, after p2d, so the DAC would meet a conducting sampler. The filter alone or the node capacitors alone made the worst figure -151 to -175 mV, and sixty random sizings with filter time constants of 50 to 300 ps and the switch off within 1.6 ns did no better than -140 mV. Nearly every rail-to-rail node of the sampler is kicked past a rail by 40 to 100 mV at some edge, so the row needs a different driver (pass_gate swinging up to boot_top, so that mlift turns off at any input) and clock edges without overshoot, rather than new sizes.

ota2 gain at 1.62 V and 85 C
----------------------------

ota2_swing_gain read 44.6 dB at ff, 1.62 V and 85 C (benches/crossed.toml, ff_hot_lv). With outp at 1.24 V the PMOS cascode had 14 mV less than Vdsat, and the output resistance fell to what the NMOS side alone gives. A regular-threshold PMOS cascode raises the ceiling by its threshold but pushed the PMOS sources into triode (1.3 dB of gain there), and a longer cascode at the same density gained only 0.25 dB. The NMOS cascodes were lengthened instead, from 7.5/1 to 20/2 um, so the branch that stays saturated carries the output resistance. The gain at ±0.35 V per side is now 45.5 dB at ff_hot_lv and 47.8 dB at ss_hot, ota2's least Vds - Vdsat rose from 64 to 83 mV at ff_hot, and int2's differential margin fell from 79.6 to 75.6 degrees at ff_hot from the larger fold-node capacitance (schematic, signoff sim at each corner).

Extracted int1 in the whole-core benches
----------------------------------------

With int1's layout key in a copy of navsig.toml, the power bench at tt read 0.572 mW against 0.530 mW and took 186 s of CPU against 119 s for the schematic, both run side by side. The whole-core benches (testmode, convert, startup, power) would then cost about half as much again, on a sign-off that already sums to 240 minutes. The layout key therefore stays out of navsig.toml for now. int1's schematic carries the extracted wiring of its nets as lumped estimates (x1p 182 fF beside ota1's own 5 fF, sump 126 fF, lp2 133 fF), which gave int1_settle 59.9 ns at ss_hot against 58.1 ns on the extraction and a differential margin of 75.2 degrees at tt against 74.6 degrees. The extracted int1 itself is simulated in navsig_int1 for its gain, settling and loop margins at all four corners.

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

Crossed corners of the reworked blocks
--------------------------------------

The comparator, summer, clock generator, DAC switch, switch, sampler and first-integrator benches were run again at the four crossings of benches/crossed.toml on the present cells (signoff sim, schematic). Every row held except two that stay listed. sampler_stress read -76 to -104 mV, as at the locked corners, and switch_droop read 829 µV at ff, 1.62 V, 85 C, as before. The least margins elsewhere were a comparator decision of 0.86 ns and nonoverlap of 4.69 ns (ss_cold_lowrc), int1_settle of 51.1 ns (ff_hot_highrc), int1's differential margin of 70.6 degrees (ss_cold_lowrc), and sampler HD3 of -106.1 dBc (ss_cold_hv).

Race bench time step
--------------------

The race bench takes 342 to 442 s of CPU a corner, almost all of it in the 14 fine bisection steps and the race-margin run at a 20 ps step cap over whole runs. A cheaper version applied the cap only in windows of cycles 1 to 3, placed by bench sources with a breakpoint every 20 ps, 8 ns from 1 ns before each clock rise and 10 ns from 1 ns before each clock fall, and ran the rest at 1 ns. The rise windows were needed because the summer top plates, left floating at the clock rise, stood 50 µV off by the strobe after 1 ns trapezoidal steps. With them the plates agreed with the 20 ps run within 0.7 µV. In user CPU time, with at most two runs at once, the guided bench took 114 s against 442 s at tt, 136 s against 415 s at ss_cold, 129 s against 349 s at ss_hot and 117 s against 342 s at ff_hot. It counted no falls, strobe_to_valid_10mv_ns was within 2 ps and race_margin_ns within 5 ps at tt, ss_hot and ff_hot, but it read 2.030 ns against 1.897 ns at ss_cold, and the trip point moved by 155, -102, -22 and 31 µV (tt, ss_cold, ss_hot, ff_hot) against a 0.24 µV bracket. Each breakpoint restarts the integration at first order with a step near 2 ps, so the guided run resolves a tie differently. Near its trip point at ss_cold it decided 0 from 0.2 to 8 µV above it and 1 at 10 µV, and moving every window 10 ps earlier made the 10 µV cycle decide 0, so the race margin read 0 ns. The 20 ps bench changed by 3 ps in race margin and 1.7 µV in trip point at a 19 ps cap, and a 10 ps cap moved the tt trip point by about 40 µV (6600 to 6605 µV against 6564 µV). The race bench therefore keeps its 20 ps cap over whole runs, and its cost is still open.

Solver tolerances and the machine's speed
-----------------------------------------

Four more solver settings were tried on a 40-cycle testmode run at tt, run side by side with the unchanged deck. abstol = 1e-11 and 1e-10 left the Newton iterations within 0.5 % (22117 and 22161 against 22051). trtol = 10 cut them by 6 % (20689) and the accepted time points by 7 %. Gear integration raised them by 77 % (38981) and xmu = 0.4 by 9 %. None was kept, because none saves enough to carry the sine record and each would need its own A/B run of convert and sine. The same unchanged 40-cycle run took 81.6 s of transient analysis at one time and 38.7 s half an hour later, with identical iterations and time points, so CPU times are compared only between runs made side by side, and costs are also given in iterations.

Cost of the extracted int1
--------------------------

In the 53-cycle power run at tt, int1 from Magic's extraction took 38768 Newton iterations with 6993 accepted and 2183 rejected time points, against 29410, 5303 and 1185 on the schematic with its wire estimates, and 118 s of CPU against 65 s when both ran side by side. Merging the parallel fingers (287 to 217 transistors) left the iterations where they were, so the excess comes from the wiring capacitance. Copies of the extraction with classes of capacitors removed (table below) place it on the eight phase lines (p1, p2, p1d, p2d and their complements), which carry 1054 fF in int1 that the schematic does not estimate, and on the bootstrap nodes of the four samplers (boot_bottom 56 and 83 fF against the 12 fF estimate, gate 21 and 25 fF against 2 fF). Coupling between logic and analog nets, capacitors under 1 fF, the code lines, test and p2d alone each account for little. The load slows the switching at both clock edges. In cycle 40, p1db fell in 241 ps against 42 ps (10 to 90 %), p1d rose in 171 ps against 72 ps, and the gate of a sampler switch rose in 1.15 ns against 0.32 ns, while p2d kept its edges. The extra time points lie in the windows where the samplers switch (1.5 to 5 ns after the clock rises and 100 to 103 ns after it). Drivers of p1 and p1db two and three times as wide, in a copy of the clock generator, did not win the iterations back (39224 on the extraction, and 31218 against 29410 on the schematic), so the cost follows the loaded nodes themselves rather than the strength of the clock drivers. Removing only the ground part or only the coupling part of the phase-line capacitance saved 960 and 2220 iterations, against 5570 for both, so the cost follows the total load on each line rather than any one neighbour. This is the real load of the drawn wiring, which also accounts for 34 of the 42 µW between 0.572 and 0.530 mW, so dropping it from the netlist is no remedy. A trunk pitch of 4.8 µm instead of 3.2 µm took p1d only from 299 to 253 fF and p1db from 268 to 251 fF, and doubling the pitch of the bars below the columns changed each by under 2 %, so most of their load does not lie between neighbouring trunks or bars, and the layout was not changed for cost.

The project's own extraction (``make extraction``) flattens int1 in Magic as the sign-off does, keeps every capacitance and merges parallel fingers of one size into one device with m. It holds 217 transistors, 68 MIM capacitors and 6845 fF of wiring in 1271 capacitors, against 287 transistors and 6849 fF in Magic's netlist for the sign-off. Labels on the inner trunks of int1 give it the names sump, sumn, cmfb, rp, rn, the plate nets and the test-level lines, which int1_loop needs to cut the loop, but the nets inside the leaves keep Magic's generated names. In the power run at tt it took 38789 iterations, 6990 accepted points and 128 s of CPU against 38768, 6993 and 158 s for Magic's netlist, and 166 s against 105 s for the schematic, each pair run side by side. Both extracted netlists read 0.572 mW. A copy of navsig_int1 with this netlist as its extracted key passed DRC, LVS, pex and every row at all four corners. Its worst figures were int1_settle 58.10 ns at ss_hot, a differential margin of 71.35 degrees at ff_hot and a CMFB margin of 90.44 degrees at ss_cold, against 58.05 ns, 71.27 and 90.41 degrees on Magic's netlist, and its eight gain and settling runs took 642 s against 723 s in two runs one after the other. The planted via fault then no longer reaches int1_gain, because signoff refuses a project netlist that does not match the schematic, so the rows give no value. LVS still catches it, and the copy signed off only with its fault pointed at lvs. navsig_int1 therefore keeps Magic's netlist, and its fault stays on int1_gain. In navsig.toml the same netlist would cost about 1.6 times the schematic's CPU in every whole-core bench, roughly 110 more minutes on the 190 that testmode, convert, startup and power take in the sign-off, and the probes of convert, testmode, sine and startup on the DAC switch and bootstrap nodes would find no net of that name.

=================================================  ==========  ===============  ========
Capacitors removed from the merged extraction      iterations  accepted points  total_mw
=================================================  ==========  ===============  ========
none                                               38292       6986             0.572
logic to analog, bias and reference nets (456 fF)  38309       6946             0.566
under 1 fF (228 fF)                                38368       6981             0.570
code lines plus, plusb, belowb, minus (936 fF)     37396       6821             0.558
test (276 fF)                                      38665       6985             0.571
p2d (304 fF)                                       38297       6877             0.566
p1d and p1db (556 fF)                              36835       6818             0.562
p1, p1b, p2, p2b (219 fF)                          35727       6488             0.560
every phase line, ground part only (363 fF)        37328       6833             0.567
every phase line, coupling part only (691 fF)      36068       6645             0.551
every phase line (1054 fF)                         32721       6036             0.545
sampler inner nets (654 fF)                        37702       6507             0.564
every phase line and sampler inner net (1689 fF)   31251       5655             0.538
=================================================  ==========  ===============  ========

Device bypass
-------------

ngspice can skip the evaluation of a device whose terminal voltages have not moved since the last iteration (bypass = 1). On a 40-cycle testmode run at tt it cut the model load time by 20 % and the transient time by 16 % at the same iterations, and it left the decisions of those cycles as they were. Convert at tt read +64 and -64 with it, with no comparator fault, no cycle whose DAC level differed from the pins and a race margin of 1.761 ns against 1.746 ns, in 445 s of CPU against 519 s side by side. The sine record at tt then read 96.05 dB against 90.60 dB without it, in 3036 s against 3405 s side by side. The bypass changes which cycles decide which way, and the 2048-point estimate moves by more than 0.5 dB with any such change (its record-to-record scatter is 84.8 to 99.5 dB on the ideal loop), so the option fails the A/B test that a solver option must pass and was not kept.

Race bench search
-----------------

The race bench now places its 20 ps runs by regula falsi rather than by bisection. Each decision still moves one end of the bracket, and the next trial is the Illinois estimate from the differential of the +0.5 FS comparator's latch nodes, sampled 64 times over the strobe and read at the latest sample where both ends are within vdd/3. A trial is kept 0.1 µV inside either end, so an estimate at the tie closes the bracket on the next decision. The midpoint is taken when the estimate leaves the bracket or the bracket has not halved over three runs, because the Illinois halving first acts on the third run from one side. The coarse 1 ns bisection still opens a bracket of 2 mV either side, because its result lands 0.46 to 1.76 mV from the fine trip point. A tie outside that bracket would leave one end untried, and the margin then reads 0 ns. Run beside the bisecting bench, the search took 6, 6, 6 and 7 runs (tt, ss_cold, ss_hot, ff_hot) against 14 and ended in a 0.1 µV bracket. Its trip points differ from the old ones by 0.10, -0.07, -0.03 and 0.02 µV, inside the old 0.24 µV bracket, where a 19 ps cap had moved the old one by 1.7 µV. race_margin_ns changed by at most 1.6 ps, strobe_to_valid_10mv_ns did not change, and no falls were counted. In user CPU time, with each run paired in time with an old one at the same corner, the bench took 180 to 286 s a corner against 339 to 509 s, 53 to 64 % of the old cost. Two variants were slower at ss_cold and were dropped. Anderson and Björck's weighting and a linearity test on the unhalved figures both needed more than 8 runs there, because an end far from the tie is linear only in the early samples, whose offset put the estimates 0.3 to 21 µV from the tie.

Block bench records
-------------------

The block benches were cut to the shortest record, the coarsest step and the loosest tolerance that still read their figures. Each old and new deck was run side by side at every corner with `signoff sim`, the comparator also over its four mismatch samples, on the schematic except int1_gain, which ran on the extracted first integrator of navsig_int1. The CPU times are user seconds from /usr/bin/time with at most two runs at once. The comparator first finds its trip point on a coarse ramp of 19 cycles over the whole range at 2 ns steps. A fine ramp of 24 cycles at the old rate of 1.98 mV a cycle then starts 12 cycles below that point, placed so that its samples fall on those of the old 150-cycle ramp, and the two decision runs stop at 430 ns instead of 700 ns. The fine ramp keeps 1 ns steps, because at 2 ns three of the four mismatch samples read one or two ramp steps away. The trip point itself depends on the ramp's history by a few ramp steps of 0.2 mV at the comparator. The old deck with one more cycle at the start of its ramp read 1.65 mV against 2.25 mV in mismatch sample 3 and a sigma of 1.97 mV against 2.12 mV, so the new deck's one-step differences at ss_cold and in samples 3 and 4 lie within the old deck's own spread. switch_ron now sweeps its resistance with gear integration at reltol = 1e-4 and 2 ns steps, and reads the leakage in a separate run of three cycles at reltol = 1e-6 with trapezoidal steps. The trapezoidal rule leaves a ringing current in the meters of forced nodes. tg_ron_max_ohm read 2449 Ω with it at reltol = 1e-5 against 2343 Ω at 1e-6 (tt), and at ss_cold the old deck reads 11021 Ω where gear reads 10826 Ω at both 1e-4 and 1e-5, so the gear figure is taken as the better one. int1_gain now settles the common mode in 9 reset cycles instead of 12. With 6 cycles its gain rose by 6e-5 to 8e-5 at three corners.

==================  =======  ====================================  =====================  =====================  ======  ======
Bench               Corner   Figure                                Old                    New                    CPU     CPU
                                                                                                                 old s   new s
==================  =======  ====================================  =====================  =====================  ======  ======
comparator          tt       offset mV, decision ns                -0.065, 0.632          -0.065, 0.632          83.3    28.4
comparator          ss_cold  offset mV, decision ns                0.344, 0.914           0.145, 0.919           77.8    24.2
comparator          ss_hot   offset mV, decision ns                0.533, 0.807           0.533, 0.807           82.3    23.8
comparator          ff_hot   offset mV, decision ns                -0.116, 0.524          -0.116, 0.524          85.5    25.6
comparator          tt       offset sigma mV, 4 samples            2.115                  2.222                  253.7   112.5
switch_ron          tt       tg_ron Ω, sampler_ron Ω, droop µV     2343, 1004.1, 0.0014   2341, 1003.9, 0.0015   79.1    44.9
switch_ron          ss_cold  tg_ron Ω, sampler_ron Ω, droop µV     11021, 1016.1, 0.072   10826, 1016.2, 0.072   83.6    33.0
switch_ron          ss_hot   tg_ron Ω, sampler_ron Ω, droop µV     4420, 1452.9, 6.173    4413, 1452.4, 6.173    84.6    40.6
switch_ron          ff_hot   tg_ron Ω, sampler_ron Ω, droop µV     1542.5, 965.4, 0.0534  1541.5, 965.3, 0.0534  84.9    35.1
sampler_hd          tt       HD2, HD3 dBc                          -139.0, -106.4         -146.8, -104.5         126.7   134.0
sampler_hd          ss_cold  HD2, HD3 dBc                          -137.8, -114.8         -145.0, -113.7         98.5    154.6
sampler_hd          ss_hot   HD2, HD3 dBc                          -133.2, -103.8         -160.7, -106.2         117.9   169.3
sampler_hd          ff_hot   HD2, HD3 dBc                          -159.2, -108.3         -145.1, -118.0         90.8    129.5
int1_gain           tt       charge gain, extracted                0.49987                0.49985                82.4    68.6
int1_gain           ss_cold  charge gain, extracted                0.49967                0.49969                79.8    63.4
int1_gain           ss_hot   charge gain, extracted                0.49965                0.49967                96.2    81.8
int1_gain           ff_hot   charge gain, extracted                0.49997                0.49994                66.6    59.0
==================  =======  ====================================  =====================  =====================  ======  ======

dacswitch_timing and int1_settle keep their records, because every cut tried moved a figure. dacswitch_timing with 2 ns steps in place of 0.5 ns took 12 to 23 % less CPU, but its plate settling at ss_cold read 18.14 ns against 18.56 ns, and 18.40 ns with 1 ns steps. int1_settle with 12 ordinary cycles in place of 16 read 59.76 ns against 59.89 ns at ss_hot, with 8 cycles 59.12 ns, and with a 3 ns step 59.68 ns for 9 % less CPU.

sampler_hd was not converged at reltol = 1e-5. Its HD3 read -106.44, -104.50 and -104.60 dBc at tt with reltol = 1e-5, 3e-6 and 1e-6, and -103.78, -106.24 and -106.09 dBc at ss_hot. It read -101.74 dBc at 3e-5 (tt), and a 20 ns step cap in place of 5 ns moved it by 0.5 dB with no saving. At ff_hot it read -108.3 dBc at 1e-5 and -118.0 dBc at 3e-6. The bench now runs at reltol = 3e-6, which took 35 % more CPU over the four corners than 1e-5 side by side.

Comparator offset over 24 samples
---------------------------------

Four mismatch samples had given a comparator offset sigma of 2.22 mV, which with three degrees of freedom bounds the true sigma only under 6.5 mV at 95 %. Over 24 fixed-seed samples at tt the same comparator read 2.59 mV (-5.72 to 2.98 mV), and the 95 % upper bound from the chi-square distribution with 23 degrees of freedom is 1.33 times that, 3.43 mV, above the 3 mV that the swing budget of the integrators assumes. The input pair now has twice the width (16/0.75 µm). Over the same 24 samples the sigma is 1.72 mV (-3.56 to 2.23 mV), bounded under 2.28 mV at 95 %, and the decision at 10 mV takes 0.909 ns at ss_cold against 0.92 ns before. The threshold through one summer stays between 0.500 and 0.502 FS at the four corners.

Common mode of the drawn first integrator
-----------------------------------------

With int1 simulated from its extraction, its output common mode settled 25 to 43 mV above vcm (932.9 mV at tt, 924.5 at ss_cold, 918.1 at ss_hot, 942.5 at ff_hot), and the start-up row failed at tt, ss_cold and ff_hot, where the schematic settles within 10 mV. The cmfb net left the CMFB cell on a jog that ran 11.6 µm beside the p1 jog at the minimum 2.5 µm pitch and crossed the p1, p2 and p1db trunks, which put 5.17 fF from p1 and 0.93 fF each from p2 and p1db onto a 79 fF node that the CMFB holds only through its switched capacitors. Moving the CMFB's own gate rows to the head of the cell alone brought the p1 coupling to 1.75 fF, and placing the cmfb trunk inside the phase trunks to 0.84 fF against 0.47 fF to p1b, which still read 920.1 mV at ff_hot. cmfb now also takes the outermost tracks of the cell, beside vss and vdd, so its jog crosses no phase track. What remains is 0.47 fF to p1 and 0.46 fF to p1b inside the CMFB cell, which cancel, and the cmfb schematic carries both for int2. The common mode of int1 now settles at 911.3 mV at tt, 907.2 at ss_cold, 901.2 at ss_hot and 916.7 at ff_hot, in 11, 13, 11 and 9 cycles, on Magic's extraction. The rest of the offset at ff_hot follows the phase coupling of the refresh-capacitor plates, whose p2 and p2b parts differ by 0.2 to 0.3 fF in the switch geometry: removing those couplings in a copy of the extraction moved the offset from 16.8 mV to between 9.6 and 13.3 mV. The area is unchanged, the phase trunks on the left moved out by one 3.2 µm pitch, and int1's rows in navsig_int1 moved by under 0.3 ns and 0.2 degrees.

Charge of the CMFB refresh plates
---------------------------------

After the cmfb net was moved away from the phase lines, int1's common mode still settled 16 mV above vcm at ff_hot on the extraction, against about 8 mV on the schematic. Removing phase couplings in copies of the extraction placed the rest on the two inner refresh-capacitor plates of the CMFB, whose couplings to p2 exceeded those to p2b (1.296 against 1.025 fF on innerp, 1.671 against 1.480 fF on innern), because one track of each plate stopped short of its capacitor and crossed fewer p2b stubs than p2 stubs. Removing the outer plates' couplings moved the offset by 0.6 mV, the inner plates' by 4.5 mV. Both tracks of each plate now run down to its capacitor, which left p2 ahead by 0.09 fF and the offset at 913.4 mV at ff_hot. Even with every inner-plate coupling removed the offset stayed at 11.2 mV there, because the p2 nfets leave negative charge on the inner plates as they open. Three p2b stubs below the last gate row now cross the inner plates' right tracks (0.25 and 0.4 fF) and take that charge back. int1's common mode settles at 901.1 mV at tt, 899.0 at ss_cold, 892.8 at ss_hot and 904.6 at ff_hot, in 11, 13, 11 and 11 cycles (Magic's extraction), with the CMFB margin at 90.2 degrees at ss_cold. A full-size nfet dummy on p2b overcorrected to -25 mV at ff_hot (and int2's schematic to -13 mV), a pfet dummy left +9.3 mV, narrower inner pfets +13.5 mV and doubled refresh capacitors +12.6 mV, so none was kept. The stubs cancel a charge by a drawn coupling, so their size belongs to this drawing and is checked by the start-up row at every corner. The cmfb schematic that int2 shares does not carry the 1.2 to 1.9 fF of plate-to-phase coupling.

Code-line drivers
-----------------

The drawn int1 puts 272 to 299 fF of wiring on each code line (plus, plusb, belowb, minus), with 85 fF between plusb and belowb alone, where the quantizer had estimated 20 fF and the output latches were sized for 40 to 50 fF. With that load the code lines settled after p2d rose in four of six transitions (down to -0.37 ns at ff_hot). Inverters of 4/8 µm now drive the four lines from the output latches, and minus is formed by a NAND of highb and low ahead of its driver, so the pins and the DAC decode still take one latched code. The quantizer's own wiring is estimated at 10 fF a code line. The race bench loads the lines as drawn: the four DAC switches on their plates, and the code-line wiring of the extraction (benches/code_wiring.inc), lumped to ground except the couplings between code lines (plusb to belowb 84.7 fF, plus to plusb 50.0 fF, plus to minus 37.3 fF, minus to belowb 16.3 fF). Drivers of 3/6 µm gave 0.861 ns at ff_hot, and 6/12 µm gained only 21 ps over 4/8 µm in a +1 to -1 cycle there. The comparator bench now loads the output latch with the drivers' gates rather than its rails, where the decode load used to sit.

Race over four transitions
--------------------------

The race margin is now taken from the last of the four code lines to cross half of vdd to the rise of p2d, in the race bench and in the whole-core reader, and a code line that settles after p2d reads a negative margin. The race bench searches a trip point for each transition (0 to +1, 0 to -1, -1 to +1, +1 to -1) after its own previous code, because the trip point moves with that code. At ss_cold the +0.5 FS threshold lies at 0.51165 FS after a -1 and at 0.50631 FS after a 0, 5.3 mV apart at the input, and a -1 to +1 cycle placed 10 µV past the trip point found after a 0 decided 0. The shift is 0.94 mV at ss_hot and under 0.12 mV at tt and ff_hot, and an input far from the threshold one cycle earlier also moved the low threshold at ss_cold. Its cause is not found yet. Searching the -1 to +1 and +1 to -1 trip points within 2 mV of the 0 to ±1 ones left the bracket unstraddled at ss_cold, and a fine bracket of ±2 mV around each transition's own coarse bisection missed the tie at tt by 2.9 mV, so each transition now has its own coarse bisection and a ±5 mV fine bracket. The bench fails on a missing code change or a bracket that never straddles. It takes 23 to 36 fine runs against 6 before, and a fine run with the four DAC switches costs 1.6 times one with lumped capacitors in their place, so the bench took 8.1 times the CPU of the old one at tt, both started together.

Cost of the extracted core
--------------------------

navsig.toml signs off the project's own extraction of int1 (``make extraction``), matched against the LVS netlist. It merges parallel fingers of one size into one device and keeps couplings of 1 fF and more, which leaves 217 transistors, 68 MIM capacitors and 579 capacitors with 6617 fF of wiring, against 287 transistors and 6849 fF in Magic's netlist for navsig_int1. signoff maps its ports to the schematic's order but keeps Magic's generated names for the inner nets, so the eleven nets that the core benches probe (the three gates of unit 1's DAC switch and both bootstrap plates of the four samplers) are labelled on their tracks in the top cell of the drawing. Each figure below is the 53-cycle power run at tt beside the schematic core of commit c85e781, both started together. The ratio is of user CPU time.

=======================================================  =========  ==========  ==================  ========
int1 netlist and core options                            CPU ratio  iterations  accepted, rejected  total_mw
=======================================================  =========  ==========  ==================  ========
schematic of c85e781 (reference)                         1          29051       5303, 1185          0.530
Magic's extraction                                       2.12       38255       7000, 2153          0.572
merged fingers, every capacitance                        1.59       38274       6996, 2158          0.572
merged fingers, couplings of 0.5 fF and more             1.46       38338       7000, 2147          0.571
merged fingers, couplings of 1 fF and more               1.40       37748       6973, 1985          0.570
merged fingers, couplings of 2 fF and more               1.39       37693       6934, 2052          0.565
1 fF, with bypass                                        1.32       37970       6994, 2015          0.570
1 fF, with trtol = 10                                    1.32       32982       6059, 1431          0.570
1 fF, with bypass and trtol = 10, two pairs              1.09, 1.11 32791       6043, 1425          0.568
the same through ``signoff sim``                         1.12       32733       6038, 1415          0.567
=======================================================  =========  ==========  ==================  ========

Bypass mostly shortens the model evaluation of each iteration, and trtol = 10 cuts the iterations by 13 %. Two layout changes were tried and not kept. Leaving the sampler's unused p1d input unwired took p1d from 292 to 19 fF and the power to 0.566 mW, but the iterations stayed at 37811 and the CPU at 1.02 times the 1 fF netlist. An empty track beside every phase trunk took the eight phase lines from 1080 to 895 fF and the iterations to 37482, within the machine's scatter in CPU, and grew the area from 3.08e5 to 3.39e5 µm². Both agree with the earlier finding that the phase-line load is real and that the drawing does not win its iterations back.

Bypass and trtol under the A/B rule
-----------------------------------

A solver option is kept when no count of convert and testmode moves by more than one at any corner, every block figure moves by less than a tenth of its margin, comparator faults and DAC-level mismatches stay at zero, and the sine row is met. bypass = 1 with trtol = 10 in the core benches (benches/core.inc) was run against the same extraction without them, on the cells of commit 9f88abb, before the code-line drivers, the wider comparator pair and the CMFB changes. No block bench includes core.inc, so no block figure moved. Every run counted no comparator fault and no DAC-level mismatch, and the sine record at tt read 89.04 dB with the options (X2 peak 369 mV). The whole-core reader's race margin, which is not a row, fell by 0.24 ns in testmode at tt. The options were kept. The testmode runs at tt and ss_hot were nominal copies of the deck, without the mismatch samples.

========================  =====================  =====================  ===================
Bench and corner          Without options        With both              CPU without, with s
========================  =====================  =====================  ===================
testmode tt               -32, 0, 32             -32, 0, 33             381, 318
testmode ss_cold          -32, 0, 32             -32, 0, 32             442, 296
testmode ss_hot           -33, 0, 33             -33, 0, 32             508, 386
testmode ff_hot           -32, 0, 33             -32, 0, 32             400, 328
convert tt                65, -64                64, -64                not paired, 188
convert ss_cold           64, -64                64, -64                not paired, 185
convert ss_hot            63, -64                64, -64                226, 158
convert ff_hot            65, -64                65, -64                not paired, 161
========================  =====================  =====================  ===================

Probes of the extracted int1 in the core benches
------------------------------------------------

With int1's layout key first added to navsig.toml and netlist/int1.spice as its schematic, signoff could not match the extraction, because the schematic places units 2 to 4 as m = 3 calls that the layout draws as one part (126 nets in the layout against 194 in the schematic). `signoff sim` went on with the unmatched netlist, whose inner nets then kept Magic's generated names, and startup and convert stopped on a probe with no such vector. The cell now takes the LVS netlist as its schematic, as navsig_int1 does. The project's extraction keeps generated names for the nets inside the leaves even when it matches, so the eleven probed nets are labelled on their tracks in the top cell, and the whole-core benches probe them by the flat names of the extraction (xdut.xint1.xnetwork_xdp1_refp_gate).

Element order of the extraction
-------------------------------

Two clean-clone sign-offs of the same cells, commits 81af6ae and 547ef35, which differ only in vectors that the sine record saves, read different whole-core figures: sine 85.55 against 85.21 dB, testmode at tt -32 against -31 at -1/4 FS, +33 against +32 at ff_hot, mismatch sample 1 +2 against +1 at level 0, and int1_settle 57.98 against 57.85 ns at ss_hot. The two extractions hold the same 217 transistors and the same 579 capacitors with equal values, but Magic writes them in another order in each clone, so ngspice orders its matrix differently and rounds differently, and a tie decision can go the other way. The counts stay within one of each other and inside their rows. A sorted extraction would make the figures repeat from clone to clone. It is not done yet.

Weight of unit 1 in the drawn first integrator
----------------------------------------------

The self-test applies its ±1/4 FS level through unit 1 of each side, so the gain count reads 512 within ±1 % only if unit 1 carries a quarter of Cs within 1 %. In the project's extraction of the drawing (``make extraction`` on commit af448ba), unit 1's left plate couples 7.81 fF to its right plate on the p side (lp1 to rp) and 9.28 fF on the n side (ln1 to rn), while units 2 to 4 together couple 10.25 fF (lp2 to rp) and 9.99 fF (ln2 to rn). With 250 fF a unit, unit 1 then carries 0.253 of the four units on the p side and 0.254 on the n side. Step runs made outside the benches and not kept, on Magic's extraction of the same drawing at tt with navsig's instance line less the quantizer and each code and test level applied for one cycle, moved x1 by -0.4988 V for code +1, +0.5000 V for code -1, +0.1273 V for tpos and -0.1267 V for tneg: the test level is 1.73 % larger than a quarter of the DAC step. The same step read +0.10 % on int1's schematic and +0.18 % on the extraction less the four plate couplings. The whole core in test mode, with the level read from the count of a 128-cycle window after 16 settling cycles, corrected by x1 at the window's ends, gave +1.41 % (ss_cold, ss_hot) to +1.85 % (ff_hot), and +1.20 % in one mismatch sample at tt. At +1.7 % a gain count over 1024 cycles reads about 521, against 506.88 to 517.12. int1_gain measures Cs/Ci over all four units (0.49969 to 0.49997 in the clean-clone run of 81af6ae), and the 128-cycle test-mode rows accept ±4 counts, so neither shows the split. No fix is drawn yet. gain_count and gain_count_mismatch stay on the pending list, which, like the datasheet's known limits, says that the drawn int1 already misses them.

Race bench time-out
-------------------

The clean-clone ``.ci/run`` of commit e6c909a ended SIGNOFF FAIL: the race bench had not finished at any corner after the default 30 minutes (tt was in the fine search of its last transition), so race_margin and race_reversal gave no value. The machine ran slow that day: sine took 57 minutes of wall time against 28.5 on 81af6ae, and testmode 11 minutes a corner. Since the race bench loads the code lines with the four DAC switches, it takes 8.1 times the CPU of the old bench (see Race over four transitions), which on such a day needs more than 30 minutes. The bench now sets 60 minutes. In the clean-clone run of d6cf157, which exited 0, race took 25.4 (tt) to 33.1 minutes (ff_hot) of wall time a corner and sine 46 minutes. Its runs, its bracket and its rows are unchanged, and the time-out still fails a run that does not finish.
