Design review
=============

The plan was reviewed before any circuit was drawn, by reading the kit's model files and by hand
calculation, and each finding was worked into the plan. A second set of cases was raised later, also by
reading the plan. This table keeps every finding with the case that shows it, its severity, the fix or
the reason for none, and the test or run that now covers it. A run named here is a bench of
``signoff/leitho.toml``, run with ``signoff sim signoff/leitho.toml BENCH --corner NAME`` or as part of
``make check``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - CHOP inverted the input charges and the decision at clock 128 but left x1 and x2, so the states
       jumped at the peak of the sinc2 window (up to 8.5 C in a loop run).
     - Both integrating capacitors swap plates at the chop boundary, during phi1, through
       break-before-make switches (swap0, swap1), which reflects x1 and x2 about vcm.
     - ``tests/test_loop.py``: a 256-clock chopped run with a known OTA1 offset and random starting
       states reads within 0.31 C of the ideal mu with the built capacitors (its 0.2 C bound is a listed
       miss, see signoff/pending), and the same run without the plate swap reads 7.5 C off. On
       transistors: the sensor bench, whose run crosses the chop boundary.
   * - 2
     - high
     - Only the phase generator saw CHOP, so the decision held from clock 127 was inverted too.
     - CHOP is registered before phi1, and the StrongARM outputs are swapped into the SR latch only from
       the next clock edge, so the held decision is used as it stands.
     - ``tests/test_loop.py`` (BS equals the selected branch in both halves); project row chop_decision,
       from the phase_generator deck at every corner, which prints the clock of the first inverted
       decision and fails itself if the plate-swap lines overlap; the sensor bench.
   * - 3
     - high
     - An NMOS-source PTAT cell needs 1.72 V at -40 C, so it fails at 1.62 V.
     - PMOS sources feed both PNP branches, and a one-stage amplifier with pfet_01v8_lvt inputs
       equalises the emitters. Its output drives pbias through an NMOS driver into a diode, because a
       PMOS-input amplifier cannot reach pbias at 1.98 V and 105 C.
     - Rows bias_phase_margin and bias_startup at every corner (bench bias_loop also prints the
       unit current and the source headroom); the sensor bench at slow_cold. Since commit 922aa53 the
       bias is simulated from its extracted layout, and ``signoff/ptat_bias.toml`` holds
       bias_phase_margin on it alone (59.4 deg or more in the ``.ci/run`` of commit 4b4f85c).
   * - 4
     - high
     - dvbe_mismatch takes sigma from 30 samples; a design at the limit passes only half the time.
     - Design target sigma 0.13 mV; PMOS source pair of w=16 l=16 (256 um2) at 0.3 V overdrive.
     - Row dvbe_mismatch, 30 seeds (0.106 mV at typical on the schematic).
   * - 5
     - high
     - alpha set for a flat VREF leaves 2.9 C after trim.
     - alpha is chosen by minimising the error left after a 30 C trim over the three corners
       (``python3 -m leitho.alpha``): 10.69, built as 10.75 units.
     - ``tests/test_alpha.py`` on a known VBE curve; row trim_error, whose worst over the three corners
       and 20 seeds is 1.11 C after trim (``make model-curves`` of commit dbe2538, ``runs/model_trim.csv``).
   * - 6
     - medium
     - The VBE capacitor also loads ve1, so the core loading is twice what the plan counted.
     - Cu is 40 fF and the core runs at 2.5 uA a branch. The model shares each plate's charge with its
       core node as a phase begins and settles the node toward its DC value with the emitter's
       conductance, both read from the block simulations, so both capacitors load ve1 (see case 4
       below).
     - Project rows core_loading_dvbe and core_loading_vbe at every corner, which hold the voltages
       that the model's capacitors take at the end of each phase to a 12-clock transistor run; row
       model_agreement.
   * - 7
     - medium
     - In phi1 the feedback factor of each OTA nearly doubles, which can cost 17 degrees of margin.
     - ota1_ac and ota2_ac run both phase setups and report the worse margin.
     - Rows ota1_phase_margin and ota2_phase_margin, on the extracted OTA since commit 536c10e
       (58.3 deg or more in the ``.ci/run`` of commit 4b4f85c).
   * - 8
     - medium
     - The budget treated dVBE mismatch as PTAT.
     - Budget restated; the integrators are cleared before every reading.
     - Row trim_error over 3 corners and 20 seeds, with the mismatch of every block read by the model
       for each seed.
   * - 9
     - medium
     - The CI budget had no margin.
     - A 16-clock slow_cold run is timed first, and CI prints each stage's time. The circuit fault that
       must move a model figure is aimed at model_supply, which reads the shift with the trimmed word
       and with both end words held.
     - ``.ci/run`` and ``make check`` print stage times; the README records them. In the ``.ci/run`` of
       commit 48eba5d the sensor transients took 801 to 895 s of CPU a corner, the faults 118 s with
       the ladder fault caught by supply_shift, and the whole run 1454 s.
   * - 10
     - low
     - A plain successive-approximation search ends one-sided, up to 1 LSB away.
     - The trim controller keeps the tested word whose count was nearest the target.
     - Row logic_bench: the trim_logic search bench checks the word on FUSE against the nearest count
       of the tested words, first one on a tie.

Second review
-------------

These cases were also found by reading the plan. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or status
     - covered by
   * - 1
     - medium
     - The model would use the nominal C_PTAT/Cu for every mismatch seed, so a ratio error (like a VBE
       error that the PTAT trim cannot remove) would pass the trim_error row while real parts miss.
     - Fixed. The model's block simulations print the capacitance of every cap_mim_m3_1 of the
       sampling network with its mismatch draw, and the model takes each capacitor group from them.
       The kit's MIM mismatch is 0.47% over the square root of the area in um2, about 0.11% for the
       ratio, a budget line of 0.3 C at 3 sigma.
     - ``tests/test_model.py`` (a 2% change of C_PTAT moves the model's mu as the charge balance
       does); row trim_error over 20 seeds.
   * - 2
     - high
     - No transistor run used a non-zero trim word, so swapped cal_p and cal_n, or a calibration
       capacitor whose node order the chop does not invert, would pass every row.
     - Fixed. The trim_step deck runs four whole sensors for a few clocks at words +127 and -127, with
       CHOP low and high, and compares the first integrator's BS = 1 step with V_CAL/VBE, sign included.
       Swapped nodes read -1 and a missing inversion reads -1 in the chopped state.
     - Project rows trim_polarity and trim_polarity_chopped (0.8 to 1.2) at every corner; the measure's
       tests in ``tests/test_measure.py``.
   * - 3
     - high
     - The start-up row measured settling against the run's own final value, so a bias that never
       starts would pass.
     - Fixed. bias_startup takes the final current from a separately solved operating point of the same
       corner, checks that its voltage across R is within 15% of kT/q ln 8, and fails if either start
       never comes within 1% of it.
     - Row bias_startup at every corner.
   * - 4
     - medium
     - An average-current model of the core loading shifts dVBE by about 0.3 mV that the sampled
       circuit does not have, because the emitters recover within each phase.
     - Fixed. The model takes the settling left at the end of each phase. A 12-clock transistor run of
       the whole sensor shows the emitters recovering within each phase: the sampled dVBE is within
       17.7, 22.6 and 10.5 uV of the model's at typical, slow_cold and fast_hot, and the sampled VBE
       within 12.9, 11.6 and 23.3 uV (``signoff sim signoff/leitho.toml core_loading`` of commit
       1666fcd), against the 0.3 mV of the average-current view. The largest part is in the first
       clocks after the reset, while the bias settles, and the end-of-phase residual of a settled
       clock is under 1 uV. Because the loading leaves the sampled voltages at their DC values, alpha,
       A and B were not refitted.
     - Project rows core_loading_dvbe (within 50 uV) and core_loading_vbe (within 200 uV) at every
       corner.

Third review
------------

These cases were found by running the first whole circuit, and each was checked with the shortest run
that shows it. "Before" figures are the review's own or the first circuit's; "after" figures name their
run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or status
     - covered by
   * - 1
     - high
     - The 256-clock reading rose above the DC prediction of the same corner as the die got hotter:
       +0.07, +0.25 and +0.67 C at typical for -40, 27 and 105 C, and +0.98 C at fast_hot.
     - Confirmed. The StrongARM decided while the sum node floated, so its kick moved the sum by 0.28 V
       and left the stiff vcm input alone, and the decisions split 0.12 V below vcm at fast_hot. Because
       the decision was inverted after the comparator, that threshold changed sign against the loop at
       the chop, at the peak of the sinc2 window. The behavioural loop gives the same effect (0.25 C for
       a 50 mV threshold). Fixed at the cause: the comparator compares the sum with a matched reference
       node, a copy of the sum network with its bottom plates on vcm, and the chop exchanges the
       comparator's inputs, so its own offset stays in step with the loop. A second cause of the same
       kind, the top-plate switch charge of C2s, acts as a 3 to 6 mV offset of OTA2; C2s and Cint2 were
       doubled to halve it. After: +0.27, +0.04 and +0.40 C at typical, slow_cold and fast_hot
       (``.ci/run`` of commit e44dbc3), with OTA offsets of about 1 mV, whose larger input pair moved
       typical from the +0.14 C of commit 78ef4d6 by about three counts of the bitstream.
     - Project row reading_dc_agreement (within 0.5 C at every corner), which the sensor bench solves
       from the bias and core's own operating point; ``tests/test_loop.py`` for the exchanged inputs.
   * - 2
     - medium
     - The sensor transient's CPU time leaves CI no room: 1470 to 1680 s a run on an 8-core 2.0 GHz
       machine.
     - Open. On an 8-core 2.25 GHz machine a run took 833 to 944 s of CPU with three at once and
       1213 to 1295 s with about ten at once (README, Run time). A 20 ns step limit in place of 5 ns saved
       about a tenth but moved the typical reading by 4.9 C, because the reset flip-flop flipped in 9 of
       256 clocks in the first long step after a clock edge. With a breakpoint 5 ns ahead of every clock
       edge no flip-flop flipped in 13 runs, and the iterations fell by 10 to 12%, but the readings moved
       by -0.042, +0.042 and +0.084 C. trtol=14 on top saved about 30% and moved fast_hot by 0.168 C. The
       0.05 C of this case is one or two counts of the 256-clock mean, so no step setting was kept. The sensor bench now has 45
       minutes before it times out, because a CI run beside the studies ran out of 30.
     - signoff/pending (sensor_cpu_time); ``make check`` prints each stage's time and the sensor bench
       prints ngspice's CPU time.
   * - 3
     - low
     - ``make typ`` and ``make check`` failed on a fresh clone until ``make setup`` had been run.
     - Fixed. Every target that needs Python depends on the environment's interpreter, which is built
       from ``requirements.txt`` on first use.
     - ``.ci/run`` calls ``make check`` alone on a fresh clone.
   * - 4
     - medium
     - Four finds of the first circuit were open: vcm_recovery, comparator_reference,
       budget_ota2_offset and loop_offset_case.
     - comparator_reference is closed by the matched reference of case 1. vcm_recovery is closed: at
       slow_cold vcm is within 0.54 mV of its settled value at the end of phi1 and within 40 uV at the
       end of phi2, and the first integrator's steps give a bitstream mean within 0.0001 of the DC
       prediction at fast_hot (32-clock sensor runs with vcm and x1 saved, a copy of the sensor deck,
       not kept). budget_ota2_offset now has a budget line in the design notes and the project row
       ota2_offset. The OTA's offset was 5.6 mV sigma, and a 5 mV offset moved a transistor reading by
       +0.42 C. A longer mirror and a larger input pair bring it to 1.14 mV against 1.33 mV. loop_offset_case stays listed: exchanging the comparator's inputs does not move it,
       because its 0.31 C comes from OTA1's offset with a 0.2 V random start.
     - Rows comparator_offset and ota2_offset; signoff/pending (loop_offset_case).

Fourth review
-------------

These cases were found by reading the model's benches and the recorded mismatch study of the whole
sensor.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or status
     - covered by
   * - 1
     - medium
     - model_supply read one 256-clock window at each supply, whose reading steps in about 0.04 C, so
       two corners printed a shift of exactly 0 C and the row could not see a shift below a step.
     - Fixed. The model's testbench reads an 8,192-clock sinc2 window with CHOP changed at its middle,
       and the bench checks the model's mean against the project's own sinc2 mean of the same bits.
       The shifts are now -0.0045, -0.0058 and +0.0022 C at typical, slow_cold and fast_hot
       (``signoff sim signoff/leitho.toml model_supply`` of commit e16627c).
     - Row supply_shift at every corner, and the planted fault on the ladder source's gate, which the
       row still has to catch.
   * - 2
     - medium
     - The supply current at typical spread from 34.1 to 41.3 uA over 20 seeds (sigma 2.35 uA), and
       four seeds were above the 40 uA that supply_current holds at the nominal point.
     - Fixed at the cause. The bias amplifier's input offset (3.61 mV sigma) against the 54 mV across R
       moved the bias current, and every branch copies it. The amplifier's pair and load were enlarged
       four times at the same W/L, which gives 1.15 mV and 35.9 to 38.5 uA over 20 seeds
       (``signoff sim signoff/leitho.toml supply_current --corner typical --samples 20`` of commit
       100f8f1). The bias loop's phase margin at slow_cold fell from 69.8 to 61.1 degrees.
     - Project row supply_current_mismatch (worst of 20 seeds at typical, at most 40 uA, from eight
       clocks of the whole sensor); rows bias_phase_margin and bias_phase_margin_high_supply.
   * - 3
     - medium
     - With the drawn switched-capacitor network in the sensor's benches, the 256-clock reading at
       fast_hot rose by 0.50 C, to 0.91 C above its DC prediction against the 0.5 C of
       reading_dc_agreement, and model_agreement gave -1.007 C. The model, which reads the extracted
       capacitors, did not follow.
     - Open. The wiring capacitance causes it, but no part of it taken alone does. The sensor's benches
       simulate the network from its schematic with wire estimates, and the drawn network is signed
       off alone with its alpha_error row.
     - signoff/pending (sensor_on_drawn_network); ``signoff run signoff/sc_network.toml``.

Fifth review
------------

These cases were found by a review of commit 757b464 that ran the sensor deck, the model and the offset
benches at points that CI does not run: a seeded mismatch sample at ss, -40 C and 1.98 V, the model with
each end word held, and the offset benches at 1.98 V on another draw of samples. Cases 4 and 5 come from
the same review's runs of the sensor on the extracted network with parts of its wiring taken out.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or status
     - covered by
   * - 1
     - high
     - The 256-clock sensor at ss, -40 C and 1.98 V, word zero, with the kit's mismatch drawn by seed
       9602, read +10.59 C at the bench's reltol of 3e-4 and +0.31 C at 1e-4 (seed 9603: +3.75 and
       +0.35 C). The bitstream held a 1010 pattern from about clock 5 to clock 35.
     - Fixed. The slave latch of xrstreg, the kit dfxtp_1 that registers RESET_N on the rise of mid,
       flipped in one 182 ps time step about 5.6 ns after the rise of CLK, while mid was low and the
       latch held. rst_b fell for 1.3 ns until mid rose, and each pulse on rst shorted both
       integrating capacitors for that time (83 pulses with seed 9602, four with seed 9603). The
       sensor, supply_current and core_loading benches now run at reltol 1e-4 with a 20 ns step
       limit, and each voids a run in which rst_b, chop_r or swap changes other than once in its due
       clock, or the SR latch changes late in a clock. Against reltol 2.5e-5 with a 5 ns limit the
       readings agree within one count of 1/16384 at slow_cold, at fast_hot and in both seeds, and
       differ by 2 counts at typical, where the two runs part at one marginal decision (listed in
       signoff/pending as sensor_settings_typical).
     - ``make settings`` of commit 02f133e (``runs/settings.txt``); the sequence check of every
       sensor, supply_current and core_loading run; ``tests/test_measure.py``.
   * - 2
     - high
     - With the ladder source's gate on vss, the trim at 30 C ended on word 0 at every corner, where no
       ladder segment is in the path, and supply_shift read -0.06 to -0.09 C. The fault was a listed
       miss, and the notes said that V_CAL moved too little. The model with word +127 held read
       -25.4 C of shift and with -127 held +63.0 C.
     - Fixed. A trimmed part can hold any word, so model_supply reads the 27 C reading at 1.62 and
       1.98 V with the trimmed word and with each end word held, and gives the largest shift, with
       its sign, as shift_c. Clean, typical gives +0.0046, -0.0011 and +0.0008 C, and the fault gives
       -0.072, -25.4 and +63.0 C (``signoff sim signoff/leitho.toml model_supply --corner typical``,
       on the project and on a copy with the fault applied). The notes are corrected.
     - Row supply_shift at every corner; the planted fault ``tests/faults/ladder_source_gate_on_vss.patch``.
   * - 3
     - medium
     - At 1.98 V on the draw of ``--seed 9800`` the comparator's offset sigma was 7.13 mV at typical
       and 6.03 mV at slow_cold, against the 6.9 mV of comparator_offset at 1.8 V, and OTA2's was
       1.30 and 1.33 mV against 1.33 mV.
     - Fixed for the comparator. On the CI's own 30 samples the comparator gave 5.37, 5.49 and
       5.92 mV at 1.62, 1.8 and 1.98 V at typical, and 6.06, 5.97 and 6.19 mV at slow_cold, so the
       highest supply raises it by 8% at typical. OTA2 gave 1.16, 1.16 and 1.15 mV at typical and
       1.19, 1.18 and 1.18 mV at slow_cold, which the supply does not move, so its row is unchanged.
       comparator_offset now runs at 1.8 and 1.98 V (``signoff sim signoff/leitho.toml latch_offset
       ota_offset --corner typical --samples 30 --at vdd=1.62,1.8,1.98`` on commit 757b464, and the
       same at slow_cold).
     - Rows comparator_offset (at 1.8 and 1.98 V) and ota2_offset.
   * - 4
     - high
     - With the extracted network in place of the schematic, the 256-clock reading at fast_hot rose by
       11 counts of 1/16384 (0.46 C) at reltol 3e-4 and by 15 counts at 1e-4. Taking out the nine
       couplings of phase lines onto top2 and bs2 removed most of it. Each pfet gate line coupled
       about 0.55 fF onto its gate's plate, against 0.01 to 0.03 fF for the nfet lines.
     - Fixed. The lane of every pfet gate line runs 1.1 um from its gate between two vss shields, and
       each floating plate sits on the side of its gate away from the lane. The charge that phi2a_b
       leaves on top2 came mostly from t2i's own pfet, so C2s and Cint2 are doubled to 6 and 24 units
       and the pfets of t2s and t2i are w=1. The new command bench sc_charge reads the charge that one
       clock's phase edges leave in vg2, as an OTA2 offset: 3.6 to 4.5 mV of drawn excess on the
       network of 757b464, and 0.41, 0.49 and 0.40 mV now at typical, slow_cold and fast_hot against
       a bound of 0.67 mV, which is 0.05 C at 0.075 C per mV (``runs/sc_charge.txt``). The sensor's
       benches simulate the drawn network, and ``make network`` reads the sensor on the schematic and
       on the drawn network side by side (``runs/network.txt``). The second integrator's offset is
       still not chopped. That change to the architecture was not taken.
     - Row phase_charge_offset of ``signoff/sc_network.toml`` at every corner; the planted fault
       ``tests/faults/sc_t2i_lane_beside_top2.patch``; rows reading_dc_agreement and model_agreement on
       the drawn network.
   * - 5
     - medium
     - The drawn OTA's loop gain is 62.7 dB at slow_cold, which the locked row judges, but 59.4 dB at
       typical and 52.4 dB at fast_hot (OTA2 56.3 dB), while the transient reading at fast_hot sat
       0.45 C above its DC prediction.
     - No change. The model reads the OTAs' open-loop gain, 67.1 dB at fast_hot. Raising OTA1's,
       OTA2's or both gains by 20 dB moved the mean of eleven readings at 105 C by 0.004 C at most,
       one count in one of the eleven, and 0.008 C at -40 C (``signoff sim benches/studies.toml
       model_gain`` at the three corners on the network with wire estimates, before case 4's change, not
       kept). The gain is not the cause, so it was not
       raised and no row was added. The switches' own charge on C2s, about 4 mV as an OTA2 offset at
       fast_hot with 3 units, accounts for most of that gap, and case 4's change cut it to 1.07 mV.
     - ``benches/model_gain.py`` in ``benches/studies.toml``, outside CI.

Sixth review: reading modes
---------------------------

The temperature reader, its pin select with the trim controller and the curvature-corrected reading
were reviewed before they were built, by reading the specification and the plan with the change, and
by hand calculation from the plan's figures. The review ran nothing. Each case below was then built
against and is covered by the bench named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or status
     - covered by
   * - 1
     - high
     - TRIM had no defined source while the reader held the pins. Had it followed the trim
       controller's trial word, any reset of the logic would set it to zero, and a part trimmed to
       +30 codes (about 3 C) would read 3 C off after the radio's first reset.
     - Fixed. The sensor logic takes the fused word on its own input, fused[7:0], which no reset of
       the logic changes. TRIM carries the controller's trial word only while a search runs, and the
       fused word at every other time.
     - read_logic checks TRIM against the fused word in every clock that the reader holds the pins,
       after a trim and after a reset.
   * - 2
     - high
     - A select change in the middle of a trim count or a reading would corrupt both: the controller
       would count the reader's windows, or the reader would finish a window under the controller's
       CHOP and RESET_N and give a word from it.
     - Fixed. select passes two falling-edge flops, and the pins move to the reader only while no
       search runs. The reader drops a reading in progress when it loses the pins, with no word and
       no change of the flag, and starts the next one with its own reset clock. start is ignored while
       select asks for the reader. The pins are not registered again after the select, because that
       would move the controller's CHOP and RESET_N by a clock. Every source is a falling-edge
       register, so the pins settle half a clock before the macro registers them.
     - read_logic takes the pins back at counted clock 100 of a reading, asks for them during a
       search, and starts a search while the reader holds them.
   * - 3
     - high
     - A 12-bit word in 1/16 C would wrap above 128 C, and an all-ones window (402 C) would read as a
       negative temperature and clear the flag.
     - Fixed by the width. The word is 16 signed bits, and the generator checks that every window
       count from 0 to 16,384 gives a word that fits (-4,565 to 6,436), so no saturation is needed.
     - ``python3 -m leitho.reader_fit`` fails on a word out of range. read_logic reads all-zeros and
       all-ones windows in both modes.
   * - 4
     - high
     - With the hysteresis unsigned, an expression that mixes it with the signed threshold compares
       unsigned, so a reading of -40 C would set the flag and a threshold near zero would toggle it.
     - Fixed. The clear point is formed in 18 signed bits from the zero-extended hysteresis, and every
       compare is signed.
     - read_logic ramps through a threshold of -20 C and holds one at -32,768 with a hysteresis of 255.
   * - 5
     - high
     - BS moves 3 to 20 ns after the rising edge, so a sample at that edge can take the new decision
       for a fast latch and the old one for a slow one.
     - Fixed in the reader, which takes BS on the falling edge, where it has been steady for
       480 ns. The trim controller keeps its rising-edge sample, which takes the previous clock's
       decision. BS holds that decision for at least 2 ns after the edge, which the flow's minimum
       input delay on bs times as a hold check at both corners.
     - read_logic on the model, whose BS moves 3 ns after the edge; rows flow_slack_slow and
       flow_slack_fast.
   * - 6
     - high
     - The window was not defined once. A symmetric window of 256 weights sums to 16,512, and
       dividing its count by 16,384 would read 2.7 C high.
     - The project's window is two boxcars of half the window convolved, as in every bench: 255
       weights that sum to 16,384 (1,024 in fast mode), peaking on the last clock before the chop,
       with the last clock unweighted. That placement was chosen for OTA1's offset. The fast count is
       scaled by 16 to the same full scale, exactly, so one set of coefficients serves both modes.
     - Known-answer counts typed into ``leitho/reader_check.py`` (all ones, the first half, the peak,
       the first, the last weighted and the last clock, and the reset clock) in both modes, each
       checked by read_logic and by ``tests/test_reader.py``.
   * - 7
     - high
     - Integer coefficients in 1/16 C per count would round the slope of 0.67 to 1 and the curvature
       to zero, and two truncated terms could leave the word 2 LSB low.
     - Fixed. The word is evaluated about the trim point's count in Horner form with 20 fraction bits
       (36 for the curvature), one bit of the offset a clock, and rounded once as floor(x + 1/2). The
       generator checks every count against the reading fit and fails above a quarter LSB. It finds
       0.012 LSB.
     - ``python3 -m leitho.reader_fit`` in ``make netlists``, which also fails on a stale
       ``rtl/reading_fit.svh``; read_logic checks each word within one LSB of the project's reading.
   * - 8
     - high
     - The chop's residual of the OTA offsets scales as one over the window, not its square, so a
       64-clock reading keeps four times the 256-clock reading's. A reader that toggles CHOP without
       restoring it would alternate the sign from reading to reading.
     - Every reading starts with CHOP low in its reset clock and raises it at the middle, so the
       residual has one sign and no reading alternates. The fast mode's accuracy at typical was taken
       from the model before the transistor run: 64-clock readings on a 0.05 C grid lie within 2.29
       counts of 8,192-clock ones (``runs/fast_mode.txt``), which sets fast_reading_error's bound of
       +-2.0 C with the precise reading's own 0.3 C. The mismatch of the OTAs' offsets was not run in
       fast mode. Scaled from the 256-clock figure of 0.075 C per mV of OTA2 offset, it adds about
       0.3 C per mV.
     - Row fast_reading_error (transistors, typical); ``make fast-mode``, outside CI.
   * - 9
     - high
     - A flag set by fast readings alone could never be set while the radio holds precise mode.
     - Fixed. The flag is judged on every word of either mode, and is left as it is when a reading is
       dropped.
     - read_logic ramps through the threshold in both modes.
   * - 10
     - medium
     - A fast reading moves in steps of 0.67 C, so a hysteresis below that lets the flag chatter.
     - Fixed. The reader raises the hysteresis to at least three counts of the fast window (33 LSB,
       2.06 C), because the model's fast reading falls by up to three counts while the temperature
       rises (``runs/fast_mode.txt``). The threshold and hysteresis are read when each word is made.
     - read_logic ramps with a hysteresis of zero and holds the die 0.2 C about the threshold for 150
       fast readings. The flag changes once.
   * - 11
     - medium
     - A mode change in the middle of a reading would stop, chop or weigh the window by the wrong mode.
     - Fixed. The mode is taken at the edge that starts each reading and kept to its end. The reading
       counter has 9 bits, and the reset clock its own edge.
     - read_logic changes the mode at counted clocks 1, 20, 31, 33, 127 and 255, and checks each
       window's length against the mode at its start and the words' spacing of 257 and 65 clocks.
   * - 12
     - medium
     - An asynchronous release of rst_n could free some registers a clock before others, and an
       uncleared macro would start the first reading from the state that power-up left.
     - Fixed. The sensor logic asserts its reset at once and releases it after two falling edges, for
       both blocks. Every reading, the first included, starts with its own reset clock, and valid
       stays low until the first whole reading. RESET_N idles high, as the controller's does.
     - The reset test of read_logic (row read_logic_reset), and read_logic's reset in the middle of a
       reading.
   * - 13
     - medium
     - A free quadratic fit would move the reading at 30 C, so the tester's target would no longer match
       the reading, and a square about the trim point alone could worsen the cold end.
     - Fixed. A, B and the target are kept. The correction is a linear and a square term in
       (mu - mu_t), which vanishes at the trim point, fitted on the trimmed nominal typical model with
       8,192-clock readings every 2.5 C. The fit's own constant, the nominal part's trim residual, is
       dropped.
     - Stretch row trim_error_corrected at every corner over 20 seeds, printed beside trim_error;
       ``make curvature`` (``runs/curvature.txt``); ``tests/test_curvature.py``.
   * - 14
     - medium
     - The bench compared the RTL with a copy of its own definition, and a window one clock late
       moves a precise reading by only 0.7 to 1.3 LSB.
     - Fixed. Each window's count is checked exactly against weights written independently in Python,
       and the known-answer counts are typed in.
     - The planted fault ``tests/faults/reader_weights_one_clock_late.patch``, caught by exact counts
       in precise mode and by words 20 LSB off in fast mode.
   * - 15
     - medium
     - The locked rows are defined on the linear reading, and the change reads the sensor with the
       corrected one.
     - trim_error and its stretch row stay on the linear reading. The transistor rows read with the
       corrected reading, because it is the reader's word, and the sensor bench prints the linear
       figure beside each.
     - Rows reading_typical, reading_corners, reading_dc_agreement and model_agreement, with the
       linear figures in the sensor bench's log.

Seventh review: trim ladder and quantizer drawn
-----------------------------------------------

These cases come from a review of the CI run of commit 4320394 before the trim ladder, the StrongARM
latch, the input exchange and the SR latch were drawn. The review ran the whole sensor at 30 C with
words 0, +16 and -16 on two mismatch seeds outside the CI's draw, and the sensor at ss, -40 C and
1.98 V with seed 9604 at the bench's settings and at settings four times tighter. Cases 4 to 7 are the
drawing's own, each held by a row of the drawn block's configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or status
     - covered by
   * - 1
     - medium
     - The +16 and -16 steps of a 256-clock reading differed by 27% at tt (1.68 against 2.14 C) and by
       17% the other way at ss and 1.62 V (2.06 against 1.76 C), though both seeds gave 0.1193 C a
       code over the 32 codes. The cause could be the reading's quantization, the polarity switch or
       the sampling of cal_p and cal_n.
     - Found, no change needed. The 256-clock reading's own quantization error makes it. At typical
       the ratio of the steps went from 0.90 to 0.86 and then to 1.02 for steps of 0.05 C, because
       the -16 reading jumped by 10 counts of 1/16384. Over 8,192 clocks the model's ratio holds at
       1.052 to 1.055, the polarity switch's share: the closed segment switches leave 0.31 LSB of
       V_CAL at word zero, which the sign turns over, so the step across zero is 1.6 LSB. The sampling
       scales both signs alike. The trim counts 8,192 clocks and picks the nearest tested word, so a
       trimmed part is not moved, and its 256-clock reading keeps a few counts of quantization error,
       inside the budget's 0.3 C line.
     - ``make trim-words`` (``runs/trim_words.txt``), ``make trim-symmetry``
       (``runs/trim_symmetry.txt``), the trim_dnl row of ``signoff/trim_ladder.toml``.
   * - 2
     - medium
     - trim_step read the V_CAL step at +-127 as 1.08 of its expected value with CHOP low and 1.01
       with CHOP high at typical, and it was the last whole-sensor transient at reltol 3e-4 without
       the sequence check.
     - Fixed in the bench. Plain means of the trace's points, which crowd after each edge where the
       sampling dips the nodes, read V_CAL 8% low and moved with the tolerance. Each clock's offset
       charge adds to the BS = 1 steps in one chop state and takes from them in the other. The bench
       now averages over time, prints the mean of both chop states' gains (1.0006 at typical against
       1.0004 at reltol 2.5e-5 with a 5 ns limit), runs at the sensor's settings and voids a run whose
       registers or decisions upset.
     - Rows trim_polarity and trim_polarity_chopped; ``tests/test_measure.py``.
   * - 3
     - high
     - At ss, -40 C and 1.98 V, word zero, seed 9604, the run at reltol 2.5e-5 with a 5 ns limit was
       void: the decision changed twice in clock 205, with q at 1.87 V for 0.2 ns.
     - Fixed in the circuit. Both StrongARM outputs rose together to 0.93 V before regeneration parted
       them, above the threshold of the inverters that drove s_n and r_n, so set and reset were
       asserted together (in four clocks of that run). Each side is now set by a NAND2 of its own output
       and the other one inverted, so set and reset wait until the loser falls back. The same case at the
       tighter setting passed the sequence check, and the higher of s_n and r_n stayed above 1.53 V.
       The comparator's offset stays chopped at its inputs, and the sequence check is unchanged.
     - latch_resolve, the sequence check of every whole-sensor run, and the SR latch's row
       sr_latch_delay.
