# leitho

leitho is a trimmed BJT temperature-sensor macro for a SKY130 radio transceiver. A PTAT bias drives a
1:8 pnp_05v5 core, and a second-order single-bit CIFF switched-capacitor modulator balances the charge
of alpha·dVBE against that of VBE + V_CAL. The mean mu of its bitstream BS gives the die temperature as
T = A·mu + B. V_CAL comes from a seven-segment binary-weighted res_high_po ladder with a polarity switch,
fed by a copy of the PTAT current, so one trim at 30 C removes the spread of VBE. The macro runs from
1.62 to 1.98 V with a 1 MHz clock.

A SystemVerilog trim controller runs the production trim outside the macro and leaves the chosen word on
its fuse pins. A real-number SystemVerilog model of the macro, whose parameters come from block
simulations at each corner and mismatch sample, carries the records that are too long for the transistor
benches: the trim at 30 C and the sweep from -40 to 105 C after it, over three corners and 20 seeds.

## Block diagram

```
            pbias/pcasc/nbias/ncasc, vcm
 ptat_bias ──────────────┬──────────────┬────────────────────────────┐
  (dVBE/R, amplifier,    │              │                            │
   start-up)       bipolar_core    trim_ladder ◄── TRIM[6:0], TRIM[7] │
                   ve1, ve8         cal_p, cal_n                     │
                         │              │                            │
                         ▼              ▼                            ▼
             sc_network: C_PTAT = alpha·Cu on ve1/ve8, Cu on ve1, Cu on cal_p/cal_n
                         │
              ┌── integrator 1 (folded_cascode) ── integrator 2 (folded_cascode)
              │          x1 ──────────── a1 ──┐        x2 ── a2 ──┐
              │                               ▼                   ▼
              │                  passive CIFF sum, matched reference
              │                               ▼
              │                        input_exchange ──► strongarm_latch ──► sr_latch ──► BS
              │                               ▲                                        │
 CLK, CHOP ──► phase_generator (phi1, phi2, advanced phases, latch clock, swaps, select) ◄┘
```

At the chop boundary both integrating capacitors swap plates and the comparator's inputs are exchanged,
so that every signal charge, every state and the comparator's own offset change sign together.

Each block is one SPICE subcircuit in `circuit/`. `circuit/modulator.spice` and `circuit/leitho.spice`
are the parents that the benches include.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz; phi1 while high, phi2 while low |
| RESET_N | in | low for one clock clears both integrators before a reading |
| CHOP | in | toggled at the middle of a reading (between clocks 127 and 128 of 256) |
| TRIM[6:0], TRIM[7] | in | trim magnitude and sign |
| BS | out | bitstream; 1 selects the VBE and calibration branch |

## Trim controller

`rtl/trim_controller.sv` runs the production trim outside the macro. On start it drives trial word zero,
holds RESET_N low for one clock and counts BS = 1 over the next 8,192 clocks, with CHOP low for the first
4,096 and high for the last 4,096. A first count above the target gives sign 0, the positive V_CAL that
lowers the count, and any other gives sign 1. Seven more counts try TRIM[6] down to TRIM[0], each on top
of the bits kept so far, and a bit is kept while its count stays on the same side of the target as the
first count. The controller keeps every tested word's distance from the target and, when it asserts
done, leaves the nearest word (the first one on a tie) on FUSE and on TRIM. A trim takes 8 x 8,194
clocks, 65.6 ms at 1 MHz. A target above 8192 is refused at start with error and done asserted and both
words at zero.

CHOP, RESET_N and TRIM change on the falling edge of clk, because the macro registers CHOP and RESET_N on
the rising edge delayed through its phase generator, by several nanoseconds and most at the slow corner.
TRIM drives the ladder directly and is not registered. BS is sampled on the rising edge, which takes the
bit of the clock before it.

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock |
| rst_n | in | asynchronous reset, active low |
| start | in | begins a trim when high at a falling edge while no trim runs |
| target[13:0] | in | round(8192 (T - B) / A) for the tester's known temperature T, taken at start |
| bs | in | the macro's bitstream |
| chop, reset_n, trim[7:0] | out | to the macro's CHOP, RESET_N and TRIM pins |
| fuse[7:0] | out | the chosen word, zero until done |
| done | out | high from the end of a trim or a refusal until the next start |
| error | out | high when the target was above 8192 |

The command bench trim_logic (`benches/trim_logic.py`) compiles and runs two Icarus benches from `rtl/tb/`.
The search bench follows the pins as the macro registers them and counts failures. It checks one reset
clock before every count, exactly 8,192 counted clocks with CHOP high for the second 4,096, a steady
trial word, each trial word against a reference search on the counts that it sees on BS, the word on
FUSE against the nearest tested count, done, and the refused targets 8193 and 16383. It runs six
searches on a sensor model at -40, 30 and 105 C, with targets that need either sign and one beyond the
trim range, and four on scripted bitstreams that expose a count window one clock off or a lost bit at
either end or at the chop. The sensor model is the project's real-number model (below) with the typical corner's block parameters
from `tests/cases/model_typical.svh`, which `make model-case` writes. The reset
test checks that no output is unknown after the reset is released at power-up, in the middle of a count
and after a refused target.

`signoff sim signoff/leitho.toml trim_logic --corner typical` of commit e0cfec5 printed `failures = 0`
and `unknown_outputs = 0` in 13 s. The planted fault `tests/faults/trim_controller_chop_early.patch`
raises CHOP one clock early, and `signoff run signoff/leitho.toml --only faults` of commit e0cfec5 found it
with 88 failures of logic_bench.

## Temperature reader

`rtl/temp_reader.sv` turns the bitstream into a temperature word for the radio. It runs readings back to
back whenever it holds the macro's pins. Each reading starts with one reset clock (RESET_N low, CHOP
low), counts BS through a triangular (sinc2) window of two boxcars convolved, raises CHOP for the second
half of the window, and ends with the next reading's reset clock. The window is the one that every bench
reads: its peak is on the last clock before the chop and its last clock carries no weight.

| mode | window | a word every | count at full scale | one count |
|---|---|---|---|---|
| precise (fast = 0) | 256 clocks | 257 clocks, 257 us at 1 MHz | 16,384 | 0.042 C |
| fast (fast = 1) | 64 clocks | 65 clocks, 65 us at 1 MHz | 1,024, scaled by 16 | 0.671 C |

The mode is taken at the edge that starts a reading and holds to its end, so a change takes effect
with the next reading. The word follows 32 clocks after the window's last clock, as the reading

T = A mu + B + s (mu - mu_t) + c (mu - mu_t)^2, with mu_t = (30 C - B) / A,

in signed 1/16 C, where A, B, s and c come from `leitho/reading_fit.toml`. The correction
vanishes at the trim point, so the tester's target count for the 30 C trim is the one that the linear
reading gives. The reader evaluates it about the trim point's count in Horner form, one bit of the count
a clock, with 20 fraction bits, and rounds once. `python3 -m leitho.reader_fit` writes the coefficients
into `rtl/reading_fit.svh`, whose macros are the module's parameter defaults, and checks that every
count from 0 to 16,384 gives a word within a quarter LSB of the reading fit and inside 16 signed bits.
`make netlists` fails when the committed header is stale.

`make fit` fits A and B by least squares on the typical corner's DC sweep from -40 to 105 C. `make
curvature` fits s and c on the typical corner's nominal model after its trim at 30 C, read over 8,192
clocks every 2.5 C, and leaves out the fit's own constant, which is that part's trim residual. A refit
of A and B writes s and c as zero until `make curvature` runs again. The sensor bench reads its
transistor runs with the corrected reading and prints the linear figures beside them. The locked row
trim_error stays on the linear reading, and the stretch row trim_error_corrected reads the same sweeps
with the correction.

The over-temperature flag hot is judged on every word of either mode. It is set by a word at or above
threshold and cleared by a word below threshold less the hysteresis, and it holds between the two. The
reader raises a hysteresis below 33 (2.06 C) to 33, because the fast reading can fall by up to three
counts while the temperature rises (`make fast-mode`, `runs/fast_mode.txt`), and a smaller band would
let the flag chatter. A dropped reading leaves the flag as it is, and a reset clears it.

### Sensor logic and the shared pins

`rtl/sensor_logic.sv` is the digital block beside the macro. It holds the trim controller and the reader
and gives the macro's pins to one of them.

| port | direction | function |
|---|---|---|
| clk | in | the macro's 1 MHz clock |
| rst_n | in | asynchronous reset, active low, released inside after two falling edges |
| select | in | 0 gives the pins to the trim controller, 1 to the reader |
| fused[7:0] | in | the trim word from the fuses, on TRIM except during a search |
| start, target[13:0] | in | the trim controller's, as above; start is ignored while select is 1 |
| fuse[7:0], done, error | out | the trim controller's, as above |
| fast | in | 1 for fast readings, 0 for precise ones |
| threshold[15:0] | in | signed, 1/16 C, the flag's set point |
| hysteresis[7:0] | in | 1/16 C, the flag's band below the set point, at least 33 |
| temp[15:0] | out | signed, 1/16 C, the last word, zero after reset |
| temp_fast | out | 1 when the last word came from a fast reading |
| valid | out | high for one clock when a new word is on temp |
| hot | out | the over-temperature flag, low after reset |
| bs | in | the macro's BS |
| chop, reset_n, trim[7:0] | out | the macro's CHOP, RESET_N and TRIM |

| pin | while select gives the controller the pins | while it gives the reader the pins |
|---|---|---|
| CHOP | the controller's: low when idle, high in the second half of each count | the reader's: low in each reset clock and first half, high in the second half |
| RESET_N | the controller's: high when idle, low in the reset clock of each count | the reader's: low in each reset clock |
| TRIM | the trial word during a search, the fused word otherwise | the fused word |

select passes two falling-edge flops, and the pins move only while no search runs. A select that asks
for the reader during a search takes effect when the search ends. When the reader loses the pins, the
reading in progress is dropped with no word, and the next reading after it gets them back starts with its
own reset clock. Every pin source is a falling-edge register, so CHOP, RESET_N and TRIM change on the
falling edge, half a clock before the macro registers CHOP and RESET_N. The reader takes BS on the falling edge, in
the middle of the clock that made the decision, and the trim controller on the rising edge after it.

The command bench read_logic (`benches/read_logic.py`) compiles two Icarus benches from `rtl/tb/`
around the sensor logic. The first runs a trim on the model with the typical corner's block parameters
(`tests/cases/model_typical.svh`), fuses the word and reads in both modes at -40, 27 and 105 C, on
ramps up and down through thresholds of 75 C and -20 C, with the die held 0.2 C about the threshold,
with mode changes at counted clocks 1 to 255, on scripted windows, across select changes in the middle of
a reading and of a search, and across a reset in the middle of a reading. It checks every window's
length and CHOP against the mode at its start, TRIM against the fused word, and each word's clock.
Python then checks each word within one LSB of the project's corrected reading of the same bits, each
window's count exactly against the triangle's weights, the scripted windows against counts typed into
`leitho/reader_check.py`, the flag against threshold and hysteresis word by word, and the spacing of
257 and 65 clocks. The second bench checks that no output is unknown after reset at power-up, in the
middle of a reading of each mode, of a trim count and after a refused target.

`make read TEMP=<C> MODE=precise|fast` runs the block simulations of the typical corner, trims the model
at 30 C through the sensor logic and prints three words and the flag at TEMP. A temperature outside -40
to 105 C or another mode stops it with a message and exit code 2.

## Model

`model/leitho_model.sv` is a real-number SystemVerilog model of the macro with its pins, run in Icarus
Verilog. It follows the transistor circuit's timing: CHOP and RESET_N are registered at the rising edge,
the comparator fires on the sum at the rising edge with its inputs exchanged one clock after chop_r
changes, and BS moves 3 ns later. Each block is an equation whose coefficients are fitted to block
simulations of the same corner and mismatch sample.

| block | equation in the model | taken from |
|---|---|---|
| core | VBE = VG0 (1 - T/Tr) + VBE(Tr) T/Tr - eta Vt ln(T/Tr), dVBE = Vt ln(n) + d0 + d2 (T - Tr)^2, Tr = 27 C | DC temperature sweep of bias, core, ladder and OTAs in one deck |
| bias | I(T) = I(Tr) (T/Tr)^m, which scales the emitters' conductance | the same sweep, and an AC run of ve1 and ve8 at the corner's temperature |
| trim ladder | V_CAL = s (V0(T) + sum of b_k V_k(T)), each V a cubic in T, s = -1 when TRIM[7] is set | the same sweep at word zero, each bit alone and -127 |
| integrators | x + Q/Cint with the virtual ground at Vos - out/A, out = A/(A+1) (x + Vos), A and Vos quadratic in T | each OTA in a gain-of-10 amplifier of 1 and 10 GOhm, driven to +-5 mV |
| sampling | Q = sum of C (V at the end of phi2 - V at the end of phi1) over the bottom plates, each core node shared with the plates that join it and settled with its conductance | the charge that each capacitor group of sc_network moves from a stepped port into its held node, every plate driven as in phi2, with its mismatch draw |
| chop | both states negated when chop_r changes, node order inverted, comparator inputs exchanged one clock later | the phase generator's registers |
| quantizer | BS = 1 when the CIFF sum, negated while the inputs are exchanged, is above the latch offset | a bisection of the StrongARM at vcm |
| reading | the 256-clock sinc2 mean (`model/sinc2_mean.sv`), which the benches check against the project's own sinc2 mean | |

`leitho/blocks.py` writes and runs the three ngspice sessions, and `leitho/model_params.py` fits them and
writes `model_params.svh`, which the model includes. A fit that leaves more than 50 uV on VBE, 5 uV on
dVBE or a fortieth of the LSB on a ladder segment stops the bench. Every bench that uses the model runs its own block
simulations, so nothing is shared between benches or cached.

| bench | what it runs | figures |
|---|---|---|
| model_trim | the production trim at 30 C through `rtl/trim_controller.sv` around the model, then readings from -40 to 105 C in 5 C steps with the word on FUSE and with word zero, at every corner over 20 seeds | error_after_c and error_before_c (worst with its sign, linear reading), error_after_corrected_c (corrected reading), code_margin, word |
| model_supply | block simulations at 1.62 and 1.98 V, the trim on the 1.62 V blocks, and an 8,192-clock sinc2 reading at 27 C with each, which resolves the shift far below 0.01 C. It reads the shift with the trimmed word held and with each end word (+127 and -127) held, because a trimmed part can hold any word | shift_trimmed_c, shift_plus127_c, shift_minus127_c, and shift_c, the largest of them with its sign |
| sensor | the model read over the same 256-clock window as the transistor run, with the same reset and chop | agreement_c, model_mu |
| core_loading | the model's core voltages at the end of each phase against a 12-clock transistor run of the whole sensor | sampled_dvbe_error_uv, sampled_vbe_error_uv |
| trim_logic | the controller's self-checking bench around the model | failures, unknown_outputs |
| read_logic | the sensor logic's self-checking bench around the model: a trim, then readings in both modes | failures, unknown_outputs |

`make trim TEMP=30 TARGET=<code>` runs the production trim on the model with the typical corner's block
parameters and prints the word and the count that it reached with that word. A temperature outside -40
to 105 C, or a target that is not a whole number from 0 to 8192, stops it with a message and exit code 2.

`make trim TEMP=30 TARGET=3759` on commit 1666fcd printed:

```
$ make trim TEMP=30 TARGET=3759
trimming at 30 C toward count 3759 (the reading fit puts 30 C at 3759)
trim word = 130 (0x82, signed -2)
count = 3759 of target 3759
```

## Results

Each figure comes from the `signoff run signoff/leitho.toml` of one `.ci/run` on commit 6af78b2, in a
fresh clone with an empty HOME: 33 of 33 spec items were met, and three of the four planted faults were
caught. The fourth, the ladder fault, was a fault of the schematic alone, which the drawn ladder no
longer reads, so that run ended `SIGNOFF FAIL`. It is now drawn in the layout as well (commit cffd47a,
`doc/notes.md`), which changes no circuit and no row, and it moves supply_shift to 61.2 to 63.0 C. The bipolar core, the PTAT bias, both OTAs, the
switched-capacitor network, the trim ladder, the StrongARM latch, the input exchange and the SR latch are
simulated from their extracted layouts. The phase generator is simulated as transistors from its
schematic with junction areas and estimated wire loads. Model rows take their parameters from block
simulations of the same corner and seed. "Not judged" marks a corner that the row does not judge.
`doc/datasheet.md` was built from the run of commit 2d710dd, on four drawn blocks, and has not been
built again since.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| trim_error: error after the 30 C trim, -40 to 105 C, over 20 seeds, linear reading (model) | -3.0 to 3.0 C | -0.25 to +1.07 | +0.23 to +1.03 | -0.23 to +1.24 | model_trim |
| trim_error_corrected: the same read with the corrected reading (stretch, printed, listed as missed) | -1.0 to 1.0 C | -0.91 to +0.87 | -0.87 to +0.83 | -1.04 to +1.04 | model_trim |
| trim_error_before: the same with word zero (printed) | none | -1.22 to +1.10 | -1.25 to +1.10 | -1.24 to +1.11 | model_trim |
| trim_code_margin: codes left to the nearer end code, least of 20 seeds (model) | 1 code | 119 | 117 | 120 | model_trim |
| supply_shift: reading at 27 C over 8,192 clocks, 1.98 V less 1.62 V, the largest of the trimmed word and both end words held (model) | -0.3 to 0.3 C | -0.0044 | -0.0056 | +0.0014 | model_supply |
| model_agreement: model less transistors over the same 256-clock window | -1.0 to 1.0 C | -0.34 | -0.08 | -0.17 | sensor |
| logic_bench and logic_reset: failures and unknown outputs of the controller's benches | 0 | 0, 0 | not judged | not judged | trim_logic |
| flow_violations, flow_slack_slow, flow_slack_fast: the sensor logic's routed block, the trim controller in it | 0, 0 ns, 0 ns | 0, 0.921, 0.252 | not judged | not judged | trim_flow |
| read_logic_bench and read_logic_reset: failures and unknown outputs of the reader's benches (project rows) | 0 | 0, 0 | not judged | not judged | read_logic |
| core_loading_dvbe: sampled dVBE, transistors less model (project row) | -50 to 50 uV | 38.2 | 22.9 | 33.3 | core_loading |
| core_loading_vbe: sampled VBE, transistors less model (project row) | -200 to 200 uV | -35.3 | 16.1 | -45.6 | core_loading |
| reading_typical: reading less die temperature, trim word zero, corrected reading | -3.0 to 3.0 C at typical | 0.25 | not judged | not judged | sensor |
| fast_reading_error: the same over a 64-clock window (project row) | -2.0 to 2.0 C at typical | -0.25 | not judged | not judged | sensor_fast |
| reading_corners: the same before trim | -5.0 to 5.0 C | 0.25 | -0.11 | 0.46 | sensor |
| supply_current | 40 uA at typical | 37.5 | not judged | not judged | sensor |
| supply_current_mismatch: worst of 20 seeds, eight clocks (project row) | 40 uA at typical | 36.0 to 38.8 | not judged | not judged | supply_current |
| reading_dc_agreement: transient reading less the DC prediction (project row) | -0.5 to 0.5 C | 0.29 | 0.11 | 0.07 | sensor |
| dvbe_mismatch: sigma of 30 seeds at 27 C, extracted core and bias | 0.1666 mV | 0.131 | not judged | not judged | core_dvbe |
| ota1_gain, extracted OTA | 60 dB at slow_cold | not judged | 62.9 | not judged | ota1_ac |
| ota1_phase_margin, worse phase setup | 55 deg | 66.3 | 65.6 | 66.4 | ota1_ac |
| ota2_gain, extracted OTA | 60 dB at slow_cold | not judged | 69.7 | not judged | ota2_ac |
| ota2_phase_margin, worse phase setup | 55 deg | 57.4 | 56.1 | 57.0 | ota2_ac |
| latch_resolve, 1 mV of either sign, extracted latch | 20 ns at slow_cold | not judged | 2.52 | not judged | latch |
| bias_phase_margin, extracted bias | 55 deg | 83.1 | 59.4 | 85.0 | bias_loop |
| bias_phase_margin_high_supply: at 1.98 V (project row) | 55 deg | not judged | 87.5 | not judged | bias_loop |
| bias_startup, worse of a ramp and a zero-current start | 50 us | 16.7 | 16.4 | 17.4 | bias_startup |
| trim_polarity: V_CAL step at +127 and -127, CHOP low (project row) | 0.8 to 1.2 | 1.05 | 1.03 | 1.03 | trim_step |
| trim_polarity_chopped: the same, CHOP high (project row) | 0.8 to 1.2 | 0.96 | 0.98 | 0.96 | trim_step |
| chop_decision: first inverted decision after CHOP at clock 6 (project row) | clock 6 | 6 | 6 | 6 | phase_generator |
| comparator_offset: sigma of 30 seeds at 1.8 and 1.98 V, extracted latch (project row) | 6.9 mV | 3.93, 4.21 | not judged | not judged | latch_offset |
| ota2_offset: sigma of 30 seeds, extracted OTA (project row) | 1.33 mV | 1.16 | not judged | not judged | ota_offset |
| reading_noise_estimate: rms noise of one reading, an estimate from .noise (stretch, no limit) | none | 0.126 C | not judged | not judged | noise |

The bitstream means were 0.454834 (typical), 0.357178 (slow_cold, -40 C) and 0.568909 (fast_hot, 105 C),
7452, 5852 and 9321 counts of 1/16384, against 7447, 5849 and 9326 in the CI run of 2d710dd, before the
ladder and the quantizer were drawn. A reading moves by a few counts for a change of 0.05 C
(`runs/trim_words.txt`), so these shifts are within the reading's own quantization. trim_step's two
chop states average to 1.003, 1.003 and 0.997 of the V_CAL step at the three corners.
The transistor rows read with the curvature-corrected reading, which moves them from the linear one
(printed beside each in the sensor bench's log) as the correction s (mu - mu_t) + c (mu - mu_t)^2 sets at
each corner's temperature: reading_typical from 0.255 to 0.253 C at 27 C, near the trim point, and
reading_corners by -0.25 C at -40 C (0.142 to -0.112 C) and by -0.19 C at 105 C (0.651 to 0.457 C).
reading_dc_agreement and model_agreement take the difference of two readings a few counts apart, so they
move by the correction's slope alone, under 0.003 C at every corner.
The noise estimate takes the noise charge of each clock as white. The chopped sinc2 window passes OTA1's
flicker noise between about 0.3 and 30 kHz with more than its white gain, so the true figure may be
about twice the estimate.

### Drawn core

The layout stage of the same `.ci/run` ends `SIGNOFF PASS` for `signoff/core.toml`: no DRC error in the
kit's KLayout deck or in Magic's full rules, an LVS match of 13 devices and 6 ports, 351.7 fF of
extracted wiring, 2668 um2, and a dVBE sigma of 0.121 mV over 30 seeds on the extracted core, fed by the
extracted bias. The
nine pnp_05v5_W3p40L3p40 units form a 3x3 common centroid with the ve1 unit in the centre. The source
pair and the cascodes sit beside it in interleaved rows with dummies at both ends.

![drawn core](doc/plots/bipolar_core.png)

### Drawn switched-capacitor network

`layout/sc_network.py` draws the 62 MIM units and 32 transmission gates of sc_network. The array has
22 columns of three units, in bands that each share one top-plate net (Cint1, the input capacitors,
C2s, Cint2, the sum and its reference), inside a ring of dummy units whose plates are shorted together
and tied to vss. In the input band the ten whole C_PTAT units and its 0.75 unit surround the Cu units
of the VBE and calibration branches, with the VBE unit in the centre. Each bottom plate drops to the
signal channel on metal2 under the plates, and each top plate is strapped on metal4 on the other side
of its column. The input band's straps rise to a bus above the ring and come down at the left, so no
wire of top1 or vg1 crosses or runs beside a wire of bp, bv, bc, ve1, ve8, cal_p or cal_n. The gates
form one row below the signal channel, with their clock tracks below them. Each pfet's gate line rises
from the clock channel in a lane 1.1 um from its gate, between two metal1 shields tied to the substrate
tap, and each gate that switches a floating plate has the plate on the side away from the lane.

The layout stage of the same `.ci/run` ends `SIGNOFF PASS` for `signoff/sc_network.toml`: no DRC error in the
kit's KLayout deck or in Magic's full rules, an LVS match of 126 devices and 35 ports (the 58 shorted
dummies are dropped), 776.6 fF of extracted wiring and 10399 um2.

The row alpha_error holds C_PTAT/Cu of the extracted network against the schematic's at the same
corner. The command bench sc_ratio (`benches/sc_ratio.py`) runs one deck on each netlist. It drives
every plate as in phi2, steps ve8, ve1 and the other ports in turn through 1 kOhm, and reads the charge
that each step moves into the held virtual ground from an AC run at 100 kHz. The model reads its
capacitors with the same deck. The bound follows from T = A mu + B: dT = A mu (1 - mu) d(alpha)/alpha
is at most 171.8 C per unit of relative error, so 0.006 of alpha = 10.758 is 0.096 C.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| alpha_error: C_PTAT/Cu, extracted less schematic | -0.006 to 0.006 | -0.00054 | -0.00058 | -0.00048 | sc_ratio |

At typical the extracted network moved these charges, in fF for a 1 V step (the sc_ratio deck of
`signoff run signoff/sc_network.toml` on the working tree of commit 003cdd4, whose network is that of the CI run).

| group | schematic | extracted |
|---|---|---|
| C_PTAT (ve8 into vg1) | 426.09 | 436.69 |
| Cu, VBE (ve1 into vg1) | 39.61 | 40.59 |
| Cu, calibration (cal_p into vg1) | 39.61 | 40.59 |
| Cint1 (x1 into vg1) | 356.45 | 374.55 |
| C2s (vcm into vg2) | 237.63 | 246.02 |
| Cint2 (x2 into vg2) | 950.52 | 988.19 |
| sum, 1.5 units (x1 into sum) | 60.08 | 61.91 |
| sum, 3 units (x2 into sum) | 118.82 | 123.04 |

Each input unit's strap crosses its own plate's edge, which adds about 0.98 fF a unit to top1 in
proportion to the units, so the ratio stays within 0.0006 of the schematic's. The planted fault
`tests/faults/sc_top1_over_bottom_plates.patch` leads the input band's straps down through the channel
like the other bands', across the tracks of bp, bv and bc. It moves alpha_error to -0.072 to -0.097.

![drawn switched-capacitor network](doc/plots/sc_network.png)

The sensor's benches in `signoff/leitho.toml` simulate this layout. The row phase_charge_offset holds the
charge that one clock's phase edges leave in vg2, as the OTA2 offset that would move the same charge,
extracted less schematic. The command bench sc_charge (`benches/sc_charge.py`) drives the network from
the phase generator with x1, x2 and vcm held and vg2 held by an ideal integrator, and reads C2s from a
10 mV step of vg2 in the same run. A 256-clock reading moves by 0.075 C per mV of OTA2 offset, so the
bound of 0.67 mV is 0.05 C. The planted fault `tests/faults/sc_t2i_lane_beside_top2.patch` turns t2i
so that its pfet's lane runs beside top2, and reads 0.81 to 0.91 mV.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| phase_charge_offset, bench's settings (limit -0.67 to 0.67 mV) | 0.41 | 0.49 | 0.40 |
| the same at reltol 2.5e-5 with a 5 ns step limit | 0.38 | 0.51 | 0.37 |
| the schematic's own switch charge as an OTA2 offset | 0.28 | 0.09 | 1.07 |

These come from `runs/sc_charge.txt`. The sensor's 256-clock reading at word zero, in counts of 1/16384,
from `make network` of commit 003cdd4 (`runs/network.txt`), with sc_network from its schematic and from
its layout:

| sc_network | typical | slow_cold | fast_hot |
|---|---|---|---|
| schematic, mu | 0.454712 (7450) | 0.357056 (5850) | 0.569092 (9324) |
| drawn, mu | 0.454529 (7447) | 0.356995 (5849) | 0.569214 (9326) |
| schematic, transient less DC | 0.210 C | 0.024 C | 0.198 C |
| drawn, transient less DC | 0.084 C | -0.018 C | 0.282 C |

### Drawn OTA

Both integrators use the drawn folded-cascode OTA, which signoff/leitho.toml names with its layout, so
the ota1_ac, ota2_ac and ota_offset benches and the sensor simulate it extracted. The input pair is
eight lvt fingers of w=20 l=4 in an ABBA common centroid (A A B B B B A A) inside its own n-well on tail,
with inp contacted above the row and inn below it. The NMOS sinks are eight fingers of w=2.4 l=6 in the
same order, so each fold node has two drain columns. The tail and the load sources are l=16 rows that
share their vdd columns, every row has a dummy at each end, and the 350 fF MIM sits beside the pair on
its own vss plate. nbias, which the OTA does not use, is a labelled stub of metal1.

The layout stage of the same `.ci/run` ends `SIGNOFF PASS` for `signoff/folded_cascode.toml`: no DRC
error in KLayout or Magic, an
LVS match of 12 devices and 9 ports, 674.8 fF of extracted wiring, 5833 um2, and an offset sigma of
1.21 mV over 30 seeds at typical on the extracted OTA, against the 1.33 mV of the ota2_offset row. The
sensor's own benches on the drawn OTA gave these figures on commit fc696bd.

| row | limit | typical | slow_cold | fast_hot | command |
|---|---|---|---|---|---|
| ota1_gain | 60 dB at slow_cold | 59.4 | 62.9 | 52.4 | `signoff sim signoff/leitho.toml ota1_ac ota2_ac --corner typical,slow_cold,fast_hot -j 2` |
| ota1_phase_margin | 55 deg | 64.0 | 62.7 | 64.3 | the same |
| ota2_gain | 60 dB at slow_cold | 63.5 | 67.0 | 56.3 | the same |
| ota2_phase_margin | 55 deg | 59.5 | 57.8 | 59.6 | the same |
| ota2_offset | 1.33 mV | 0.90 | not judged | not judged | `signoff sim signoff/leitho.toml ota_offset --corner typical --samples 30 -j 2` |

The gain rows judge slow_cold alone. OTA1's offset sigma in the same run was 1.20 mV.

![drawn OTA](doc/plots/folded_cascode.png)

### Drawn bias

`layout/ptat_bias.py` draws the PTAT bias, and `signoff/ptat_bias.toml` checks it with one row,
bias_phase_margin on the extracted bias at the three corners. With its layout key in
`signoff/leitho.toml`, every bench of the sensor reads the extracted bias. The nine pnp units form the
core's 3x3 centroid with ea in the centre. The source pair sits in an l=16 row of w=8 fingers (dummy,
A, B, B, A) beside the tail, the pbias diode and the other pbias devices. The amplifier pair is one
island of eight w=20 l=4 fingers, AABBBBAA, between dummies, beside the cascodes, which are
interleaved as in the core. The NMOS load pair shares its source between dummies. R and the zero
resistor are res_high_po segments in series with a shorted dummy at each end, and the schematic holds
the same segments (six of w=1 l=10.025, ten of w=0.5 l=24.05), because each segment adds a head of its
own. Each net runs on metal2 tracks above and below its rows and meets the other rows on a metal3
spine, and the mirror node am has its own short spine between the load and the pair.

The layout stage of the same `.ci/run` ends `SIGNOFF PASS` for `signoff/ptat_bias.toml`: no DRC error in either deck,
an LVS match of 52 devices and 9 ports, 3362 fF of extracted wiring (most of it on vdd and vss) and
37968 um2. The planted fault `tests/faults/layout_bias_segment_open.patch` leaves out the joins at
the resistors' bottom heads, and LVS finds it. The bias rows of `signoff/leitho.toml` on the extracted
bias of commit 6cb8cd5 were these (`signoff sim signoff/leitho.toml bias_loop bias_startup core_dvbe --corner
typical,slow_cold,fast_hot -j 2`).

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| bias_phase_margin | 55 deg | 83.1 | 59.4 | 85.0 |
| bias_phase_margin_high_supply, at 1.98 V | 55 deg | | 87.5 | |
| bias_startup | 50 us | 16.7 | 16.4 | 17.4 |
| dvbe_mismatch, 30 seeds | 0.1666 mV | 0.131 | 0.140 | 0.161 |

The schematic gives 84.7, 61.1 and 86.7 degrees. The wiring costs 2.0 degrees at slow_cold, 1.7 of
them on loop_o. With the schematic bias, dvbe_mismatch was 0.121 mV at typical and 0.147 mV at
fast_hot. The extracted bias has other devices to draw mismatch for, so its samples differ, and a
sigma from 30 seeds scatters by about 13%. The row is judged at typical.

![drawn bias](doc/plots/ptat_bias.png)

### Drawn trim ladder

`layout/trim_ladder.py` draws the ladder's 127 res_high_po units (w=1, l=4) upright in three rows of 43
sites at a 2 um pitch, with a shorted dummy at each end of every row and two spare sites drawn as
dummies. The first row holds half of segments 6, 4, 2 and 1 from the left, the third is the first
turned about the array's centre, and the middle row holds segments 5 and 3 in mirrored halves with
segment 0 in the centre. Every unit then has a partner of its own segment at the point reflection,
so a linear gradient in either direction moves every segment by the same fraction, and the script stops
if a segment's count or centroid is wrong. Units in a run are joined head to head on li, and the runs
meet on metal2 channel tracks with metal3 risers. One row under the array holds the seven segment
switches, the polarity switch and the inverters' nfets, and an n-well beside it holds the inverters'
pfets with the PTAT copy and its cascode at the right end.

`signoff/trim_ladder.toml` holds the row trim_dnl: the worst step between neighbouring words of the
255 from -127 to +127, in LSB of the end-to-end span over 254, on the extracted ladder fed by the PTAT
bias with cal_p and cal_n loaded by the network's switches, over 30 mismatch samples at typical. The
controller's search ends beside the target on a ladder whose every step is positive, so its nearest
tested word is the nearest word or its neighbour while the error stays above -1 LSB, and a step under
2 LSB keeps every target within one LSB of a word, so the limit is +-1 LSB. The step from -1 to 0 is
the largest, because the closed switches leave 0.15 mV (0.31 LSB) of V_CAL at word zero, which the sign
bit turns over with the rest. The bench also prints each bit's step as a fraction of its ideal.

The layout stage of the `.ci/run` of commit 6af78b2 ends `SIGNOFF PASS` for `signoff/trim_ladder.toml`:
no DRC error in either deck, an LVS match of 156 devices and 14 ports, 437.6 fF of extracted wiring and
6747 um2. trim_dnl read 0.556 to 0.611 LSB over the 30 samples, and the worst sample (8) gave bits 0 to
6 steps of 0.988, 0.969, 1.005, 0.994, 0.996, 0.999 and 0.998 of their ideal. The nominal ladder reads
0.579, 0.517 and 0.752 LSB at typical, slow_cold and fast_hot, with an LSB of 0.487, 0.397 and 0.583 mV
(`signoff sim signoff/trim_ladder.toml trim_dnl --corner typical,slow_cold,fast_hot --samples 0` of
commit 7bd2d0f).

The planted fault `tests/faults/layout_ladder_switches_reversed.patch` takes the segment switches in
drawing order, MSB first, against their nodes from the LSB, and LVS finds it.

![drawn trim ladder](doc/plots/trim_ladder.png)

### Drawn StrongARM latch

`layout/strongarm_latch.py` draws the comparator in three rows mirrored about one axis, with x1, outn
and inp on one side and x2, outp and inn on the other. The input pair is eight LVT fingers of w=4 l=0.7
in the order A A B B B B A A between dummies, with inp contacted above the row and inn below it. The
PMOS row holds xm3, the two tail fingers and xm4, each cross-coupled device as two fingers of w=2 with
its output drain between its sources, and the NMOS row holds the reset switches and the cross-coupled
NMOS as one island (vss, outn, vss, outp, vss). The nets meet on metal2 channel tracks and mirrored
metal3 verticals, and x1's track is placed so that x1 and x2 see the same capacitance to vdd.

`signoff/strongarm_latch.toml` holds two rows on the extracted latch: latch_offset, the offset sigma over
30 samples at typical at 1.8 and 1.98 V against the 6.9 mV of comparator_offset, and latch_resolve at
slow_cold against 20 ns. The latch was resized before this drawing, because the first drawing read 9 to
10 mV (`doc/notes.md`). The planted fault `tests/faults/layout_latch_cross_gate_open.patch` leaves xm3's
gates off outp, and LVS finds it.

The layout stage of the `.ci/run` of commit 6af78b2 ends `SIGNOFF PASS` for
`signoff/strongarm_latch.toml`: no DRC error, an LVS match of 22 devices and 7 ports, 79.1 fF of
extracted wiring and 435 um2. latch_offset read 3.76 and 4.00 mV at 1.8 and 1.98 V, and latch_resolve
2.57 ns at slow_cold.

![drawn StrongARM latch](doc/plots/strongarm_latch.png)

### Drawn input exchange

`layout/input_exchange.py` draws the four transmission gates in one row, each device on its own
diffusion as in sc_network. Left to right the gates join a to p, p to b, a to n and n to b, so the n
side mirrors the p side in its gate nets. The nfet gates drop to swap and swap_b tracks below a p-tap
strip and the pfet gates rise to tracks above an n-tap strip, the two pairs of tracks join on metal3 at
both edges, and a and b run as metal2 tracks at equal distances from the swap tracks. p and n then
extract alike, with equal couplings from swap and swap_b.

`signoff/input_exchange.toml` holds the row exchange_step: the step of p less n across one exchange,
the worse of swap rising and falling, with a and b at vcm on 200 fF behind 1 MOhm, swap from a kit
dfxtp_1, swap_b from an inv_1, and the StrongARM's gates on p and n. The step has the same sign in both
directions, so it adds to the comparator's own offset, which the loop tolerates up to 20.7 mV with the
inputs exchanged (`python3 -m leitho.tolerance`). The limit is a tenth of that, 2.07 mV. The planted
fault `tests/faults/layout_exchange_pfet_on_wrong_swap.patch` puts one pfet's gate on swap, and LVS
finds it. The layout stage of the `.ci/run` of commit 6af78b2 ends `SIGNOFF PASS` for
`signoff/input_exchange.toml`: no DRC error, an LVS match of 8 devices and 8 ports, 25.5 fF of extracted
wiring, 145 um2, and a step of -0.0047 to -0.0055 mV at the three corners.

![drawn input exchange](doc/plots/input_exchange.png)

### Drawn SR latch

`layout/sr_latch.py` places two of the kit's nand2_1 cells between two tapvpwrvgnd_1 cells in one row
and crosses q above their pins and qb below them on metal1, with metal1 rails over the cells' li
rails. `signoff/sr_latch.toml` holds the row sr_latch_delay at slow_cold: the delay from outp or outn
crossing vdd/2 to q crossing vdd/2, through the phase generator's inv_1 and nand2_1 gates, the worse of
a 1 and a 0 on 1 mV from the schematic StrongARM, with q loaded as in the phase generator. latch_resolve
holds the chain from the latch clock to q within 20 ns, and the StrongARM takes 0.67 ns of it to its
output at slow_cold, so the limit is 19.3 ns. The planted fault
`tests/faults/layout_sr_nand_input_on_own_output.patch` wires the reset gate's second input to its own
output, and LVS finds it. The layout stage of the `.ci/run` of commit 6af78b2 ends `SIGNOFF PASS` for
`signoff/sr_latch.toml`: no DRC error, an LVS match of 8 devices and 6 ports, 4.4 fF of extracted
wiring, 13 um2, and a delay of 0.494 ns at slow_cold.

![drawn SR latch](doc/plots/sr_latch.png)

### Poly contact rules

The sign-off judges every drawn block in the kit's sign-off KLayout deck and in Magic's full rules.
The sign-off deck does not run licon.8 (poly around a poly contact, 0.05 um) or licon.15 (npc around
it, 0.1 um). Both are front-end rules of the kit's full KLayout deck, which leaves its front-end rules
off by default. `make kit-rules` runs the full deck with them on over every drawn block, and fails on
a marker of either rule, on a failed KLayout run or on a report that can't be read. Each resistor head
of the bias and the ladder holds a 2 um slotted contact that runs from the body to 0.08 um short of
the poly end, as in the kit's own res_high_po. In `make kit-rules` of commit 739f2b7 neither rule has a marker
in any of the eight blocks. The planted fault `tests/faults/layout_ladder_head_contact_on_poly_end.patch`
runs each resistor's top contact to the poly end, and on the ladder drawn with it the check finds 135
markers of each rule (`tests/test_kit_rules.py` in `make test` of commit 61722ad).

The check stands in for these two rules only. It prints the markers of the deck's other rules without
judging them, and in the same run they were these.

| block | markers not judged |
|---|---|
| bipolar_core | licon.12 3, m2.3ab 1, m3.3ab 1 |
| sc_network | capm.11 2, capm.2b 48 |
| folded_cascode | licon.12 7, m3.3ab 1, m4.5ab 1 |
| ptat_bias | licon.12 7, licon.7 40, m2.3ab 1, m3.3ab 2, m4.5ab 1 |
| trim_ladder | licon.7 270 |
| input_exchange, sr_latch | none |
| strongarm_latch | lvtn.3b 2 |

### Corners, mismatch and crossings

`runs/corners.txt` holds `make corners` of commit 6857212 (the figures in the table above).
`runs/mismatch.txt` holds `make mismatch` of commit e44dbc3, the sensor at typical over 20 mismatch
seeds, with a table of mu, the error before trim and the supply current of each seed. The error before
trim has a sigma of 0.57 C and spans -1.09 to +1.18 C, well inside the trim's range of about +-15 C.
The supply current spans 34.1 to 41.3 uA, and four seeds are above the 40 uA that the supply_current row
holds at the nominal typical corner. Over the seeds the transient reading less its DC prediction spans
-0.24 to +1.31 C (sigma 0.37 C). The DC prediction takes the drawn C_PTAT/Cu, whose mismatch of about
0.11% sigma alone gives about 0.19 C sigma, and the integrators' offsets add to it, so the model must
read the capacitor ratio and the offsets of each seed.

`runs/crossings.txt` holds `make crossings` of commit e009df4: each block's shortest bench and a
16-clock sensor at ss, -40 C and 1.98 V, at ff, 105 C and 1.62 V, at ss with low resistors and
capacitors (1.62 V, -40 C) and at ff with high resistors and capacitors (1.98 V, 105 C). A 16-clock
reading steps in about 10 C, so that run shows only that the whole sensor runs, and its reading rows are
not judged there. Every block works at every crossing. The crossing of ss, -40 C and 1.98 V first
found the bias start-up held on (a bias phase margin of 45 degrees); it was mended and kept as the row
bias_phase_margin_high_supply. The OTA gain rows name only slow_cold; at ff and 105 C the gains are
53.5 to 59.3 dB, which the behavioural loop shows to be harmless.

### Simulator settings

The whole-sensor benches (sensor, supply_current, core_loading and trim_step) run ngspice's Gear method at reltol
1e-4 with a 20 ns step limit. At the former reltol of 3e-4 with a 5 ns limit, the slave latch of the kit
flip-flop that registers RESET_N could flip in a single time step while its clock held, and each flip
put a 1.3 ns pulse on rst that reset both integrators. At ss, -40 C and 1.98 V with the kit's mismatch
drawn by seed 9602 that happened in 83 clocks, and the reading was 10.6 C high (a run of the sensor
deck at the former setting, not kept; `make settings` repeats the case at the present one). The tighter tolerance
adds time points only in the 12 ns after each clock edge, where the phase generator, the comparator
and the switches move, and the longer step limit gives most of them back between the edges, where the
circuit only settles.

Every run of these benches also checks its own trace. rst_b, chop_r and swap must each rise exactly
once, in the clock in which they are due, and the SR latch may change at most once a clock and only in
the first tenth of it. A run that fails the check is void, and the bench stops with the times of the
upset. In trim_step, whose CHOP pin is held from the start, chop_r and swap must hold their state
instead.

The check also found a fault of the circuit. At ss, -40 C and 1.98 V with seed 9604, a run at reltol
2.5e-5 with a 5 ns limit was void, because q changed twice in one clock. Both comparator outputs had
risen together to 0.93 V before regeneration parted them, and the inverters that then drove the SR
latch asserted set and reset together. The phase generator now sets each side of the latch through a
NAND2 of its own output and the other output inverted, so neither line falls until the loser has fallen
back, and the same case passes the check at the tighter setting (`doc/notes.md`).

`make settings` of commit 02f133e ran each reading again at reltol 2.5e-5 with a 5 ns step limit
(counts of 1/16384, each case's two runs side by side, ten runs on eight cores).

| case | counts at 1e-4, 20 ns | counts at 2.5e-5, 5 ns | difference | CPU s, 1e-4 and 2.5e-5 |
|---|---|---|---|---|
| typical | 7450 | 7452 | 2 | 1352, 1949 |
| slow_cold | 5851 | 5851 | 0 | 1392, 1903 |
| fast_hot | 9328 | 9328 | 0 | 1292, 1791 |
| ss, -40 C, 1.98 V, seed 9602 | 5855 | 5856 | 1 | 1360, 2007 |
| ss, -40 C, 1.98 V, seed 9603 | 5857 | 5858 | 1 | 1437, 1879 |

At the former setting the same cases read 7451, 5852, 9330, 6101 and 5938 counts (runs of the sensor
deck, not kept). At typical the two runs part at one marginal decision, bit 75, and then follow
different valid sequences. The model's 256-clock reading at typical moves in steps of up to 2 counts
for a 0.002 C change of temperature, so one count is finer than a reading resolves. The case is listed
as sensor_settings_typical in `signoff/pending`.

### Run time

On this machine (8 cores of an AMD EPYC at 2.25 GHz) the `.ci/run` of commit 48eba5d took 1454 s, of
which the signoff stage took 1386 s, with its spec rows done in 1267 s and its faults in 118 s. The
sensor bench prints the CPU time and the Newton iterations of its transient. The iterations do not
depend on the machine's load, so they are the benchmark figure for the simulator settings.

| corner | CPU s, reltol 3e-4 and 5 ns (`.ci/run` of 4b4f85c) | CPU s, reltol 1e-4 and 20 ns (`.ci/run` of 48eba5d) | iterations, 3e-4 and 5 ns | iterations, 1e-4 and 20 ns |
|---|---|---|---|---|
| typical | 899 | 849 | 517,516 | 582,279 |
| slow_cold | 963 | 895 | 559,177 | 616,130 |
| fast_hot | 899 | 801 | 491,930 | 566,604 |

The iterations at the former setting come from runs of the sensor deck on the same circuit, not kept.
The present setting costs 10 to 15% more iterations, and the lighter load of the later run hid that
cost in CPU time. The plan allowed 900 s a corner, which this run met with 5 s to spare at slow_cold.
The `.ci/run` of commit 7e018d3 took 894, 904 and 842 s for the same iterations and the same figures,
so slow_cold sits at the plan's figure and the load of the other benches decides which side
(sensor_cpu_time in `signoff/pending`). On the drawn network the `.ci/run` of commit 50515c0 took 879, 914
and 811 s for 599,467, 642,621 and 569,238 iterations. The `.ci/run` of commit 2d710dd took 3355, 3702
and 3172 s for the same iterations, and 943 s for the 152,487 of the 65-clock sensor_fast run, so each
iteration cost nearly four times as much, and the whole run took 5076 s. The sensor bench has 90 minutes
before it times out, because the `.ci/run` of commit a06c0e3 ran past the former 45. With the trim
ladder and the quantizer drawn, the `.ci/run` of commit 6af78b2 took 1438, 1544 and 1455 s (typical,
slow_cold, fast_hot) for 602,059, 639,404 and 584,165 iterations, and 371 s for the 152,892 of
sensor_fast. Its layout stage took 405 s and its spec rows 1986 s.

Pending (see `signoff/pending`): no row or cell of the specification. Listed there:
- sensor_settings_typical: at typical the reading at four times tighter settings is 2 counts of 1/16384
  from the bench's own, against one count asked (see Simulator settings).
- sensor_cpu_time: slow_cold took 1544 s of CPU in the CI of 6af78b2, against the plan's 900 s.
- trim_error_corrected_stretch: the stretch row trim_error_corrected reads -1.040 and +1.040 C at fast_hot
  against 1.0 C in the CI of 6af78b2.
- the project finds loop_offset_case, unchanged.

## Logic flow

The sensor logic (`rtl/sensor_logic.sv` with `rtl/trim_controller.sv`, `rtl/temp_reader.sv` and the
generated `rtl/reading_fit.svh`) goes through the kit's stock OpenROAD flow on sky130hd by
one script, `flow/run.sh`, which is the command bench trim_flow. The script copies `flow/config.mk`,
`flow/constraint.sdc` and the RTL with its include file into its run folder (`$SIGNOFF_DIR`) and points WORK_HOME there, so the
flow writes nothing into the repository. It runs `make -f $FLOW_HOME/Makefile` from RTL to the final GDS
and then times the routed design in one openroad session a corner (`flow/timing.tcl`). Each session
loads that corner's Liberty alone, extracts the wiring with sky130A's OpenRCX rules (max at the slow
corner, min at the fast one), propagates the clock and derates cells and wires with
`set_timing_derate -early 0.95 -late 1.05`. `python3 -m leitho.flow` then reads the reports and prints
the figures. The script exits non-zero with a message when a tool or file is missing, when the flow
fails, or when a report line is missing or can't be parsed.

You can run it alone with `make flow`, which works in `build/flow`, or as sign-off runs it:

```
signoff sim signoff/leitho.toml trim_flow --corner typical --out build/tf
```

| figure | what it counts | `signoff sim signoff/leitho.toml trim_flow` of commit 6c0ea5d |
|---|---|---|
| violations | detailed-route DRC markers (the larger of `5_route_drc.rpt` and the router's last count) plus nets that break the antenna rule in `check_antennas` on `6_final.odb` | 0 |
| slack_slow_ns | worse of setup and hold slack at ss_n40C_1v60 with max RC | 0.97 (setup 465.12) |
| slack_fast_ns | the same at ff_n40C_1v95 with min RC | 0.2525 (setup 476.12) |

The script also prints route_drc, antenna_nets and each corner's setup and hold slack. The routed block
is a die of about 227 um square holding 3,022 cells, 672 of them taps, 246 registers and 376 timing
repair buffers, mostly hold padding, at 46% utilization of its 50,068 um2 core. On this machine the flow
took 515 to 588 s in two runs beside other simulations (about 330 s of it detailed routing), and the whole
bench about 10 minutes. The trim controller alone took 204 to 237 s.

The ORFS variables that `flow/config.mk` sets beyond the design's name and files are these.

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's read_slang |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, ss_n40C_1v60, ff_n40C_1v95 | the flow repairs at both sign-off corners, not at the platform's typical Liberty alone; 1.60 V is the kit's nearest to the macro's 1.62 V |
| HOLD_SLACK_MARGIN | 0.3 ns | hold is repaired with room for the 5% derate; fused reaches trim through about 3 ns of hold padding, 5% of which is 0.15 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.55 | the block is small and routes cleanly when spread |
| NUM_CORES | 2 | the flow shares the machine with the simulations |
| OR_SEED | 1 | placement and routing repeat from run to run |

`flow/constraint.sdc` sets a 1000 ns clock on clk with 0.2 ns of setup and 0.05 ns of hold uncertainty.
Inputs arrive 2 to 10 ns after the rising edge, and BS 3 to 20 ns after it, because the latch resolves
within 20 ns at the slow corner. The radio's register inputs (select, fused, fast, threshold, hysteresis)
are driven by a register's output. The outputs to the macro get a 20 ns setup and a 5 ns hold budget, and
the outputs to the tester and the radio a 20 ns setup budget. The hold budget is not the delay with which
the macro registers its pins (see Trim controller). The logic changes the macro's pins on the falling
edge, half a period from the rising one, and that keeps them clear of the macro's registers.

`make flow-plot` renders the routed block from the GDS of `make flow`, because the flow's own pictures in
`reports/` are over 1 MB.

![routed sensor logic](doc/plots/sensor_logic.png)

## Tools

The project needs the sign-off command `signoff` on the machine (it is not part of this repository), the
SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog 12 or newer, GNU make and Python 3.11 or newer.
The logic benches pass with Icarus 13 and with Debian's iverilog package (12.0), which `.ci/run` installs
when no iverilog is on the machine. `signoff run` prints a verdict
as its last line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Getting started

Once GNU make and patch are on the machine (`apt-get install -y make patch`), two commands run the whole
sensor at 27 C for 256 clocks and the whole check that CI runs:

```
make typ
make check
```

The first make target that needs Python builds `build/venv` with numpy, pytest and matplotlib from
`requirements.txt`, so no separate set-up step is needed. `make setup` builds it alone.

`make check` rebuilds the generated netlists, runs pytest, draws every drawn block and runs
`signoff run` whole on each one's configuration, judges the kit's poly contact rules on every drawn
block, runs `signoff run signoff/leitho.toml` whole and prints `signoff/pending`, with the time of
each stage. CI runs `.ci/run`, which installs what it needs and calls `make check`.

| target | what it does |
|---|---|
| `make tables` | DC sweeps of nfet_01v8, pfet_01v8 and pnp_05v5 at the three corners, for the sizing scripts |
| `make typ` | the whole sensor on transistors at 27 C for 256 clocks, with its sinc2 mean, reading and error |
| `make corners` | the same at every corner, written to `runs/corners.txt` |
| `make mismatch` | the same at the typical corner over 20 mismatch seeds, with a table of the seeds, written to `runs/mismatch.txt` |
| `make settings` | the 256-clock sensor at the bench's simulator settings and at settings four times tighter, at the three corners and at ss, -40 C and 1.98 V with mismatch seeds 9602 and 9603, written to `runs/settings.txt` (`SETTINGS_CASES="fast_hot::12"` runs another corner, supply or seed) |
| `make crossings` | each block's shortest bench and a 16-clock sensor at ss, -40 C and 1.98 V, at ff, 105 C and 1.62 V, and with the passives against the transistors, written to `runs/crossings.txt` |
| `make trim-symmetry` | the model's readings at codes -24 to +24 and its steps of 16 codes about word zero over 256 and 8,192 clocks at 30 C, at typical with mismatch seed 9911 and at slow_cold with seed 9912, written to `runs/trim_symmetry.txt` |
| `make trim-words` | the 256-clock sensor at typical with words 0, +16 and -16 at 30, 30.05 and 30.1 C, written to `runs/trim_words.txt` |
| `make layout` | draws every drawn block into `build/layout/` and runs each one's configuration (`signoff/core.toml` for the core, `signoff/BLOCK.toml` for every other block), with its DRC, LVS and wiring lines |
| `make kit-rules` | runs the kit's full KLayout deck with its front-end rules on over every drawn block, and fails on a marker of licon.8 or licon.15, with the reports in `build/kit_rules/` |
| `make layout-plot` | renders the drawn blocks to `doc/plots/` with the klayout module of `$PYTHON_EXE` |
| `make sweeps`, `make alpha`, `make fit` | temperature sweeps of bias, core and ladder, the alpha sizing, and the reading fit `leitho/reading_fit.toml` |
| `make model-curves` | the model's trim sweep at every corner over 20 seeds (the model_trim bench), collected into `runs/model_trim.csv` |
| `make loopgain` | the first integrator's loop gain in both phase setups at every corner, collected into `runs/ota1_loopgain.csv` |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/plots/`, from `runs/` and the tables that `make signoff` and `make layout` leave in `build/signoff/` (`TABLES=` names another folder) |
| `make flow` | the sensor logic through the stock OpenROAD flow in `build/flow`, with its violations and slack |
| `make flow-plot` | renders the routed sensor logic to `doc/plots/sensor_logic.png` |
| `make trim TEMP=30 TARGET=<code>` | the production trim on the model at the typical corner, with the word and the count it reached |
| `make read TEMP=<C> MODE=precise\|fast` | a trim at 30 C, then three words and the flag at TEMP through the sensor logic on the typical model |
| `make curvature` | the reading's correction, fitted on the typical corner's nominal model after its trim, written into `leitho/reading_fit.toml` and recorded in `runs/curvature.txt` |
| `make fast-mode` | 64-clock and 256-clock readings of the typical model against 8,192-clock ones every 0.05 C, recorded in `runs/fast_mode.txt` |

`make signoff` and `make layout` write the commit that they ran on to `build/signoff/NAME/commit`, beside
the tables. `make datasheet` stops with a message when a table, that record or a file in `runs/` is
missing or can't be read, or when a tracked input that the run's `report.json` lists differs from that
commit.

## Files

| folder | contents |
|---|---|
| `circuit/` | one subcircuit a block, and the parents `modulator.spice` and `leitho.spice` |
| `rtl/` | the sensor logic, the trim controller, the temperature reader and its generated coefficients, and their benches in `rtl/tb/` |
| `model/` | the real-number model, its sinc2 mean and its testbenches |
| `flow/` | the sensor logic's ORFS configuration and constraints, the bench script `run.sh` and `timing.tcl` |
| `layout/` | one gdstk script a drawn block, their shared drawing parts, and the script that renders them |
| `benches/` | ngspice decks, the sensor's command bench `sensor.py`, and `studies.toml`, the configuration of the crossing and mismatch studies |
| `leitho/` | Python: kit headers, tables, sizing, behavioural loop, measurements, alpha sizing, reading fit, netlist writers, recorded curves, the kit's poly contact rules and the datasheet |
| `tests/` | pytest tests of the Python; `tests/faults/` holds the planted faults |
| `signoff/` | the locked limits, `leitho.toml` (the sensor), `core.toml` (the drawn core), `sc_network.toml`, `folded_cascode.toml`, `ptat_bias.toml`, `trim_ladder.toml`, `strongarm_latch.toml`, `input_exchange.toml` and `sr_latch.toml` (the other drawn blocks) and `pending` |
| `doc/` | `design_review.rst` and `notes.md` |
| `runs/` | recorded results of `make corners`, `make mismatch`, `make crossings`, `make settings`, `make network`, `make model-curves`, `make curvature`, `make fast-mode`, `make loopgain`, `make trim-symmetry` and `make trim-words`, and the fast mode's check at a tighter tolerance |
