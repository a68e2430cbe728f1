NAVSIG datasheet
================

NAVSIG is a second-order, 3-level, fully differential switched-capacitor delta-sigma modulator for the sensor ADC of a SKY130 microcontroller. It converts a 20 kHz band at a 5.12 MHz clock (OSR 128) with ±1 V differential peak full scale, from 1.62 to 1.98 V and -40 to 85 C. The output is a 3-level code on two pins, plus and minus, for a decimation filter in logic.

Operation
---------

The loop is the unity-STF feedforward structure of *Nanometer CMOS Sigma-Delta Modulators for Software Defined Radio*, Sect. 3.1.3. The input is integrated by the first integrator and also added directly at the quantizer, so NTF = (1 - z^-1)^2 and STF = 1. The integrators carry only shaped quantization error, which keeps the OTAs linear at 1.8 V.

Both integrators are delaying, with gains c1 = c2 = 0.5. The quantizer sees Y = U + 4 X1 + 4 X2 and decides +1 above +0.5 FS, -1 below -0.5 FS, and 0 between. The sums are formed by two passive capacitor networks with opposite thresholds, each read by a StrongARM latch.

The DAC is the first integrator's own sampling capacitor. During p1 each 250 fF unit samples the input through a gate-bootstrapped switch. During p2 its left plate is switched to vrefp, vrefn or vcm. The zero level lies exactly between the two references, so the three charge steps are equal whatever the mismatch between the two sides. The reference switches close on the latched code and p2d, and the pins show the same latched code, so the DAC level equals the output code in every cycle.

Timing
------

One period is 195.3 ns. clk high is p1 (sample) and clk low is p2 (integrate). The clock generator makes p1, p2, their delayed versions p1d and p2d for bottom-plate sampling, their complements, and the comparator strobe. The strobe rises as p1 falls and ends before p2 rises, 1.4 ns (ff_hot) to 3.6 ns (ss_cold) later. The summers keep their inputs until p2 rises and reset only after the comparators are back in reset, so a comparator never decides on moving inputs.

Each StrongARM's output latch holds its decision from the end of the strobe until the next one. A comparator that has not decided by then keeps its previous decision. The code reads +1 whenever the comparator of the +0.5 FS threshold is set, -1 when only the comparator of the -0.5 FS threshold is set, and 0 when neither is. plus and minus change within 5 ns after clk falls and hold for a full period, so logic samples them on the rising edge of clk.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - inp, inn
     - input
     - vcm ± 0.5 V
     - Differential input, ±1 V differential peak at full scale
   * - plus, minus
     - output
     - CMOS
     - Code +1 (plus high), -1 (minus high) or 0 (neither)
   * - clk
     - input
     - 5.12 MHz, 50 %
     - Master clock
   * - reset
     - input
     - active high
     - Clears both integrators
   * - test
     - input
     - active high
     - Self-test: input pins disconnected, one capacitor unit a side samples the test level
   * - tpos, tneg
     - input
     - active high
     - Test level +1/4 FS (tpos), -1/4 FS (tneg), 0 when neither is high
   * - vrefp, vrefn
     - reference
     - 1.40 V, 0.40 V
     - DAC references, FS = vrefp - vrefn
   * - vcm
     - reference
     - 0.90 V
     - Input, output and summer common mode, DAC zero level
   * - vcmi
     - reference
     - 0.45 V
     - OTA input common mode
   * - ibias
     - reference
     - 10 µA into the pin
     - Bias current
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Supply and ground

Self-test
---------

With test high the samplers hold off, so the input pins are disconnected. Unit 1 of each side samples vrefp or vrefn (crossed for -1/4 FS) or vcm in p1, and units 2 to 4 sample vcm. The summers' direct input branch is held at vcm. The STF at DC stays one, so 128 cycles at ±1/4 FS count ±32 and the zero level counts 0.

The test sequencer and counters (navsig_test, in sky130_fd_sc_hd) are not built yet. Their interface to the production tester is fixed as follows, so that a tester can never read the result of an earlier run.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - start
     - input
     - Starts a run. Clears done, pass and both counts.
   * - done
     - output
     - Rises once the counts and pass of the run are valid. Low while a run is in progress.
   * - pass
     - output
     - Gain and offset counts within their limits. Valid only while done is high.
   * - gain_count, offset_count
     - output
     - Counts of the last complete run. Valid only while done is high.

done, pass and both counts hold until the next start or reset.

Results
-------

Every figure here is from the clean-clone ``.ci/run`` of commit 81af6ae. The whole core is simulated with its first integrator taken from the C-only extraction of its drawing (marked extracted), and the other blocks from their schematics. Worst means the worst of the four corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C).

.. list-table:: Whole core, int1 extracted
   :header-rows: 1

   * - Figure
     - Result
     - Bench
   * - SNDR of a -3 dBFS sine at 7.5 kHz, tt, devices noiseless, one 2048-point record
     - 85.55 dB (tone -3.00 dBFS)
     - sine
   * - Test-mode counts at -1/4, 0, +1/4 FS, 128 cycles
     - -32 or -33, 0, +32 or +33 at every corner; -34 to +34 over 4 mismatch samples at tt
     - testmode
   * - Counts at ±0.5 FS DC, 128 cycles
     - +65 and -64 at every corner
     - convert
   * - Cycles whose DAC level differs from the pins
     - 0 at every corner
     - convert, testmode, sine
   * - Start-up from a supply ramp
     - 13 cycles (ss_cold)
     - startup
   * - Total power at tt
     - 0.568 mW
     - power

.. list-table:: Integrators and blocks, worst corner
   :header-rows: 1

   * - Figure
     - Result
     - Bench
   * - First integrator settling to 0.05 % of a 1.0 V step, extracted
     - 57.98 ns (ss_hot)
     - int1_settle
   * - First integrator charge-transfer gain Cs/Ci, extracted (Magic)
     - 0.49969 (ss_hot) to 0.49997 (ff_hot)
     - int1_gain
   * - First integrator phase margin, differential and CMFB loops, extracted
     - 71.3 (ff_hot) and 90.0 deg (ss_cold)
     - int1_loop
   * - Second integrator phase margin, differential and CMFB loops
     - 75.6 (ff_hot) and 81.6 deg (ss_cold)
     - int2_loop
   * - ota1 gain, unity-gain frequency, slew rate
     - 58.2 dB, 50.1 MHz, 41.8 V/µs
     - ota1_ac
   * - ota1 in-band noise referred to the input (an estimate from .noise)
     - -99.0 dBFS
     - ota1_noise
   * - ota2 gain at ±0.35 V per side
     - 47.8 dB (ss_hot)
     - ota2_swing
   * - Race margin at 10 µV, p2d rise minus the last code line, worst of four transitions, drawn code-line load
     - 0.981 ns (ff_hot)
     - race
   * - Comparator offset sigma, 24 samples at tt
     - 1.82 mV
     - comparator
   * - Comparator decision at 10 mV
     - 0.619 ns (ss_cold)
     - comparator
   * - Sampler HD2 and HD3 at -3 dBFS, 20 kHz
     - -145.0 (ss_cold) and -104.5 dBc (tt)
     - sampler_hd
   * - p1 and p2 high time, p1 fall to p2 rise
     - 95.9 and 93.2 ns, 4.8 ns (ss_cold)
     - clockgen

Layout
------

The first integrator is drawn by a Magic script (``make layout``) from the kit's device generators and wired by coordinates. It is one cell, int1, of 483 by 643 µm. The p half is on the left and the n half is its mirror image on the right. The centre column holds the common-centroid Cs and Ci arrays with their dummy rings, the right-plate switches, ota1 with its interdigitated input pair, the output reset, the CMFB and the test-level decode. Each side column holds unit 1's sampler and DAC switch and one triple-width sampler and DAC switch for units 2 to 4, the samplers in their deep n-well.

The layout has zero DRC errors (Magic and the kit's KLayout deck), matches the schematic in LVS, and is signed off with its C-only extraction in its own configuration (navsig_int1). The extracted wiring below is from Magic's extraction in the clean-clone run of commit 81af6ae (navsig_int1), each net's capacitance to ground and to every other net.

========================  ========================
Net (p / n)               Extracted wiring (fF)
========================  ========================
x1p / x1n                 192 / 194
sump / sumn               126 / 132
rp / rn                   51 / 52
lp1 / ln1                 67 / 67
plus / minus              273 / 283
plusb / belowb            299 / 272
lp2 / ln2                 125 / 128
========================  ========================

The whole-core benches simulate int1 from the project's own extraction of this drawing, with parallel fingers merged and couplings of 1 fF and more kept (217 transistors and 579 wiring capacitors). The eight phase lines carry about 1 pF of its wiring and each code line 272 to 299 fF, so the code lines are driven by 4/8 µm inverters behind the comparators' output latches.

.. image:: int1_layout.png

Known limits
------------

The sampler's devices see spikes of up to 104 mV above vdd, each under 1 ns, at the clock edges. Held for 1 ns, the worst is 10 mV above vdd. At ff, 1.62 V and 85 C the DAC switch's open vcm gate leaks 2.1 nA, which moves a floating plate by 829 µV in 100 ns. In the drawn first integrator unit 1's left plate couples more to its right plate, for its size, than units 2 to 4 do, so the ±1/4 FS test levels are more than 1 % larger than a quarter of the DAC step, and a gain count taken on it misses its ±1 % limit. The model, the test logic and its planted fault are not built yet.
