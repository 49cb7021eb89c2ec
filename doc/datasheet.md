# leitho datasheet

leitho is a trimmed BJT temperature sensor for a SKY130 radio transceiver. It is specified to read the
die temperature from -40 to 105 C within +-3.0 C after one trim at 30 C, from 1.62 to 1.98 V with a
1 MHz clock. A PTAT bias drives a 1:8 pnp_05v5 core, and a second-order single-bit CIFF switched-capacitor
modulator balances the charge of alpha·dVBE against that of VBE + V_CAL, so the mean mu of the
bitstream BS gives the temperature as T = A·mu + B. V_CAL comes from a binary-weighted res_high_po
ladder fed by a copy of the PTAT current, and the trim word sets it with its sign.

The sensor logic sits beside the macro. During production trim its trim controller drives RESET_N,
CHOP and TRIM from the bitstream, runs an eight-step search of 8,192-clock counts toward the code that
the tester writes for its known temperature, and leaves the best word on its fuse pins. In use, its
temperature reader reads the bitstream in a precise or a fast mode into a temperature word and an
over-temperature flag for the radio.

## Pins

The macro has these pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz clock, phi1 while high and phi2 while low |
| RESET_N | in | held low for one clock to clear both integrators before a reading |
| CHOP | in | toggled at the middle of a reading |
| TRIM[6:0] | in | trim magnitude |
| TRIM[7] | in | trim sign, which exchanges the calibration nodes |
| BS | out | bitstream, 1 when the VBE and calibration branch is selected |

The sensor logic has these pins.

| pin | direction | function |
|---|---|---|
| clk | in | the macro's 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| select | in | 0 gives the macro's pins to the trim controller, 1 to the reader; they move only while no trim runs |
| fused[7:0] | in | the trim word from the fuses, on TRIM except during a trim |
| start | in | starts a trim while select is 0 |
| target[13:0] | in | count that the tester writes for its known temperature, round(8192·(T - B)/A) |
| fuse[7:0] | out | the tested word whose count came nearest the target |
| done | out | asserted when the search has ended |
| error | out | asserted when the target is above 8192, with the trim word left at zero |
| fast | in | 1 for fast readings, 0 for precise ones, taken at the start of each reading |
| threshold[15:0] | in | signed, in 1/16 C, the word at or above which hot is set |
| hysteresis[7:0] | in | in 1/16 C, how far below threshold a word must fall to clear hot |
| temp[15:0] | out | signed temperature word in 1/16 C, zero after reset |
| temp_fast | out | 1 when the word on temp came from a fast reading |
| valid | out | high for one clock with each new word |
| hot | out | the over-temperature flag, low after reset |
| bs | in | the macro's BS |
| chop, reset_n, trim[7:0] | out | drive the macro's CHOP, RESET_N and TRIM |

## Reading modes

The reader runs readings back to back while select gives it the macro's pins. Each reading is one reset clock and a window read through the triangular window, with CHOP raised at its middle. The word on temp is the curvature-corrected reading in 1/16 C, and valid marks each new word a fixed time after the window's last clock. The mode is taken at the start of a reading, so a change takes effect with the next one. The accuracy of the precise mode is the error after the 30 C trim over -40 to 105 C, and that of the fast mode the error of one untrimmed 64-clock reading at 27 C.

| mode | window | a word every | word after the window | one count | accuracy |
|---|---|---|---|---|---|
| precise | 256 clocks | 257 clocks (257 us) | 32 clocks | 0.042 C | `trim_error_corrected` -1 to 1 C: -0.9137 to 1.04 (20 samples) at typical, -0.7871 to 0.9153 (20 samples) at slow_cold, -0.9137 to 0.957 (20 samples) at fast_hot (model, run 2d710dd) |
| fast | 64 clocks | 65 clocks (65 us) | 32 clocks | 0.671 C | `fast_reading_error` -2 to 2 C: -0.251 at typical (schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network, run 2d710dd) |

On the typical corner's model (`python3 -m leitho.fast_mode tests/cases/model_typical.svh` of commit 6c0ea5d), 64-clock readings from -40 to 105 C lay within 2.29 counts (1.54 C) of 8,192-clock readings at the same temperature, and 256-clock readings within 0.089 C. The fast reading fell by up to 3 counts while the temperature rose.

The flag hot is judged on every word of either mode. A word at or above threshold sets it, and a word below threshold less the hysteresis clears it. A hysteresis below 33 (2.06 C) is raised to 33, three counts of the fast window, so the flag does not chatter on a fast reading that sits at the threshold.

## Operating conditions

Every row is judged at these corners unless its table entry says otherwise.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 C | nominal |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 105 C | low |

## Results

Every figure below is taken from the tables that `signoff run` left for each configuration. The run column names the commit that the run was made on. The source column says whether the figure comes from the model, the schematic or the extracted layout. "Pending" marks a row that is listed in signoff/pending, and "not judged" a corner that the row does not judge.

### leitho

`signoff run signoff/leitho.toml` of commit 2d710dd ended SIGNOFF PASS.

| row | limit | typical | slow_cold | fast_hot | status | source | run |
|---|---|---|---|---|---|---|---|
| `trim_error`: reading error from -40 to 105 C after one trim at 30 C, worst of the sweep with its sign (model) | -3 to 3 C | -0.2794 to 1.238 (20 samples) | -0.2714 to 1.112 (20 samples) | -0.2963 to 1.154 (20 samples) | pass | model | 2d710dd |
| `trim_error_before`: the same sweep with the trim word at zero, printed beside trim_error (model) | none | -1.168 to 1.057 (20 samples) | -1.344 to 1.107 (20 samples) | -1.125 to 1.07 (20 samples) | printed (stretch) | model | 2d710dd |
| `trim_error_stretch`: stretch: error after trim within 1.5 C (model) | -1.5 to 1.5 C | -0.2794 to 1.238 (20 samples) | -0.2714 to 1.112 (20 samples) | -0.2963 to 1.154 (20 samples) | pass (stretch) | model | 2d710dd |
| `trim_code_margin`: codes between the trim word that the search leaves and the nearer end code, +127 or -127 (model) | at least 1 codes | 119 to 127 (20 samples) | 117 to 127 (20 samples) | 121 to 127 (20 samples) | pass | model | 2d710dd |
| `dvbe_mismatch`: sigma of the 1:8 core's dVBE at 27 C over mismatch, so that 3 sigma stays within 0.5 mV (extracted core) | at most 0.1666 mV | 0.1309 (sigma of 30) | not judged | not judged | pass | extracted layout | 2d710dd |
| `ota1_gain`: DC loop gain of the first integrator's OTA with its capacitors | at least 60 dB | not judged | 62.85 | not judged | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `ota1_phase_margin`: phase margin of the first integrator's loop with its capacitors, the worse of the phi1 and phi2 setups, at every corner | at least 55 deg | 66.28 | 65.61 | 66.34 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `ota2_gain`: DC loop gain of the second integrator's OTA with its capacitors | at least 60 dB | not judged | 69.72 | not judged | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `ota2_phase_margin`: phase margin of the second integrator's loop with its capacitors, the worse of the phi1 and phi2 setups, at every corner | at least 55 deg | 57.45 | 56.05 | 56.97 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `latch_resolve`: clock edge to a valid SR latch output for a 1 mV input of either sign, worst of both | at most 20 ns | not judged | 1.283 | not judged | pass | schematic | 2d710dd |
| `bias_phase_margin`: phase margin of the PTAT bias amplifier's loop, at every corner | at least 55 deg | 83.11 | 59.45 | 85.05 | pass | configured | 2d710dd |
| `bias_startup`: PTAT bias current within 1% of its final value, worst of a supply ramp and a start from the zero-current state | at most 50 us | 16.69 | 16.41 | 17.36 | pass | configured | 2d710dd |
| `supply_shift`: reading at 27 C with 1.98 V less the reading with 1.62 V, trim word held (model) | -0.3 to 0.3 C | 0.0047 | -0.0056 | 0.0013 | pass | model | 2d710dd |
| `reading_typical`: whole sensor on transistors, 256 clocks through a sinc2 window, trim word zero, reading less die temperature | -3 to 3 C | 0.0429 | not judged | not judged | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `reading_corners`: the same run at every corner, before trim, within the range that the trim must correct | -5 to 5 C | 0.0429 | -0.2382 | 0.665 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `supply_current`: mean supply current of the whole sensor over the 256-clock run (transistors) | at most 40 uA | 37.31 | not judged | not judged | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `model_agreement`: bitstream mean of the model less that of the transistors over the same 256-clock sinc2 window, in C | -1 to 1 C | -0.126 | 0.0844 | -0.3753 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `logic_bench`: self-checking bench of the trim controller around the sensor model | at most 0 failures | 0 | not judged | not judged | pass | configured | 2d710dd |
| `logic_reset`: outputs that are unknown after reset in Icarus | at most 0 outputs | 0 | not judged | not judged | pass | configured | 2d710dd |
| `flow_violations`: detailed-route DRC and antenna violations of the trim controller in the kit's stock OpenROAD flow | at most 0 violations | 0 | not judged | not judged | pass | configured | 2d710dd |
| `flow_slack_slow`: worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns | 0.9214 | not judged | not judged | pass | configured | 2d710dd |
| `flow_slack_fast`: worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns | 0.2523 | not judged | not judged | pass | configured | 2d710dd |
| `fast_reading_error`: whole sensor on transistors, 64 clocks through a sinc2 window, trim word zero, corrected reading less die temperature; 2.5 counts of 0.671 C, above the model's worst 2.29 counts between 64-clock and 8,192-clock readings from -40 to 105 C in 0.05 C steps (runs/fast_mode.txt), plus 0.3 C for the 256-clock reading's own error at typical (transistors) | -2 to 2 C | -0.251 | not judged | not judged | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `trim_error_corrected`: stretch: the same sweep after trim read with the curvature-corrected reading, worst with its sign (model) | -1 to 1 C | -0.9137 to 1.04 (20 samples) | -0.7871 to 0.9153 (20 samples) | -0.9137 to 0.957 (20 samples) | fail (stretch) | model | 2d710dd |
| `read_logic_bench`: self-checking bench of the temperature reader and the pin select around the sensor model: each word within one LSB of the project's reading of the same bits, exact window counts, flag, cadence and pins | at most 0 failures | 0 | not judged | not judged | pass | configured | 2d710dd |
| `read_logic_reset`: outputs of the sensor logic, the reader's among them, that are unknown after reset in Icarus | at most 0 outputs | 0 | not judged | not judged | pass | configured | 2d710dd |
| `trim_polarity`: first integrator's BS = 1 step at trim words +127 and -127 against V_CAL/VBE, CHOP low (transistors) | 0.8 to 1.2 | 1.078 | 0.9832 | 1.047 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `trim_polarity_chopped`: the same with CHOP high, so the calibration capacitor's node order is inverted by the chop (transistors) | 0.8 to 1.2 | 1.013 | 1.014 | 1.021 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `chop_decision`: with CHOP changed at clock 6, the first inverted decision is the one made in clock 6, so the decision held across the boundary is used as it stands (transistors) | exactly 6 clock | 6 | 6 | 6 | pass | schematic | 2d710dd |
| `ota2_offset`: sigma of OTA2's input offset at 27 C over mismatch; its step at the chop moves a 256-clock reading by 0.075 C per mV, which the 8,192-clock trim count does not see, so 3 sigma stays within a 0.3 C budget line (schematic) | at most 1.33 mV | 1.156 (sigma of 30) | not judged | not judged | pass | schematic, with the extracted folded_cascode, ptat_bias | 2d710dd |
| `comparator_offset`: sigma of the StrongARM's input offset at vcm over mismatch, both inputs on equal 200 fF nodes, at 1.8 and 1.98 V; a third of the 20.7 mV that the loop tolerates with the inputs exchanged at the chop, from python3 -m leitho.tolerance (schematic) | at most 6.9 mV | 5.49 to 5.918 (2 runs) | not judged | not judged | pass | schematic, with the extracted ptat_bias | 2d710dd |
| `reading_noise_estimate`: rms noise of one 256-clock sinc2 reading, an estimate from .noise of the sampling network and OTA1 that takes the noise as white from clock to clock (schematic) | none | 0.1256 | not judged | not judged | printed (stretch) | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `reading_dc_agreement`: the 256-clock transient reading less the reading that the bias and core's operating point predicts at the same corner and temperature, so that the model's DC figures leave it half of model_agreement's 1.0 C (transistors) | -0.5 to 0.5 C | 0.0844 | -0.0182 | 0.2804 | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |
| `bias_phase_margin_high_supply`: the bias loop's phase margin at ss, -40 C and 1.98 V, where a start-up that is not released raised the bias current by 30% and cut the margin to 45 deg (schematic) | at least 55 deg | not judged | 87.48 (vdd=1.98) | not judged | pass | schematic, with the extracted ptat_bias | 2d710dd |
| `core_loading_dvbe`: dVBE that C_PTAT takes from the core at the end of each phase in a 12-clock transistor run less the model's, which settles each phase from its charge sharing; a tenth of the 0.5 mV that an average-current view of the loading predicts, 0.14 C (transistors and model) | -50 to 50 uV | 22.6 | 14.03 | 18.59 | pass | model | 2d710dd |
| `core_loading_vbe`: VBE that Cu takes from ve1 at the end of phi1 in the same run less the model's, 0.05 C (transistors and model) | -200 to 200 uV | -18.72 | 15.96 | -33.3 | pass | model | 2d710dd |
| `supply_current_mismatch`: largest mean supply current of 20 mismatch seeds over eight clocks of the whole sensor, so that the 40 uA of supply_current holds for every part and not only the nominal one (transistors) | at most 40 uA | 35.72 to 38.63 (20 samples) | not judged | not judged | pass | schematic, with the extracted bipolar_core, folded_cascode, ptat_bias, sc_network | 2d710dd |

### core

`signoff run signoff/core.toml` of commit 2d710dd ended SIGNOFF PASS.

| row | limit | typical | slow_cold | fast_hot | status | source | run |
|---|---|---|---|---|---|---|---|
| `dvbe_mismatch`: sigma of the 1:8 core's dVBE at 27 C over mismatch on the extracted layout, so that 3 sigma stays within 0.5 mV | at most 0.1666 mV | 0.121 (sigma of 30) | not judged | not judged | pass | extracted layout | 2d710dd |

### sc_network

`signoff run signoff/sc_network.toml` of commit 2d710dd ended SIGNOFF PASS.

| row | limit | typical | slow_cold | fast_hot | status | source | run |
|---|---|---|---|---|---|---|---|
| `alpha_error`: C_PTAT/Cu of the extracted network less the schematic's at the same corner, each the charge that a step on ve8 or ve1 moves through its transmission gate into vg1 with every plate driven as in phi2. T = A mu + B with A = 687.2 C gives dT = A mu (1 - mu) d(alpha)/alpha, at most 171.8 C per unit of relative error (mu = 0.5, inside the 0.36 to 0.58 of -40 to 105 C), so 0.006 of alpha = 10.758 is 0.096 C, under 0.1 C (extracted layout against schematic) | -0.006 to 0.006 | -0.00054 | -0.000575 | -0.00048 | pass | extracted layout | 2d710dd |
| `phase_charge_offset`: net charge that one clock's phase edges leave in vg2, held at vcm by an ideal integrator with x1 and x2 at vcm and the phases from the phase generator, over the C2s that a 10 mV step of vg2 draws in the same run, so a positive figure is the OTA2 offset (vg2 above vcm) that moves the same charge. The extracted network's figure less the schematic's, whose own switch charge (0.1 to 1.1 mV at the three corners) is not the drawing's. A 256-clock reading moves by 0.075 C per mV of OTA2 offset, so 0.67 mV is 0.05 C (extracted layout against schematic) | -0.67 to 0.67 mV | 0.4072 | 0.4944 | 0.4002 | pass | extracted layout | 2d710dd |

### folded_cascode

`signoff run signoff/folded_cascode.toml` of commit 2d710dd ended SIGNOFF PASS.

| row | limit | typical | slow_cold | fast_hot | status | source | run |
|---|---|---|---|---|---|---|---|
| `ota_offset`: sigma of the drawn OTA's input offset at 27 C over mismatch, as a follower of vcm with the real bias, held to the bound of the project's ota2_offset row (extracted layout) | at most 1.33 mV | 1.212 (sigma of 30) | not judged | not judged | pass | extracted layout | 2d710dd |

### ptat_bias

`signoff run signoff/ptat_bias.toml` of commit 2d710dd ended SIGNOFF PASS.

| row | limit | typical | slow_cold | fast_hot | status | source | run |
|---|---|---|---|---|---|---|---|
| `bias_phase_margin`: phase margin of the PTAT bias amplifier's loop on the extracted layout, at every corner | at least 55 deg | 83.11 | 59.45 | 85.05 | pass | extracted layout | 2d710dd |

## Curves

### Error after trim

The error after trim is drawn against die temperature at every corner and mismatch seed, read with the linear reading and with the curvature-corrected one, and the error before trim is drawn beside them. The correction is zero at the 30 C trim point, so both readings share the tester's target count. The curves come from `make model-curves` of commit e6b4ec4. The limit of +-3.0 C after trim is dashed.

![error after and before trim](plots/trim_error.png)

| corner | runs | worst error before trim (C) | worst error after trim (C) | worst error after trim, corrected (C) |
|---|---|---|---|---|
| typical | 20 | -1.168 | +1.238 | +1.040 |
| slow_cold | 20 | -1.344 | +1.112 | +0.915 |
| fast_hot | 20 | -1.125 | +1.154 | +0.957 |

### First integrator's loop gain

The loop gain of the first integrator is drawn in both phase setups at every corner, from `make loopgain` of commit b2db3dc. The phase margin is 180 deg plus the phase where the gain passes 0 dB.

![first integrator loop gain](plots/ota1_loopgain.png)

### Drawn blocks

The core as drawn, from `make layout-plot` of commit fda2690.

![drawn core](plots/bipolar_core.png)

The switched-capacitor network as drawn, from `make layout-plot` of commit 50515c0.

![drawn switched-capacitor network](plots/sc_network.png)

The OTA as drawn, from `make layout-plot` of commit 4bd7458.

![drawn OTA](plots/folded_cascode.png)

The PTAT bias as drawn, from `make layout-plot` of commit 0ec1a6b.

![drawn PTAT bias](plots/ptat_bias.png)
