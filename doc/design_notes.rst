Design notes
============

Each entry is a failure met while the first cut of mira-gauge was built:
what was seen, why, what was changed and the run that showed it. Runs are
``signoff sim signoff/mira_gauge.toml BENCH --corner CORNER`` on the
schematic unless the entry says otherwise.

Clock generator
---------------

Non-overlap too short
   Symptom: P2 rose 0.2 ns after P1D fell at tt. Cause: the feedback to the
   NOR pair was taken where P1D's driver starts, so the gap was only the
   driver's delay. Fix: four more 1 um delay stages between the P1D tap and
   the feedback, giving 2.3 ns at tt, 3.5 ns at ss_cold and 1.5 ns at
   ff_cold. Run: a scratch clock bench at tt, ss_cold and ff_cold with 1 pF
   on every phase.

DAC switches
------------

No model for a short lvt PMOS
   Symptom: ngspice stopped with "could not find a valid modelname" for
   ``xi1.xe1.xmpa``. Cause: pfet_01v8_lvt has no bin below 0.35 um. Fix: the
   VREFP switch is pfet_01v8_lvt 6/0.35. Run: ``settle`` at tt.

OTA, bias and common-mode feedback
----------------------------------

Stability bench with a false operating point
   Symptom: ``stab1`` at tt printed negative tail and sink margins and a
   supply current of 160 uA. Cause: the servos that set the floating
   summing nodes and the cmfb node reached them through 1 TOhm, where the
   gate leakage of the large input devices is not negligible. Fix: the
   servos reach the circuit through 1e12 H, a short at DC and open above
   1 Hz. Run: ``stab1`` at tt.

Output common mode off in the first bias cut
   Symptom: the OTA1 output common mode was 35 mV low at ss_cold, and for
   OTA2 cmfb - vbn was 18.6 mV at tt. Cause: narrow-width effects in the
   2.5 to 5.3 um mirror devices. Fix: bias copies of 11.7/20 and 12/6 at
   2.0 uA, and OTA2's CMFB sinks changed from 5/4 to 10/8 (cmfb - vbn
   became 5.1 mV). Runs: operating-point decks with the kit's models, then
   ``stab2`` at tt.

VCMI at 0.06 V
   Symptom: the first VCMI read 0.06 V. Cause: res_high_po_0p35 is about
   1 kOhm per um of length, so l=35 gave 36 kOhm. Fix: the length was set
   from that figure. Run: an operating-point deck at tt.

Bias stuck off after a supply ramp
   Symptom: ``startup`` at tt read a first-integrator common mode 80 mV
   off at the end of the run and printed 1000 us. The bias had never
   started: vbp sat at the supply, VCMI and the OTA tails at 0 V, and the
   bench current drove ibias to 2.59 V. Cause: the cascode gates of the
   reference and of the vbp branch hang on vbnc, and vbnc is fed from a vbp
   copy, so all branches wait on each other when the supply ramps from
   0 V. The operating point of the other benches found the powered state and
   hid it. Fix: an always-on pfet_01v8 0.42/20 puts about 0.2 uA into vbnc.
   With it the same bench at ss_cold settles in 17.5 us. Runs: ``startup``
   at tt with the bias nodes written out, then at tt, ss_cold and ff_cold.

OTA offset 1.74 mV
   Symptom: the first cut gave \|mean\| + 3 sigma of 1.74 mV over 30 samples
   against the 1.7 mV allocation. Fix: sinks enlarged from 300 to 533 um^2
   and top sources from 360 to 722 um^2, giving 1.56 mV. Run: ``ota_op`` at
   tt with ``--samples 30``.

Flash
-----

Comparator decisions wrong by up to 48 mV
   Symptom: measured thresholds were off by up to 48 mV and one comparator
   decided inconsistently with stiff inputs and taps. Cause: the default
   step control strides over the 1 ns regeneration. Fix: the flash bench
   adds a PWL source with a corner every 0.1 ns for 6 ns after each latch
   rise, which matched a run with a 0.05 ns maximum step. The loop bench
   does not have this, so single decisions in it can be wrong by tens of
   millivolts, an error the loop shapes like quantization noise. Runs:
   scratch decks at tt.

Hysteresis of 30 mV and more
   Symptom: with a NAND latch straight on the StrongARM outputs, overdrives
   of 40 mV still repeated the previous decision. Cause: the NAND's load on
   each side depends on its state. Fix: buffer inverters and a NOR latch;
   every 2 mV decision was then right. Run: scratch decks at tt.

Thresholds 5% large
   Symptom: every threshold was about 5% large (th8 of 460 mV at tt).
   Cause: the channel charge of the input pairs at the latch edge pulled on
   the inputs more than on the decoupled taps. Fix: pairs cut from 1 um to
   0.42 um wide and tap capacitors from 12 x 12 um to 10 x 10 um; the worst
   error became 1.4 mV. Run: ``flash`` at tt.

Flash bench six times slower with KLU
   Symptom: the flash bench took about 50 minutes at ss_cold. Cause: KLU,
   which the configuration selects, ran this deck six times slower than the
   sparse solver with the same results. Fix: ``option sparse`` in the
   bench. The loop bench is the other way round (124 s with KLU, 188 s with
   sparse for 20 cycles), so it keeps KLU. Runs: ``flash`` at ss_cold and a
   20-cycle copy of ``loop`` at tt.

First integrator
----------------

Settling step short by 20% at ss_cold
   Symptom: at ss_cold the step of the R3 case reached 0.401 V instead of
   0.500 V and the figure read 894 ns. Cause: the summing nodes sat at
   0.46 V, 0.25 V above VCMI, so the pfet_01v8 pair pushed the tail to
   1.57 V, 50 mV from the supply, and the OTA starved. The operating point
   leaves the floating summing nodes near 0.8 V, and VCMI, made by 2 uA into
   100 kOhm, was pumped up to 0.41 V by the top plates every P1, so the
   summing nodes could not be pulled down. Fix: VCMI is now 20 uA into
   10 kOhm, which holds it within a few tens of millivolts of 0.2 V while the
   top plates are reset. From the operating point both integrators then
   reach their common mode within 9 mV of VCM in about 20 cycles at ss_cold
   (sum node 0.229 V, tail 1.37 V). Runs: a copy of ``settle`` that wrote the
   summing nodes, tail and VCMI at ss_cold and tt, and a 40 us copy of
   ``offset`` at ss_cold.

Benches read before the common mode had settled
   Symptom: with the VCMI fix the ss_cold settling figure was 199.4 ns,
   against 126 ns at tt. Cause: the step came after 12 cycles, before the
   summing-node common mode had settled from the operating point. Fix: the
   settle bench now steps after 30 cycles and the offset bench reads its
   drift between cycles 26 and 38. Run: ``settle`` at ss_cold.

DAC array
---------

Array bench refused by the sign-off
   Symptom: the whole sign-off stopped the dac_cap_match row with "the deck
   of bench dac_caps never uses {vdd}". Cause: the bench drove the bare
   capacitor array from AC sources and had no supply. Fix: each element is
   now driven through its own ``dac_switch``, held in its discharge state
   and supplied from {vdd}, as in the integrator. The unit reads 249.99 fF
   at tt and 218.72 fF at ff_cold, and the spread is below 1e-8 %. Runs: the
   whole sign-off of the commit that added the list of open items, then
   ``dac_caps`` at tt and ff_cold.

Simulation time
---------------

Settle bench took 3.5 minutes for 7 us
   Symptom: ``settle`` at tt took 206 s. Cause: a print step of 0.1 ns also
   set the largest time step, which forced 72,000 points, and the sparse
   solver spent most of its time in matrix loads. Fix: a 1 ns print step
   and KLU for every run (``[spice] options = "klu"``), which halved the
   time to 107 s with the same settling figure (126.4 ns). Run: ``settle``
   at tt, with ``rusage all`` on a copy of the run deck.

Loop bench past 45 minutes
   Symptom: the first ``loop`` run at tt was stopped by signoff after 45
   minutes. A 20-cycle copy of the bench took 382 s, with 10,277 accepted and
   4,162 rejected time points. Cause: ngspice lowers trtol from 7 to 1 for
   the whole circuit as soon as it holds an XSPICE device ("Reducing trtol to
   1 for xspice 'A' devices"), so the bridges and d_cosim made every analog
   node take seven times tighter steps. Raising trtol to 20, itl4 to 30 or
   100 and abstol to 1e-10 changed nothing, and gear integration was slower.
   Fix: ``set xtrtol=7`` in the loop and startup benches, which keeps the
   default time-step control that every other bench runs with. The 20-cycle
   copy then took 124 s with 3,067 accepted points, and its supply power
   moved from 379.1 to 380.2 uW. Runs: copies of the loop bench at tt with
   ``rusage all``.

Every whole-circuit run three times slower at ff_cold
   Symptom: at ff_cold the loop bench had not finished after 90 minutes
   and the start-up bench not after 30, and a 20-cycle copy of the loop
   took 373 s against 124 s at tt, with 10.7 Newton iterations a time
   point against 5.2. An earlier note put the cause in the bias block,
   because a copy with the clock generator and the bias took 12.5
   iterations a point. That was wrong. Cause: the kit's nfet_01v8 at
   L = 0.15 um and W of 0.84 um or more needs 3 to 10 times the Newton
   iterations at ff and -40 C. A six-inverter chain at W = 1 um took
   27,000 iterations there against 4,300 at tt, and the same chain at
   W = 0.42 um, or at L = 0.18 um, took the same at both corners. Fix:
   every such nfet_01v8 in the clock generator (inverters, drivers and the
   NOR pair), the comparator's tail and latch, the DAC switch gating and
   the select buffers is now 0.18 um long. Runs: ``loop`` at ff_cold with
   this fix and the bypass of the next entry finished in 30.0 minutes with the three step rows met
   (-500.30, -0.06 and +500.54 mV, SEL check 0, 471.3 uW), and a 20-cycle
   copy took 5.9 Newton iterations a time point.

Loop bench past 30 minutes at tt
   Symptom: with the ff_cold fix the loop bench took 32.2 minutes of CPU
   time at tt, past the 30 minutes a corner that CI can afford. Cause:
   every device is evaluated at every Newton iteration, although most of
   the logic is idle between clock edges. Fix: ``.option bypass=1`` in the
   loop and start-up benches. At tt it cut the run to 24.4 minutes. The
   step means moved from -500.36, 0.00 and +500.36 mV to -500.36, 0.00
   and +500.30 mV, within the 0.1 mV allowed, and the supply power from
   431.61 to 432.09 uW (0.11%). Runs: ``loop`` at tt with and without the
   option, on the same tree and at the same time. On a 20-cycle copy at
   ff_cold a larger largest time step (100 and 244 ns) and xmu = 0.3 left
   the iterations as they were, and gear integration doubled the time
   points.

Loop bench CPU time
   The first whole sign-off gave the loop bench 45.5 minutes of CPU time
   at tt, 43.9 at ss_cold and 40.6 at ss_hot, with eight ngspice runs
   sharing eight cores. On 20-cycle copies at tt, 29% of the time points
   are rejected, each point takes 5.2 Newton iterations, device evaluation
   takes 75% of the time, the flash about 35%, and the encoder and its
   bridges nothing measurable. The two entries above bring the bench
   within 30 minutes. A run's CPU time also depends on the load of the
   machine: the same 20-cycle copy at ff_cold took 107 s with seven other
   runs beside it and 50 s with four, for the same number of iterations.
