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

At each turn-on the bootstrap capacitor's bottom plate dips to about -0.4 V for under 0.2 ns while it floats, which puts up to 2.25 V gate to source on one device at ff_hot. The shield device's drain to source reaches about vin + Vtn, 2.1 V at ss_cold with a 1.4 V input. Both exceed the plan's rule that no device sees more than vdd and are listed as open.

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
