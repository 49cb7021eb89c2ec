# leitho

leitho is a trimmed BJT temperature-sensor macro for a SKY130 radio transceiver. A PTAT bias drives a
1:8 pnp_05v5 core, and a second-order single-bit CIFF switched-capacitor modulator balances the charge
of alpha·dVBE against that of VBE + V_CAL. The mean mu of its bitstream BS gives the die temperature as
T = A·mu + B. V_CAL comes from a seven-segment binary-weighted res_high_po ladder with a polarity switch,
fed by a copy of the PTAT current, so one trim at 30 C removes the spread of VBE. The macro runs from
1.62 to 1.98 V with a 1 MHz clock.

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

## Results

Each figure comes from one `make check` run (its `signoff run signoff/leitho.toml`) on commit 3b8c133,
on the schematic (transistors) with junction areas and estimated wire loads. "Not judged" marks a corner
that the row does not judge. Rows that need the real-number model, the trim controller
or the drawn core are not built yet and stand in `signoff/pending`.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| reading_typical: reading less die temperature, trim word zero (transistors) | -3.0 to 3.0 C at typical | 0.17 | not judged | not judged | sensor |
| reading_corners: the same before trim (transistors) | -5.0 to 5.0 C | 0.17 | -0.15 | 1.53 | sensor |
| supply_current (transistors) | 40 uA at typical | 37.4 | not judged | not judged | sensor |
| dvbe_mismatch: sigma of 30 seeds at 27 C (schematic, until the core is drawn) | 0.1666 mV | 0.106 | not judged | not judged | core_dvbe |
| ota1_gain (schematic) | 60 dB at slow_cold | not judged | 64.4 | not judged | ota1_ac |
| ota1_phase_margin, worse phase setup (schematic) | 55 deg | 69.5 | 69.3 | 68.1 | ota1_ac |
| ota2_gain (schematic) | 60 dB at slow_cold | not judged | 69.0 | not judged | ota2_ac |
| ota2_phase_margin, worse phase setup (schematic) | 55 deg | 64.4 | 62.9 | 63.7 | ota2_ac |
| latch_resolve, 1 mV of either sign (schematic) | 20 ns at slow_cold | not judged | 1.17 | not judged | latch |
| bias_phase_margin (schematic) | 55 deg | 92.1 | 69.8 | 94.3 | bias_loop |
| bias_startup, worse of a ramp and a zero-current start (schematic) | 50 us | 16.8 | 14.9 | 17.5 | bias_startup |
| trim_polarity: V_CAL step at +127 and -127, CHOP low (transistors, project row) | 0.8 to 1.2 | 1.10 | 1.05 | 1.08 | trim_step |
| trim_polarity_chopped: the same, CHOP high (transistors, project row) | 0.8 to 1.2 | 1.00 | 0.99 | 0.98 | trim_step |
| chop_decision: first inverted decision after CHOP at clock 6 (transistors, project row) | clock 6 | 6 | 6 | 6 | phase_generator |

The bitstream means were 0.4547 (typical), 0.3568 (slow_cold, -40 C) and 0.5702 (fast_hot, 105 C). Each
sensor transient (the reset clock and 256 reading clocks) took 717 to 791 s of ngspice time on a loaded
8-core machine, against a budget of 15 CPU-minutes. `.ci/run` took 810 s in all, of which `signoff run` took
799 s and pytest 2 s.

Pending (see `signoff/pending`): trim_error, trim_code_margin, supply_shift and model_agreement wait for the
real-number model; logic_bench, logic_reset and the three flow rows wait for the trim controller;
dvbe_mismatch is judged on the schematic until the core is drawn and extracted.


## Tools

The project needs the sign-off command `signoff` on the machine (it is not part of this repository), the
SKY130 kit under `$PDK_ROOT`, ngspice 45, GNU make and Python 3.11 or newer. `signoff run` prints a verdict
as its last line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Getting started

Once GNU make and patch are on the machine (`apt-get install -y make patch`), two commands run the whole
sensor at 27 C for 256 clocks and the whole check that CI runs:

```
make typ
make check
```

The first make target that needs Python builds `build/venv` with numpy and pytest from
`requirements.txt`, so no separate set-up step is needed. `make setup` builds it alone.

`make check` rebuilds the generated netlists, runs pytest, draws the bipolar core and runs
`signoff run signoff/core.toml` whole, runs `signoff run signoff/leitho.toml` whole and prints
`signoff/pending`, with the time of each stage. CI runs `.ci/run`, which installs what it needs
and calls `make check`.

| target | what it does |
|---|---|
| `make tables` | DC sweeps of nfet_01v8, pfet_01v8 and pnp_05v5 at the three corners, for the sizing scripts |
| `make typ` | the whole sensor on transistors at 27 C for 256 clocks, with its sinc2 mean, reading and error |
| `make corners` | the same at every corner, written to `runs/corners.txt` |
| `make mismatch` | the same at the typical corner over 20 mismatch seeds, with a table of the seeds, written to `runs/mismatch.txt` |
| `make crossings` | each block's shortest bench and a 16-clock sensor at ss, -40 C and 1.98 V, at ff, 105 C and 1.62 V, and with the passives against the transistors, written to `runs/crossings.txt` |
| `make layout` | draws the bipolar core (`build/layout/bipolar_core.gds`) and runs `signoff run signoff/core.toml`, with its DRC, LVS and wiring lines |
| `make layout-plot` | renders the drawn core to `doc/plots/bipolar_core.png` with the klayout module of `$PYTHON_EXE` |
| `make sweeps`, `make alpha`, `make fit` | temperature sweeps of bias, core and ladder, the alpha sizing, and the reading fit `leitho/reading_fit.toml` |
| `make trim`, `make datasheet` | stop with a message: the model with the trim controller, and the datasheet, are not built yet |

## Files

| folder | contents |
|---|---|
| `circuit/` | one subcircuit a block, and the parents `modulator.spice` and `leitho.spice` |
| `layout/` | the gdstk script that draws the bipolar core, and the script that renders it |
| `benches/` | ngspice decks, the sensor's command bench `sensor.py`, and `studies.toml`, the configuration of the crossing and mismatch studies |
| `leitho/` | Python: kit headers, tables, sizing, behavioural loop, measurements, alpha sizing, reading fit, netlist writers |
| `tests/` | pytest tests of the Python; `tests/faults/` holds the planted faults |
| `signoff/` | the locked limits, `leitho.toml` (the sensor), `core.toml` (the drawn core) and `pending` |
| `doc/` | `design_review.rst` and `notes.md` |
| `runs/` | recorded results of `make corners`, `make mismatch` and `make crossings` |
