# mira-gauge

mira-gauge is a second-order, 9-level switched-capacitor delta-sigma modulator in SKY130 for the current and voltage channels of a PMIC fuel gauge. It samples at 2.048 MHz with an oversampling ratio of 128, so the signal band is 8 kHz, and aims at 80 dB SNDR. Full scale is ±1.0 V differential around 0.8 V, between bench references of 1.3 V and 0.3 V. It runs from 1.62 to 1.98 V and from -40 to 85 °C.

Static mismatch among the eight elements of the first feedback DAC is removed by a tree-structured, dithered, first-order mismatch-shaping encoder, after "A 3.3-V Single-Poly CMOS Audio ADC Delta-Sigma Modulator with 98-dB Peak SINAD and 105-dB Peak SFDR" (Fogleman, Galton, Huff and Jensen, IEEE JSSC, 2000), section II.B. Its switching blocks use the reduced-complexity form, and one LFSR on x^31 + x^3 + 1 gives each tree layer its dither bit.

```
 VIN ──►[Cs1]──►(Σ)──► INT1 ──►[Cs2]──►(Σ)──► INT2 ──► FLASH ──T[7:0]──► ENCODER ──SEL[7:0]──► DAC1
                 ▲                       ▲                      │                               │
                 └──────── DAC1 ◄────────┼──────────────────────┼───────────────────────────────┘
                                         └──────── DAC2 ◄───────┘
```

The two integrators are delaying and fully differential, with PMOS-input folded-cascode OTAs and switched-capacitor common-mode feedback, biased from one 10 uA bench current. Each integrator's parent file holds its network (switches, capacitors and common-mode feedback) apart from its OTA, so that the stability and noise benches break the loops of the very networks that run in the modulator. The first integrator has an input multiplexer, set by the static pins ZERO and SWAP, that samples the input, the input swapped, or VCM on both plates, for offset calibration and chopping by a decimator. The noise transfer function is (1 - z^-1)² and the signal transfer function z^-1. The flash has eight StrongARM comparators with two nfet_01v8_lvt input pairs each, on a 32-unit res_high_po ladder. The encoder is SystemVerilog and runs inside ngspice through d_cosim and Verilator.

## Results

The settling and phase-margin rows come from the `.ci/run` of commit de74a24, which holds the input multiplexer, the resized second integrator and the stability benches on the integrators' own networks. That run did not finish: its loop runs passed their 45-minute limit, which is now 90 minutes (see the design notes). In that run the start-up row regressed to 59.9 us at ff_cold and 61.9 us at ss_hot, past its 50 us, and it stands open in `signoff/pending`. Every other figure below comes from the `.ci/run` of commit c692f72, on the circuit before those changes, in a clean clone with an empty HOME, which took 50.4 minutes on eight cores, and in which both configurations ended SIGNOFF PASS. Transistor rows simulate the schematic (transistors with estimated wire loads, encoder in Verilator through d_cosim) with the DAC unit array drawn and its capacitance extracted. Model rows come from the real-number model, whose parameters the `model` bench takes from decks of the same netlists at the same corner. Logic rows come from Icarus and from the OpenROAD flow. The datasheet, `doc/datasheet.rst`, gives the same table with the pins, the operating conditions and the plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| mean of 128 codes, -0.5 V step (mV) | -510 to -490 | -500.00 | -500.06 | -500.12 | -500.42 |
| mean of 128 codes, 0 V step (mV) | -10 to 10 | 0.00 | 0.00 | 0.06 | -0.06 |
| mean of 128 codes, +0.5 V step (mV) | 490 to 510 | 500.30 | 500.06 | 500.12 | 500.66 |
| count(SEL) against count(T) a cycle earlier, largest difference | 0 (run fails otherwise) | 0 | 0 | 0 | 0 |
| supply power (uW), references excluded | at most 600, tt only | 432.6 | 375.6 | 390.5 | 471.5 |
| first-integrator settling to 0.05% from P2 (ns) | at most 200 | 128.6 | 133.9 | 159.6 | 100.3 |
| first-integrator offset, \|mean\| + 3 sigma of 30 samples (mV) | at most 5, tt only | 3.19 (mean -0.13, sigma 1.02) | | | |
| OTA1 differential phase margin, integrating / holding (deg) | at least 60 | 86.7 / 69.3 | 89.3 / 65.6 | 90.5 / 69.6 | 83.4 / 66.8 |
| OTA1 common-mode phase margin, integrating / holding (deg) | at least 45 | 90.4 / 75.9 | 98.0 / 85.5 | 91.5 / 76.0 | 90.0 / 76.6 |
| OTA2 differential phase margin, integrating / holding (deg) | at least 60 | 89.4 / 79.8 | 92.0 / 81.0 | 92.0 / 81.8 | 87.3 / 78.0 |
| OTA2 common-mode phase margin, integrating / holding (deg) | at least 45 | 84.4 / 77.5 | 86.3 / 83.3 | 84.8 / 77.7 | 84.2 / 77.7 |
| start-up, supply ramp end to both common modes within 20 mV (us) | at most 50 | 13.6 | 20.9 | 13.6 | 13.1 |
| largest DAC unit deviation from the array mean, extracted (%) | at most 0.3 | 0.020 | 0.018 | 0.018 | 0.023 |
| model: SNDR at -2 dBFS, 1031.25 Hz, 8 kHz band (dB) | at least 80 | 88.83 | 90.39 | 88.30 | 89.73 |
| model: SFDR, worst of 20 seeds of 1% (3 sigma) element mismatch (dB) | at least 85 | 103.19 | 104.93 | 103.17 | 103.65 |
| model: SFDR with a thermometer encoder, same seeds (dB) | stretch, gates nothing | 58.06 | 58.12 | 58.06 | 58.16 |
| model: step means -0.5 / 0 / +0.5 V (mV), against the transistors | within 5 of the tt rows | -499.94 / 0.00 / 499.94 (0.36 apart at most) | | | |
| logic: encoder against the model encoder, differing cycles | 0, over at least 100,000 | 0 of 103,001 | | | |
| logic: unknown output bits after reset, Icarus | 0 | 0 | | | |
| logic: setup / hold slack of the routed encoder, slow and fast corners, 5% derate (ns) | at least 0 | 2.43 / 0.19 | | | |
| logic: route violations | 0 | 0 | | | |

The array is drawn by `layout/dac_array.py` with klayout.db: 32 active units of 11.03 um in a 4 x 8 core inside a ring of dummies, each element's P and N units point-symmetric about the centre. It is DRC clean in KLayout's and Magic's rules and matches its schematic in LVS. Its planted fault, one unit drawn 11.30 um wide, is caught by LVS.

![DAC unit array](doc/dac_array.png)

The picture is drawn from the GDS by `make plot` (`layout/plot_dac_array.py`).

The model under `model/` is SystemVerilog compiled with Verilator, one module a block: the integrators with the pole error of their OTA's loop gain and the first integrator's settling error, the DACs as sums of element capacitances, the flash as the measured thresholds, the model's own encoder (written apart from `rtl/`, with a thermometer mode) and the input with its noise. The `model` bench runs `stab1`, `stab2`, `settle`, `flash_thresholds`, `dac_caps`, `ota_noise`, `ktc_noise` and a deck of the integrators' capacitors at the corner with the sparse solver, then the model. Noise is an estimate from .noise runs, because ngspice has no periodic noise analysis, and the bench fails if its .noise run of the Cs1 network misses 2kT/Cs1 by more than 5%. The model bench took 6.6 to 7.1 minutes of CPU time a corner in CI.

![Model output spectrum](doc/model_spectrum.png)

The plot shows the model's output at ss_hot, the corner with the lowest SNDR, for the mismatch seed on which the thermometer encoder does worst. `make plots` redraws it and the transistor loop's codes (`doc/loop_codes.png`) from a sign-off run's folders.

The planted faults are all caught: an OTA1 tail drawn at half width misses the settling row, a DAC2 unit drawn 2.80 um wide drops the model's SNDR to 74.9 to 75.2 dB, a layer of the encoder taking the wrong dither bit gives 47,932 differing cycles, and a DAC1 unit drawn 11.30 um wide fails LVS of the array.


Design benches that gate nothing print the figures behind the review table in `doc/design_review.rst`: `tgate` (on-resistance of each switch size), `clkgen` (phase edges, non-overlap and the time from ENC_CLK to P2D), `ota_op` (OTA margins, gain and the settling case in isolation), `ota_noise` (OTA1's in-band input-referred noise, a .noise estimate), `flash` (every threshold and the decision time), `flash_thresholds` (thresholds alone from one slow ramp, also for mismatch samples) and `encoder_cosim` (the encoder through d_cosim). Run them with `make corners BENCH=NAME`. The model bench runs `ota_noise` and `flash_thresholds` as two of its decks, together with `bench/ktc_noise.sp`, the known answer of its noise analysis. The design notes record the crossed corners, the whole loop with mismatch and the flash threshold spread.

### Simulation time

ngspice's analysis time of each run in the same CI run, with up to eight runs sharing the eight cores, is given below in minutes, with the model bench's CPU time (its decks and the model runs together). Every loop run stayed inside the 30 minutes a corner that the plan allows. The sign-off of the models configuration took 30.3 minutes for its rows and 18.3 for its three faults, of which the model fault reruns the model bench at all four corners.

| bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop (448 cycles) | 24.6 | 23.7 | 23.6 | 28.0 |
| startup | 6.6 | 7.3 | 6.4 | 9.2 |
| settle | 2.4 | 2.1 | 2.0 | 2.2 |
| model, CPU time | 6.7 | 7.1 | 6.8 | 6.6 |
| offset, 30 samples at tt | 50.6 in all | | | |
| stab1, stab2, dac_caps | under 0.2 each | | | |

## Running it

You need the sky130A PDK under `PDK_ROOT`, ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with pip, and the project's sign-off command `signoff`. The make targets install the Python packages of `requirements.txt` (numpy, scipy, pytest, klayout and matplotlib) themselves. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole modulator at the typical corner from a fresh clone (about 25 minutes of CPU time on one core):

```
make loop
```

The loop is stable for sines up to -1 dBFS (0.89 V peak), which the datasheet states as its usable input range; the model converts up to -0.2 to -0.3 dBFS, depending on the corner. After +1.2 V for 64 cycles it converts again at once.

Run the tests (the encoder's 10,000-cycle Icarus test, its self-checking bench against the model encoder, its reset test, and the pytest suite of the scripts and the model bench):

```
make test
```

Other targets:

| target | what it does |
|---|---|
| `make encoder` | builds the encoder's d_cosim library with vlnggen into build/encoder |
| `make gds` | draws the DAC unit array into build/gds/dac_array.gds |
| `make model` | compiles the real-number model with Verilator into build/model/modulator |
| `make model-ideal` | runs the model with ideal parameters (infinite gain, no mismatch, no noise) |
| `make encoder-tb`, `make encoder-reset` | run the encoder's self-checking bench and its reset test in Icarus |
| `make flow` | takes the encoder through the OpenROAD flow into build/flow and prints slack, violations and power |
| `make plot` | redraws doc/dac_array.png from the GDS |
| `make sim BENCH=settle CORNER=ss_hot` | runs one bench at one corner |
| `make corners BENCH=tgate` | runs one bench at tt, ss_cold, ss_hot and ff_cold in turn |
| `make crossed` | runs each block's shortest bench at the four crossed corners of `design/crossed.toml` |
| `make loop-mismatch` | runs the loop at tt with the mismatch draws of seed 2026 (`design/mismatch.toml`) |
| `make between` | runs the transistor loop and the model at tt with the last step at +0.31 V, between two levels (`design/between.toml`) |
| `make sine` | runs the transistor loop at tt with a -2 dBFS, 2 kHz sine over 1230 cycles at the bench's options, and again at reltol = 1e-5 with bypass off (about 12 hours), and prints H2 and H3 |
| `make overload` | runs the transistor loop at tt with +1.2 V for 64 cycles, then +0.5 V, and prints the recovery |
| `make mux` | runs the transistor loop at tt with +0.5 V in and the input multiplexer in normal, swap and zero mode, one step each |
| `make model-flash-offsets` | runs the model at tt with random comparator offsets of 35 mV sigma (`design/flash_offsets.toml`) |
| `make plots` | redraws doc/model_spectrum.png and doc/loop_codes.png from a sign-off run's folders |
| `make flash-mismatch` | runs `flash_thresholds` over 30 mismatch samples at tt and prints each threshold's mean and sigma |
| `make signoff` | runs the whole sign-off of both configurations, as CI does |
| `make lock` | copies the locked limits from the shared lock |

## Files

| path | contents |
|---|---|
| spice/ | one block a file: tgate, clkgen, bias, ota, ota2, cmfb, dac_switch, dac_array, comparator, ladder; the parents integrator1, integrator2, flash and modulator |
| layout/ | the klayout.db script that draws the DAC unit array, and the script that plots it |
| rtl/ | the encoder, its switching block, the d_cosim wrapper and the Icarus test |
| model/ | the real-number model, one module a block, and its own encoder |
| flow/ | the encoder's OpenROAD configuration, constraints, final timing script and the script that runs them |
| bench/ | ngspice testbenches, each printing the figures that the limits name, and the encoder's Icarus benches |
| scripts/ | the loop bench's post script (sinc²-weighted step means and the SEL-against-T count check), the model bench, spectrum and SNDR code, the flow's report reader, the flash threshold spread and the datasheet plots |
| signoff/ | the sign-off configurations of the modulator and of the drawn array, their locked limits and the list of open items |
| design/ | configurations for runs outside CI: the crossed corners, the loop with mismatch, the between-levels run and the model with comparator offsets |
| tests/ | pytest tests of the scripts, their test inputs and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the plots |
