Design review
=============

The plan of mira-gauge was reviewed before any circuit was drawn, and
again after the first whole loop had run. Each finding below was shown with
a failing case worked by hand, in a short Python model of the loop or in a
run of the first cut. The table gives the fix that went into the design and
the bench that covers it. Figures are from the schematic with the DAC unit
array extracted, or from the model where a cell says so. Unless a cell names
another run, they come from the ``.ci/run`` of commit c692f72 in a clean
clone.

Findings
--------

R1 to R6 were found before any circuit was drawn. R7 to R13 were found in
the runs of the first cut and in the plan's later sections, R14 to R26
in a review of the whole landed design and of the plan's output-word and
drawn-OTA sections, and R27 to R35 in a review of the multiplexer's landing
and of the plan's charge-transfer section. Their results come from the runs
that the cells name.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - R1
     - ss_cold at 1.62 V with VCMI = 0.45 V: a pfet_01v8 input pair needs
       1.61 V at its source before any overdrive, so the tail has no room.
     - Breaks function
     - pfet_01v8 input pair at VCMI of about 0.2 V, made on chip by a
       20 uA current into a 10 kOhm res_high_po resistor
       (``spice/bias.sp``), stiff enough to pull the summing nodes down to
       it after start-up.
     - ``stab1`` prints the tail and input-pair margins. At ss_cold the tail
       keeps 121 mV and the sink 113 mV (OTA2: 88 mV and 109 mV). The
       summing-node kick of the R3 case reaches -114 mV at tt and -137 mV
       at ff_cold (``ota_op``), past the 0.1 V the plan allows. Settling
       and the step rows are unaffected, and the kick is discussed under
       Open items below.
   * - R2
     - ss_cold: a 0.15 um nfet_01v8_lvt has Vth of 0.62 V or more and the
       PMOS half is off, so a gate passing 0.8 V barely conducts.
     - Breaks function or margin
     - Every transmission gate has a 1 um nfet_01v8_lvt
       (``spice/tgate.sp``). Sizes follow the on-resistance sweep.
     - ``tgate`` prints the worst on-resistance from 0.3 to 1.3 V of each
       size. At ss_cold a 16/16 gate is 1.14 kOhm at worst and an 8/8 gate
       2.3 kOhm.
   * - R3
     - ss_hot with cap high, input at +full scale while DAC1 holds code -4
       (U - V = 2 V): the planned 111 uA OTA1 slews for 63 ns and settles in
       207 to 228 ns.
     - Misses a limit
     - OTA1 with an 80 uA tail and 40 uA a side in the folded branches,
       gm1 of 600 uS or more, pfet_01v8 pair of 400/1.
     - ``settle`` applies exactly that case to ``integrator1`` loaded by
       ``integrator2``, with the settled value read from a P2 held for 2.5
       periods: 128.2 ns at tt, 133.6 ns at ss_cold, 159.3 ns at ss_hot and
       100.0 ns at ff_cold.
   * - R4
     - tt, 30 samples: 2 x 2.2 + 0.3 + 0.3 mV equals the 5 mV limit, so
       about one seed set in two fails.
     - Misses a limit about half the time
     - 400 um^2 pfet_01v8 input devices and 1120 um^2 sinks. The OTA alone
       gave 1.56 mV (``ota_op``, 30 samples) with the earlier 5.33 um sinks
       and 1.85 mV with the 8 um sinks, above the 1.7 mV allocation. The
       cause of that rise was not found, so the allocation is missed.
     - ``offset`` row over 30 fixed-seed samples of the whole first
       integrator, DAC1 and Cs1 mismatch included: mean -0.13 mV, sigma
       1.02 mV, \|mean\| + 3 sigma = 3.19 mV.
   * - R5
     - ss_cold, ss_hot and ff_cold with Cs1 as one plate: the edge term moves
       8 Cu1 / Cs1 by about 1.1% and the step means by about 5.4 mV.
     - Degrades margin
     - Cs1, Cf1, Cs2, Cf2 and both DACs are built from one unit each
       (250 fF and 31.25 fF squares).
     - The step rows at every corner, and ``dac_caps`` on the array.
   * - R6
     - +0.5 V at tt with the bridge fed from q's inverse: DAC1 feeds back
       -v while DAC2 feeds back +v and the loop clips, while 0 V still
       passes.
     - Breaks function
     - Each comparator's qb drives the inverter whose output is T, and that
       output feeds both DAC2 and the encoder's bridge.
     - The loop bench's post script prints ``sel_count_max_diff`` and fails
       the run unless count(SEL) equals count(T) a cycle earlier on every
       cycle after start-up. The largest difference was 0 at every corner,
       and the +0.5 V step read 500.06 to 500.66 mV. The ``encoder_cosim``
       bench checks the same invariant on the encoder alone.
   * - R7
     - ff_cold: the loop bench did not finish in 90 minutes and the
       start-up bench not in 30. nfet_01v8 at L = 0.15 um and W of 0.84 um
       or more takes 3 to 10 times the Newton iterations at ff and -40 C.
     - Breaks CI
     - Every such nfet_01v8 in the clock generator, the comparator's tail
       and latch, the DAC switch gating and the select buffers is 0.18 um
       long.
     - ``loop`` and ``startup`` at ff_cold finish with their rows met. In
       the ``.ci/run`` of commit c692f72 the loop read -500.42, -0.06 and
       +500.66 mV with the SEL check at 0 in 28.0 minutes, and start-up took
       13.1 us in 9.2 minutes.
   * - R8
     - The model's threshold and .noise decks would run under KLU, which
       the configuration selects, and KLU breaks .noise.
     - Breaks CI
     - Every model deck sets ``option sparse``, which the model bench
       writes after each deck's ``.control`` line. The thresholds come from
       one slow ramp, and the .noise run is checked against a known answer.
     - The model bench at every corner: it took 6.6 to 7.1 minutes of CPU
       time, 7.1 at ss_cold, against the 10 allowed, and its .noise run of
       the Cs1 network read 2.3 to 3.0% below 2kT/Cs1, inside the 5% that
       it must meet.
   * - R9
     - The loop needed 35 to 43 minutes a corner, so CI with the model
       would land near 55 to 60 minutes.
     - Misses the plan's budget
     - R7's fix and ``.option bypass=1`` in the loop and start-up benches,
       checked against the step means at tt (at most 0.06 mV and 0.11% of
       supply power moved).
     - Each bench's CPU time at each corner and CI's wall time are in the
       design notes. With the model, its fault, the logic benches and the
       flow in, CI took 50.4 minutes, inside the 60 allowed but past the
       aim of 45. The loop took 23.6 to 24.6 minutes at tt, ss_cold and
       ss_hot and 28.0 at ff_cold, inside the 30 allowed. The run before
       the model (commit 04c578c) took 40.6 minutes, with the loop at 36.5
       minutes at ff_cold.
   * - R10
     - A 0.3 um met2 stub under a met4 strap adds 0.13 to 0.23 fF, so a
       layout fault of that kind would read 0.05 to 0.2% and pass.
     - Breaks CI
     - The planted layout fault draws one core unit 11.30 um wide instead
       of 11.03 um (``tests/faults/dac_unit_width.patch``).
     - ``signoff run signoff/dac_array.toml`` catches it by LVS: the MIM
       area is 2.45% off against the 1% allowed, and the row reads about
       2.3% on a schematic with that unit.
   * - R11
     - A configuration must include the locked limits of its own name, and
       the array's deck needs dac_switch and tgate, which are no cells of a
       configuration that lists the array alone.
     - Breaks CI
     - ``signoff/dac_array.toml`` includes the locked
       ``signoff/dac_array.limits.toml``, lists ``dac_array`` alone, and the
       ``dac_caps`` deck includes ``spice/dac_switch.sp`` and
       ``spice/tgate.sp`` itself.
     - ``signoff run signoff/dac_array.toml`` in CI: DRC clean in both
       decks, LVS matched, dac_cap_match 0.018 to 0.023% on the extracted
       array.
   * - R12
     - Two descriptions of the encoder written from the paper alone can
       differ in the LFSR stage, the seed or the polarity of the odd unit,
       and then disagree on every later cycle.
     - Breaks CI
     - Both descriptions follow one table of conventions.
     - ``encoder_tb`` compares ``rtl/encoder.sv`` with the model's encoder
       (``model/encoder.sv``, integer state a block) on 103,001 cycles with
       no difference. Its first cycle is the finding's case, a count of 5
       straight after reset, which both must turn into SEL = 8'b1011_1010.
       The planted dither-stage fault differs on 47,932 cycles.
   * - R13
     - tt: OTA1 reads 14.9 uV rms at its input from 31 Hz to 8 kHz, so
       8.8e-10 V^2 at the modulator input against 1.5e-10 V^2 allocated.
       The NMOS folding sinks give 59% of the noise power.
     - Misses the stretch, degrades margin
     - The folding sinks (140/8 um) and the common-mode feedback sinks
       (46.6/8 um) are longer at the same current, from 100/5.33 and
       33.3/5.33 um. The pair keeps its area for offset.
     - ``ota_noise``, a .noise estimate whose input referral is checked
       against a series resistor's 4kTR on every run: 1.57e-10 V^2 at the
       modulator input at tt before the change, 9.43e-11 at tt and
       1.04e-10 at ss_hot after it. The bench did not reproduce the
       finding's 14.9 uV rms and read 6.27 uV before the change, as the
       design notes explain. The model counts the OTA1 noise with the
       wideband part folded below 1.024 MHz, which gives 3.2e-10 V^2 at tt
       and 3.7e-10 at ss_hot. With kT/C its SNDR is 88.83 dB at tt and
       88.30 dB at ss_hot, the worst corner, so the 88 dB stretch holds by
       0.3 dB (model).
   * - R14
     - Chopped words at R = 1024 with +0.5 V and a 5 mV offset: read as
       "drop two words after each toggle", the schedule keeps a word that
       straddles the change and the chopped gain is 0.834.
     - Breaks function
     - The chopped schedule is stated by windows, with the lag of four
       edges named.
     - Covered. The model, whose decimator drives its multiplexer with that
       lag, reads chopped words within 0.05 ppm of normal words at +0.5 and
       -0.5 V and R = 1024 at every corner (row ``model_chop_gain``, at
       most 10 ppm, model), and the decimator bench compares the RTL's
       schedule with the model's on every clock (0 differing clocks of
       1,200,000), in the ``.ci/run`` of commit 29c164b.
   * - R15
     - The drawn OTA with one PMOS tap ring gives the input pair, whose
       body is its tail, the bulk of every other PMOS, and LVS fails.
     - Breaks LVS
     - The pair sits in its own n-well tied to tail.
     - Covered when the first OTA is drawn. Not run here.
   * - R16
     - With the OTA extracted finger by finger, a three-mode offset deck
       over 30 samples would take about 108 CPU minutes.
     - Misses the CI budget
     - The 30-sample row keeps its one-mode deck, and the three-mode deck
       (``offset_modes``) runs at the four corners only.
     - ``scripts/run_times.py`` prints every run's wall and analysis time
       in CI against its bench's limit. The OTA is not drawn yet.
   * - R17
     - A 10 uV residual offset read with the model's noise on reports the
       noise seed.
     - Misses a budget
     - The residual offsets are read with the model's noise off.
     - Covered. With a 5 mV offset and the noise off, the mean word after a
       calibration and the mean chopped word at R = 1024 read 0 uV at every
       corner (rows ``model_offset_calibrated`` and
       ``model_offset_chopped``, at most 1 uV, model, ``.ci/run`` of commit
       29c164b). The words' noise is printed apart, as an estimate.
   * - R18
     - The words' SNDR and bandwidth would mislead against the codes'.
     - Misleads
     - The words' SNDR is printed beside the codes' and the ratio table
       gives the -3 dB bandwidth.
     - Covered. The words' SNDR at R = 128 is 2.27 to 2.34 dB above the
       codes' at the four corners (row ``model_words_sndr``, at least 0,
       model, ``.ci/run`` of commit 29c164b), and the datasheet's ratio
       table gives each ratio's -3 dB bandwidth and says that the 8 kHz
       band is in the codes.
   * - R19
     - A swap-mode offset deck with both inputs at VCM samples the same
       voltages in swap and normal mode and cannot fail.
     - Misleads
     - ``bench/offset_modes.sp`` runs normal, swap and zero mode in one
       transient with a DC input and the DAC code that balances it.
     - Rows ``offset_zero_mode`` and ``offset_swap_mode`` of the project,
       within 20 uV at every corner. The figures are in the design notes.
   * - R20
     - The stability rows judged networks of their own, and the real second
       integrator left 1130 ppm of a 1 V step at the end of P1 at ss_hot.
     - Misleads, degrades margin
     - Each integrator is split into its network and its OTA in its parent
       file, and ``stab1``, ``stab2`` and ``ota_noise`` break the loops
       between the two. The second integrator's common-mode feedback has
       four Cu2 units of sense capacitor (sc = 7.75 um) and two of refresh
       (sr = 5.44 um).
     - The four phase-margin rows on the parents' networks, and the new
       ``settle2`` bench (row ``settling2`` of the project, at most
       1000 ppm): 157, 146, 1.5 and 21 ppm at tt, ss_cold, ss_hot and
       ff_cold in its design runs on commit 21a5811.
       The model still takes its second-integrator settling from the stab2
       crossover, which stays open in ``signoff/pending``.
   * - R21
     - The summing-node kick reaches -170 mV on the top plates at ff_cold,
       deeper than the plan's 0.1 V.
     - Misses the plan's limit, misleads
     - ``settle`` prints the lowest top-plate and summing-node voltage of
       the real first integrator at every corner. The design notes give the
       junction current at that depth.
     - ``settle`` at every corner. In the ``.ci/run`` of commit de74a24
       the top plates reached -128.0, -83.0, -92.4 and -137.5 mV and the
       summing nodes -68.8, -57.7, -41.0 and -91.8 mV at tt, ss_cold,
       ss_hot and ff_cold. The junction estimate under Open items holds at
       these depths.
   * - R22
     - The ideal loop runs away for a sine at 0 dBFS, and nothing recovers
       from an overload.
     - Breaks function above about -0.3 dBFS
     - The model clips each integrator at its OTA's saturated output from
       the ``ota_swing`` deck, and its pole error follows that OTA's gain
       at the present output. The usable input range is stated in the
       datasheet.
     - Model rows ``model_max_stable`` (at least -1.0 dBFS) and
       ``model_overload_recovery`` (at most 64 cycles). In the model's
       design runs the largest stable sine was -0.2 dBFS at tt, ss_cold and
       ff_cold and -0.3 dBFS at ss_hot, and recovery took 0 cycles at every
       corner. ``make overload`` on the transistor loop at tt: 0 cycles,
       with the codes at +4 for 13 cycles after the input returned. No
       overload detector is needed.
   * - R23
     - Figures of the review table and the datasheet came from different
       runs, and the stability rows were labelled as extracted.
     - Misleads
     - Each figure names its run. R4's OTA-alone figure is restated below,
       and the stability rows say which network they judge.
     - This table, the datasheet and the README.
   * - R24
     - The model bench at ss_hot passed its 15 minutes beside two loop runs.
     - Breaks CI when the machine is busy
     - CI prints every run's wall time against half its limit. The model
       bench took 17 to 23 CPU minutes a corner in design runs with six
       other runs beside it, and its settle deck alone 10 minutes in the
       ``.ci/run`` of commit de74a24, so its limit is now 60 minutes.
     - ``scripts/run_times.py`` in ``.ci/run``.
   * - R25
     - Nothing showed that the reference current does not depend on the
       signal.
     - Misleads
     - The loop bench prints the average current from VREFP and VREFN over
       each step's window, and its post script the spread of the three.
     - Rows ``vrefp_current_spread`` and ``vrefn_current_spread`` of the
       project, at most 1% at every corner.
   * - R26
     - The transistor loop at tt reads a third harmonic near -82 dBc for a
       -2 dBFS sine, where the model has no term that bends. With bypass
       off and nothing else changed the same run read H2 -85.7 and H3
       -86.3 dBc, so at reltol 1e-3 the loop does not resolve harmonics
       near -85 dBc. At reltol 1e-4 the first integrator also shows a
       memory of 0.30 mV a code of the previous code at tt, which 1e-3
       misses.
     - Misleads, may miss the SNDR row
     - ``make sine`` measured it again: H3 -81.8 dBc, H2 -97.8 dBc at tt
       for a 2 kHz sine. The model's gain-against-swing term of both OTAs
       gives H3 of -105 dBc at tt and -100 dBc at ss_hot, so OTA1's gain
       does not explain it. Charge transfer at a converged tolerance, its
       terms in the model, a replay of the model's sequence into the
       transistor first integrator and a sine run at reltol 1e-4 follow in
       the charge-transfer work after the output words.
     - Open, in ``signoff/pending`` as ``sine-distortion``. Not run here.
   * - R27
     - The start-up row read 61.9 us at tt and 59.9 us at ss_cold in a
       clean clone's CI of the multiplexer's landing, and at ff_cold a
       common mode was still outside the 20 mV window when the run ended.
       The second integrator's sense capacitors were 125 fF against about
       1.4 pF of sink gate on its cmfb node.
     - Breaks a met row
     - Sense capacitors of about 250 fF (sc = 11 um) and refresh capacitors
       of about 500 fF (sr = 15.66 um) in the second integrator. The
       refresh capacitors load the outputs only in P2, while that
       integrator holds, so its P1 crossover keeps most of its speed.
     - The ``startup`` row at every corner, which now also prints each
       integrator's steady common-mode error and ripple late in each phase:
       13.6, 17.9, 13.1 and 13.1 us at tt, ss_cold, ss_hot and ff_cold in
       the ``.ci/run`` of commit 96c6baa. The design notes give the
       common-mode figures beside the 20 mV window.
   * - R28
     - A clean clone's CI took 132.6 minutes on a slower machine, and CI is
       stopped at 120.
     - Breaks landing
     - The offset deck starts near its steady common modes and reads 4
       cycles after 2, 9 cycles in all instead of 39, with six samples
       within 8 uV of the reading over 8 cycles after 4. The model fault fails the
       project's row ``model_sndr_typical`` and the OTA fault the row
       ``settling_typical``, both at tt alone, so each reruns one bench.
       The settle deck starts from the same common modes and steps after
       20 periods instead of 30, and the model's copy of it after 8.
       ``offset_modes`` reads its modes after 2 cycles and four pairs a
       mode. The model bench finds the flash thresholds by a coarse ramp
       and one window a comparator, keeps KLU for its stability and
       settling decks, and runs its decks three at a time only on idle
       cores. The loop bench runs its three steps as
       three runs of 136 cycles at once, at a lower priority than the
       other benches' runs, and the start-up run ends after 114 cycles.
       ``.ci/run`` runs ``make test`` and both configurations beside one
       another, each sign-off with nine slots.
     - The run-time table in the design notes and the times that
       ``.ci/run`` prints. CI took 22.3 minutes and 157.1
       CPU-minutes in the ``.ci/run`` of commit 29c164b (rows 19.7, faults
       2.1), with the decimator added, against 53.8 and 383.8 in that of
       commit 94c1d8c and 62.8 and 436.4 in that of commit e2b2879. Every
       deck of that run took about 2.5 times less analysis time than in
       the run of commit 94c1d8c with the same decks, so the 45 minutes
       aimed at are met on a faster machine, not by a change to the
       benches. On the machine of the run of commit 94c1d8c the run is
       bound by its CPU time, about half of which is the transistor loop
       and start-up runs.
   * - R29
     - The datasheet said that the transistor loop at tt converts +0.5 V at
       once after +1.2 V for 64 cycles, and no record gave that run.
     - Misleads
     - ``make overload`` was run again on the circuit of this landing and
       its figures are in the design notes with the commit.
     - The design notes' overload entry: on commit 14cca93 at tt the first
       sinc² mean after the return read 507.33 mV for +0.5 V, so the loop
       converted again at once, with 13 codes at +4 after the return.
   * - R30
     - The input switches open 0.76 ns before P1 at ff_cold, between 50%
       crossings.
     - Watch
     - The charge-transfer deck at ff_cold shows whether the transfer bends
       there.
     - Covered in the charge-transfer work that follows the output words.
       Not run here.
   * - R31
     - Transfer decks and settle2 inside the model bench, rerun by its fault
       at four corners, would take CI past its limit.
     - Breaks landing
     - The model fault now fails a row at tt alone. The transfer decks,
       short and inside the model bench, and the second integrator's
       settling read from its deck at the flash's latch follow in the
       charge-transfer work.
     - In part: the fault's single model run in the run-time table. The
       rest is open with ``model-settling2`` in ``signoff/pending``.
   * - R32
     - The regression's start-up figures were quoted at the wrong corners,
       and the old common-mode feedback, which restored ff_cold, left the
       second integrator 1130 ppm short at ss_hot.
     - Misleads
     - Every start-up and settling figure is quoted from one run at its own
       corner, and the resized feedback meets both rows from one commit.
     - ``startup`` and ``settle2`` at every corner in the ``.ci/run`` of
       commit 96c6baa: start-up 13.6, 17.9, 13.1 and 13.1 us and
       ``settle2`` 159, 140, 108 and 180 ppm at tt, ss_cold, ss_hot and
       ff_cold.
   * - R33, R34, R35
     - The memory probe cannot separate the previous code from the previous
       input or its read instant, the transfer fit lacks the leak's growth
       with output swing, and a transistor sine run cannot resolve the
       harmonics it is meant to check.
     - Misleads
     - The transfer decks with uncorrelated sequences, a fit with the leak
       as a function of output, the replay of the model's sequence into the
       transistor first integrator, and bounds from the sine post.
     - Covered in the charge-transfer work that follows the output words.
       Not run here. ``sine-distortion`` stays in ``signoff/pending``.

Smaller findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - The loop bench's 25 minutes sits close to signoff's 30-minute limit.
     - The bench sets ``minutes = 45``. With R7 and R9's fixes it needed
       23.6 to 28.0 minutes of CPU time in CI, as the design notes record.
     - The loop runs in CI at every corner.
   * - nfet_01v8 input pairs are off at the 0.58 V tap at ss_cold.
     - The comparator uses nfet_01v8_lvt pairs.
     - ``flash`` prints each threshold at every corner.

Open items
----------

The summing-node kick of R1 reaches -128 mV at tt and -138 mV at ff_cold
on the real first integrator's top plates (``settle`` in the ``.ci/run`` of
commit de74a24), 28 to 38 mV past the plan's 0.1 V, and the 8 um sinks of
R13 made it about 12 mV deeper. At ss_hot, the corner where junctions leak
most, the plates reach only -92 mV. Raising VCMI would take the same amount
from the tail margin at ss_cold, which is 121 mV. The kick only
forward-biases the n+ junctions of the top-plate switches. With the kit's
junction currents (jss 3.75e-4 A/m^2, jsws 5.84e-11 A/m) the 16 um and
8 um switches on a top plate pass about 1 nA together at -0.14 V and
85 C, so the charge lost in the tens of nanoseconds of the kick is under
0.1 fC, against the 1 fC that 0.05% of the settling step is. The depth at
85 C is smaller than that -0.14 V, and at -40 C the junction current is
orders of magnitude lower, so the bound holds at every corner. That is an
estimate from the junction parameters, not a run. Every device carries its
junction areas, so the settle and step rows at every corner include that
current, and both pass. The kick therefore stays a note, not a row.
