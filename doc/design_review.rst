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
