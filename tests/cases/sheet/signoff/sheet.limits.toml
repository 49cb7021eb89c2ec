kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"

[[spec]]
name = "trim_error"
figure = "model_trim.error_after_c"
min = -3.0
max = 3.0
unit = "degC"
samples = 20
corners = ["typical", "slow_cold", "fast_hot"]
about = "reading error after one trim at 30 C (model)"

[[spec]]
name = "amp_gain"
figure = "amp_ac.gain_db"
min = 60
unit = "dB"
corners = ["slow_cold"]
reason = "the gain is judged at the slow corner"
about = "DC loop gain of the amplifier"

[[spec]]
name = "core_sigma"
figure = "core_dvbe.dvbe_mv"
statistic = "sigma"
max = 0.1666
unit = "mV"
samples = 30
cell = "core"
about = "sigma of the core's dVBE over mismatch (extracted core)"

[[spec]]
name = "logic_bench"
figure = "trim_logic.failures"
max = 0
unit = "failures"
corners = ["typical"]
reason = "logic simulation has no process corner"
about = "self-checking bench of the trim controller"
