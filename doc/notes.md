# Design notes

Each entry is a failure met while designing, with its cause and the fix. The last section lists where the
circuit departs from the architecture, and why.

## PTAT bias

- **Start-up pull-up out of the model's range.** A single pfet_01v8 of L = 40 um has no model bin (the kit's bins stop at L = 20 um), so ngspice stopped with "could not find a valid modelname". The weak pull-up is now two L = 20 um devices in series.
- **Bias loop phase margin of 23 degrees.** The pbias node carries about 20 pF of source gates, so its pole sat near 60 kHz, close to the loop's unity-gain frequency. Three 3.5 pF PMOS gate capacitors on the amplifier output set the dominant pole, and a 165 kOhm res_high_po in series with them puts a zero near the pbias pole. The margin is now 70 degrees or more at every corner (`signoff sim signoff/leitho.toml bias_loop`).
- **Amplifier driven out of saturation.** A strong-inversion driver (w=0.5 l=8) needed 1.09 V on loop_o, which put the amplifier's output device in triode, and the loop gain fell to 10 dB. The driver is now four times the amplifier's load diode at four times its current, so loop_o sits at the diode's voltage. This also removed a 2.5 mV systematic offset: the voltage across R went from 51.7 mV to 54.8 mV at typical, against 54.5 mV for kT/q ln 8.
- **Start-up took over 100 us and failed at slow_cold.** The first start-up branch pulled pbias down and let go at 2% of the bias current. The loop then crept up, because the amplifier's tail current, itself a copy of the tiny bias current, had to charge the 10 pF compensation capacitor. The start-up now lifts the driver gate through an NMOS follower and lets go above about a third of the bias current. The worst settling is now 17.5 us (`bias_startup`, all three corners).
- **Start-up held on at ss, -40 C and 1.98 V.** `make crossings` found the bias loop's phase margin at 45 degrees there. The start-up's weak pull-up is strongest at the highest supply and the coldest ss corner, and the half-size release device (w=0.5) could not pull sg down, so the follower kept feeding loop_o. The unit current was 2.31 uA against 1.78 uA, and the voltage across R 55.1 mV against 42.5 mV. The release device is now a full copy of the nbias diode (w=1 l=4), which gives 1.785 uA, 42.6 mV and 96 degrees there, and a start-up of 19.1 us (`signoff sim signoff/leitho.toml bias_loop bias_startup --corner slow_cold --at vdd=1.98`). The case is kept as the project row bias_phase_margin_high_supply.
- **Supply current spread of 6% over mismatch.** `make mismatch` of commit e44dbc3 gave 34.1 to 41.3 uA (sigma 2.35 uA) at typical, four seeds above 40 uA. An operating-point deck of the bias, core, ladder and both OTAs over the same 20 seeds (not kept) gave the same sigma, with the bias amplifier's input offset at 3.61 mV sigma and the voltage across R from 49.7 to 60.7 mV. Every branch is a copy of the bias current, so the whole supply followed the offset against the 54 mV of dVBE. The pair is now w=80 l=4 (from w=20 l=1, the same W/L, so the tail keeps its headroom) and its NMOS load w=4 l=8 (from w=2 l=4), which gives 1.15 mV, 52.6 to 56.1 mV across R, and 35.9 to 38.5 uA over eight clocks of the whole sensor (`signoff sim signoff/leitho.toml supply_current --corner typical --samples 20` of commit 100f8f1). The larger gate capacitance on the emitters cut the bias loop's phase margin at slow_cold from 69.8 to 61.1 degrees. A w=80 l=2 pair kept 62.8 degrees but gave 1.36 mV, so the longer pair was kept. The case is held by the project row supply_current_mismatch.
- **ncasc equal to nbias.** The first cascode-gate diode was an LVT device, whose lower threshold cancelled its smaller W/L. It is now a regular nfet_01v8 of w=0.42 l=8, which puts ncasc about 0.2 V above nbias.
- **pcasc too low.** A pcasc diode of w=0.42 l=20 left 0.75 V across the unit source and too little for the cascode at slow_cold. It is now w=0.6 l=16.

## Integrator OTA

- **Top mirror out of saturation.** A PMOS top mirror with NMOS sinks on nbias lost its cascode at fast_hot, where pcasc leaves 0.74 V across the unit source, and the nbias sink carried up to 1.6 times the unit current. The sinks are now a self-biased cascoded NMOS mirror, and the load currents come from half-unit pbias and pcasc devices.
- **Gain collapse below vcm.** LVT cascodes on ncasc held the fold at 0.3 V, and the gain fell to 23 dB at vcm - 0.3 V. Standard-threshold cascodes put the fold at 0.17 V at slow_cold and give 50 dB there.
- **Second integrator's phi1 margin of 3 to 20 degrees.** In phi1 the light load and a feedback factor near 0.7 left no margin. A 110 fF output capacitor, small sinks (w=5 l=0.75) and l=2 cascodes bring it to 63 degrees or more.
- **Swing at 105 C.** At fast_hot the two-device NMOS stack needs about 0.3 V, so the gain falls to 29 dB at vcm - 0.2 V. The integrating capacitors were enlarged (Cint1 = 9 Cu, c2 = 0.25) to hold x1 within 0.15 V and x2 within 0.05 V of vcm, where the gain stays above 58 dB.
- **Offset of 5.6 mV over mismatch.** The ota_offset deck (both OTAs as followers of vcm, 30 samples at typical) gave 4.5 mV sigma for OTA1 and 5.6 mV for OTA2, against 1.33 mV for the ota2_offset row. Most of it was the w=5 l=0.75 NMOS mirror, whose share of the offset falls with its length, and the rest the w=24 l=1.5 input pair. A mirror of w=10 l=1.5 gave 3.5 mV, but the second integrator's phase margin fell to 52.8 degrees at slow_cold. A mirror of w=20 l=3 with a w=48 l=3 pair and 200 fF at the output gave 1.75 mV and 51 degrees. The OTA now has a w=9.6 l=6 mirror, a w=80 l=4 pair and 350 fF at the output, which gives 0.89 and 1.14 mV, 63 and 58 degrees at slow_cold, and the same gain.
- **OTA2 offset over supply.** The same runs gave OTA2 an offset sigma of 1.16, 1.16 and 1.15 mV at 1.62, 1.8 and 1.98 V at typical, and 1.19, 1.18 and 1.18 mV at slow_cold, on the extracted OTA. The supply does not move it, so ota2_offset stays at 1.8 V. The 1.33 mV that another draw gave at slow_cold and 1.98 V is the scatter of a 30-sample sigma.
- **Bench artefacts.** Injecting both phase setups in one AC run coupled them through vcm and gave a false 409 degree margin, so each setup is injected alone. Gain is read at 100 Hz, because switch leakage lowers it at 10 Hz.

## Switched-capacitor network

- **Switch dead zone.** A transmission gate of nfet w=1 and pfet_01v8 w=2 measured 0.8 MOhm at 0.9 V at ss, -40 C and 1.62 V, and that cut the phase margin at vcm + 0.3 V to 17 degrees. Every gate now uses pfet_01v8_lvt (l=0.35), which gives 64 degrees or more there.
- **Switch charge as an offset of the second integrator.** Fitting each clock's x2 step against the x1 that C2s sampled gave c2 = 0.25 and a constant step of -0.7 mV at fast_hot and -1.4 mV at slow_cold, the same as an OTA2 offset of -2.9 and -5.6 mV (32-clock sensor runs with x1, x2 and vcm saved, not kept). It comes from the top-plate switches of C2s. Like OTA2's own offset it is not inverted by the plate swap, and a 5 mV source in series with OTA2's input moved a 256-clock typical reading by +0.42 C. C2s and Cint2 are now 3 and 12 units, which halves it to -1.7 and -2.9 mV. Minimum-size top-plate switches gave -2.4 and -1.4 mV, so they were not kept. The sc_charge bench, with x1 and x2 held at vcm, reads the same charge as 4.1, 1.0 and 0.24 mV at fast_hot, typical and slow_cold for the schematic of 3 units (runs of the bench, not kept; its sign is that of an offset that lifts vg2, and the in-loop figures above were taken with x1 and x2 moving, so the two do not compare directly). On the drawn network with shielded lanes the reading at fast_hot still sat 0.62 C above its DC prediction (`signoff sim signoff/leitho.toml sensor`, not kept), so C2s and Cint2 are now 6 and 24 units and the pfets of t2s and t2i are w=1, which gives 1.07, 0.28 and 0.09 mV (`runs/sc_charge.txt`). OTA2's phase margin at slow_cold went from 58.3 to 56.1 deg (limit 55), with the larger capacitors and the drawn network together (`signoff sim signoff/leitho.toml ota2_ac`, not kept).
- **Plate swap could short the integrating capacitor.** The plate-swap switches were first driven from chop_r and its complement, which overlap for an edge. They now come from break-before-make lines (swap0, swap1) that are both low for one delay cell (0.7 to 1.5 ns).

## Quantizer and phase generator

- **Slow first latch.** The first StrongARM took 15.6 ns, because pfet_01v8 has a threshold near 1 V at ss and -40 C. LVT inputs, LVT cross-coupled PMOS and LVT cross-coupled NMOS bring it to 1.2 ns at slow_cold.
- **Latch hysteresis.** mux2i cells driven straight from the StrongARM outputs loaded them differently after each decision, which gave more than 1 mV of hysteresis at fast_hot. Inverters now buffer the outputs ahead of a non-inverting mux2.
- **Flip-flop upset in simulation.** At reltol 1e-3 a kit dfxtp's master latch flipped while its clock was high at fast_hot, which moved the decision swap by half a clock. Gear at reltol 3e-4 mended that case, and the benches that run the kit's flip-flops used that setting.
- **Reset register upset in simulation.** At ss, -40 C and 1.98 V with the kit's mismatch drawn by seed 9602, the 256-clock sensor at reltol 3e-4 read 10.6 C high (mu 0.372375 against 0.357422 at 1e-4). In 83 of its clocks the slave latch of xrstreg, the dfxtp_1 that registers RESET_N on the rise of mid, flipped in one 182 ps time step about 5.6 ns after CLK rose, while mid was still low and the latch was holding. Its output rst_b fell for 1.3 ns until the rise of mid loaded the slave again from the master, and the pulse on rst closed the reset switches of both integrating capacitors, which took x1 13 mV toward vcm each time. Seed 9603 gave four such pulses and +3.75 C. No such flip occurred at reltol 1e-4 in either seed or at any of the three corners. The sensor, supply_current and core_loading benches now run at reltol 1e-4, and each checks from its own trace that rst_b, chop_r and swap rise exactly once, in the clock that is due, and that the SR latch changes at most once a clock and only in its first tenth. A run that fails the check is void, so a flip can no longer pass as a reading.
- **Equal time stamps at a tight tolerance.** At reltol 2.5e-5 a slow_cold sensor run took steps shorter than the ten digits that wrdata printed at 213.5 us, so two rows had the same time and the reader refused the trace. The sensor deck now prints 15 digits.
- **Readings against the tolerance.** Readings must not move with the simulator's settings, so every setting was held against one four times tighter. At reltol 1e-4 the 256-clock readings moved by 0 to 2 counts of 1/16384 from reltol 2.5e-5, and of the 36,000 time points that reltol 1e-4 added to seed 9602's run, 34,000 fall in the 12 ns after a clock edge and the rest within 50 ns, because the rest of each half clock is set by the 5 ns step limit. A 20 ns step limit between the edges gives back most of the cost, and the readings at reltol 1e-4 with 20 ns agree with reltol 2.5e-5 with 5 ns within one count at slow_cold, fast_hot and in both seeds, and differ by 2 counts at typical. trtol = 1, a 1 ns step limit and chgtol = 1e-16, each at reltol 3e-4, also removed the flips in a 64-clock run of seed 9602, but at 34%, 50% and 82% more CPU than the 19% of reltol 1e-4 in the same run. These runs of the sensor deck were not kept, and `make settings` repeats the comparison (`runs/settings.txt`). Where two runs differ, they part at one marginal decision and then follow different valid sequences. The model's 256-clock reading at typical (`vvp` of the model built with `tests/cases/model_typical.svh`, word zero, +low=27.0 +high=27.2 +step=0.002) moves in steps of up to 2 counts for a 0.002 C change of temperature, with a residual of 0.66 count rms about its straight line, so one count is finer than a reading resolves.
- **Sensor transient too slow.** With 21 delay cells the phase generator had 412 transistors, and a 16-clock slow_cold run of the whole sensor took 115 s of CPU, which scales to 29 minutes for 257 clocks. The delay chains are now three RC stages (res_high_po into a 40 fF MIM capacitor between kit inverters), and the same run takes 46 s, about 12 minutes for 257 clocks.
- **Sensor runs out of time under load.** A `.ci/run` beside the crossing and mismatch studies (about fifteen simulations on eight cores) and four seeds of the first `make mismatch` ran past signoff's default 30 minutes for a command bench, so they gave no figure. The sensor bench now has `minutes = 45`, and the mismatch study was run again whole.
- **Offset outside the bisection.** The first offset bench bisected within +-40 mV, and one sample's offset was 41 mV. The bracket is now +-200 mV.
- **Comparator threshold tied to the sum node.** The sensor read higher than the DC prediction of its own bias and core, more so when hot: +0.25 C at typical and +0.98 C at fast_hot (transient_less_dc_c of the sensor bench). A 64-clock fast_hot run with x1, x2, vcm and the sum saved (a copy of the sensor deck with a longer save list, not kept) showed why. The StrongARM decides after phi2 has opened, while the sum node floats on its bottom plates, so the input pair's turn-on kicked the sum by 0.28 V and left the stiff vcm input alone. The decisions split at -0.12 V on the sum, and because the decision was inverted after the comparator, that threshold changed sign against the loop at the chop. The loop then spent ten clocks at the peak of the sinc2 window moving x2 and x1 (to vcm - 0.28 V). The comparator now compares the sum with a matched reference node, a copy of the sum network with its bottom plates on vcm, and the chop exchanges the comparator's inputs rather than its outputs, so that its own offset stays in step with the loop. In the same run the decisions now split within 2 mV of the reference, x1 stays within 0.1 V and x2 within 0.035 V, and the kick (0.16 V) is the same on both nodes. transient_less_dc_c fell to +0.12 C at typical and +0.52 C at fast_hot (`signoff sim signoff/leitho.toml sensor`, before the two fixes below).
- **Comparator offset of 14.5 mV.** The kit's pfet_01v8_lvt matching constant (10.9 mV um) gave each device of the w=2 l=0.35 input pair about 13 mV, so the StrongARM's offset was 14.5 mV sigma at typical (`latch_offset`, 30 samples), against the 6.9 mV that the comparator_offset row allows. With the exchanged inputs the loop tolerates 20.7 mV (`python3 -m leitho.tolerance`), where x1 reaches its swing limit. The pair is now w=8 l=0.7, which gives 5.8 mV. Its larger kick (0.6 V at fast_hot, 0.12 V at slow_cold) is common mode on the matched nodes, and the latch resolves in 1.28 ns at slow_cold.

- **Comparator offset at the high supply.** On another draw of 30 samples the comparator's offset sigma was 7.13 mV at 1.98 V and typical, against the 6.9 mV of comparator_offset at 1.8 V. On the CI's own 30 samples (`signoff sim signoff/leitho.toml latch_offset --corner typical --samples 30 --at vdd=1.62,1.8,1.98` on commit 757b464) it is 5.37, 5.49 and 5.92 mV, and at slow_cold 6.06, 5.97 and 6.19 mV. The same devices give 8% more at 1.98 V than at 1.8 V at typical, so the supply moves it, and the row now runs at both supplies. Its margin at 1.98 V is 14%, about the scatter of a sigma from 30 samples.
- **Set and reset asserted together on a marginal decision.** At ss, -40 C and 1.98 V, word zero, with the kit's mismatch drawn by seed 9604, the sensor read +0.23 C at the bench's settings, but at reltol 2.5e-5 with a 5 ns limit the sequence check voided the run, because the decision changed twice in clock 205. A copy of the sensor deck that saved outp, outn, s_n, r_n and qb (not kept) showed why. Both StrongARM outputs rose together from their reset, to 0.56 and 0.54 V at 7.2 ns after the clock edge and 0.93 and 0.89 V at 7.3 ns, above the threshold of the inverters that then drove s_n and r_n. Both fell below 0.5 V by 7.46 ns, q and qb were both high, and q reached 1.87 V before outp lost, at 7.6 ns, and s_n rose again. The circuit did it, not the simulator: the outputs rose smoothly together over some 40 time steps, as any decision does that lands within a few microvolts of the reference, and which run meets such a decision depends on the settings. Each side of the latch is now set by a NAND2 of its own output and the inverse of the other one (s_n = nand(outp, not outn)), so set needs the loser below an inverter's threshold, and an inverter switches below a NAND2's series input. Both lines stay high while the outputs rise together, and the winner sets the latch once the loser falls back. In the former run both outputs rose above 0.93 V together in four clocks (1, 205, 227 and 230), and in each the higher of s_n and r_n fell to between 0.02 and 0.23 V, so set and reset were asserted together four times and only one of them showed on q. The same case with the mended circuit at the same tighter setting (a copy of the sensor deck with the same save list, not kept) passed the sequence check and read 5854 counts. Its outputs rose together to 0.95 V at most (clock 103), and the higher of s_n and r_n never fell below 1.53 V in the whole run. latch_resolve at slow_cold went from 1.28 to 1.06 ns, since the NAND2 is a lighter load than the former multiplexers of the latch benches (`signoff sim signoff/leitho.toml latch --corner slow_cold`).

## Noise estimate

- **Noise analysis with no output.** ngspice stopped every noise analysis with "no data saved for Noise analysis" while the deck had a save list. The noise deck has no save list.
- **Switch noise counted as charge.** A phi2 probe across x1 and vg1 included the noise voltage of the plate-swap switches in series with Cint1, which put the switches' share at 2.3e-3 Cu V instead of 0.46e-3. The probe now reads across Cint1's own plates (a1 and b1).

## Trim ladder

- **LSB of 0.65 mV.** With a 0.31 uA ladder current, the four-square unit of 2.1 kOhm (body and head) gave 0.65 mV a code. The ladder now runs at 0.2 uA (source w=1.25 l=16), which gives 0.47 mV at typical.
- **Unequal steps of +16 and -16 codes in 256-clock readings.** Whole-sensor runs at 30 C with words 0, +16 and -16 read steps of 1.68 and 2.14 C at typical with one mismatch seed and 2.06 and 1.76 C at ss and 1.62 V with another, though the mean over the 32 codes was 0.1193 C a code in both. The cause is the 256-clock reading's own quantization error. At typical with no mismatch, the same three words read 7524, 7476 and 7567 counts of 1/16384 at 30 C, 7525, 7476 and 7567 at 30.05 C and 7527, 7478 and 7577 at 30.1 C (`runs/trim_words.txt`). The ratio of the two steps went from 0.90 to 0.86 and then to 1.02, because the -16 reading jumped by 10 counts for a 0.05 C step that moves the reading by 1.2 counts. The model shows the same over both windows (`make trim-symmetry`, `runs/trim_symmetry.txt`). Over 256 clocks the ratio ranges from 1.00 to 1.14 at typical and from 1.00 to 1.17 at ss between 29.5 and 30.5 C, and the reading departs from the 8,192-clock one by up to 0.08 C from -24 to +24 codes at 30 C. Over 8,192 clocks the ratio holds at 1.052 to 1.055. That fixed 5% is the polarity switch's share: the seven closed segment switches leave 0.15 mV (0.31 LSB) of V_CAL at word zero, which the sign bit turns over with the rest, so the step across zero is 1.6 LSB (the trim_dnl row's 0.58 LSB). The sampling of cal_p and cal_n scales both signs alike, so it can't part the two steps. trim_step's V_CAL, read from the integrator's steps as the mean of both chop states, is 1.000, 0.970 and 1.013 of the time-averaged node difference at typical, slow_cold and fast_hot, with the node difference equal at +127 and -127 within 0.2% (`signoff sim signoff/leitho.toml trim_step` on the drawn ladder, not kept). A trimmed part is not moved by any of this, because the trim counts 8,192 clocks, whose steps are smooth to 0.0003 in the ratio, and the nearest-word search absorbs the 0.6 LSB step at zero. Its 256-clock reading carries the same few counts of quantization error as any other, which the error budget's 0.3 C line for count quantization covers.
- **trim_step's gain moved with the chop state and the tolerance.** At typical the V_CAL step at +-127 read 1.08 with CHOP low and 1.01 with CHOP high at reltol 3e-4, and 1.10 and 1.04 at the sensor's reltol 1e-4 with a 20 ns limit. Two parts of the measurement, not of the circuit, made it. VBE and V_CAL were plain means of the trace's points, which crowd into the nanoseconds after each edge, where the sampling dips ve1 and the ladder's top. That read V_CAL as 55.6 mV against 60.4 mV averaged over time, and the crowding moves with the tolerance. The other part is each clock's offset charge, about -2.5 mV on x1 (the BS = 0 steps are -66.1 mV with CHOP low and +60.8 mV with CHOP high), which adds to the BS = 1 steps in one chop state and takes from them in the other. The bench now averages over time and prints the mean of the two chop states' gains, which the offset charge leaves alone to first order. At typical it reads 1.032 and 0.970, mean 1.0006, against 1.032 and 0.969, mean 1.0004, at reltol 2.5e-5 with a 5 ns limit, and V_CAL is +60.41 and -60.30 mV at +-127 (`signoff sim signoff/leitho.toml trim_step` and a copy of the deck at the tighter setting, not kept). The deck now runs at the sensor's settings and voids a run whose registers or decisions upset.

## Bipolar core layout

- **Wire estimates refused by LVS.** The first `signoff run signoff/core.toml` failed LVS, because circuit/bipolar_core.spice still held cw_ve1 and cw_ve8, the 10 fF and 20 fF wire estimates, and an ideal capacitor can't be drawn. They are removed, and the extracted netlist now carries the wiring: 15.0 fF on ve1 and 23.2 fF on ve8 (`make layout`).
- **Unequal cascode sources.** The first cascode row put both c8 fingers on one island around a shared s8 column, while each c1 finger had its own island. Extraction then gave c8 half the source junction of c1 (0.58 against 1.16 um2). Each cascode finger now has its own island (dummy, c1, c8, c8, c1, dummy), so the two cascodes extract alike, and the schematic's as, ad, ps and pd follow the drawn fingers.

## Switched-capacitor network layout

- **Floating plates in the charge bench.** The first charge deck closed only the switches of the branch that it stepped. During the VBE step bp then floated and passed on its 4.0 fF to bv and 1.7 fF to ve1 through its 430 fF to top1, so Cu read 45.8 fF against 39.6 fF and alpha_error was -1.10 at typical. Every plate is now driven as in phi2 (ptat_1, vbe_1, phi2, phi2a and swap0 closed) while each port is stepped in turn, which gives -0.00054.
- **via2 beside the capm.** A via2 cut 0.10 um from the capm passed the kit's KLayout deck, but Magic measures capm.8 from the via's metal and gave 106 errors. The cuts in the plate tabs are now 0.15 um from the capm.
- **Tap contacted at its ends only.** The substrate tap below the gate row had licons at its two ends, and Magic found 42 n-diffusions more than 15 um from a contacted p-tap (LU.2). The strip is now contacted along its whole length.

- **Reading on the extracted network.** With the drawn network in the sensor's benches, the 256-clock reading at fast_hot rose from 0.41 to 0.91 C above its DC prediction, against the 0.5 C of reading_dc_agreement (`signoff sim signoff/leitho.toml sensor` of commit 922aa53). The cause was the pfet gate lines. Each ran on metal1 0.29 um from the column of its gate's first side over the gate's whole height, and the extraction put 0.55 fF of phi1a_b, phi2a_b, phi1_b and phi2_b onto top2 and bs2 (0.79 fF from the wide gates onto top1 and bp), against 0.01 to 0.03 fF from the nfet lines. phi2a_b falls while t2i is on, so its charge goes into vg2, but most of its rise comes after t2i has opened and stays on top2, which phi1 then empties into vcm. Every clock thus leaves one edge's charge on the second integrator, as an OTA2 offset would. The sc_charge bench read 3.6 to 4.5 mV of it on the network of 757b464 (the extracted network less the schematic, `build/sc_charge` runs of the bench, not kept), where the row phase_charge_offset allows 0.67 mV. Each lane now runs 1.1 um from its gate between two vss shields, which cut the coupling to 0.127 fF and the offset to 1.3 to 1.6 mV. The rest is the pfet's own poly beside its contacts, about 0.03 fF per um of width, and the lane's contact strip. With C2s doubled (below) it read 0.62 to 0.70 mV, and with each floating plate moved to the side of its gate away from the lane, 0.60 to 0.69 mV. Copies of that extracted netlist with single couplings taken out showed that the 0.086 fF of phi2a_b onto top2 alone gave 0.75 of the 0.69 mV at fast_hot (runs of the bench on edited netlists, not kept), and it comes from t2i's own pfet, so t2s and t2i now have pfets of w=1. The row reads 0.41, 0.49 and 0.40 mV at typical, slow_cold and fast_hot, and 0.38, 0.51 and 0.37 mV at reltol 2.5e-5 with a 5 ns step limit (`runs/sc_charge.txt`). The sensor's benches now simulate the drawn network.
- **Phase lines that remain.** Every other pfet line still couples 0.06 to 0.19 fF onto its gate's plate, most onto top1, bp and the first integrator's plates. Their charge enters the first integrator as a constant offset, which the chop removes, and the sensor on the drawn network reads within 0.3 C of its DC prediction at every corner (README, Results).

## Folded-cascode OTA layout

- **Wire estimates refused by LVS.** As with the core, the first LVS of the OTA failed on the seven cw_ capacitors of circuit/folded_cascode.spice. They are removed, and the extracted netlist carries the wiring (674.8 fF in all, most of it the two n-wells to the substrate).
- **Merged via on the vss track.** The first KLayout run found two edges of via.1a_b (a via1 longer than 0.15 um) at x = 47.4 um. A dummy column of the NMOS cascode row and a source column of the sinks, 0.07 um apart, dropped their vias onto the same vss track, and the two cuts merged. The cascode row is now 0.5 um further right.
- **Tail too far from an n-tap.** Magic's LU.3 flagged the tail row, whose 20 um fingers left the middle of the diffusion more than 15 um from the well's ring. An n-tap bar on vdd now runs between the source row and the tail row.
- **Loop gain lost to the input pair's contacts.** With the extracted OTA the first integrator's phi2 loop gain at slow_cold fell from 64.9 to 62.9 dB (ota1_ac), and the second's from 69.5 to 67.0 dB. The phase margins fell by 1.7 degrees at most. Extraction puts 26.6 fF on inn, mostly 14.0 fF to tail and 9.4 fF to f2, the nets of the contacted columns beside inn's gates, and the same on inp. This lowers the feedback factor of the 360 fF integrator. The extracted devices with no capacitor gave 64.6 dB at slow_cold, with the capacitors of inp and inn alone 62.9 dB, and with the well capacitors alone or with all the others 64.6 dB. The coupling grows with the pair's total width, not with its number of fingers, so it was not mended, and the gain rows keep 2.9 dB of margin.

## PTAT bias layout

- **Segment heads.** Every res_high_po segment brings its own head (about 380 Ohm at w=1 and 700 Ohm at w=0.5 in the kit's model, with 0.25 um more body), so six segments of 11 um would have put R 9% above the single w=1 l=66 resistor and lowered the bias current by as much. R is six segments of 10.025 um and the zero resistor ten of 24.05 um, which give 21.8 and 167.5 kOhm at 27 C, the values of the single resistors. The schematic holds the same segments in series, so LVS compares like with like.
- **MIM pad too close to the plate.** The first vcm pad on metal3 sat 1.1 um from the capacitor's bottom plate, and both decks refused it (capm.2b_a, 1.2 um, and Magic's capm.11, 1.34 um to the top plate). The pad is now 2.1 um from the plate.
- **Gate contacts under-enclosed.** The gate pads enclosed their mcon by 0.03 um on every side (m1.5). They now reach 0.06 um beyond the cuts along the gate.
- **Latch-up distance.** With tap rings alone, the 20 um tall rows left diffusion up to 20 um from a tap (LU.2 and LU.3, 15 um). A tap stripe on local interconnect now runs above and below every row, joined to its ring.
- **Phase margin lost to wiring.** The first extracted bias gave 58.1 degrees at slow_cold against 61.1 on the schematic, and removing the wiring capacitance of single nets from the extracted deck showed why. The mirror node am ran about 200 um to a spine beside the output tracks, with 116 fF in all, 31 fF of it to loop_o and 16 fF to loop_i. am now rises on its own metal3 strap between the load and the pair, and every channel keeps am first and the loop's nets last. am has 33 fF, and the margin is 59.4 degrees (`signoff sim signoff/ptat_bias.toml bias_loop`). The rest of the loss is spread over loop_o, lz, ea, eb and the tail.
- **Fault that no longer reached the benches.** The bias_zero_shorted fault changed the schematic only, but the sensor's benches read the extracted layout once ptat_bias has its layout key. The fault now shortens the zero resistor in the layout and the schematic alike and rebuilds the layout, and the margins fall to 27 to 39 degrees.
- **Unit current of the bench's load.** The unit current that bias_loop reads fell from 2.495 to 2.433 uA at typical, while the voltage across R stayed at 54.4 mV. The drawn source devices are w=8 fingers, like the core's, while the bench's load is one w=16 device, which the kit models with another bin. Drawn as two w=8 fingers, the load reads 1.764 uA at slow_cold, the schematic's 1.765 uA. The drawn core's source pair is in w=8 fingers too, so the core now runs at the bias's own current.
- **Top head contact on the poly end.** Each segment's top contact started 0.08 um into the head instead of at the body, so it ran to the end of the poly. The poly did not enclose it, and the npc enclosed it by 0.095 um, where the kit's full KLayout deck asks for 0.05 um (licon.8) and 0.1 um (licon.15). The sign-off deck does not run these rules, and Magic's rules did not report it. The contact now meets the body and stops 0.08 um short of the poly end, as in the kit's own res_high_po. The bias and the ladder draw their heads with one shared part, and `make kit-rules` judges both rules on every drawn block.

## Trim ladder layout

- **Implant gaps between islands.** KLayout's nsdm.1 and psdm.1 failed between MOS islands 0.5 um apart, because each island's implant reached 0.125 um past its diffusion and left a 0.25 um gap. Each island's implant now reaches halfway across the gap, so neighbours merge.
- **Contact enclosure at the diffusion edge.** m1.5 failed where a column's metal1 stopped at the diffusion edge to clear the gate strip's metal1. The column's metal1 now starts 0.06 um below the diffusion and the gate strip ends 0.21 um below it, which leaves 0.15 um between them.
- **Loop variables lost after each operating point.** In the trim_dnl deck a vector made by `let` belongs to the plot that is current when it is made, so after each `op` the loop's word counter was gone ("vector word is not available"). The loop state is kept in `set` variables filled with `"$&vector"`.
- **Step at zero.** With all seven switches closed, word zero leaves V_CAL at 0.15 mV (0.31 LSB) at typical, so the step from -1 to 0 is 1.58 LSB and the whole of the nominal DNL (0.58 LSB at typical, 0.75 LSB at fast_hot, `signoff sim signoff/trim_ladder.toml trim_dnl --corner typical,slow_cold,fast_hot --samples 0`). It comes from the schematic, not the drawing. Wider switches would lower it.
- **Top head contact on the poly end.** The units drew their heads as the bias did, with the same fault at all 135 sites (licon.8 and licon.15 in the kit's full KLayout deck with FEOL on, over the ladder of commit cc11673), and the same fix.

## StrongARM latch layout

- **Offset raised by the extraction.** The first drawing kept the schematic's sizes and read an offset sigma of 9.03 and 10.33 mV at 1.8 and 1.98 V over 30 samples at typical (`signoff run signoff/strongarm_latch.toml` on the first drawing, not kept), against 6.9 mV. A 10 mV shift on one device's gate gave xm3 and xm4 a gain to the input of 0.352 extracted against 0.264 on the schematic, most of it from the 11 fF of wiring on each output, while the pair's fingers stayed at 0.244. The schematic itself had little margin, 6.7 mV pooled over 90 samples. On one draw of 30 samples at 1.98 V with 11 fF on each output and 9 fF on x1 and x2 (runs of the latch_offset bench on candidate netlists, not kept), larger xm3 and xm4 (w=4 l=0.7) took the sigma from 7.65 to 6.19 mV, a larger pair (w=12) to 5.66 mV, larger cross-coupled NMOS (w=2 l=0.5) to 4.92 mV, larger reset switches (w=1 l=0.3) to 4.74 mV and a w=16 pair to 4.31 mV, which resolves 1 mV in 2.4 ns at slow_cold. The latch has those sizes now, and the drawing reads 3.76 and 4.00 mV at 1.8 and 1.98 V.
- **Systematic offset from the pair's wiring.** In a one-row common centroid x1 takes the outer drains and x2 the inner ones, so their wiring can't mirror each other, and about 0.1 fF of imbalance on x1 and x2 moves the offset by about 1 mV. The first drawing read -1.0 mV at slow_cold, and the resized one +2.2 mV, so that 1 mV never flipped the latch. Taking out the extracted capacitors one group at a time showed that x2 had 0.23 to 0.37 fF more to vdd than x1, because x1's track sat 2.95 um from its vdd shield and x2's 1.0 um. x1's track now sits 3.45 um above the pair row's base, which leaves -0.15 mV at slow_cold.
- **Row heights.** The resized cross-coupled devices are split into two fingers a side (PMOS w=2, NMOS w=1) so that they share a row height with the tail and the reset switches.

## Input exchange and SR latch layout

- **li enclosure on the tap strips.** li.5 failed on the input exchange's tap strips, whose licon cuts ended 0.05 um from the end of the li. The cuts are now inset by 0.15 um.
- **An exchange step of -0.16 mV.** p and n extracted alike, but the a track sat closer to the lower swap track than the b track did to the upper one, so a took 0.023 fF more from swap, and a and b hold that charge. With b moved over the pfets, as far from the upper swap track as a is from the lower one, the step is about -0.0035 mV.
- **Flip-flop power-up in the exchange bench.** At slow_cold and fast_hot the bench's dfxtp_1 powered up with Q high, so swap's first fall came 2 us early. The bench now checks swap's state before each edge and measures the step a fixed time after it.

## Model

- **dVBE steps of 36 uV between sweep points.** At ngspice's default reltol the DC temperature sweep left dVBE, the difference of two 0.7 V nodes, unconverged by up to 36 uV, and the dVBE fit missed by 20 to 35 uV. The block sweep now runs at reltol 1e-6 and vntol 1 nV, and the fit leaves 0.3 uV at typical.
- **OTA gain of 32 dB.** The first gain bench closed each OTA in a gain-of-10 amplifier of 100 kOhm and 1 MOhm, which loads the folded cascode's output far below its own resistance. With 1 GOhm and 10 GOhm the bench gives 73 dB at typical, in line with the 65 dB loop gain of ota1_ac at a feedback factor near one half.
- **Polarity switch that never switched.** The block sweep named the sign bit's parameter sgn, which is also ngspice's sign function, and the word -127 gave +51 mV. The parameter is now called polarity, and the fit checks that -127 gives the negative of the sum of its segments.
- **dVBE is not PTAT alone.** A fit of Vt ln(n) plus an offset left 20 uV. A term in (T - 27 C) squared takes up the base current and the source pair's ratio, and the fit now leaves under 1 uV.
- **Ladder fit at slow_cold.** A quadratic in temperature left 10.4 uV on the 64-code segment at slow_cold. Each segment is now a cubic, which leaves under 5 uV, and a fit may leave a fortieth of the LSB, so a ladder that runs at another current is judged on its own scale.
- **Unknown BS in the model.** The controller's outputs are unknown until its first clock edge in reset, and the model registered that unknown CHOP at its first rising edge, so BS stayed unknown and every count was lost. The model's testbench now drives the macro's pins itself until the controller is out of reset.
- **Block sessions of 52 s.** One ngspice session with the sampling network, the latch and the sweeps took 52 s a sample, because every DC point solved the whole deck. The sweeps, the capacitors and the latch now run in three sessions, the latch bisects at a 200 ns clock, and a sample takes 16 to 25 s with the model run.

## Trim controller and flow

- **Unknown reset_n in the reset test.** The first reset test dropped rst_n at time zero, in the same time step as the controller's first evaluation, and read reset_n as unknown. The bench now drops rst_n at 10 ns, and the reset test still finds an output whose reset is removed.
- **Slack printed under loose constraints.** A port name in the SDC that matches nothing, or a missing output delay, gives OpenSTA only a warning, and the slack still prints. The flow script now refuses a timing log with an STA warning or a check_setup finding.
- **Flow pictures too large.** The flow's own routing pictures are 1.1 to 1.3 MB, so `make flow-plot` renders a 640 by 640 picture from the final GDS with KLayout.

- **Trim plot over 100 kB.** Sixty translucent curves a panel made `doc/plots/trim_error.png` 105 kB. The curves are now opaque and drawn at 72 dpi, which gives 76 kB.
- **Collector read the raw trim word.** `make model-curves` refused word 130, because the collector expected a signed word and the bench prints both. It now reads signed_word.

## Reading

- **alpha.** The architecture's hand figure was near 11.3. The sizing script on this core's DC sweeps at the three corners (`python3 -m leitho.alpha`) puts the optimum at 10.69. The PTAT capacitor is 10.75 units, an alpha of 10.76 once the kit's 0.15 um edge growth is counted.
- **The trimmed bow is not the one first seen.** The curves of commit dbe2538 rose by about +0.5 C at 105 C and were flat below 30 C. On the drawn network the nominal typical part trims to word 0 and its trimmed error bows up at both ends, +0.21 C at -40 C and +0.23 C at 105 C against 30 C, so the fitted curvature is negative (-20.1 C) and the slope small (`make curvature`, `runs/curvature.txt`). The correction cuts the worst error over 20 seeds by 0.2 C at each corner but leaves +1.04 C at typical against the stretch row's 1.0 C, because each seed keeps its own slope after the one-point trim. A correction fitted on all 60 recorded sweeps would reach 0.94 C (`python3 -m leitho.fit compare runs/model_trim.csv`); the product keeps the fit on the nominal part, and the miss is listed.
- **Fast reading not monotonic.** The flag's least hysteresis was first two counts of the fast window (22 LSB), from a 0.25 C grid on which the fast reading fell by at most two counts while the temperature rose. A 0.05 C grid found falls of three counts (2.02 C at -27.35 C), so a die sitting there could set and clear the flag. The least hysteresis is now three counts, 33 LSB (`make fast-mode`, `runs/fast_mode.txt`).
- **Fast reading at a tighter tolerance.** The 64-clock sensor at typical read 465 counts of 1/1024 at the bench's reltol of 1e-4 with a 20 ns limit and 466 at 2.5e-5 with 5 ns (`runs/settings_fast.txt`). The bitstreams part at bit 34, two clocks after the chop, as the 256-clock runs part at a single marginal decision. One count is the agreement that the settings check asks for, so the setting is kept.

## Temperature reader

- **No reset in the reader's testbench.** The first bench declared rst_n low from time zero, so the asynchronous reset saw no falling edge, and every register of the logic stayed unknown until its first clock. The bench now starts rst_n high and drops it at 10 ns, as the controller's does.
- **Sensor bench past its time-out in CI.** The `.ci/run` of commit a06c0e3 stopped all three 257-clock sensor runs at the bench's 45 minutes. A run at typical of the same deck beside six other simulations took 2,050 s of CPU for 599,467 Newton iterations, the count of the `.ci/run` of 50515c0, which took 879 s. In CI the 65-clock run took 853 s of CPU for 152,487 iterations, 5.6 ms an iteration against 1.5 ms in the run of 50515c0, so the time went into each iteration and not into more of them. The sensor bench now gets 90 minutes and the fast one 45.
- **Trim plot over 100 kB again.** The third panel of the corrected reading made `doc/plots/trim_error.png` 110 kB at 72 dpi. It is now drawn at 64 dpi, which gives 92 kB.
- **Hold on fused.** The select puts fused straight onto TRIM, a path with no register, so the flow pads each bit with about 3 ns of hold buffers against the 5 ns that the macro needs. With a repair margin of 0.15 ns the 5% derate left 0.046 ns of fast-corner hold slack on fused[6] to trim[6]. The margin is now 0.3 ns, which leaves 0.25 ns.

## Error budget

Two lines are added to the architecture's budget for the error after trim. Both are set by a sigma row.

| source | C | row |
|---|---|---|
| C_PTAT/Cu mismatch of the MIM units, 3 sigma | 0.3 | trim_error over 20 seeds, once the model reads the ratio of each seed |
| OTA2's offset step at the chop, 3 sigma of 1.33 mV at 0.075 C per mV | 0.3 | ota2_offset |

OTA2's offset is not inverted by the plate swap, so at the chop the first integrator must move by twice the offset to hold the second one in balance, and it does so at the peak of the sinc2 window. The behavioural loop gives 0.075 C per mV for a 256-clock reading and 0.002 C per mV for an 8,192-clock count, so the trim does not remove it. A 5 mV source in series with OTA2's input moved a 256-clock transistor reading at typical by +0.42 C, or 0.084 C per mV. The top-plate switch charge of C2s adds a systematic part of the same kind (see the switched-capacitor notes).

## Departures from the architecture

- **ptat_bias has two more ports, loop_o and loop_i.** They are the amplifier's output and the driver's gate, joined by a wire in `leitho.spice`. The bias_loop bench breaks the loop there, because the loop is otherwise wholly inside the cell.
- **The bias amplifier drives pbias through an NMOS driver into a PMOS diode.** A PMOS-input amplifier's output cannot rise to pbias at 1.98 V and 105 C, where the emitters sit near 0.55 V. The diode keeps pbias low-impedance, so the loop keeps one dominant pole.
- **The OTA does not use nbias.** Its sinks are a self-biased cascoded NMOS mirror (see the OTA notes); nbias stays a port for later blocks. In the layout nbias is a labelled stub of metal1 with nothing on it, which netgen matches as a port with no connection, as the schematic has it.
- **Cint1 = 9 Cu and c2 = 0.25, with a2 = 2 a1.** The behavioural loop found that Cint1 near (alpha + 2)/2 Cu cancels OTA1's offset in the sinc2 window, but that leaves x1 at +-0.2 V, where the OTA loses its gain at 105 C. The larger capacitors hold x1 within 0.15 V and x2 within 0.05 V. The cost shows in the behavioural loop: a 256-clock reading with a 2 mV OTA1 offset and random starting states is off by up to 0.31 C, against 0.19 C at 6.5 Cu and a 0.2 C budget line (a listed miss in signoff/pending). `leitho/coefficients.toml` is generated for these ratios.
- **The sinc2 window has 255 weights.** Two 128-point boxcars convolved give 255 points, so the window weighs bits 0 to 254 with its peak on clock 127, the last clock before the chop, and the last bit carries no weight. The behavioural loop, the sensor bench and the model must all read the bits this way.
- **The phase generator's delays are RC stages** of res_high_po into a 40 fF MIM capacitor between kit inverters, rather than chains of delay cells, to keep the whole-sensor transient within its CPU budget.
- **The plate swap has its own break-before-make lines** (swap0, swap1) in place of chop_r and its complement, so that neither integrating capacitor is shorted while it turns over.
- **vcm is an LVT NMOS diode at 2.5 uA** (0.55 to 0.60 V over the corners) with 3.3 pF of decoupling, not a fixed 0.6 V.
- **The chop exchanges the comparator's inputs, not its outputs.** A new leaf cell, input_exchange, crosses the sum and the reference into the StrongARM under the swap register, and the phase generator passes swap and swap_b out in place of its output multiplexers. sc_network gains a ref port, a matched copy of the sum network, so that the comparator compares two equal nodes.
- **The SR latch is set through NAND2 gates.** Each side is set by a NAND2 of its own StrongARM output and the other output inverted, in place of a plain inverter, so that the common-mode rise of a marginal decision can't assert set and reset together (see the quantizer notes).
- **C2s and Cint2 are 3 and 12 units**, twice the first sizes, with c2 still 0.25, to halve the switch charge that acts as an offset of OTA2.
- **The model runs in Icarus Verilog, not Verilator.** Icarus also runs the controller's reset test, so one simulator serves the model, the controller and their benches.
- **The model's block simulations are three ngspice sessions:** one sweep deck that holds the bias, core, ladder and both OTAs, one that reads the sampling network's capacitors, and the latch bisection. The OTAs share the sweep deck, because their gain and offset are DC figures of the same temperature sweep.

## Planted faults

- **Ladder fault lost with the drawn ladder.** With the ladder's layout key in `signoff/leitho.toml`, the sensor's benches read the extracted ladder, so the fault that put the PTAT copy's gate on vss in the schematic alone no longer reached model_supply, and the `.ci/run` of commit 6af78b2 failed with "no item of spec:supply_shift went from pass to fail". The fault now draws the same slip in the layout script too, as a designer who drew from the wrong schematic would, so LVS matches and the extracted ladder carries it, and it is rebuilt with `make layout-gds`. It moves supply_shift to 61.2 to 63.0 C (`signoff run signoff/leitho.toml --only faults` in a fresh clone of commit cffd47a).
- **Ladder fault no longer caught.** The fault that puts the ladder source's gate on vss was caught by supply_shift only through a nonzero trim word (+0.35 C at slow_cold with word 129 on commit e16627c). With the drawn bias the trim at 30 C ended on word 0 at every corner, and the shift was -0.06 to -0.09 C (`.ci/run` of commit a18588a), so the fault became a listed miss. The cause was in the bench, not the fault. With its gate on vss the ladder source is set by the supply, and word +127 moves the reading 3.1 times as far as on a clean part at 1.62 V and 4.9 times at 1.98 V, so V_CAL moves with the supply by far too much. A part that needs no trim holds word 0, where no segment is in the path, and hides it. A trimmed part can hold any word, so model_supply now reads the shift with the trimmed word and with each end word held (+127 and -127) and gives the largest, with its sign. At typical the fault gives -0.072 C at word 0, -25.4 C at +127 and +63.0 C at -127, against +0.0046, -0.0011 and +0.0008 C clean (`signoff sim signoff/leitho.toml model_supply --corner typical`, on a copy with the fault applied and on the project).
