Design review
=============

R1 to R11 and S1 come from reviews of the plan before any circuit existed, worked by hand or by the loop's difference equations. R12 to R17 come from a review of the first whole core on transistors and its sign-off run, and R18 to R23 from a review of the core with its first integrator drawn and extracted. The fix is in the design, and the last column names the run that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - high
     - Y = U - 2E[n-1] + E[n-2], so the 3-level quantizer overloads at ordinary levels. At -3 dBFS an ideal loop reaches X2 = ±0.4 V differential, and ±0.7 V with 3σ comparator offsets. An ota2 that clips at ±0.25 V drops the peak SQNR from 94 to 71 dB.
     - Both OTAs have a linear swing of ±0.35 V per side at ss_cold. The model clips at the measured swing and carries the measured comparator offsets.
     - ota2_swing at every corner; sine prints x2_peak_mv; the model's amplitude sweep and burst recovery (model not built yet)
   * - R2
     - high
     - numpy's symmetric Hann window leaks a bin-3 tone into bins 5 to 8 at -77 dBc, so an ideal loop reads 73 to 77 dB against the 80 dB row.
     - Periodic Hann window, DC in bins 0 and 1, tone in 2 to 4, noise in 5 to 8, a fixed number of skipped cycles and a fixed start phase.
     - tests/test_spectrum.py: pure tone above 200 dB, tone with white noise of known level within 0.5 dB, ideal loop above 86 dB, the symmetric window failing, a doubled tone reading 6.02 dB higher, garbled and missing files failing
   * - R3
     - high
     - A regular pfet_01v8 input pair at 40 µA needs 1.24 V from source to gate at ss and -40 C, which puts its source above a 1.62 V supply at vcmi = 0.45 V.
     - Input pairs are pfet_01v8_lvt, which need 0.79 V there.
     - ota_op (least Vds - Vdsat) at every corner; testmode at both ss corners
   * - R4
     - high
     - A regular transmission gate passing 0.9 V is off at ss_cold and 1.62 V (206 kΩ for a 5/10 µm pair).
     - Every switch passing 0.6 to 1.2 V is a low-threshold transmission gate sized for ss_cold, or bootstrapped. Leakage is checked at ff_hot.
     - switch_ron at every corner (Ron over 0.4 to 1.4 V, droop at ff_hot); testmode and convert at ss_cold
   * - R5
     - high
     - At 1 s per clock cycle the 2048-cycle sine run takes about 35 minutes, past the default time of a run and the CI aim.
     - CPU time per cycle is measured. The sine bench sets its own time limit, starts first and saves only plus, minus, clk and X2.
     - CPU time per bench from the sign-off report, recorded in the README
   * - R6
     - medium
     - With the decode p2d·plus, a decision that arrives after p2d first connects the previous code and steps the left plates 1 V the wrong way. At the ±1/4 FS test levels a tie at a threshold occurs in 2 cycles of 8.
     - The code is latched before p2d rises and the DAC switches close on the latched code and p2d, so a late decision keeps the previous code at the pins and in the DAC alike (R13 replaced the first fix, which gated each reference switch with its own comparator rail).
     - testmode and convert log the race margin of every cycle and print the least; race with a 10 µV overdrive
   * - R7
     - medium
     - Without int1 offset and mismatch in the model, its offset count reads about 0 by construction and the offset row cannot fail.
     - The model takes int1's and the comparators' offsets from block benches of each fixed-seed mismatch sample. ota1's input devices are about 50 µm² each.
     - gain_count_mismatch and offset_count_mismatch (model not built yet)
   * - R8
     - medium
     - With the switches held for an AC run, the OTA inputs see only capacitors and the CMFB node floats, so there is no sound DC operating point.
     - The loop benches close a bench-only DC path and print the output common mode and the least Vds - Vdsat beside each margin.
     - int1_loop and int2_loop at every corner
   * - R9
     - medium
     - The plan did not say how the rows on the extracted first integrator would see the extraction.
     - int1 is drawn and has a configuration of kind analog of its own (navsig_int1), which runs DRC, LVS, the C-only extraction, int1_gain, int1_settle and both loop margins on the extraction at all four corners. int1 also has its layout key in navsig.toml, so every bench there that contains it simulates the project's finger-merged extraction of the drawing.
     - navsig_int1; convert, testmode, sine, startup, power, int1_settle and int1_loop in navsig
   * - R10
     - medium
     - Flicker noise of NMOS folding sinks at L = 1 µm gives about -81 dBFS in band, below the 80 dB row.
     - ota1's in-band noise, flicker from 10 Hz included, is budgeted at -97 dBFS, with long sinks and sources at low gm.
     - ota1_noise at every corner (an estimate from .noise)
   * - R11
     - low
     - A bootstrap capacitor read during its hold phase shows 83 to 86 % of vdd by charge sharing with the switch gate.
     - The start-up row reads it at the end of its charging phase.
     - startup
   * - R12
     - high
     - The strobe was the inverse of p1, so both comparators evaluated through p2 while the summers reset and X1 moved. At ss_cold a tie still open when p2 rose was finished by the reset, and the +0.5 FS comparator reversed 3.5 ns after the strobe.
     - The strobe is NOR(p1, hold) and ends before p2 rises, 1.4 ns (ff_hot) to 3.6 ns (ss_cold) after p1 falls. The StrongARM precharge takes p2b, so the summers reset only after the comparators are in reset.
     - race at every corner (a bracketed search to a tie within 0.1 µV, race_reversal counts outputs that fall while strobe is high); convert at every corner. race_reversal read 3 at ss_hot until the rail inverters were skewed to switch below half of vdd, and reads 0 at every corner now.
   * - R13
     - high
     - The DAC switches decoded the raw comparator rails with a precharged vcm gate, so a reversal connected vrefp and vrefn to the same plates while the pins read +1.
     - The output latch of each StrongARM holds its decision from the end of the strobe, and an undecided comparator keeps its previous one. The pins and the DAC decode take these latched lines, both comparators set read +1, and the vcm gate is static CMOS.
     - dacswitch_timing (a reversal inside p2d, and both comparators set, rows dac_overlap and dac_level); convert_dac_code and testmode_dac_code at zero at every corner; sine prints the same count
   * - R14
     - medium
     - The code reader took the first rising edge of each comparator rail and read the pins only at the next clock edge, so a reversal on one comparator passed every row.
     - For every strobe the reader records every crossing of the four rails until p2d falls, and counts a rail that falls while strobe is high, both rails of one comparator high, and a final state that differs from the first.
     - tests/test_bitstream.py with the synthetic reversal of tests/cases/reversal_wave.txt; convert_comparator_faults and testmode_comparator_faults at zero
   * - R15
     - high
     - The bootstrap bottom plate dipped to -0.4 V at turn-on (2.25 V gate to source at ff_hot), and the shield device saw vin + Vtn (2.1 V at ss_cold).
     - The switch gate is driven by an inverter that runs between the two plates of the bootstrap capacitor, the switch and its drivers sit in a well tied to the bottom plate, and the clamp and shield devices are gone. The lasting stress is now within 10 mV of vdd.
     - sampler_stress at every corner. Spikes of 73 to 104 mV above vdd under 1 ns at the clock edges remain, so the row is listed as open.
   * - R16
     - high
     - The core cost 1.1 s of CPU a cycle alone and 2.3 to 2.5 s inside a sign-off, so the sine record sat outside CI and a 2-core machine would miss CI's time.
     - sampler_hd runs at 20 kHz on 256 samples (2 minutes a corner against 14). The core benches drive clk through 100 Ω from 1 ns edges and force no time steps near the strobe, which halves the CPU of convert at tt (0.97 against 1.87 s a cycle). The race bench places its 20 ps runs by regula falsi (6 or 7 runs against 14, about 40 % less CPU), and the comparator, switch_ron and int1_gain benches run the shortest records that give their figures. A 2 ns clock-source edge, reltol = 2e-3, chgtol = 1e-13 and device bypass were tried and refused, abstol, trtol, Gear integration and xmu gave little, and the extraction's extra cost was traced to the real load of its phase lines and samplers. The extracted core and the sine record came into CI with R22.
     - CPU per cycle and the summed run time of a clean-clone sign-off in the README's benchmark table
   * - R17
     - medium
     - The sine estimate counts bins 5 to 8 only, which reads white noise about 4 dB optimistic and scatters over more than 10 dB from record to record.
     - The transistor sine figure states the record-to-record spread of its estimator. The model's whole-band estimator belongs to the model, which is not built yet.
     - benches/record_spread.py and tests/test_record_spread.py (ideal loop: 84.8 to 99.5 dB, median 93.1 dB over 64 records)
   * - S1
     - high
     - The self-test had no defined start, completion or result lifetime. A tester that polls pass after raising vdd can read the result of the previous run and ship a failing part.
     - navsig_test gets start and done. Start clears done, pass and both counts. Done rises once the results are valid, and all of them hold until the next start or reset.
     - logic bench (navsig_test not built yet, listed as pending)
   * - R18
     - high
     - The drawn int1 puts 272 to 299 fF of wiring on each code line, where the latch outputs were sized for 40 to 50 fF. With that load the code lines settled after p2d in four of six transitions (down to -0.37 ns at ff_hot), and a -1 to +1 decision let two switches of one plate conduct together for 392 ps.
     - Inverters of 4/8 µm drive the four code lines from the output latches. The race bench loads the lines with the four DAC switches on their plates and the extracted code-line wiring, and dacswitch_timing takes the same load.
     - race and dac_overlap at every corner with the drawn load; convert, testmode and sine on the extracted int1
   * - R19
     - medium
     - The race margin was taken at the comparator rails, for a 0 to +1 decision only, and a code line that crossed after p2d was dropped.
     - The margin runs from the last of plus, minus, plusb and belowb to cross half of vdd to the rise of p2d, over all four transitions, and a late code line reads a negative margin.
     - race (race_margin at every corner, worst of four transitions); the whole-core reader in convert and testmode, with tests/test_bitstream.py on a late code line
   * - R20
     - medium
     - A comparator offset sigma from 4 samples bounds the true sigma only under 6.5 mV at 95 %.
     - comparator_offset runs 24 samples. At the old size they read 2.59 mV, whose 95 % bound of 3.43 mV lies above the 3 mV budget, so the input pair was doubled to 16/0.75 µm (1.72 mV, bound 2.28 mV).
     - comparator_offset with 24 fixed-seed samples at tt
   * - R21
     - high
     - With int1 drawn, its output common mode settled 25 to 43 mV above vcm, and the start-up row failed at tt, ss_cold and ff_hot.
     - The cmfb net leaves the CMFB cell on its outer tracks and runs inside the phase trunks (5.17 to 0.47 fF from p1), and the CMFB's inner refresh plates cross as many p2b as p2 stubs plus three p2b stubs that take back the charge of the p2 switches.
     - startup on the extracted int1 at every corner
   * - R22
     - high
     - The extracted core cost about twice the schematic's CPU a cycle, and the sine record, now in CI, would take a slow-day sign-off past 120 minutes.
     - The sine row leads the lock, so its run starts first. int1 is simulated from the project's finger-merged extraction with couplings of 1 fF and more, and the core benches run with bypass and trtol = 10, which brought the 53-cycle power run at tt to 1.12 times the CPU of the schematic core of commit c85e781 side by side.
     - CPU a cycle of the extracted and the schematic core side by side, and the sign-off's wall time, in the README's benchmark table
   * - R23
     - medium
     - The A/B rule for solver options asked for the sine SNDR within 0.5 dB, inside the estimator's own record-to-record scatter.
     - An option is judged on the DC counts of convert and testmode at every corner (within one count), every block figure within a tenth of its margin, zero comparator faults and DAC-level mismatches, and the sine row met.
     - the A/B runs of bypass and trtol in the design notes
