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

Every figure below is from the schematic, from the `signoff run` of commit 27d5cf3 in a clean clone on this machine (a `.ci/run` of that commit; an earlier run of bcb58eb, with the same circuits, gave the same figures), at the corner named. The first integrator is drawn, but its layout is not in the sign-off yet, so no row runs on an extracted layout. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Worst is the worst corner or mismatch sample, and the margin is its distance to the limit.

| Figure | Worst (corner) | Limit | Margin | Bench |
|---|---|---|---|---|
| Test-mode counts, -1/4, 0, +1/4 FS, 128 cycles | -32, 0, +32 at all four corners; -33, +1, +33 over 4 mismatch samples at tt | ±4 of -32, 0, +32 | 4; 3 in mismatch | testmode |
| ±0.5 FS DC through the pins, 128 cycles | +64, -64 at all four corners | 64 ± 4 | 4 | convert |
| Cycles whose DAC level differs from the pins; comparator faults in the counted cycles | 0 and 0 at all four corners | 0 | 0 | convert, testmode |
| Cycles from a supply ramp to a settled start | 13 (ss_cold) | 32 | 19 | startup |
| First integrator settling, 1.0 V step, 0.05 % | 54.4 ns (ss_hot) | 70 ns | 15.6 ns | int1_settle |
| First integrator phase margin, differential / CMFB | 68.6 / 86.9 deg (ss_cold) | 60 deg | 8.6 / 26.9 deg | int1_loop |
| Second integrator phase margin, differential / CMFB | 79.6 (ff_hot) / 83.7 deg (ss_cold) | 60 deg | 19.6 / 23.7 deg | int2_loop |
| Total power at tt | 0.530 mW | 1.2 mW | 0.67 mW | power |
| Race margin, p2d rise minus the code at the DAC decode, 10 µV | 1.15 ns (ff_hot) | 0.8 ns | 0.35 ns | race |
| Comparator outputs falling while strobe is high, sub-µV tie | 3 (ss_hot), 0 elsewhere | 0 | -3 (open) | race |
| Comparator offset sigma, 4 samples at tt; decision at 10 mV | 2.34 mV; 0.70 ns (ss_cold) | 3 mV; 2 ns | 0.66 mV; 1.3 ns | comparator |
| ota1 gain, unity-gain frequency, slew rate | 58.2 dB (ss_cold), 50.1 MHz (ss_hot), 41.8 V/µs (ss_cold) | 55 dB, 45 MHz, 40 V/µs | 3.2 dB, 5.1 MHz, 1.8 V/µs | ota1_ac |
| ota1 in-band noise referred to the input (an estimate from .noise) | -99.0 dBFS (ff_hot) | -97 dBFS | 2.0 dB | ota1_noise |
| ota2 gain at ±0.35 V per side | 47.3 dB (ss_hot) | 45 dB | 2.3 dB | ota2_swing |
| Sampler HD2 / HD3, -3 dBFS at 20 kHz | -133.2 / -103.8 dBc (ss_hot) | -95 dBc | 38.2 / 8.8 dB | sampler_hd |
| vdd less the largest voltage across a sampler device | -104 mV (ss_hot) | 0 | -104 mV (open) | sampler_stress |
| p1 fall to p2 rise; p1 fall to p1d fall | 4.82 ns (ss_cold); 0.45 ns (ff_hot) | 7.6 ns; 0.3 to 2 ns | 2.78 ns; 0.15 ns | clockgen |

The rows of the model, the test logic and the flow are not measured yet, and `signoff/pending` lists them with the two open rows above. At the four crossings outside the locked corners (`benches/crossed.toml`), every block's shortest bench met its rows except ota2_swing_gain (44.6 dB at ff, 1.62 V, 85 C), switch_droop (829 µV there) and sampler_stress (as at the locked corners). The design notes give the causes.

The sine record is not in CI. Its last figure, 87.0 dB SNDR at tt (tone -3.00 dBFS, X2 peak 420 mV), came from `make sine` on the cells of commit de6097e, before the quantizer, DAC switches and sampler were reworked. The 2048-point estimator behind it scatters from record to record: on the ideal loop at -3 dBFS, 64 records that start at the same sine phase after different histories read 84.8 to 99.5 dB, median 93.1 dB (`make spread`).

The model, the test logic, the sign-off of the drawn first integrator and the planted faults are not built yet. `signoff/pending` lists them with every row that is not met, and `make check` prints it.

## Simulation cost

The whole core has 417 MOSFETs and 118 MIM capacitors. The figures below are from one clean-clone `.ci/run` of commit 27d5cf3 on this machine (8 cores) with nothing else running. The CPU time alone is from the power bench of commit e9530b4 (the same circuit), run by itself.

| Measure | Value |
|---|---|
| CPU per clock cycle, whole core alone at tt | 1.08 s (power, 53 cycles in 57.3 s of transient analysis; 123 accepted and 34 rejected time points a cycle) |
| CPU per clock cycle, whole core inside the sign-off | 2.6 s (testmode, 438 cycles in 18.8 min a run) and 1.9 s (convert, 293 cycles in 9.4 min) |
| Wall time of the clean-clone `.ci/run` | 30.7 min |
| Run time of the sign-off's 85 runs, summed | 241 min |
| Largest shares | testmode 150 min (8 runs), convert 38, race 23, comparator 8, sampler_hd 6, startup 4 |

The run time of each run is its wall time, since each ngspice run is one thread and no more runs than cores ran at once. An earlier clean-clone run of bcb58eb, with the same circuits but with layout checks and other work beside it, took 40.5 min of wall time and 320 min summed, so the figures move with the machine's load. The sum is at the plan's 240 minutes with no room for the 2113-cycle sine record, which stays outside CI. A run inside the sign-off costs two to three times what it costs alone, because eight runs share the machine. The cost is listed as open (`core_speed`), with the attempts recorded in the design notes.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Rows that are not met yet are listed in `signoff/pending` and printed by every run.

| Command | What it does |
|---|---|
| `make convert` | Netlists the cells and runs the whole core converting ±0.5 FS DC at the typical corner, printing the counts |
| `make check` | Runs the unit tests of the measurement scripts, then `signoff run` on each configuration in `signoff/`, then prints the pending list |
| `make sine` | Runs the 2113-cycle sine record at tt outside CI (`benches/long.toml`) |
| `make spread` | Prints the record-to-record spread of the sine estimator on the ideal loop |
| `make layout` | Draws the parts of the first integrator and their stack int1_core in Magic into build/layout |
| `make layout_image` | Renders doc/int1_layout.png from that layout with KLayout |

`.ci/run` installs what is missing and calls `make check`. The crossed corners (ss at 1.98 V and -40 C, ff at 1.62 V and 85 C, and the passives crossed against the transistors) are run outside CI with `signoff sim benches/crossed.toml BENCH --corner NAME`. The layout targets need Magic and KLayout's Python module (`$PYTHON_EXE`), which CI does not use.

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
