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

Late common mode of the second integrator past the start-up window
   Symptom: in the ``.ci/run`` of commit de74a24 the start-up row read
   61.9 us at tt, 59.9 us at ss_cold and 13.1 us at ss_hot, and at ff_cold a
   common mode was still outside the 20 mV window when the run ended. Before
   the second integrator's common-mode feedback was resized it read 13.1 to
   20.9 us. Earlier versions of this note, the README, the datasheet and
   ``signoff/pending`` put the 59.9 and 61.9 us at ff_cold and ss_hot. The
   run folders of that commit give the corners above, and the same bench on
   the same tree gave the same four figures again on this machine. Cause:
   not a slow start. The second integrator had 125 fF of sense capacitance
   against about 1.4 pF of sink gate on its cmfb node, and 60 fF of refresh
   capacitance. Over every sample of the last 8 cycles of that run, its
   output common mode spread over 31 mV at tt and 56 mV at ff_cold, and at
   ff_cold its mean sat 21.9 mV above VCM. The likely mechanism, not
   shown by a run of its own, is that the switches' charge injection into
   the cmfb node is corrected only through the refresh capacitors, so the
   steady error grows as they shrink, while the small sense capacitors
   leave the common-mode loop too weak to hold the output through the
   code-dependent kicks of each phase. Fix: sense capacitors of about
   250 fF (sc = 11 um) and refresh capacitors of about 500 fF
   (sr = 15.66 um). The refresh capacitors load the outputs only in P2,
   while the second integrator holds, so they do not slow its P1
   crossover, and they take a common-mode error to a third a cycle. The
   start-up and settle2 benches now print each integrator's steady
   common-mode error and its ripple, read late in each phase as the
   start-up row reads it. Runs: ``startup`` at ss_cold with four sizings
   (sc, sr of 7.75 and 15.66, 11 and 15.66, 15.66 and 15.66, 15.66 and
   11 um) gave 19.9, 17.9, 19.9 and 20.4 us, the second integrator's
   late-phase ripple 5.4, 0.9, 1.2 and 2.5 mV and its mean error -9.1 to
   -12.0 mV. The kept sizing then gave 13.6 us at tt, 13.1 us at ss_hot
   and 13.1 us at ff_cold, and ``settle2`` 159, 140, 108 and 180 ppm at tt,
   ss_cold, ss_hot and ff_cold against the 1000 allowed. With the 500 fF
   sense capacitors of the cmfb defaults, the settle2 copy of R20 had
   left 1130 ppm at ss_hot.

   The table gives the steady common-mode error and ripple of both
   integrators in the ``.ci/run`` of commit 94c1d8c, against the 20 mV
   window of the start-up row. ``startup`` reads them late in each phase
   over the last 8 of its 114 cycles, with the loop converting 0 V.
   ``settle2`` reads them at the same instants over the 8 cycles before
   its step, with both DACs static.

   .. list-table::
      :header-rows: 1

      * - Figure (mV)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - ``startup``, first integrator, error / ripple
        - 1.1 / 6.8
        - -14.8 / 3.9
        - 3.4 / 5.0
        - -8.4 / 9.5
      * - ``startup``, second integrator, error / ripple
        - 2.4 / 9.7
        - -10.4 / 5.9
        - 5.1 / 6.1
        - 2.3 / 20.5
      * - ``settle2``, first integrator, error / ripple
        - 5.4 / 12.1
        - -4.0 / 20.8
        - 12.7 / 10.0
        - -0.6 / 18.5
      * - ``settle2``, second integrator, error / ripple
        - 3.9 / 10.5
        - -7.7 / 3.8
        - 6.9 / 5.9
        - 1.1 / 18.9

   The error is the mean and the ripple the spread from lowest to highest
   of the 16 late-phase samples. The closest to the window are the first
   integrator at ss_cold, whose mean of -14.8 mV and spread of 3.9 mV leave
   at least 1.2 mV, and the second integrator at ff_cold, whose samples
   spread over 20.5 mV about a mean of 2.3 mV and stay inside the window,
   as the row shows. The first integrator at ss_cold is still drifting
   towards VCM at the end of the run (-12.0 mV 26 cycles later, in the
   140-cycle run of commit 96c6baa). ``settle2`` starts
   from ``.ic`` values and reads cycles 4 to 11, so its figures still hold
   some of the common modes' settling from those values (the first
   integrator at ss_cold ends near the -12 to -15 mV of the start-up bench), and
   the start-up bench gives the steady ones.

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
     - the signal, the first integrator's input noise and the second
       integrator's
     - kT/C and OTA1 noise from ``ktc_noise`` and ``ota_noise``, and the
       second integrator's kT/C
   * - ``modulator``
     - u = (0, -x or +x, as ZERO and SWAP select) + offset + noise
     - the input multiplexer, set by the model's decimator and taken as P1
       starts, and the first integrator's input offset, 0 unless a record
       sets it
   * - ``decimator``
     - y = sum over j < 3R - 2 of h[j] c[B - 1 - j], with h the sinc³ taps
       C(j + 2, 2) - 3 C(j - R + 2, 2) + 3 C(j - 2R + 2, 2)
     - none. Written apart from ``rtl/`` as the direct sum, with the
       datasheet's restarts, calibration and chopped schedule, and compared
       with the RTL by the decimator bench

The second-order NTF holds when the first integrator's coefficient is 1/4,
the second's 2 and the flash step 125 mV. The flash, noise and capacitor
decks run with ``option sparse``, because KLU breaks .noise and slows the
flash six times and the capacitor deck thirteen times. ``stab1``, ``stab2``
and ``settle`` keep the configuration's KLU solver, as on their own rows,
which took 40 to 60% off their time. OTA2's loop gain at ss_hot moved by
0.0005 dB with the solver, and the model's records with it (SNDR by
0.09 dB, the largest stable sine by one 0.1 dB step), so figures of this
table before commit bc9cf92 differ from later ones by that much.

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
model gave, in the ``.ci/run`` of commit 29c164b. The model's input file
now holds the signal and the first integrator's noise apart, summed inside
the model, where they were summed and rounded to ten digits before. That
moved the SNDR at tt from 88.85 to 88.90 dB and at ff_cold from 89.79 to
89.80 dB, and the largest stable sine at ss_cold from -0.2 to -0.1 dBFS,
against the run of commit 94c1d8c. Every deck's figure stayed as it was.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - OTA1 DC loop gain (dB), crossover (MHz)
     - 70.2, 13.4
     - 71.0, 14.9
     - 69.4, 11.1
     - 71.0, 17.6
   * - OTA2 DC loop gain (dB), crossover (MHz)
     - 60.3, 7.8
     - 61.3, 8.5
     - 59.9, 6.4
     - 60.3, 10.3
   * - pole errors 1 - p1, 1 - p2 (ppm)
     - 89, 480
     - 82, 452
     - 99, 528
     - 80, 454
   * - first integrator settling error (ppm)
     - 0.6
     - 1.2
     - 2.6
     - 0.8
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
     - 88.90
     - 90.49
     - 88.19
     - 89.80
   * - SFDR, worst of 20 mismatch seeds, tree / thermometer (dB)
     - 103.15 / 58.10
     - 103.89 / 58.10
     - 98.72 / 58.11
     - 103.69 / 58.19
   * - largest swing, first / second integrator (V)
     - 0.46 / 0.58
     - 0.46 / 0.59
     - 0.46 / 0.58
     - 0.46 / 0.58

c1 is 1.4% above 1/4 because Cs1 is extracted and Cf1 is not (see the DAC
array section). The model's step means at tt are -499.88, 0.00 and
+499.88 mV against -500.24, 0.00 and +500.06 mV on transistors, so the two
agree within 0.36 mV.

Second DAC unit drawn 2.80 um wide
   The planted model fault draws the P unit of DAC2's fourth element 2.80
   um wide instead of 3.80 um (``tests/faults/dac2_unit_width.patch``).
   DAC2's errors are shaped only by the first integrator, so the
   element's 13% error reaches the band as distortion. In the fault run
   of the ``.ci/run`` of commit c692f72 the model's SNDR fell to 74.9 to
   75.2 dB at the four corners. The fault is now judged on the project's
   row ``model_sndr_typical``, the same 80 dB at tt alone, so that it
   reruns one model bench instead of four, and it read 75.02 dB there
   in the ``.ci/run`` of commit 96c6baa. The transistor rows would not see it,
   because the step inputs sit on quantizer levels. Scratch runs of the model with ideal parameters gave 71 dB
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

Flash thresholds by one slow ramp, then by two passes
   ``flash_thresholds`` bisected all eight thresholds in ten runs. It then
   ramped the input once from -0.5 to +0.5 V at 4 mV a cycle and read each
   threshold from the cycle in which its comparator turns, with 2 mV
   resolution. At tt that took 143 s against 65 s and read every threshold
   within 2.5 mV of its nominal value. The sigmas of the flash entry above
   (18 to 35 mV over 30 samples) were taken with the bisection. The ramp
   then took 280 to 310 s inside the model bench on a loaded machine, so the
   deck now runs a coarse ramp at 20 mV a cycle (52 cycles) that brackets
   each threshold, and then one window of 8 cycles a comparator at 4 mV a
   cycle, whose decisions fall on the levels of the single ramp. The first
   decision of each window must be low. At tt and ss_hot, and on mismatch
   sample 10002, both decks gave the same eight thresholds, and the deck
   took 100 to 130 s. A ``reset`` between the passes returns ngspice to the
   configured KLU solver, so the deck selects the sparse solver again after
   it. Runs: the model bench at tt and ss_hot on commit 14cca93, and
   ``flash_thresholds --samples 2 --seed 1`` with each deck.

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

Transistor loop after an overload
   ``make overload`` runs the transistor loop at tt with 0 V for 16
   cycles, +1.2 V for 64 cycles and then +0.5 V until cycle 352. During the
   overload 62 of the 64 codes were +4. After the return the codes stayed
   at +4 for 13 cycles, and the first sinc² mean of 128 codes read
   507.33 mV, already within 10 mV of the input, so the recovery count is
   0 cycles. The last window read 500.06 mV. The first integrator's
   differential output reached +1.62 V and the second's +1.68 V, both past
   their OTAs' linear range, and neither stayed there. No overload detector
   is needed. Run: ``make overload`` on commit 14cca93 (schematic, array
   extracted), 33.4 minutes of analysis time with up to eight other runs
   beside it. The figure that the datasheet quoted before (0 cycles, 13
   codes at +4) came from an earlier run whose commit and record were not
   kept.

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

Decimator logic
---------------

The decimator (``rtl/decimator.sv``) is a CIC of order 3 whose integrators
run on every edge and are cleared only by reset. Its combs are not cleared
at a restart either. Each comb holds its input from the previous boundary,
so word k is exact once the combs have been loaded at boundaries k - 3 to
k - 1 of the same ratio, which holds from word 4, and words 1 to 3 after a
restart are never used. The scaling shift keeps one bit below the word,
and rounding half up adds that bit, so one incrementer serves every ratio.
The chopped sum a1 + a2 - b1 is kept in one register, and the word count
wraps from 31 to 24, which keeps its phase modulo 8.

The model's decimator (``model/decimator.sv``) is written apart from it,
as the direct sinc³ sum of a 12,286-entry code history at each boundary,
with the restarts, calibration and chopped schedule in plain behavioural
code. The decimator bench (``bench/decimator_tb.sv``, Icarus) runs both
side by side for 1,200,000 clocks and compares every output on every
clock. Its codes come from a second-order loop of its own driven by DC
levels and slow sines, from random codes, and from runs of +4 and -4 held
for many words, with every RATIO from 0 to 7, both modes, changes of ratio
and mode in the middle of a word, 31 calibrations (in both modes, five of
them restarted by a change of RATIO or CHOP), CALIBRATE and OFFSET_LOAD
edges while busy, offsets loaded so that words saturate, and nine resets
in the middle of a word or a calibration. It also checks known answers
that do not depend on the RTL (a held code c reads c·2^21 less the
offset, and 0 when chopped) and the word schedule of every edge, and
counts every coverage bin, an empty one being a failure. No clock
differed over the 1,042 words compared. The planted fault, integrators and
combs two bits short, wraps only at R = 4096 once the mean code reaches
+2 or falls below -2, and gives 126,432 differing cycles, the first at
cycle 121,662 (R = 4096, +4 held, DATA 0 against 8388607). The reset test
finds no unknown output bit under reset, 8 clocks after a release with
CALIBRATE and OFFSET_LOAD high, and after a reset in the middle of a run.

The readings of the datasheet that both descriptions follow, where a
sentence left a choice, are these:

- DATA, VALID and OVERRANGE change on the boundary edge, and VALID is
  high for the cycle after it.
- The chopped difference, the calibration sum and the offset subtraction
  all take the rounded word before it is saturated, and saturation is
  symmetric, so a held -4 reads -(2^23 - 1) with OVERRANGE set.
- OVERRANGE changes only with a word that VALID strobes, and DATA keeps
  its last word through restarts and calibrations.
- The offset subtracted is the one stored before the edge, even when
  OFFSET_LOAD stores a new one at that edge.
- CALIBRATE and OFFSET_LOAD are read on every edge, so an edge that rises
  while BUSY is high is lost, not kept for later.
- A change of RATIO or CHOP after ZERO has fallen starts the three
  settling words again and keeps the stored offset. One at the edge of
  word 19 takes no word, so ZERO stays high and the calibration counts
  again.
- SWAP stays low through a calibration, and the chopped count after it
  runs from the restart where ZERO falls.

``flow/run.sh`` takes the decimator through the encoder's flow, at the
same corners and derate, with CODE given half a period after ENC_CLK (the
encoder's own output constraint) and the host's inputs and outputs half a
period each. The placement density is 0.35 instead of the encoder's 0.6,
because the router spent most of its time on met1 shorts at 0.6 (detailed
routing took about 3.8 minutes against 2.6 at 0.35, on two cores). The
longest path between registers is 53.2 ns at the slow corner, so the setup
slack is set by the input and output delays. The hold slack comes from
paths from the inputs, whose minimum delay of 0 needs hold buffers.

OpenROAD's power figure for the decimator, 2141 uW at the slow corner and
3196 uW at the fast one in the ``.ci/run`` of commit 29c164b, is
vectorless. OpenSTA
propagates the input activity through the 40-bit adders as transition
density, which grows along the carry chains (to about 300 transitions a
cycle on some nets), so it overstates the power many times. A zero-delay
gate-level simulation of the routed netlist in Icarus at R = 128, with
codes of a -2 dBFS, 1 kHz sine from a second-order loop, read back into
OpenSTA with ``read_vcd``, gave 73.4 uW at the slow corner and 110.0 uW at
the fast one (42% clock tree, 34% flip-flops, 24% logic). That run was
made once with a script outside the project, and glitches are not in it.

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

Loop bench past its 45 minutes after the multiplexer and the resizing
   Symptom: in the ``.ci/run`` of commit de74a24 every loop run had used
   33 to 34 minutes of CPU time when its 45 minutes of wall time ran out,
   with eight offset samples beside the four loop runs on eight cores. The
   same bench had used 24.6 to 28.0 minutes in the run of commit c692f72.
   Cause: mostly the load of the machine, not the circuit. A 40-cycle copy
   at tt took 42,008 Newton iterations with the second integrator's
   former common-mode feedback and 42,196 with the resized one, so that
   feedback is not the cause. The multiplexer added 8 to 11% a cycle
   (R28). Every other bench also ran about twice as long in that run as in
   the run of commit c692f72, with more decks on the same eight cores.
   Fix: the bench's limit is 90 minutes, and the load beside it is cut
   (entries below). The loop's own options stay, because looser ones moved
   its figures (next entry). A whole loop run at tt took 37.5 minutes of
   analysis time with up to eight other runs beside it, and read -500.06,
   0.00 and +500.18 mV, 432.9 uW and reference-current spreads of 0.05%
   and 0.06%, on commit 14cca93.

Looser time-step control moves the loop's step means and common mode
   Symptom: on the 40-cycle copy at tt, ``set xtrtol=14`` cut the Newton
   iterations by 30%, ``option chgtol=1e-13`` by 24%, and the two together
   by 54%, while abstol = 1e-10 and vntol = 1e-5 changed nothing. The whole
   loop run at tt with xtrtol = 14 read -499.58, +0.18 and +499.64 mV
   against -500.06, 0.00 and +500.18 mV at the bench's options, and
   d_cosim warned 231 times that the XSPICE time fell behind the encoder's.
   The start-up bench with both options read the first integrator's common
   mode 20.6 mV from VCM at tt, against 0.8 mV at its own options, and
   missed its row. Cause: the common-mode feedback and summing nodes hold
   their charge on capacitors alone, and a looser truncation-error control
   lets that charge drift. Fix: none of these options is kept. Runs: copies
   of ``loop`` and ``startup`` at tt and ff_cold on commit 14cca93.

Offset deck warm-up
   Symptom: the offset deck ran 39 cycles to read 12, about 2.2 CPU
   minutes a sample, 30 samples in CI. Cause: its first 26 cycles only
   let the common-mode feedback and summing nodes leave the operating
   point, which puts them where leakage does. Cycle-by-cycle traces showed
   the drift a cycle still moving until cycle 22 to 25 (from -311 to
   -323 uV a cycle in sample 1), so the old warm-up was barely enough. Fix:
   ``.ic`` lines start those nodes near their steady values, as in
   ``settle2``, and the same 12 cycles are read after 4. On samples 1 to 6
   at tt the two decks differ by at most 0.0027 mV, and the short one took
   44% of the Newton iterations. Runs: both decks on the same six samples,
   before and after the second integrator's resizing (at most 0.0038 mV
   apart before it).

Settle deck warm-up
   Symptom: ``settle`` runs 13 times in CI (four rows, four model decks,
   four runs of the OTA fault and the model fault's one), 4 to 5 minutes
   each on a loaded machine. Fix: the same ``.ic`` lines and 20 warm
   periods instead of 30. With 10 and 16 warm periods the kick depth at
   ss_cold still read -72.6 and -84.0 mV, against -96.3 mV from the
   former deck. With 20 the settling time moved by at most 0.17 ns, the
   settling error not at all (0.198 against 0.395 ppm at ss_cold, the
   deck's 0.1 uV resolution), and the kick depths by at most 1.7 mV. The
   OTA fault still fails the row (244 ns at tt, 754 ns at ss_hot). Runs:
   both decks at every corner on commit 14cca93, and the fault at tt and
   ss_hot.

Model bench past 10 minutes a corner
   Symptom: the model bench took 15.1 CPU minutes at tt and 15.9 at
   ss_hot on a loaded machine, against the 10 that the plan allows.
   Cause: the flash ramp (281 to 309 s), the settle deck (about 380 s) and
   the stability decks on the sparse solver. Each of the model's records
   takes about 0.6 s, so its runs (about 50 s in all) and ``ota_swing``
   (2 to 5 s) are not the cost. Fix: the flash deck's two passes, and KLU
   for ``stab1``, ``stab2`` and ``settle`` (see the model section). The
   bench then took 8.9 CPU minutes at tt and 9.8 at ss_hot, before the
   settle deck's shorter warm-up, and 8.4 at ss_cold and 9.5 at ff_cold.
   The largest stable sine's search was kept as it is, because the swing
   does not grow monotonically with level (+0.536 V at -0.3 dBFS and
   +0.534 V at -0.2 dBFS at tt). The DAC2 fault reruns the bench alone
   after every row, when most cores are idle, so its decks now run three at
   a time, longest first. At tt beside four other runs the bench then took
   3.8 minutes of wall time and 7.4 of CPU time, with every figure as
   before. Runs: the model bench at each corner on commits 14cca93 and
   bc9cf92, and at tt on commit 96c6baa.

Three-mode offset deck warm-up
   Symptom: ``offset_modes`` runs at reltol 1e-4 and took 9.6 to 10.6
   minutes a corner in the ``.ci/run`` of commit 879df96, and started last
   of the rows, so it set the end of the rows. Its first 16 cycles only let
   the common modes settle from the operating point. Fix: the same ``.ic``
   lines as the other short decks, and every mode change, input step and
   read moved 10 cycles earlier. The zero and swap offsets moved by at most
   1.4 uV (swap at ff_cold, from +0.82 to -0.55 uV), against the 20 uV of
   their rows, and the sampling lead stayed at 1.15, 1.62, 1.67 and
   0.76 ns. Runs: both decks at every corner on commits 879df96 and
   96c6baa.

Flash window flag written to a file
   Symptom: the model bench's folder held an empty file named ``0.5``.
   Cause: in the flash deck's control section, ``let found = decision >
   0.5`` took ``>`` as a redirection, so the flag held the decision cycle
   rather than 0 or 1. The test that followed it still read a found
   threshold as found, so no threshold was wrong. Fix: ``gt``. Run:
   ``flash_thresholds`` at tt and ff_cold, with the same thresholds as
   before.

Loop bench as three runs
   Symptom: in the ``.ci/run`` of commit 96c6baa the loop run at ff_cold
   started first and ended last, 53.6 minutes later, so CI took 62.5
   minutes. Cause: one run held all three steps, 448 cycles at about 5 to
   6 CPU seconds a cycle under load. Fix: the ``loop`` bench is now a
   command, ``scripts/loop_bench.py``, which writes one deck a step with
   ``scripts/loop_deck.py`` from ``bench/loop.sp`` and runs the three at
   once. Each run is 136 cycles long and starts near the steady common
   modes from the same ``.ic`` lines as the short decks. It holds the
   previous step's input for 4 cycles, steps, and averages codes 8 to 135
   (the -0.5 V run holds its input throughout). Power and the reference
   currents are averaged over each run's 128 averaged cycles, and the power
   row takes the mean of the three runs. SEL is compared with T from cycle
   4, because cycle 2 still shows the selects that the encoder's reset
   left. ``bench/loop.sp`` keeps the whole 448-cycle sequence for the runs
   outside CI, and the model's step means follow the three runs. At tt the
   runs read -500.24, 0.00 and +500.06 mV and 431.9 uW, against -500.06,
   0.00 and +500.18 mV and 432.9 uW from the single run. A first version
   with 8 cycles of lead and 8 of settling read -500.18, +0.06 and
   +500.06 mV. Runs: ``signoff sim signoff/mira_gauge.toml loop --corner
   tt`` on commits 81a9477 (8 and 8) and ec7d231 (4 and 4).

Three loop runs crowd the cores
   Symptom: the ``.ci/run`` of commit 81a9477, the first with three runs a
   corner, took 65.2 minutes and 442.6 CPU-minutes, against 62.5 and 422
   before. Cause: signoff runs eight benches at a time and knows nothing of
   the runs inside a command, so the four loop benches held 12 ngspice runs
   beside four other benches for their first 31 to 38 minutes. The other
   benches then had about two cores between them, ``startup`` started 34
   minutes into the run, and every run was slower with 16 runs sharing
   eight cores. Fix: the loop runs' lead and settling went from 8 cycles
   each to 4, the start-up run from 140 cycles to 114 (next entry), the
   model bench runs its decks one at a time unless the machine has three
   idle cores (as in the faults after the rows), and ``.ci/run`` runs
   ``make test`` beside the sign-off. The ``.ci/run`` of commit ec7d231,
   with these changes alone, was stopped after 38 minutes, when
   ``startup`` had only just started again behind the loop's runs. The
   loop's runs now run at nice 10, so that the other benches' runs, which
   signoff counts as one core each, drain at full speed and the loop
   takes the cores that they leave. The whole run with that is in the
   last entry.

Start-up run after 114 cycles
   The start-up run now ends after 114 cycles, 50.7 us after the supply
   ramp ends, which still covers the row's 50 us. At ss_cold and ff_cold,
   the corners with the latest start-up, the figure stayed 17.95 and
   13.07 us. The common-mode errors and ripples are now read over cycles
   106 to 113 instead of 132 to 139. At ss_cold the first integrator's
   common mode still drifts towards VCM there (-14.8 mV, against -12.0 mV
   26 cycles later), inside the 20 mV window. Runs: ``startup`` at ss_cold
   and ff_cold on commit ec7d231, against the ``.ci/run`` of commit 81a9477.

Three-mode offset deck with four pairs a mode
   Symptom: ``offset_modes`` runs at reltol 1e-4 and took 9.3 to 10.5
   minutes a corner in CI. Fix: four zero/normal pairs and four
   swap/normal pairs instead of eight each, so the deck stops after 23
   cycles instead of 39, and every later check moves 8 cycles earlier.
   The zero-mode offsets moved by at most 0.09 uV and the swap-mode ones by
   at most 0.96 uV (ss_cold, from -0.60 to -1.55 uV), against the 20 uV of
   their rows. The sampling lead, the multiplexer gaps and the zero-mode
   gate error moved by at most 0.006 ns, 0.006 ns and nothing. The deck
   took 278 to 310 s at the four corners together, against 558 to 629 s.
   Run: ``offset_modes`` at every corner on the change.

Offset deck read over 8 cycles
   Symptom: the 30 offset samples were the second-largest cost in CI.
   Fix: the drift is read over 8 cycles after the 4 of warm-up instead of
   12, so each sample runs 13 cycles instead of 17. Samples 1 and 2 at tt
   read -1.29446 and -1.52522 mV against -1.29440 and -1.52480 mV, and the
   run took 56 to 58 s against 101 to 104 s beside other runs. Run: both
   decks with ``--samples 2`` at tt.

OTA fault aimed at a typical-corner row
   Symptom: the OTA tail fault reran ``settle`` at four corners, 10.8
   CPU-minutes, and set the end of the faults. Fix: the row of the
   project's own ``settling_typical`` holds the settling row's limit at tt
   alone, and the fault must fail it. It did in the ``.ci/run`` of commit
   96c6baa, 244 ns at tt against 200.

Options that did not shorten the runs
   On a 24-cycle copy of the loop at tt, itl4 = 30 changed neither the
   Newton iterations (26,342) nor the rejected time points (1,172 of
   4,896), so the rejections come from the truncation-error control, not
   from convergence. Gear integration took 51,378 iterations and 259 s
   against 136 s. A larger maximum step saved nothing where the clock edges
   set the step: ``offset`` at 30.5 ns took 81 s against 88 s, and
   ``offset_modes`` 696 s against 589 s in CI. ``settle`` with a 5 ns
   maximum step moved its top-plate minimum from -102.9 to -127.5 mV, so
   that deck keeps 1 ns. ``.option bypass=1`` in ``offset`` saved about 10%
   but moved sample 2 by 45 uV, so it is not kept. In steady state the loop
   takes 152 time points a cycle, 128 of them within 15 ns of the two clock
   edges. A time grid of 1 ns from a pulse source, only around the
   measured phases of ``settle`` with a 10 ns maximum step elsewhere, moved
   the settling time at tt from 128.6 to 123.2 ns and the top-plate minimum
   at ss_cold from -95.2 to -63.2 mV, so it was not kept. The likely cause
   is that ngspice restarts the integration at first order after every
   breakpoint. The model's copy of
   ``settle`` cannot simply take 10 warm periods, because the deck's
   measurement times are written for 20. Runs: copies of ``loop``,
   ``offset``, ``offset_modes`` and ``settle`` at tt on commit 902ed85, and
   the grid in ``settle`` at every corner on commit 81a9477.

Offset deck settled over 2 cycles and read over 4
   Symptom: the 30 offset samples were still about 40 CPU-minutes of CI.
   Fix: the drift is read over 4 cycles after 2 of settling, so each
   sample runs 9.3 cycles instead of 13.3. Samples 1 to 6 at tt read
   -1.29532, -1.52649, +1.06343, -0.19349, +0.26486 and -0.01288 mV
   against -1.29446, -1.52522, +1.06389, -0.18845, +0.27279 and
   -0.01286 mV with 4 cycles to settle and 8 read, at most 8 uV apart
   (sample 5), and |mean| + 3 sigma of the six read 3.212 mV both ways. A
   sample took 40 to 44 s on an idle machine. With 4 cycles to settle and 4
   read the six moved by at most 4 uV and took 62 to 68 s. Runs:
   ``offset`` with ``--samples 6`` at tt, both short decks, on commit
   e0ca5aa, against its ``.ci/run`` figures of commit e2b2879.

Model's settle copy with 8 warm periods
   Symptom: the model bench's copy of ``settle`` took 257 to 282 CPU
   seconds a corner, over half of the bench, and the DAC2 fault reruns it.
   The model reads only the settling error at the end of a normal P2 and
   the P2 width from it. Fix: ``settle`` takes its control times from
   ``tstep`` through ``.csparam``, so that a copy may set ``warm`` apart,
   and the model bench sets 8 warm periods. With 20 the parametrised deck
   reads every figure of the ``.ci/run`` of commit e2b2879 at tt. With 8
   the settling error read 0.592 against 0.592 ppm at tt and 1.19 against
   0.20 ppm at ss_cold, the P2 width moved by at most 0.001 ns, and the
   copy took 109 s against 220 s at tt. The kick depth moved by 1.2 mV at
   tt and 5.8 mV at ss_cold, so the ``settle`` bench keeps 20. Holding the
   first integrator's summing nodes at VCMI through the operating point by
   switches that open at 1 ns did not shorten the warm-up: with 8 periods
   the kick depth at ss_cold then read -87.9 mV against -95.2 mV with 20,
   so the slow part is not those nodes' common mode, and the switches were
   not kept. The model bench at ss_cold then took 8.7 CPU-minutes alone on
   the machine, and 9.7 in the ``.ci/run`` of commit 94c1d8c against 12.3
   in that of commit e2b2879. Its SNDR read 90.49 against 90.60 dB, while
   the constant-gain record, the SFDRs and the swings moved by at most 0.02
   dB and 0.004 V. A settling error of 1.2 ppm of the step is far too small
   to raise the noise, so the 0.11 dB is most likely another
   quantization-noise record; no run with the old settling error forced in
   was made to show it. Runs: ``settle`` at tt and ss_cold with both
   warm-ups, at every corner with the switches, and the model bench at
   ss_cold, on commit e0ca5aa.

Three-mode offset deck four cycles earlier
   Symptom: ``offset_modes`` took 6.7 to 7.4 minutes a corner in the
   ``.ci/run`` of commit e2b2879, and ran 6 of its 23 cycles before its
   first pair. Fix: every mode change, input step, code change and read
   moves 4 cycles earlier, which keeps the zero pairs in even cycles and
   the swap pairs in odd ones, so the deck stops after 19 cycles instead of
   23. The nominal circuit is symmetric but for the drawn array's extracted
   capacitances, so the common modes' settling barely reaches the
   difference, and the pairs cancel a drift common to both of their cycles.
   The zero and swap offsets read -0.002 and -0.105 uV at tt against -0.007
   and +0.045 uV, and +0.125 and -2.13 uV at ss_cold against +0.117 and
   -1.55 uV, +0.013 and +1.05 uV at ss_hot against +0.012 and +0.73 uV, and
   +0.010 and +0.33 uV at ff_cold against +0.012 and +0.10 uV, all within
   the 20 uV of their rows. The drift at -0.5 V at ss_cold moved from
   -372.6 to -379.9 uV a cycle, and the swap cycles' drift by as much, so
   the swap offset moved by 0.58 uV. The sampling lead and the multiplexer
   gaps moved by at most 0.002 ns, and the zero-mode gate error by at most
   0.05 points (1.83% to 1.78% at ss_cold). The deck took 254 to 320 s a
   corner with at most four runs on the machine. Runs: ``offset_modes`` at
   every corner on commit e0ca5aa, against the ``.ci/run`` figures of
   commit e2b2879.

Second integrator's settling error against the maximum step
   ``settle2`` at tt read 159.4 ppm with its 1 ns maximum step, 173.9 ppm
   with 2 ns and 134.5 ppm with 5 ns, and the error at the end of P1 141.6,
   156.7 and 118.0 ppm. A larger step would have saved 40% of the deck, but
   its figure is not converged in the step either, so it keeps 1 ns. The
   error is far inside the row's 1000 ppm; the figure that the model needs
   from the second integrator waits for the transfer decks at a converged
   tolerance (``model-settling2`` in ``signoff/pending``). Runs: ``settle2``
   at tt with 2 and 5 ns on commit e0ca5aa, against its ``.ci/run``
   figures of commit e2b2879.

Configurations side by side, nine slots
   Symptom: in the ``.ci/run`` of commit e2b2879 the drawn array's
   configuration ran 1.1 minutes before the models configuration, and the
   four corners of the loop held four of the eight slots of ``signoff
   run`` for their twelve niced runs, so the other benches ran four at a
   time and the three-mode offset runs ended the rows, after the loop.
   Fix: ``.ci/run`` starts both configurations at once, each with
   ``-j 9``. The other benches get five slots at full priority, and the
   loop's runs take the cores that they leave and all eight after them.
   In the ``.ci/run`` of commit 94c1d8c the other benches were done 40
   minutes into the rows and the loop 49.1 minutes into them. Run: that
   ``.ci/run``, below.

Whole CI run
   The table gives each bench's analysis time a corner in the ``.ci/run``
   of commit 29c164b, in minutes, as ``.ci/run`` prints it (the model
   bench's wall time, because it runs its own decks, the sum of the loop's
   three runs, and the wall time of the logic benches). Every run shares
   the eight cores with the others, and the loop's runs yield to them.

   .. list-table::
      :header-rows: 1

      * - Run
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - Runs
        - Minutes in all
      * - loop
        - 52.1
        - 52.4
        - 51.4
        - 55.9
        - 4
        - 211.8
      * - startup
        - 3.4
        - 3.7
        - 2.8
        - 4.0
        - 4
        - 13.9
      * - offset_modes
        - 1.4
        - 1.6
        - 1.4
        - 1.6
        - 4
        - 6.0
      * - settle2
        - 2.7
        - 2.5
        - 2.7
        - 3.0
        - 4
        - 10.9
      * - model (wall)
        - 2.8
        - 3.4
        - 3.1
        - 2.8
        - 4
        - 12.1
      * - settle
        - 1.4
        - 1.6
        - 1.5
        - 1.6
        - 4
        - 6.1
      * - stab1
        - 0.1
        - 0.2
        - 0.1
        - 0.1
        - 4
        - 0.5
      * - stab2
        - 0.4
        - 0.5
        - 0.2
        - 0.1
        - 4
        - 1.2
      * - dac_caps
        - 0.1
        - 0.0
        - 0.1
        - 0.0
        - 4
        - 0.2
      * - offset, tt
        - 0.4 a sample at most
        -
        -
        -
        - 30
        - 8.1
      * - encoder_flow (wall)
        - 1.4
        -
        -
        -
        - 1
        - 1.4
      * - encoder_tb (wall)
        - 0.1
        -
        -
        -
        - 1
        - 0.1
      * - encoder_reset (wall)
        - 0.0
        -
        -
        -
        - 1
        - 0.0
      * - decimator_flow (wall)
        - 5.0
        -
        -
        -
        - 1
        - 5.0
      * - decimator_tb (wall)
        - 1.1
        -
        -
        -
        - 1
        - 1.1
      * - decimator_reset (wall)
        - 0.0
        -
        -
        -
        - 1
        - 0.0
      * - every run above
        -
        -
        -
        -
        -
        - 278.4

   CI took 22.3 minutes and 157.1 CPU-minutes, as ``.ci/run`` counts them:
   under a minute for the build, 19.7 for the rows of the models
   configuration and 2.1 for its four faults, which start only after the
   last row. The drawn array's configuration and ``make test`` ran beside
   the models configuration. The table's sum is not CPU time, because the
   loop's runs ran at a lower priority and their analysis time includes the
   time they waited for a core. Every deck took about 2.5 times less
   analysis time than in the run of commit 94c1d8c (53.8 minutes and 383.8
   CPU-minutes), with the same decks, options and figures: the loop 52.1
   against 131.2 minutes at tt, ``settle`` 1.4 against 4.0 and the model
   bench 2.6 to 3.3 CPU-minutes a corner against 7.2 to 9.7. The machine of
   this run was therefore faster, and the 45 minutes aimed at are met on
   it, not by a change to the benches. The decimator added 5.0 minutes of
   flow on two cores, 1.1 minutes for its bench, once more in ``make test``
   and once for its fault, and 12 to 15 CPU-seconds a corner to the model
   bench. Every bench stayed under half its limit, the loop at ff_cold
   closest, at 19.7 of 100 minutes.
