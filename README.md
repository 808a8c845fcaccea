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

A sinc³ decimation filter in SystemVerilog, `rtl/decimator.sv`, turns the codes into 24-bit words at 16 kS/s down to 500 S/s (R = 128 to 4096) and removes the first integrator's offset, either by a calibration in zero mode or by chopping through the input multiplexer, which it drives. The datasheet's Output words section states its behaviour, which the RTL and the model's own decimator both follow.

## Results

Every figure below comes from the `.ci/run` of commit 29c164b in a clean clone with an empty HOME, which took 22.3 minutes and 157 CPU-minutes on eight cores. `signoff run signoff/dac_array.toml` and `signoff run signoff/mira_gauge.toml` both ended SIGNOFF PASS. `signoff/pending` still keeps two items of the project's own open, which no row judges: the transistor loop's distortion, which the loop bench's tolerance cannot resolve, and the model's second-integrator settling error, which still comes from the `stab2` crossover. Transistor rows simulate the schematic (transistors with estimated wire loads, encoder in Verilator through d_cosim) with the DAC unit array drawn and its capacitance extracted. Model rows come from the real-number model, whose parameters the `model` bench takes from decks of the same netlists at the same corner. Logic rows come from Icarus and from the OpenROAD flow. The datasheet, `doc/datasheet.rst`, gives the same table with the pins, the operating conditions and the plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Mean of 128 codes, -0.5 V step (mV) | -510 to -490 | -500.24 | -500.24 | -500.06 | -500.48 |
| Mean of 128 codes, 0 V step (mV) | -10 to 10 | 0.00 | -0.06 | 0.00 | 0.00 |
| Mean of 128 codes, +0.5 V step (mV) | 490 to 510 | 500.06 | 500.18 | 500.00 | 500.54 |
| count(SEL) against count(T) a cycle earlier, largest difference | 0 | 0 | 0 | 0 | 0 |
| Supply power, references excluded (uW) | at most 600, tt | 431.9 | 377.6 | 390.9 | 470.7 |
| First-integrator settling to 0.05% after a full-scale step (ns) | at most 200 | 128.6 | 133.9 | 159.5 | 100.0 |
| Lowest top-plate / summing-node voltage of the first integrator in that step (mV) | printed | -102.9 / -68.2 | -95.2 / -56.0 | -88.3 / -40.8 | -116.6 / -92.4 |
| First-integrator offset before trim, |mean| + 3 sigma of 30 samples (mV) | at most 5, tt | 3.34 (mean 0.00, sigma 1.11) |  |  |  |
| OTA1 phase margin, differential / common mode, worse phase (deg) | 60 / 45 | 69.3 / 75.8 | 65.6 / 85.4 | 69.6 / 75.9 | 66.8 / 76.5 |
| OTA2 phase margin, differential / common mode, worse phase (deg) | 60 / 45 | 89.5 / 71.4 | 91.4 / 73.5 | 91.4 / 71.1 | 87.9 / 71.8 |
| Second-integrator settling error at the flash's latch after a 1 V step (ppm) | at most 1000, the project's own | 159 | 140 | 108 | 180 |
| Offset in zero / swap mode against normal mode (uV) | within 20, the project's own | 0.00 / -0.10 | 0.13 / -2.13 | 0.01 / 1.05 | 0.01 / 0.33 |
| VREFP / VREFN current, largest deviation of the three step averages (%) | at most 1, the project's own | 0.05 / 0.06 | 0.02 / 0.07 | 0.03 / 0.08 | 0.01 / 0.04 |
| Start-up to both common modes within 20 mV (us) | at most 50 | 13.6 | 17.9 | 13.1 | 13.1 |
| Largest DAC unit deviation from the array mean (%) | at most 0.3 | 0.020 | 0.018 | 0.018 | 0.023 |
| SNDR, -2 dBFS at 1031.25 Hz, 8 kHz band (dB) | at least 80 | 88.90 | 90.49 | 88.19 | 89.80 |
| SFDR, worst of 20 seeds of 1% (3 sigma) element mismatch (dB) | at least 85 | 103.15 | 103.89 | 98.72 | 103.69 |
| SFDR with a thermometer encoder, same seeds (dB) | stretch, at least 85 | 58.10 | 58.10 | 58.11 | 58.19 |
| Largest stable sine, integrators within 20 dB of their OTA's mid-range gain (dBFS) | at least -1.0, the project's own | -0.2 | -0.1 | -0.4 | -0.2 |
| Recovery after +1.2 V for 64 cycles, to a sinc² mean within 10 mV of +0.5 V (cycles) | at most 64, the project's own | 0 | 0 | 0 | 0 |
| Words' SNDR at R = 128 over 0 to 8 kHz less the codes' SNDR, same record (dB) | at least 0, the project's own | 2.29 | 2.30 | 2.27 | 2.34 |
| Chopped words against normal words at +-0.5 V, R = 1024, noise off, the farther (ppm) | within 10, the project's own | -0.05 | 0.05 | -0.01 | 0.00 |
| Mean word at zero input with a 5 mV offset, R = 1024, noise off, calibrated / chopped (uV) | within 1, the project's own | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| Step means, -0.5 / 0 / +0.5 V (mV) | agree with the transistors within 5 | -499.88 / 0.00 / 499.88 |  |  |  |
| Encoder against the model encoder, differing cycles of 103,001 | 0, at least 100,000 cycles | 0 |  |  |  |
| Encoder unknown output bits after reset | 0 | 0 |  |  |  |
| Encoder setup / hold slack, routed, 5% derate (ns) | at least 0 | 2.43 / 0.19 |  |  |  |
| Encoder route violations | 0 | 0 |  |  |  |
| Decimator against the model's decimator, differing clocks of 1,200,000 | 0, at least 1,000,000 clocks | 0 |  |  |  |
| Decimator unknown output bits after reset | 0 | 0 |  |  |  |
| Decimator setup / hold slack, routed, 5% derate (ns) | at least 0 | 234.78 / 0.21 |  |  |  |
| Decimator route violations | 0 | 0 |  |  |  |

The stability rows judge each integrator's own network as its parent file builds it (`integrator1_network` loaded by `integrator2_network`, and `integrator2_network`), with the loop broken between the network and the OTA. The start-up row is met again at every corner, after the second integrator's common-mode feedback was resized (sense capacitors of about 250 fF, refresh capacitors of about 500 fF). The design notes give each integrator's steady common-mode error and ripple beside the 20 mV window.

The array is drawn by `layout/dac_array.py` with klayout.db: 32 active units of 11.03 um in a 4 x 8 core inside a ring of dummies, each element's P and N units point-symmetric about the centre. It is DRC clean in KLayout's and Magic's rules and matches its schematic in LVS. Its planted fault, one unit drawn 11.30 um wide, is caught by LVS.

![DAC unit array](doc/dac_array.png)

The picture is drawn from the GDS by `make plot` (`layout/plot_dac_array.py`).

The model under `model/` is SystemVerilog compiled with Verilator, one module a block: the integrators with the pole error of their OTA's loop gain and the first integrator's settling error, the DACs as sums of element capacitances, the flash as the measured thresholds, the model's own encoder (written apart from `rtl/`, with a thermometer mode) and the input with its noise. The `model` bench runs `stab1`, `stab2`, `settle` (with 8 warm periods instead of 20, since it reads only the settling error and the P2 width), `flash_thresholds`, `dac_caps`, `ota_noise`, `ktc_noise`, `ota_swing` and a deck of the integrators' capacitors at the corner, one at a time while the other benches keep the cores busy and three at a time when three cores are idle, then the model. The stability and settling decks keep the configuration's KLU solver, as on their own rows, and the others take the sparse solver, because KLU breaks .noise and slows the flash. Noise is an estimate from .noise runs, because ngspice has no periodic noise analysis, and the bench fails if its .noise run of the Cs1 network misses 2kT/Cs1 by more than 5%. The model bench took 2.6 to 3.3 minutes of CPU time a corner in CI.

![Model output spectrum](doc/model_spectrum.png)

The plot shows the model's output at ss_hot, the corner with the lowest SNDR, for the mismatch seed on which the thermometer encoder does worst. `make plots` redraws it, the transistor loop's codes (`doc/loop_codes.png`) and the words' noise below from a sign-off run's folders.

The model has its own decimator, which drives its input multiplexer with the same four-edge lag as the circuit, and an input offset of the first integrator. With a 5 mV offset and the noise off, a calibration and chopping at R = 1024 each leave a mean word of 0 uV at every corner, and chopped words at ±0.5 V are within 0.05 ppm of normal ones. The words' noise at zero input, an estimate as the model's noise is, falls from 15.0 uV rms at R = 128 to 5.7 uV at R = 4096 at ss_hot, and to 10.4 and 4.4 uV when chopped, because the first OTA's flicker noise sets most of it. The decimator has 3549 cells, 378 of them flip-flops, on a 104,850 um² die, and keeps 234.8 ns of setup slack and 0.21 ns of hold slack.

![Noise of the words](doc/words_noise.png)

The planted faults are all caught: an OTA1 tail drawn at half width settles in 244 ns at tt, which fails the project's row `settling_typical` (the settling row's 200 ns at tt alone, so that the fault reruns one settle run), a DAC2 unit drawn 2.80 um wide drops the model's SNDR at tt to 74.96 dB, which fails the project's row `model_sndr_typical` (the fault is judged at tt alone, so that it reruns one model bench), a layer of the encoder taking the wrong dither bit gives 47,932 differing cycles, the decimator's integrators two bits short give 126,432 differing clocks at R = 4096, and a DAC1 unit drawn 11.30 um wide fails LVS of the array.


Design benches that gate nothing print the figures behind the review table in `doc/design_review.rst`: `tgate` (on-resistance of each switch size), `clkgen` (phase edges, non-overlap and the time from ENC_CLK to P2D), `ota_op` (OTA margins, gain and the settling case in isolation), `ota_noise` (OTA1's in-band input-referred noise, a .noise estimate), `flash` (every threshold and the decision time), `flash_thresholds` (thresholds alone from a coarse ramp and a fine window a comparator, also for mismatch samples) and `encoder_cosim` (the encoder through d_cosim). Run them with `make corners BENCH=NAME`. The model bench runs `ota_noise` and `flash_thresholds` as two of its decks, together with `bench/ktc_noise.sp`, the known answer of its noise analysis. The design notes record the crossed corners, the whole loop with mismatch and the flash threshold spread.

### Simulation time

ngspice's analysis time of each run in the same CI run is given below in minutes, with the model bench's wall time (it runs its own decks). The loop's figure is the sum of its three runs, which run together at a lower priority than the other benches' runs, so each takes the cores that the rest leave and its time includes the time it waited for one. Both configurations run at once, each `signoff run` with nine slots. The models configuration took 19.7 minutes for its rows and 2.1 for its four faults, which run after the rows, and the whole `.ci/run` took 22.3 minutes, within the 60 allowed, with 157 CPU-minutes. Every deck took about 2.5 times less analysis time than in the `.ci/run` of commit 94c1d8c (53.8 minutes), with the same decks and options, so the machine of this run was faster. The logic benches give their wall time.

| bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop | 52.1 | 52.4 | 51.4 | 55.9 |
| startup | 3.4 | 3.7 | 2.8 | 4.0 |
| offset_modes | 1.4 | 1.6 | 1.4 | 1.6 |
| settle2 | 2.7 | 2.5 | 2.7 | 3.0 |
| model | 2.8 | 3.4 | 3.1 | 2.8 |
| settle | 1.4 | 1.6 | 1.5 | 1.6 |
| stab1 | 0.1 | 0.2 | 0.1 | 0.1 |
| stab2 | 0.4 | 0.5 | 0.2 | 0.1 |
| dac_caps | 0.1 | 0.0 | 0.1 | 0.0 |
| offset, 30 samples at tt | 8.1 in all, 0.4 at most |  |  |  |
| encoder_flow | 1.4 |  |  |  |
| encoder_tb | 0.1 |  |  |  |
| encoder_reset | 0.0 |  |  |  |
| decimator_flow | 5.0 |  |  |  |
| decimator_tb | 1.1 |  |  |  |
| decimator_reset | 0.0 |  |  |  |

## Running it

You need the sky130A PDK under `PDK_ROOT`, ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with pip, and the project's sign-off command `signoff`. The make targets install the Python packages of `requirements.txt` (numpy, scipy, pytest, klayout and matplotlib) themselves. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole modulator at the typical corner from a fresh clone (three runs of 136 cycles together, about 11 CPU-minutes each at the 4.8 s a cycle that a 24-cycle copy took alone at tt):

```
make loop
```

The loop is stable for sines up to -1 dBFS (0.89 V peak), which the datasheet states as its usable input range; the model converts up to -0.1 to -0.4 dBFS, depending on the corner. After +1.2 V for 64 cycles it converts again at once.

Run the tests (the encoder's 10,000-cycle Icarus test, its self-checking bench against the model encoder, its reset test, the decimator's self-checking bench against the model's decimator and its reset test, and the pytest suite of the scripts and the model bench):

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
| `make decimator-tb`, `make decimator-reset` | run the decimator's self-checking bench against the model's decimator and its reset test in Icarus |
| `make flow` | takes the encoder and the decimator through the OpenROAD flow into build/flow/encoder and build/flow/decimator and prints slack, violations, cells and power |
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
| `make plots` | redraws doc/model_spectrum.png, doc/loop_codes.png and doc/words_noise.png from a sign-off run's folders |
| `make flash-mismatch` | runs `flash_thresholds` over 30 mismatch samples at tt and prints each threshold's mean and sigma |
| `make signoff` | runs the whole sign-off of both configurations, as CI does |
| `make lock` | copies the locked limits from the shared lock |

## Files

| path | contents |
|---|---|
| spice/ | one block a file: tgate, clkgen, bias, ota, ota2, cmfb, dac_switch, dac_array, comparator, ladder; the parents integrator1, integrator2, flash and modulator |
| layout/ | the klayout.db script that draws the DAC unit array, and the script that plots it |
| rtl/ | the encoder, its switching block, the d_cosim wrapper and the Icarus test, and the decimator |
| model/ | the real-number model, one module a block, and its own encoder and decimator |
| flow/ | the OpenROAD configurations and constraints of the encoder and the decimator, their shared platform, clock and corner settings, the final timing script and the script that runs them |
| bench/ | ngspice testbenches, each printing the figures that the limits name, and the encoder's and decimator's Icarus benches |
| scripts/ | the loop bench (one transistor run a step, three at once, with the sinc²-weighted step means and the SEL-against-T count check), the generator of its decks and of the runs outside CI, the composition of a deck with the sign-off models and cells that the loop and model benches share, the post script of the whole-sequence deck, the model bench, spectrum and SNDR code, the flow's report reader, the flash threshold spread and the datasheet plots |
| signoff/ | the sign-off configurations of the modulator and of the drawn array, their locked limits and the list of open items |
| design/ | configurations for runs outside CI: the crossed corners, the loop with mismatch, the between-levels run and the model with comparator offsets |
| tests/ | pytest tests of the scripts, their test inputs and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the plots |
