# mira-gauge

mira-gauge is a second-order, 9-level switched-capacitor delta-sigma modulator in SKY130 for the current and voltage channels of a PMIC fuel gauge. It samples at 2.048 MHz with an oversampling ratio of 128, so the signal band is 8 kHz, and aims at 80 dB SNDR. Full scale is ±1.0 V differential around 0.8 V, between bench references of 1.3 V and 0.3 V. It runs from 1.62 to 1.98 V and from -40 to 85 °C.

Static mismatch among the eight elements of the first feedback DAC is removed by a tree-structured, dithered, first-order mismatch-shaping encoder, after "A 3.3-V Single-Poly CMOS Audio ADC Delta-Sigma Modulator with 98-dB Peak SINAD and 105-dB Peak SFDR" (Fogleman, Galton, Huff and Jensen, IEEE JSSC, 2000), section II.B. Its switching blocks use the reduced-complexity form, and one LFSR on x^31 + x^3 + 1 gives each tree layer its dither bit.

```
 VIN ──►[Cs1]──►(Σ)──► INT1 ──►[Cs2]──►(Σ)──► INT2 ──► FLASH ──T[7:0]──► ENCODER ──SEL[7:0]──► DAC1
                 ▲                       ▲                      │                               │
                 └──────── DAC1 ◄────────┼──────────────────────┼───────────────────────────────┘
                                         └──────── DAC2 ◄───────┘
```

The two integrators are delaying and fully differential, with PMOS-input folded-cascode OTAs and switched-capacitor common-mode feedback, biased from one 10 uA bench current. The noise transfer function is (1 - z^-1)² and the signal transfer function z^-1. The flash has eight StrongARM comparators with two nfet_01v8_lvt input pairs each, on a 32-unit res_high_po ladder. The encoder is SystemVerilog and runs inside ngspice through d_cosim and Verilator.

## Results

Every figure below comes from one `.ci/run` of commit 04c578c in a clean clone with an empty HOME, which took 40.6 minutes on eight cores. The circuit is the schematic (transistors with estimated wire loads, encoder in Verilator through d_cosim) with the DAC unit array drawn and its capacitance extracted. The array match also comes from its own configuration, `signoff run signoff/dac_array.toml`, on the extracted layout. No figure comes from a model.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| mean of 128 codes, -0.5 V step (mV) | -510 to -490 | -500.00 | -500.06 | -500.12 | -500.42 |
| mean of 128 codes, 0 V step (mV) | -10 to 10 | 0.00 | 0.00 | 0.06 | -0.06 |
| mean of 128 codes, +0.5 V step (mV) | 490 to 510 | 500.30 | 500.06 | 500.12 | 500.66 |
| count(SEL) against count(T) a cycle earlier, largest difference | 0 (run fails otherwise) | 0 | 0 | 0 | 0 |
| supply power (uW), references excluded | at most 600, tt only | 432.6 | 375.6 | 390.5 | 471.5 |
| first-integrator settling to 0.05% from P2 (ns) | at most 200 | 128.2 | 133.6 | 159.3 | 100.0 |
| first-integrator offset, \|mean\| + 3 sigma of 30 samples (mV) | at most 5, tt only | 3.19 (mean -0.13, sigma 1.02) | | | |
| OTA1 differential phase margin, integrating / holding (deg) | at least 60 | 88.5 / 68.4 | 90.9 / 64.5 | 93.1 / 68.6 | 84.6 / 65.8 |
| OTA1 common-mode phase margin, integrating / holding (deg) | at least 45 | 90.8 / 74.3 | 99.5 / 86.0 | 92.0 / 74.7 | 90.3 / 74.7 |
| OTA2 differential phase margin, integrating / holding (deg) | at least 60 | 91.2 / 84.0 | 93.3 / 85.7 | 93.9 / 85.8 | 89.3 / 82.5 |
| OTA2 common-mode phase margin, integrating / holding (deg) | at least 45 | 83.8 / 79.5 | 86.0 / 86.2 | 84.3 / 79.6 | 83.6 / 79.6 |
| start-up, supply ramp end to both common modes within 20 mV (us) | at most 50 | 13.6 | 20.9 | 13.6 | 13.1 |
| largest DAC unit deviation from the array mean, extracted (%) | at most 0.3 | 0.020 | 0.018 | 0.018 | 0.023 |

The array is drawn by `layout/dac_array.py` with klayout.db: 32 active units of 11.03 um in a 4 x 8 core inside a ring of dummies, each element's P and N units point-symmetric about the centre. It is DRC clean in KLayout's and Magic's rules and matches its schematic in LVS. Its planted fault, one unit drawn 11.30 um wide, is caught by LVS.

![DAC unit array](doc/dac_array.png)

The picture is drawn from the GDS by `make plot` (`layout/plot_dac_array.py`).

The real-number model, the encoder's self-checking bench, its reset test and its OpenROAD flow are not built yet, so their rows are open. `signoff/pending` lists every open item with its reason, and CI prints it.

Design benches that gate nothing print the figures behind the review table in `doc/design_review.rst`: `tgate` (on-resistance of each switch size), `clkgen` (phase edges, non-overlap and the time from ENC_CLK to P2D), `ota_op` (OTA margins, gain and the settling case in isolation), `ota_noise` (OTA1's in-band input-referred noise, a .noise estimate), `flash` (every threshold and the decision time), `flash_thresholds` (thresholds alone, for mismatch samples) and `encoder_cosim` (the encoder through d_cosim). Run them with `make corners BENCH=NAME`. The design notes record the crossed corners, the whole loop with mismatch and the flash threshold spread.

### Simulation time

ngspice's analysis time of each run in the same CI run, with up to eight runs sharing the eight cores, is given below in minutes. The loop bench needs less with the machine less loaded: `signoff sim` runs of it, with about five other runs beside them, took 24.4 minutes at tt and 30.0 at ff_cold on commit c672fba with the bypass option added.

| bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop (448 cycles) | 29.6 | 30.8 | 30.1 | 36.5 |
| startup | 8.2 | 8.1 | 7.8 | 9.1 |
| settle | 4.2 | 4.4 | 4.3 | 4.5 |
| offset, 30 samples at tt | 70.5 in all | | | |
| stab1, stab2, dac_caps | under 0.3 each | | | |

## Running it

You need the sky130A PDK under `PDK_ROOT`, ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with pip, and the project's sign-off command `signoff`. The make targets install the Python packages of `requirements.txt` (numpy, scipy, pytest and klayout) themselves. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole modulator at the typical corner from a fresh clone (about 25 minutes of CPU time on one core):

```
make loop
```

Run the tests (the encoder's 10,000-cycle Icarus test and the pytest suite of the post scripts):

```
make test
```

Other targets:

| target | what it does |
|---|---|
| `make encoder` | builds the encoder's d_cosim library with vlnggen into build/encoder |
| `make gds` | draws the DAC unit array into build/gds/dac_array.gds |
| `make plot` | redraws doc/dac_array.png from the GDS |
| `make sim BENCH=settle CORNER=ss_hot` | runs one bench at one corner |
| `make corners BENCH=tgate` | runs one bench at tt, ss_cold, ss_hot and ff_cold in turn |
| `make crossed` | runs each block's shortest bench at the four crossed corners of `design/crossed.toml` |
| `make loop-mismatch` | runs the loop at tt with the mismatch draws of seed 2026 (`design/mismatch.toml`) |
| `make flash-mismatch` | runs `flash_thresholds` over 30 mismatch samples at tt and prints each threshold's mean and sigma |
| `make signoff` | runs the whole sign-off of both configurations, as CI does |
| `make lock` | copies the locked limits from the shared lock |

## Files

| path | contents |
|---|---|
| spice/ | one block a file: tgate, clkgen, bias, ota, ota2, cmfb, dac_switch, dac_array, comparator, ladder; the parents integrator1, integrator2, flash and modulator |
| layout/ | the klayout.db script that draws the DAC unit array, and the script that plots it |
| rtl/ | the encoder, its switching block, the d_cosim wrapper and the Icarus test |
| bench/ | ngspice testbenches, each printing the figures that the limits name |
| scripts/ | the loop bench's post script (sinc²-weighted step means and the SEL-against-T count check) and the flash threshold spread |
| signoff/ | the sign-off configurations of the modulator and of the drawn array, their locked limits and the list of open items |
| design/ | configurations for runs outside CI: the crossed corners and the loop with mismatch |
| tests/ | pytest tests of the scripts, their test inputs and the planted faults |
| doc/ | the design review table, the design notes and the picture of the array |
