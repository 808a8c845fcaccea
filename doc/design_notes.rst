Design notes
============

Each entry is a failure met while mira-gauge was built and taken over its
corners: what was seen, why, what was changed and the run that showed it. Runs are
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

Edges after the move to 0.18 um NMOS
   Symptom: every NMOS pull-down of the clock generator went from 0.15 to
   0.18 um at the same width (see the ff_cold entry under Simulation time),
   which could have shortened the non-overlap and the time SEL has before
   P2D rises. Fix: none was needed. No edge moved by more than 0.1 ns, so
   the widths are kept. The table gives the ``clkgen`` bench on the commit
   before the change and after it, with each phase loaded by the gate
   charge of its switches (170 to 300 fF on the NMOS phases). Times are in
   ns between 50% crossings. Run: ``clkgen`` at every corner on both
   commits (schematic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before / after
        - ss_cold before / after
        - ss_hot before / after
        - ff_cold before / after
      * - P2D rising after ENC_CLK rising
        - 4.76 / 4.84
        - 6.74 / 6.82
        - 6.98 / 7.08
        - 3.17 / 3.23
      * - P1D falling to P2 rising
        - 2.27 / 2.27
        - 3.17 / 3.20
        - 3.32 / 3.33
        - 1.51 / 1.51
      * - P2D falling to P1 rising
        - 2.21 / 2.23
        - 3.11 / 3.13
        - 3.26 / 3.27
        - 1.49 / 1.47
      * - P1 falling to P2 rising
        - 3.37 / 3.38
        - 4.73 / 4.77
        - 4.93 / 4.96
        - 2.24 / 2.25
      * - P2 falling to P1 rising
        - 3.31 / 3.33
        - 4.66 / 4.69
        - 4.86 / 4.88
        - 2.20 / 2.20
      * - LATCH rising after P2 falling
        - -0.08 / -0.12
        - -0.09 / -0.11
        - -0.13 / -0.17
        - -0.07 / -0.08

   LATCH leads P2's 50% point by about 0.1 ns, which is harmless because
   INT2 is held until P1 rises 3.3 ns or more later. With these loads P2D
   follows ENC_CLK by 6.8 ns at ss_cold, not the 7.5 ns measured earlier
   with 1 pF on every phase, so the SEL output delay of the logic flow must
   be taken from 6.8 ns. At ff_cold SEL has 3.2 ns, so the 2 ns rule holds
   there with the 0.7 ns a synthesised encoder needs.

Clock bench gaps off by 0.24 ns
   Symptom: the first ``clkgen`` run read the P1-to-P2 gap at ff_cold as
   2.49 ns, against 2.25 ns with a 0.01 ns step. Cause: the 1 ns print step
   also capped the time step, and the 50% crossings were interpolated
   across coarse points. Fix: the time step is capped at 0.05 ns, which
   reads within 0.015 ns of the 0.01 ns run in 22 s. Run: ``clkgen`` at
   ff_cold and copies of its run deck with both steps.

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

Noise bench reads the OTA 2.4 times quieter than the review
   Symptom: ``ota_noise`` at tt read 86.1 nV/rtHz at 1 kHz and 6.27 uV rms
   from 31 Hz to 8 kHz at the OTA input, against 204 nV/rtHz and 14.9 uV
   rms in the review's finding R13, with the same device shares (sinks
   58%, common-mode feedback sinks 19%, pair 19%, top sources 4%). Cause:
   the bench refers the differential output noise to a source in series
   with the OTA input, and a 100 kOhm resistor in that place adds its 4kTR
   within 1e-4 %. The review's figures are close to the bench's output
   noise times the noise gain of 1.51 (1.58 uV/rtHz at 10 Hz, 197 nV/rtHz,
   14.3 uV rms), which is the likely cause but was not proven. Fix: the
   bench repeats the resistor check on every run and prints
   ``key_error_pct``. Run: ``ota_noise`` at tt with the 5.33 um sinks.

Noise analysis aborted in the first noise bench
   Symptom: "noise simulation(s) aborted", then "measure limited to tran,
   dc, sp, or ac analysis". Cause: the input source had no AC value, and
   ``meas`` does not read noise plots. Fix: ``ac 1`` on the input source,
   and the 1 kHz density read from a three-point sweep centred on 1 kHz.
   Run: ``ota_noise`` at tt.

Sinks sized for flicker noise
   The folding sinks and the common-mode feedback sinks of the first OTA
   were lengthened from 5.33 to 8 um at the same current, because the
   kit's flicker noise at a fixed current falls with the square of the
   length. Their gm was not lowered by a larger overdrive, because vbn also
   biases the second OTA. The figure is the in-band noise at the modulator
   input, four times the OTA's input-referred power, from ``ota_noise`` (a
   .noise estimate, because ngspice has no periodic noise analysis).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Sinks / cmfb sinks (W/L, um)
        - tt (V^2)
        - ss_hot (V^2)
        - What else moved
      * - Before
        - 100/5.33, 33.3/5.33
        - 1.57e-10
        - 1.71e-10
        - hold-phase margin 69.6 deg at ss_cold
      * - 1
        - 200/10.66, 66.6/10.66
        - 7.16e-11
        - not run
        - hold-phase margin 58.5 deg at ss_cold, below the 60 of the row,
          and cmfb - vbn -26.5 mV at tt and -36.9 mV at ss_cold
      * - 2
        - 140/8, 33.3/5.33
        - 1.10e-10
        - 1.22e-10
        - margin 65.6 deg at ss_cold, kick 8.6 mV deeper
      * - 3, kept
        - 140/8, 46.6/8
        - 9.43e-11
        - 1.04e-10
        - margin 64.5 deg at ss_cold, kick 12.3 mV deeper, common-mode
          loop gain 5 dB lower

   Attempt 1 failed because the longer devices add capacitance at the
   folding nodes and on cmfb, and at the same vbn they carry 7 to 9% more
   current than the 5.33 um reference. The kept sizing has W/L 7% below
   the reference's, so the mirrors keep their current and Vds. With it the
   noise is 7.2e-11 V^2 at ss_cold, 1.04e-10 at ss_hot and 7.7e-11 at
   ff_cold, below the 1.5e-10 V^2 allocated at every corner. The supply
   current and the tail current did not change. Runs: ``ota_noise`` at
   every corner, ``stab1`` at every corner, ``settle`` at every corner,
   ``offset`` and ``ota_op`` at tt with 30 samples (schematic, array not
   drawn yet).

Longer sinks deepen the summing-node kick
   Symptom: with the 8 um sinks the kick of the settling case in
   ``ota_op`` reached -114.1 mV at tt, -101.1 mV at ss_cold and -136.7 mV
   at ff_cold, about 12 mV deeper than with the 5.33 um sinks. Cause: the
   folding nodes carry more capacitance, so the OTA answers the step more
   slowly. Fix: none. It adds to the open kick item of the review table.
   Runs: ``ota_op`` at tt, ss_cold and ff_cold.

OTA offset above its allocation
   Symptom: ``ota_op`` at tt with 30 samples gave \|mean\| + 3 sigma of
   1.98 mV with the 5.33 um sinks, not the 1.56 mV recorded earlier, and
   1.85 mV with the 8 um sinks, against the 1.7 mV allocated. Cause: not
   found. The offset row of the whole first integrator passes at 3.14 mV
   (mean -0.09 mV, sigma 1.02 mV). Run: ``ota_op`` and ``offset`` at tt,
   30 samples.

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

Flash after the move to 0.18 um NMOS
   Symptom: the comparator's clocked tail (2 um) and latch pair (1 um) went
   from 0.15 to 0.18 um, which could have slowed the decision and moved the
   thresholds. Fix: none was needed. Every threshold moved by 0.2 mV or
   less and the decision by 0.1 ns or less. The slowest decision is
   2.47 ns at ss_cold, inside the 5 ns allowed. Thresholds are
   antisymmetric, so only the negative half is given, in mV. Runs:
   ``flash`` at every corner on both commits (schematic).

   .. list-table::
      :header-rows: 1

      * - Corner
        - th1 / th2 / th3 / th4
        - th_error_max_mv (before)
        - decision_ns (before)
        - th_cm20_move_max_mv (before)
      * - tt
        - -439.00 / -312.05 / -187.01 / -62.40
        - 1.50 (1.39)
        - 1.32 (1.29)
        - 26.9 (26.5)
      * - ss_cold
        - -442.05 / -314.08 / -187.87 / -62.64
        - 4.55 (4.51)
        - 2.47 (2.38)
        - 36.3 (36.1)
      * - ss_hot
        - -440.14 / -313.07 / -187.60 / -62.60
        - 2.64 (2.60)
        - 1.85 (1.80)
        - 25.3 (25.1)
      * - ff_cold
        - -437.01 / -310.37 / -186.00 / -62.13
        - 2.13 (2.29)
        - 1.00 (0.97)
        - 29.2 (28.7)

   The bench takes 4.8 to 5.7 CPU minutes a corner, about 15% more or less
   with the load on the machine, and was never slowed by the 0.15 um bins
   (403,389 Newton iterations at ff_cold after the change, 404,700 before).

Flash bench too slow for mismatch samples
   Symptom: ``flash`` takes about 5 CPU minutes a corner, so 30 samples
   would take about 2.5 CPU hours. Fix: ``flash_thresholds`` keeps the
   flash, its input network and the forced-step guide. It bisects each
   comparator in its own cycle over a 128 mV window in ten steps (0.25 mV),
   and lets the step grow to 5 ns outside the guided window. At tt without
   mismatch it reads within 0.12 mV of ``flash`` in 61 s. On a mismatch
   sample the 5 ns step gave exactly the thresholds of the 1 ns step. Runs:
   ``flash_thresholds`` at tt, and copies of sample 10001 with both steps.

Hand copies of a mismatch sample do not repeat it
   ``signoff sim --samples N`` draws mismatch for any bench, and sample k
   of ``--seed S`` gets the seed 10000 S + k. ``--seed`` alone leaves
   mismatch off. A copy of a sample's run deck run by hand with ngspice
   does not reproduce that sample: sample 10001 read th2 at -328.9 mV by
   hand against -288.1 mV in signoff. Compare hand runs only with hand
   runs. Runs: ``clkgen`` with ``--samples 2``, repeated, and hand copies of
   ``flash_thresholds`` sample 10001.

Flash threshold spread
   ``make flash-mismatch`` runs ``flash_thresholds`` at tt over the 30
   samples of seed 1 (10001 to 10030), 57 to 91 s each. The spread is large
   against the 125 mV step, because the input pairs are kept at
   0.42 x 1 um for the kickback entry above. Adjacent thresholds can swap
   at about 3.5 sigma, which costs nothing because the encoder and DAC2
   count T. The loop shapes these errors like quantization noise, and the
   real-number model takes the sigmas to show what they cost. A 20 mV shift
   of the input common mode moves a threshold by up to 36 mV at ss_cold,
   the same as before the move to 0.18 um. Run: ``make flash-mismatch``
   (schematic).

   .. list-table::
      :header-rows: 1

      * - Threshold
        - th1
        - th2
        - th3
        - th4
        - th5
        - th6
        - th7
        - th8
      * - Mean (mV)
        - -442.8
        - -310.7
        - -191.5
        - -59.9
        - 59.9
        - 183.2
        - 312.2
        - 443.5
      * - Sigma (mV)
        - 25.7
        - 20.6
        - 23.5
        - 20.0
        - 22.1
        - 17.8
        - 30.2
        - 34.8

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

Magic couples met4 straps to the MIM bottom plate
   Symptom: with a 3 um met4 strap over each row of units, the extracted
   unit read 5.2 fF above the schematic's. Cause: Magic counts met4 over
   the MIM plate as coupling to the bottom plate, about 0.9 fF a unit for
   each um of strap width, although the top plate lies between them. Fix:
   the strap is 1.2 um wide, which leaves 3.5 fF a unit (+1.4%). That is the
   same on every unit, so Cs1 against DAC1 holds, but Cs1 against Cf1 is
   1.4% high until Cf1 is drawn the same way. Run: ``signoff extract
   signoff/dac_array.toml`` with both strap widths.

Bottom-plate wires cross the row gaps unshielded
   Symptom: the bottom-plate wires run under the units' own met3 and under
   the grounded dummy ring, but each crosses the 1.28 um gap between rows
   with no met3 above it. Cause: a met3 shield does not fit in the gap,
   because it would need 1.2 um to each plate. Fix: no met4 lies over the
   gaps between rows. The units of the upper rows differ by 0.095 fF (3.60
   against 3.51 fF of wiring), and a wire's coupling to the other side is
   0.007 fF. Run: ``dac_caps`` on the extracted array at tt.

No via2 under the MIM plate
   Symptom: Magic's rules refused via2 under the MIM plate. Fix: every
   unit's bottom plate is widened by a 0.6 um met3 stub on one side, where
   two via2 drop it to met2. The stub is the same on every unit. It sits
   1.5 um either side of the unit's centre, depending on the row, so that
   one row's wire passes under the other row's unit. Run: ``signoff run
   signoff/dac_array.toml``.

Input multiplexer
-----------------

Mode changes on ENC_CLK would reach a sample in progress
   ENC_CLK rises 0.2 to 0.4 ns before P1 opens the top plates, so a mode
   set from the decimator's register on that edge would switch the input
   switches while the old sample is still being taken. ``mux_logic``
   therefore latches ZERO and SWAP while P2D holds the VCM switches closed
   and every input switch open, so a change acts on the next sample, as the
   decimator's lag of four edges assumes. Latched on P2, zero mode would
   open the VCM switches for the 1 ns between P2 and P2D at ff_cold.

Multiplexer in the transistor loop
   ``make mux`` runs the loop at tt with +0.5 V in and the multiplexer in
   normal, swap and zero mode at the bench's step boundaries. The sinc²
   means read +500.06, -500.06 and -0.06 mV, count(SEL) followed count(T)
   on every cycle, and the VREFP and VREFN currents of the three steps
   agreed within 0.07% and 0.02%. The run took 45.7 minutes of analysis
   time with up to eight other runs beside it, on the tree of commit
   21a5811 (schematic, array extracted).

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once, outside CI, at
four crossings of the ranges that the locked corners do not hold. It uses
``design/crossed.toml``, which includes the project's configuration and adds
the corners. No block failed and no bench missed a limit, so no block was
changed. The nearest to a limit is the first integrator's output common
mode at ff_hot_low, which ends the start-up run 14.3 mV from VCM, inside
its 20 mV window. The figures are from the schematic with the array
extracted, on the commit that merged the 8 um sinks. The run took 15.8
minutes on four cores (56.6 CPU minutes). The ``clkgen`` bench joined the
target after that run, and its row comes from ``signoff sim
design/crossed.toml clkgen`` at the same four corners.

.. list-table::
   :header-rows: 1

   * - Block, bench and figure
     - ff_hot_low (ff, 85 C, 1.62 V)
     - ss_cold_high (ss, -40 C, 1.98 V)
     - ss_hot_rclow (ss, 85 C, 1.62 V, res and cap low)
     - ff_cold_rchigh (ff, -40 C, 1.98 V, res and cap high)
   * - tgate, ``tgate``, worst on-resistance of a 16/16 gate (Ohm)
     - 525
     - 433
     - 768
     - 297
   * - clkgen, ``clkgen``, P2D after ENC_CLK / P1D to P2 gap (ns)
     - 5.66 / 2.66
     - 3.98 / 1.86
     - 7.08 / 3.33
     - 3.23 / 1.51
   * - ota, bias, cmfb, ``stab1``, phase margin dm / cm, worst phase (deg)
     - 66.3 / 75.0
     - 68.8 / 74.2
     - 67.2 / 75.7
     - 67.9 / 73.3
   * - ota, ``stab1``, sink margin at the operating point (mV)
     - 88
     - 146
     - 123
     - 116
   * - ota2, ``stab2``, phase margin dm / cm, worst phase (deg)
     - 83.4 / 79.6
     - 83.9 / 79.4
     - 84.6 / 80.3
     - 83.2 / 78.8
   * - dac_switch, integrator1, ``settle`` (ns, at most 200)
     - 138.9
     - 114.2
     - 125.4
     - 127.1
   * - comparator, ladder, ``flash``, worst threshold error / decision (mV / ns)
     - 0.96 / 1.21
     - 1.43 / 1.66
     - 2.05 / 1.85
     - 3.22 / 0.99
   * - dac_array, ``dac_caps`` (%, at most 0.3)
     - 0.020
     - 0.020
     - 0.023
     - 0.018
   * - bias, whole modulator, ``startup`` (us, at most 50)
     - 12.6
     - 13.6
     - 12.6
     - 12.6

Whole loop with mismatch
------------------------

``make loop-mismatch`` runs the loop bench at tt with the mismatch draws of
seed 2026, through ``design/mismatch.toml``, whose rows ask for two samples
(a row takes no fewer). signoff also runs the loop without mismatch for the
step rows. Every run converted, and count(SEL) followed count(T) a cycle
later on every cycle. The offsets of the second draw stay inside the
10 mV windows with about 9 mV to spare. Figures are from the schematic
with the array extracted, on the commit that merged the 8 um sinks.

.. list-table::
   :header-rows: 1

   * - Run
     - -0.5 V (mV)
     - 0 V (mV)
     - +0.5 V (mV)
     - SEL check
     - Supply power (uW)
     - Analysis time (min)
   * - No mismatch
     - -500.00
     - 0.00
     - 500.30
     - 0
     - 432.6
     - 21.7
   * - Sample 20260001
     - -500.12
     - 0.00
     - 500.18
     - 0
     - 427.1
     - 22.2
   * - Sample 20260002
     - -499.22
     - 1.14
     - 501.20
     - 0
     - 430.4
     - 32.1

Real-number model
-----------------

The model under ``model/`` is SystemVerilog compiled with Verilator. Each
block is one module that reads like its equation, and the ``model`` command
bench (``scripts/model_bench.py``) takes every parameter from decks that it
runs at the corner through the kit header and the cells of that corner,
with the DAC unit array extracted.

.. list-table::
   :header-rows: 1

   * - Module
     - Equation
     - Parameters, and the deck that gives them
   * - ``integrator``
     - v[n+1] = v[n] + (1 - e)((p - 1) v[n] + c (u[n] - d[n]))
     - p = 1 - (Cs + Cd)/((T0 + 1) Ctot) and c = (Cs/Cf) T0/(T0 + 1) from
       the DC loop gain T0 of ``stab1`` and ``stab2`` in the integrating
       phase, and the capacitors below. e of the first integrator is what
       ``settle`` leaves unsettled when a normal P2 ends. e of the second is
       exp(-2 pi fc t) with the loop crossover fc of ``stab2`` and the same
       phase length t.
   * - ``dac``
     - d = sum of +-Vref/2 (Cp[k] + Cn[k])/Cs
     - Each DAC1 unit and the Cs1 units from ``dac_caps`` on the extracted
       array. Cf1, Cs2, Cf2 and the DAC2 units from an AC deck of every MIM
       capacitor written in ``spice/integrator1.sp`` and
       ``spice/integrator2.sp``.
   * - ``flash``
     - t[k] = v2 > threshold[k]
     - The eight thresholds of ``flash_thresholds``, each comparator's
       offset included.
   * - ``encoder``
     - the tree of switching blocks, integer state a block
     - written apart from ``rtl/`` and compared with it by the encoder
       bench, with a thermometer mode as well
   * - ``source``
     - the input of the first integrator, signal plus its noise
     - kT/C and OTA1 noise from ``ktc_noise`` and ``ota_noise``, and the
       second integrator's kT/C

The second-order NTF holds when the first integrator's coefficient is 1/4,
the second's 2 and the flash step 125 mV. Every deck runs with ``option
sparse``, because KLU breaks .noise and slows the flash six times.

Noise is an estimate, because ngspice has no periodic noise analysis. The
kT/C term is white with a variance four times the differential noise that
``ktc_noise`` integrates across Cs1, 8kT/Cs1. The OTA1 term follows the
input-referred density of ``ota_noise`` in its integrating phase from
31.25 Hz (the first bin of a 65,536-point record) to 1.024 MHz, flicker
included. The part of the output noise that lies past 1.024 MHz, referred
to the input by the low-frequency gain, is folded flat below 1.024 MHz. The
sum is counted four times in power, because Cs1 and DAC1 both transfer it.
The second integrator's kT/C is white at its own input. Each term is drawn
as seeded samples (noise seed 2612, 2613 for the step run) and printed as
its in-band power at the modulator input.

The table gives what the model bench took from the decks and what the
model gave, in the ``.ci/run`` of commit c692f72.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - OTA1 DC loop gain (dB), crossover (MHz)
     - 70.3, 14.0
     - 71.1, 15.6
     - 69.5, 11.8
     - 71.1, 18.2
   * - OTA2 DC loop gain (dB), crossover (MHz)
     - 60.6, 7.4
     - 61.4, 8.3
     - 60.1, 6.2
     - 60.6, 9.5
   * - pole errors 1 - p1, 1 - p2 (ppm)
     - 88, 468
     - 82, 445
     - 98, 520
     - 78, 438
   * - first integrator settling error (ppm)
     - 1.4
     - 1.2
     - 2.4
     - 2.0
   * - c1, c2
     - 0.2535, 1.998
     - 0.2531, 1.998
     - 0.2531, 1.998
     - 0.2540, 1.998
   * - Cs1 extracted, Cf1 schematic (pF)
     - 2.028, 8.000
     - 2.296, 9.072
     - 2.296, 9.072
     - 1.778, 6.999
   * - DAC1 element spread (%)
     - 0.040
     - 0.036
     - 0.036
     - 0.046
   * - largest threshold error (mV)
     - 2.5
     - 6.5
     - 2.5
     - 3.5
   * - known answer, .noise against 2kT/Cs1 (%)
     - -2.6
     - -2.3
     - -2.3
     - -3.0
   * - SNDR (dB)
     - 88.83
     - 90.39
     - 88.30
     - 89.73
   * - SFDR, worst of 20 mismatch seeds, tree / thermometer (dB)
     - 103.19 / 58.06
     - 104.93 / 58.12
     - 103.17 / 58.06
     - 103.65 / 58.16
   * - largest swing, first / second integrator (V)
     - 0.46 / 0.58
     - 0.46 / 0.58
     - 0.46 / 0.58
     - 0.46 / 0.58

c1 is 1.4% above 1/4 because Cs1 is extracted and Cf1 is not (see the DAC
array section). The model's step means at tt are -499.94, 0.00 and
+499.94 mV against -500.00, 0.00 and +500.30 mV on transistors, so the two
agree within 0.36 mV.

Second DAC unit drawn 2.80 um wide
   The planted model fault draws the P unit of DAC2's fourth element 2.80
   um wide instead of 3.80 um (``tests/faults/dac2_unit_width.patch``).
   DAC2's errors are shaped only by the first integrator, so the
   element's 13% error reaches the band as distortion. The model's SNDR
   falls to 74.9 to 75.2 dB at the four corners, and the row fails. The
   transistor rows would not see it, because the step inputs sit on
   quantizer levels. Run: the fault run of the ``.ci/run`` of commit
   c692f72. Scratch runs of the model with ideal parameters gave 71 dB
   with the fourth element 20% low and 79.6 dB with the first element
   17.5% low, so the mid-scale elements matter most.

Ideal loop against the quantization-limited SQNR
   ``make model-ideal`` runs the model with p = 1, exact coefficients, equal
   units, ideal thresholds and no noise. It gives an SNDR of 110.76 dB at
   -2 dBFS with the 1031.25 Hz input, an SFDR of 121.6 dB and swings of
   0.46 and 0.58 V at the two integrators. A loop of order L with an
   M-level quantizer reaches, for a full-scale sine,
   SQNR = 10 log10(1.5 (M - 1)^2 (2L + 1) OSR^(2L+1) / pi^(2L)). With
   L = 2, M = 9 and OSR = 128 that is
   10 log10(1.5 x 64 x 5 x 128^5 / pi^4) = 112.29 dB, and 110.29 dB at
   -2 dBFS. The model lies 0.5 dB above the formula, which assumes white
   quantization noise of step^2/12. Run: ``make model-ideal``.

Known answer of the noise analysis 19% low with the real switches
   Symptom: the first ``ktc_noise`` deck, one side of the sampling network
   with its transmission gates, read 6.6 times kT/Cs1 at tt. Made
   differential, it read 3.32e-9 V² against 2kT/Cs1 = 4.09e-9 V², 18.7% low.
   Cause: on one side, the VCMI generator's noise, flicker included, sits in
   series with the top plates. It is common to both sides, so the
   differential run removes it. The shortfall that remained comes from the
   kit's MOSFET models, which give a conducting switch at Vds = 0 less channel
   noise than the 4kT/R of its on-resistance. With resistors of 500 and
   700 Ohm in place of the switches the same network read 2.6% low with
   DAC1's bottom plates floating, and 4.4% low with DAC1 discharging
   through its switches, whose wiring couples to the Cs1 plates. Fix: the
   known answer uses the resistors and the floating plates, and must lie
   within 5% of 2kT/Cs1 or the bench fails. The model's kT/C term is sized
   from that run, which is the physical value. The bench also prints the
   ratio that the real switches give (``ktc_switch_ratio``, 0.83 at tt), so
   the kit's shortfall stays in view. Run: ``ktc_noise`` through the model
   bench at tt.

Flash thresholds by one slow ramp
   ``flash_thresholds`` bisected all eight thresholds in ten runs. It now
   ramps the input once from -0.5 to +0.5 V at 4 mV a cycle and reads each
   threshold from the cycle in which its comparator turns, with 2 mV
   resolution. At tt it took 143 s against 65 s and read every threshold
   within 2.5 mV of its nominal value. The sigmas of the flash entry above
   (18 to 35 mV over 30 samples) were taken with the bisection.

Flash thresholds read a volt off at ss_hot and ff_cold
   Symptom: the model bench printed a largest threshold error of 941.5 mV
   at ss_hot and ff_cold, every threshold at -504 mV, an SNDR of 82.1 and
   81.4 dB and a second-integrator swing of 4.3 V. Cause: at those corners
   the comparators' SR latches power up high, and the ramp deck took the
   first rise of each output, in the first cycle, as its decision. Fix: the
   deck takes each output's last rise, and counts a decision before the
   ramp as missing. The model bench refuses thresholds that are out of
   order or more than one step from their nominal values. Runs: ``signoff
   sim signoff/mira_gauge.toml model`` at ss_hot and ff_cold, then the
   ramp deck at ff_cold, which read every threshold within 1.5 mV.

Model with random comparator offsets
   The flash mismatch run gave comparator offsets of 18 to 35 mV sigma,
   which the model rows leave out, because CI runs the corners without
   mismatch. ``make model-flash-offsets`` adds offsets of 35 mV sigma drawn
   from seed 3501 (-55.6 to +58.5 mV) to the thresholds at tt. The SNDR
   moved from 88.83 to 88.72 dB, the worst mismatch SFDR from 103.19 to
   101.41 dB, and the second integrator's largest swing from 0.58 to
   0.63 V. The loop shapes the threshold errors like quantization noise,
   so they stay far below the noise. Run: ``make model-flash-offsets`` on
   commit c692f72, 7.5 minutes of CPU time.

Model between quantizer levels
   The step means sit on quantizer levels, where the loop hardly moves.
   ``make between`` runs the transistor loop and the model at tt with the
   last step at +0.31 V, through ``design/between.toml``. The transistor
   loop gave a sinc² mean of 309.92 mV and the model 309.92 mV, so the two
   agree within 0.01 mV. Their codes differ cycle by cycle (the model also
   visits +3), but the weighted sums over the 128-code window are equal.
   The -0.5 and 0 V steps gave -500.00 and 0.00 mV on transistors and
   -499.94 and 0.00 mV in the model. The transistor run took 20.7 minutes
   of analysis time. Run: ``make between`` on commit 83bf01a.

Model integrators that never clipped
   Symptom: with no limit on its integrators, the ideal model drove the
   second integrator to +100 V during +1.2 V of input and took 150 cycles
   to convert again after the input returned to +0.5 V. Cause: nothing
   limited the model's integrators. Fix: each integrator clips at its
   OTA's saturated output, read at the corner by ``bench/ota_swing.sp``,
   and its pole error follows that OTA's gain at the present output. With
   the clip the model recovered in 0 cycles at every corner, with 8 to 10
   codes at +4 after the return. Run: the model bench at the four corners
   with the committed stab2 deck of commit 718bb55 in place of the new
   one (``build/helper_model/after``).

OTA range at ss_hot narrower than the budget
   Symptom: ``ota_swing`` reads each OTA's gain within 20 dB of its
   mid-range value only over +-0.81 V (OTA1) and +-0.80 V (OTA2) at ss_hot,
   and 46 dB at +-0.9 V, against +-0.97 V at ss_cold, +-0.91 V at tt and
   +-0.99 V at ff_cold. The budget states the +-0.9 V range at ss_cold
   only. Cause: not found, most likely the output devices leaving
   saturation at 85 C and 1.62 V. Fix: none. The second integrator sets
   the largest stable sine at every corner, -0.3 dBFS at ss_hot and
   -0.2 dBFS elsewhere, so the datasheet states -1 dBFS. Run: as above.

Gain against swing in the model
   With each OTA's gain against its output in the model, its SNDR fell by
   0.21 dB at tt, 0.30 dB at ss_hot, 0.17 dB at ss_cold and 0.06 dB at
   ff_cold, and the worst mismatch SFDR at ss_hot by about 4 dB to
   98.8 dB. Without noise, the model's third harmonic for a -2 dBFS sine
   is -105 dBc at tt and -100 dBc at ss_hot, all of it from OTA1, so the
   term does not explain the transistor loop's -81.8 dBc. ``ota_op`` was
   quoted at 62.7 dB at +-0.92 V in the review. ``ota_swing`` reads 54.6 dB
   there at tt and 62.7 dB at ss_cold, so the review's figure is likely the
   ss_cold one. Run: as above.

DC sweeps past an OTA's range fall back to gmin stepping
   Symptom: a ``.dc`` sweep of the OTA's differential input stopped near
   +-1.5 V of output without an error, every point after gmin stepping,
   so the clip levels read low. Cause: signoff's start-up file sets
   ``ngbehavior=hsa``, and the sweep failed only with that setting. Fix:
   ``ota_swing`` ramps the input in a transient of 10 ms instead, and
   reads the gain as the slope of that ramp with reltol = 1e-5.

Encoder logic
-------------

The encoder bench (``bench/encoder_tb.sv``, Icarus) compares ``rtl/`` with
the model's encoder on 103,001 cycles: the worked example of a count of 5
straight after reset (SEL = 8'b1011_1010), every count in turn, runs of
2,000 cycles at each count, 40,000 random thermometer codes and 36,000
random patterns of T from seed 20261220, and seven resets asserted and
released mid-cycle. Both descriptions follow the conventions table of the
plan, and no cycle differs. The planted fault, layer 2 taking its dither
from LFSR bit 0, gives 47,932 differing cycles, the first at cycle 1 (SEL
8'b1110_1010 against 8'b1011_1010). The reset test finds no unknown output
bit after reset and before the first clock.

``flow/run.sh`` takes the encoder through the stock OpenROAD flow on
sky130_fd_sc_hd at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate, then
times the routed design at both corners with its extracted parasitics.
SEL must arrive within 4.82 ns of ENC_CLK, which leaves it settled 2 ns
before P2D rises at ss_cold (6.82 ns in the ``clkgen`` bench). It arrives
at 2.39 ns at the slow corner. At the fast corner it arrives at 0.69 ns,
against 3.23 - 2 = 1.23 ns that ff_cold's P2D allows, so one output delay
set for the slow corner also holds the fast one, with 0.54 ns to spare. The
encoder's own clock tree counts against the budget, because the clock
port has no latency. The flow extracts parasitics with one wire RC set, so
the slow corner is not timed with maximum RC nor the fast one with minimum
RC. The slack left (2.4 ns setup, 0.19 ns hold) is much larger than that
effect is expected to be, but it was not measured.

Distortion of the transistor loop
---------------------------------

Third harmonic near -82 dBc at tt
   Symptom: ``make sine`` runs the transistor loop at tt with a -2 dBFS,
   2 kHz differential sine (exactly one period in 1024 cycles) for 1230
   cycles, at the loop bench's own options (default reltol, bypass on).
   ``scripts/sine_post.py`` filters the codes with a sinc³ of 64, takes the
   DFT bins of the last whole period and corrects each harmonic by the
   filter's gain. On an ideal loop in Python the same analysis reads both
   harmonics below -100 dBc. The transistor loop read the fundamental at
   -1.997 dBFS, H2 at -97.8 dBc and H3 at -81.8 dBc, with H3 8.5 degrees
   from the phase that an expansion gives (a compression reads 180
   degrees), so THD is -81.7 dB. The run took 97.2 minutes of analysis
   time, on the landed circuit before the multiplexer (commit 3cfdd44). Cause: not
   found. The first integrator's output holds almost no signal in this loop
   (both DACs feed back the code), so OTA1's gain against swing acts on
   shaped noise, while the second integrator carries the signal and its
   errors reach the input divided by the first integrator's gain (about
   -32 dB at 2 kHz, -23 dB at 6 kHz). The model's gain-against-swing term
   of both OTAs, from the ``ota_swing`` deck, is the first check of that.
   Fix: none yet, and the finding stays open.

Sine run at reltol = 1e-5 out of reach
   Symptom: the same 1230-cycle run with reltol = 1e-5 and bypass off was
   stopped after 84 minutes of CPU time with no result. Cause: a 120-cycle
   copy took 6203 s at those options against 863 s at the bench's own, 7.2
   times as long, so the whole record would need about 12 hours. The
   120-cycle pair (``scripts/compare_runs.py``) cannot bound the
   simulator's error either, because the two runs start from operating
   points that differ by 0.37 mV on the first integrator and 0.53 mV on
   the second, and their codes part at cycle 7 of the start-up. Fix:
   whether the -81.8 dBc is the circuit's or the simulator's is not known.
   A comparison that could decide it in CI's time would start both
   tolerances from one saved state, and run about 200 cycles of a sine
   whose third harmonic lies in the band. Runs: two 120-cycle copies of
   the loop bench with the multiplexer in normal mode, written by
   ``scripts/loop_deck.py`` after commit 718bb55.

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
   bridges nothing measurable. A run's CPU time also depends on the load of
   the machine: the same 20-cycle copy at ff_cold took 107 s with seven
   other runs beside it and 50 s with four, for the same number of
   iterations.

Loop bench at ff_cold past 30 minutes in CI
   Symptom: in the CI run of commit 04c578c, with up to eight runs on the
   eight cores, the loop bench took 29.6 minutes at tt, 30.8 at ss_cold,
   30.1 at ss_hot and 36.5 at ff_cold, against the 30 minutes a corner
   that the plan allows. Cause: every run is slower on a fully loaded
   machine, and ff_cold still costs more than the other corners. The
   iterations of the CI runs were not counted. Fix: none to the bench,
   after the 0.18 um NMOS, the bypass, a larger largest time step, gear
   integration and xmu = 0.3 (entries above). In the CI run of commit
   c692f72, which added the model, the logic benches and the flow, the
   same bench took 24.6, 23.7, 23.6 and 28.0 minutes, inside the 30. The
   load of the machine differs between the two runs, so the margin at
   ff_cold is small. Runs: ``.ci/run`` of commits 04c578c and c692f72.

Start-up past 50 us after the multiplexer and the second integrator's resizing
   Symptom: in the ``.ci/run`` of commit de74a24 the start-up bench read
   59.9 us at ff_cold and 61.9 us at ss_hot against the 50 us allowed, and
   13.1 us at ss_cold. The run of commit c692f72 read 13.1 to 20.9 us, and
   each run now took 15 to 16 minutes of analysis time against 6.4 to 9.2.
   Cause: not found. The second integrator's common-mode feedback now has
   a quarter of its former sense capacitance and half its refresh
   capacitance, which moves less charge a cycle while the common modes
   settle from the supply ramp, and the multiplexer's latches are new.
   Fix: none yet. The row stands in ``signoff/pending`` until it is met
   again.

Loop bench past its 45 minutes after the multiplexer and the second
integrator's resizing
   Symptom: in the ``.ci/run`` of commit de74a24 every loop run had used
   33 to 34 minutes of CPU time when its 45 minutes of wall time ran out,
   with eight offset samples beside the four loop runs on eight cores. The
   same bench had used 24.6 to 28.0 minutes in the run of commit c692f72,
   and a loop run at tt on the tree of commit 21a5811 took 48.9 minutes of
   analysis time with up to seven runs beside it. Cause: not measured.
   The candidates are the second integrator's smaller common-mode feedback
   capacitors (sc = 7.75 um, sr = 5.44 um, from 15.66 um and 11 um), which
   make faster nodes, and the multiplexer's latches. Fix: the bench's limit
   is 90 minutes, twice the recorded wall time, and the cost per cycle
   stays to be found. The plan's 30 minutes a corner is missed.

   The table gives ngspice's analysis time of each bench in the run of
   commit c692f72, in minutes, and the model bench's CPU time.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - loop
        - 24.6
        - 23.7
        - 23.6
        - 28.0
      * - startup
        - 6.6
        - 7.3
        - 6.4
        - 9.2
      * - settle
        - 2.4
        - 2.1
        - 2.0
        - 2.2
      * - model, CPU time
        - 6.7
        - 7.1
        - 6.8
        - 6.6
      * - offset, 30 samples at tt
        - 50.6 in all, 2.2 at most
        -
        -
        -
      * - stab1, stab2, dac_caps
        - under 0.2 each
        -
        -
        -

   The whole run took 50.4 minutes. The models configuration took 30.3
   minutes for its rows and 18.3 for its three faults, most of it the
   model fault, which reruns the model bench at the four corners.
   ``signoff run signoff/dac_array.toml`` took under a minute, with DRC,
   LVS, extraction, the four ``dac_caps`` runs and the layout fault.
