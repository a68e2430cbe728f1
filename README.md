# NAVSIG

NAVSIG is a second-order, 3-level, fully differential switched-capacitor delta-sigma modulator on SKY130, the front end of the sensor ADC of an industrial microcontroller. It samples at 5.12 MHz and converts a 20 kHz band (OSR 128) with ±1 V differential peak full scale, from 1.62 to 1.98 V and -40 to 85 C. The loop is the unity-STF feedforward structure (*Nanometer CMOS Sigma-Delta Modulators for Software Defined Radio*, Sect. 3.1.3): the input is integrated and also added directly at the quantizer, so NTF = (1 - z^-1)^2, STF = 1, and the integrators carry only shaped quantization error.

```
 inp,inn --+--[sampler]--+--[ int1: ota1 + cmfb ]--X1--+--[ int2: ota2 + cmfb ]--X2--+
           |  [dacswitch]|   Cs 4x250f  Ci 8x250f      |   Cs2 250f  Ci2 500f        |
           |             |   c1 = 0.5                  |   c2 = 0.5                  |
           +---- U ------+-----------------------------+-------------+---------------+
                                                       |             |
                                     [summer +0.5 FS] -+- 1 : 4 : 4 -+- [summer -0.5 FS]
                                            |                                 |
                                       [strongarm]                       [strongarm]
                                            |                                 |
                                          plus  -------> dacswitch <------- minus
 clk --[clockgen]--> p1 p1d p2 p2d strobe           ibias --[bias]--> ota1, ota2, cmfb
```

## Results

The figures below are from the clean-clone `.ci/run` of commit 81af6ae on this machine, at the corner named. In navsig every bench that contains the first integrator (testmode, convert, sine, startup, power, int1_settle, int1_loop) simulates the project's own C-only extraction of its drawing, and every other block is simulated from its schematic. The figures of navsig_int1, below the table, come from Magic's extraction of the same drawing. signoff's table labels every row "on the schematic", including those whose int1 was extracted. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Worst is the worst corner or mismatch sample, and the margin is its distance to the limit.

| Figure | Worst (corner) | Limit | Margin | Bench |
|---|---|---|---|---|
| SNDR of a -3 dBFS sine at 7.5 kHz, 2048-cycle record, devices noiseless, int1 extracted | 85.55 dB (tt, tone -3.00 dBFS) | 80 dB | 5.55 dB | sine |
| Test-mode counts, -1/4, 0, +1/4 FS, 128 cycles, int1 extracted | -33 (ss_hot), 0, +33 (tt, ff_hot); -34, +2, +34 over 4 mismatch samples at tt | ±4 of -32, 0, +32 | 2; 2 in mismatch | testmode |
| ±0.5 FS DC through the pins, 128 cycles, int1 extracted | +65, -64 at all four corners | 64 ± 4 | 3 | convert |
| Cycles whose DAC level differs from the pins; comparator faults in the counted cycles | 0 and 0 at all four corners | 0 | 0 | convert, testmode, sine |
| Cycles from a supply ramp to a settled start, int1 extracted | 13 (ss_cold) | 32 | 19 | startup |
| First integrator settling, 1.0 V step, 0.05 %, extracted | 57.98 ns (ss_hot) | 70 ns | 12.0 ns | int1_settle |
| First integrator phase margin, differential / CMFB, extracted | 71.3 (ff_hot) / 90.0 deg (ss_cold) | 60 deg | 11.3 / 30.0 deg | int1_loop |
| Second integrator phase margin, differential / CMFB | 75.6 (ff_hot) / 81.6 deg (ss_cold) | 60 deg | 15.6 / 21.6 deg | int2_loop |
| Total power at tt, int1 extracted | 0.568 mW | 1.2 mW | 0.63 mW | power |
| Race margin, p2d rise minus the last code line at half of vdd, 10 µV, worst of four transitions, code lines loaded as drawn | 0.981 ns (ff_hot) | 0.8 ns | 0.18 ns | race |
| The same in the whole-core reader, counted cycles | 0.951 ns (testmode, ff_hot) | | | convert, testmode |
| Comparator outputs falling while strobe is high, sub-µV tie | 0 at all four corners | 0 | 0 | race |
| Comparator offset sigma, 24 samples at tt; decision at 10 mV | 1.82 mV; 0.619 ns (ss_cold) | 3 mV; 2 ns | 1.18 mV; 1.38 ns | comparator |
| DAC switch overlap and level errors with the drawn code-line load | 0 ns and 0 at all four corners | 0 | 0 | dacswitch_timing |
| ota1 gain, unity-gain frequency, slew rate | 58.2 dB (ss_cold), 50.1 MHz (ss_hot), 41.8 V/µs (ss_cold) | 55 dB, 45 MHz, 40 V/µs | 3.2 dB, 5.1 MHz, 1.8 V/µs | ota1_ac |
| ota1 in-band noise referred to the input (an estimate from .noise) | -99.0 dBFS (ff_hot) | -97 dBFS | 2.0 dB | ota1_noise |
| ota2 gain at ±0.35 V per side | 47.8 dB (ss_hot) | 45 dB | 2.8 dB | ota2_swing |
| Sampler HD2 / HD3, -3 dBFS at 20 kHz | -145.0 (ss_cold) / -104.5 dBc (tt) | -95 dBc | 50.0 / 9.5 dB | sampler_hd |
| vdd less the largest voltage across a sampler device | -104 mV (ss_hot) | 0 | -104 mV (open) | sampler_stress |
| p1 fall to p2 rise; p1 fall to p1d fall | 4.82 ns (ss_cold); 0.45 ns (ff_hot) | 7.6 ns; 0.3 to 2 ns | 2.78 ns; 0.15 ns | clockgen |

navsig ended SIGNOFF OPEN with 48 of 65 items passed, every failure on the pending list. navsig_int1 ended SIGNOFF PASS, with zero DRC errors, an LVS match and its rows on Magic's extraction: charge-transfer gain Cs/Ci 0.49969 (ss_hot) to 0.49997 (ff_hot) against 0.495 to 0.505, settling 58.18 ns (ss_hot), phase margins 71.3 (ff_hot) and 90.2 degrees (ss_cold). Its planted fault, a dropped via on one Ci unit, was caught by int1_gain at 0.534.

The planted fault of navsig, int2's integrating capacitors crossed, was caught by int2_pm_diff at -104.4 degrees in the same run. The rows of the model, the test logic and the flow are not measured yet, and `signoff/pending` lists them with sampler_stress. The crossed corners (`benches/crossed.toml`) were not run again on this commit. On commit 7f14693 every block's shortest bench met its rows there except switch_droop (829 µV at ff, 1.62 V, 85 C) and sampler_stress.

The sine figure comes from one 2048-point record, whose estimator scatters from record to record: on the ideal loop at -3 dBFS, 64 records that start at the same sine phase after different histories read 84.8 to 99.5 dB, median 93.1 dB (`make spread`). A second clean-clone run, of commit 547ef35 with the same cells, read 85.21 dB, and testmode moved by one count at tt, ff_hot and in one mismatch sample, because Magic writes the extraction's elements in another order in each clone (see the design notes). On the same drawn core without the solver options of the core benches, and with the CMFB's first layout change only, the record read 91.90 dB (`signoff sim`, commit d18b27f).

## Simulation cost

navsig simulates int1 from the project's extraction (`make extraction`), which merges parallel fingers and keeps couplings of 1 fF and more: 217 transistors, 68 MIM capacitors and 579 wiring capacitors (6617 fF), against 287 transistors and 6849 fF in Magic's netlist. The core benches (benches/core.inc) run with device bypass and trtol = 10, which were kept under the A/B rule below. The figures are from the clean-clone `.ci/run` of commit 81af6ae on this machine (8 cores). The run time of a deck run is the time from its deck being written to the end of its log.

| Measure | Value |
|---|---|
| CPU a clock cycle, extracted core against the schematic core of commit c85e781 | 1.05 to 1.14 times, median 1.08 (five pairs of the 53-cycle power run at tt, ngspice alone on the decks that `signoff sim` wrote, each pair started together, two just before and three during the clean-clone run; 29.3 against 26.2 s of CPU in the last) |
| Sine record, 2113 cycles at tt | 28.5 min (0.81 s a cycle), the longest run, started first |
| Wall time of the clean-clone `.ci/run` | 42.5 min, of which navsig took 30.8 min of spec runs (user CPU of the whole run 217 min) |
| Run time of navsig's 102 deck runs, summed | 185 min, with race 72 (4 runs), testmode 43 (8 runs), sine 28.5, convert 14, int1_settle 12, comparator 5 (24 samples and 4 corners), sampler_hd 4 |

The target for the core is at most 1.2 times the CPU a clock cycle of the schematic core of commit c85e781, measured side by side, because the machine's speed moves by more than two times between hours and days and only ratios of runs made at the same time hold. Magic's extraction took 2.12 times, the finger-merged extraction with every capacitance 1.59 times, the 1 fF threshold 1.40 times, and bypass with trtol = 10 brought it to 1.09 to 1.12 times in the side-by-side runs of the design notes. A solver option is kept only when no count of convert and testmode moves by more than one at any corner, every block figure moves by less than a tenth of its margin, comparator faults and DAC-level mismatches stay at zero, and the sine row is met. The race bench, which now loads its code lines with the four DAC switches and runs four transitions, takes 8 times the CPU of its old version and is the largest share of the sum.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Rows that are not met yet are listed in `signoff/pending` and printed by every run.

| Command | What it does |
|---|---|
| `make convert` | Netlists the cells and runs the whole core converting ±0.5 FS DC at the typical corner, printing the counts |
| `make check` | Runs the unit tests of the measurement scripts, then `signoff run` on each configuration in `signoff/`, then prints the pending list |
| `make sine` | Runs the 2113-cycle sine record at tt alone |
| `make spread` | Prints the record-to-record spread of the sine estimator on the ideal loop |
| `make layout` | Draws the first integrator int1 and its parts in Magic into build/layout |
| `make layout_image` | Renders doc/int1_layout.png from that layout with KLayout |

`.ci/run` installs what is missing and calls `make check`, which builds the layout of int1 and its finger-merged extraction and runs both configurations, navsig (the whole core and its blocks) and navsig_int1 (the drawn first integrator: DRC, LVS, extraction and its rows on the extraction). The crossed corners (ss at 1.98 V and -40 C, ff at 1.62 V and 85 C, and the passives crossed against the transistors) are run outside CI with `signoff sim benches/crossed.toml BENCH --corner NAME`. `make layout_image` needs KLayout's Python module (`$PYTHON_EXE`), which CI does not use.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols |
| netlist/ | SPICE subcircuits above the leaves: int1, int2, quantizer, navsig |
| benches/ | ngspice testbenches, the Python scripts that measure their output, and the configurations of runs outside CI |
| layout/ | the Magic script that draws the first integrator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes and the layout picture |
