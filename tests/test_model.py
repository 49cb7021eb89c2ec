"""Model parameter fits, block readers and model run helpers"""

import numpy as np
import pytest

from leitho import blocks, model_params, model_run


BUILT_UNITS = {"ptat": 10.75, "vbe": 1, "cal": 1, "int1": 9, "smp2": 3, "int2": 12, "sum1": 1.5, "sum2": 3}


def known_blocks(vbe_shift=0.0):
    """Blocks from textbook equations, so every fit has a known answer."""
    temp = blocks.TEMPS.copy()
    ladder_temp = blocks.LADDER_TEMPS.copy()
    vt = model_params.thermal_voltage(temp)
    ratio = (temp + 273.15) / 300.15
    vbe = 1.15 * (1 - ratio) + 0.70 * ratio - 4.0 * vt * np.log(ratio) + vbe_shift
    dvbe = np.log(8.2) * vt + 20e-6
    bits = np.array([0.4e-3 * 2 ** k * (1 + 2e-3 * (ladder_temp - 27)) for k in range(blocks.BITS)])
    zero = 0.1e-3 + 1e-6 * (ladder_temp - 27)
    return blocks.Blocks(temp=temp, vbe=vbe, dvbe=dvbe, core_current=5e-6 * ratio ** 1.2, ladder_temp=ladder_temp,
                         vcal_zero=zero, vcal_bits=bits, vcal_negative=-(zero + bits.sum(axis=0)),
                         ota_gain=np.full((2, ladder_temp.size), 3000.0),
                         ota_offset=np.array([np.full(ladder_temp.size, 1e-3), np.full(ladder_temp.size, -2e-3)]),
                         node_conductance=(1e-4, 1e-4), node_capacitance=(1e-13, 2e-13),
                         capacitors={group: units * 40e-15 for group, units in BUILT_UNITS.items()},
                         comparator_offset=2e-3,
                         corner_temp=27.0)


def test_fit_recovers_known_coefficients():
    params, residuals = model_params.fit(known_blocks())
    assert params["vbe_vg0"] == pytest.approx(1.15, abs=1e-6)
    assert params["vbe_ref"] == pytest.approx(0.70, abs=1e-6)
    assert params["vbe_eta"] == pytest.approx(4.0, abs=1e-4)
    assert params["dvbe_ln_ratio"] == pytest.approx(np.log(8.2), abs=1e-6)
    assert params["dvbe_offset"] == pytest.approx(20e-6, abs=1e-9)
    assert params["ladder_bit6_c0"] == pytest.approx(0.4e-3 * 64, rel=1e-9)
    assert params["ota1_gain_db_c0"] == pytest.approx(20 * np.log10(3000), abs=1e-6)
    assert params["ota2_offset_c0"] == pytest.approx(-2e-3, abs=1e-12)
    assert params["core_current_exp"] == pytest.approx(1.2, abs=1e-9)
    assert max(residuals.values()) < 1e-9


def test_fit_refuses_a_vbe_it_cannot_follow():
    bent = known_blocks(vbe_shift=np.where(blocks.TEMPS > 50, 1e-3, 0.0))
    with pytest.raises(ValueError, match="VBE"):
        model_params.fit(bent)


def test_fit_refuses_a_polarity_switch_that_does_not_invert():
    found = known_blocks()
    found.vcal_negative = -found.vcal_negative
    with pytest.raises(ValueError, match="-127"):
        model_params.fit(found)


def test_header_writes_every_parameter_once():
    params, _ = model_params.fit(known_blocks())
    text = model_params.header(params, "test")
    assert text.count("localparam real ") == len(params)
    assert "localparam real VBE_VG0 = 1.15" in text


def test_read_capacitors_reads_each_group():
    lines = ["ngspice banner"] + [f"cap_{group} = {k + 1}e-15" for k, group in enumerate(blocks.CHARGE_SETUPS)]
    found = blocks.read_capacitors("\n".join(lines))
    assert found["ptat"] == pytest.approx(1e-15)
    assert found["sum2"] == pytest.approx(8e-15)


def test_read_capacitors_fails_on_a_missing_or_garbled_group():
    lines = [f"cap_{group} = 1e-15" for group in blocks.CHARGE_SETUPS]
    with pytest.raises(ValueError, match="ptat"):
        blocks.read_capacitors("\n".join(lines[1:]))
    with pytest.raises(ValueError, match="no number"):
        blocks.read_capacitors("\n".join(["cap_ptat = nan(ind)x"] + lines[1:]))
    with pytest.raises(ValueError, match="positive"):
        blocks.read_capacitors("\n".join(["cap_ptat = -4e-13"] + lines[1:]))
    with pytest.raises(ValueError, match="unknown"):
        blocks.read_capacitors("\n".join(lines + ["cap_ptta = 1e-15"]))


def test_alpha_error_of_known_ratios():
    drawn, schematic, error = blocks.alpha_error({"ptat": 432e-15, "vbe": 40e-15}, {"ptat": 430e-15, "vbe": 40e-15})
    assert drawn == pytest.approx(10.8)
    assert schematic == pytest.approx(10.75)
    assert error == pytest.approx(0.05)
    _, _, error = blocks.alpha_error({"ptat": 430e-15, "vbe": 40e-15}, {"ptat": 432e-15, "vbe": 40e-15})
    assert error == pytest.approx(-0.05)


def test_alpha_error_refuses_a_missing_charge():
    with pytest.raises(ValueError):
        blocks.alpha_error({"ptat": 430e-15}, {"ptat": 430e-15, "vbe": 40e-15})
    with pytest.raises(ValueError):
        blocks.alpha_error({"ptat": 430e-15, "vbe": 0.0}, {"ptat": 430e-15, "vbe": 40e-15})


# stand-in network: one capacitor a group, and resistors for the switches that phi2 closes
KNOWN_CHARGES = {"ptat": 430e-15, "vbe": 40e-15, "cal": 41e-15, "int1": 360e-15, "smp2": 120e-15,
                 "int2": 480e-15, "sum1": 60e-15, "sum2": 120e-15}
STAND_IN = """.subckt sc_network vdd vss ve1 ve8 cal_p cal_n vcm vg1 x1 vg2 x2 sum ref phi1 phi1_b phi1a phi1a_b
+ phi2 phi2_b phi2a phi2a_b ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b swap0 swap0_b
+ swap1 swap1_b rst rst_b
cptat top1 bp 430f
cvbe top1 bv 40f
ccal top1 bc 41f
cint1 a1 b1 360f
csmp2 top2 bs2 120f
cint2 a2 b2 480f
csum1 sum ba1 60f
csum2 sum ba2 120f
r1 bp ve8 2k
r2 bv ve1 2k
r3 bc cal_p 2k
r4 top1 vg1 2k
r5 a1 vg1 2k
r6 b1 x1 2k
r7 bs2 vcm 2k
r8 top2 vg2 2k
r9 a2 vg2 2k
r10 b2 x2 2k
r11 ba1 x1 2k
r12 ba2 x2 2k
.ends
"""


def test_capacitor_deck_reads_a_known_network(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    log = blocks.run_session(tmp_path, "charges", blocks.capacitor_deck(header, netlist, 1.8))
    found = blocks.read_capacitors(log)
    for group, value in KNOWN_CHARGES.items():
        assert found[group] == pytest.approx(value, rel=1e-4), group


def test_read_latch():
    log = "latch_offset_v = 0.002\nlatch_bracket = 0.001 0.003 0.001 0.003\n"
    assert blocks.read_latch(log) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        blocks.read_latch("latch_offset_v = 0.002\n")
    with pytest.raises(ValueError, match="outside"):
        blocks.read_latch("latch_offset_v = 0.05\nlatch_bracket = 0.0484 0.05 0.0484 0.05\n")


def test_node_admittance_of_a_known_rc(tmp_path):
    conductance, capacitance = 1e-4, 2e-13
    lines = ["frequency v(ve1) v(ve1)"]
    for frequency in (1e3, 1e7):
        impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
        lines.append(f"{frequency} {impedance.real} {impedance.imag}")
    path = tmp_path / "node.txt"
    path.write_text("\n".join(lines) + "\n")
    found = blocks.node_admittance(path, "ve1")
    assert found[0] == pytest.approx(conductance, rel=1e-3)
    assert found[1] == pytest.approx(capacitance, rel=1e-6)
    path.write_text("frequency v(ve1) v(ve1)\n1e3 garbled 1\n")
    with pytest.raises(ValueError):
        blocks.node_admittance(path, "ve1")


def test_parse_model_log():
    log = ("trim temp_c = 30.000 target = 3759 word = 130 clocks = 65552\n"
           "after temp_c = -40.000 word = 130 mu = 0.35 bits = 0101\n"
           "before temp_c = -40.000 word = 0 mu = 0.36 bits = 1010\n")
    word, readings = model_run.parse(log)
    assert word == 130
    assert [(r.label, r.temp, r.word, r.mu) for r in readings] == [("after", -40.0, 130, 0.35), ("before", -40.0, 0, 0.36)]
    with pytest.raises(ValueError):
        model_run.parse("after temp_c = -40.000 word = 130 mu = high bits = 0101\n")


def test_worst_keeps_the_sign_in_either_order():
    assert model_run.worst([0.5, -1.2, 1.0]) == -1.2
    assert model_run.worst([1.0, -1.2, 0.5]) == -1.2
    assert model_run.worst([-0.2, 0.9]) == 0.9
    with pytest.raises(ValueError):
        model_run.worst([])


def test_words_and_targets():
    assert model_run.signed_word(0x85) == -5
    assert model_run.signed_word(0x05) == 5
    assert model_run.code_margin(0x85) == 122
    assert model_run.code_margin(0xFF) == 0
    assert model_run.target_code(30.0, 687.233489, -285.322239) == 3759



def model_mu(tmp_path, params, temp=27.0, word=0):
    build = tmp_path / "build"
    build.mkdir(exist_ok=True)
    (build / "model_params.svh").write_text(model_params.header(params, "test parameters"))
    image = model_run.compile_model(build)
    _, readings = model_run.simulate(image, [f"+word={word}", f"+temp={temp}"], "reading.log")
    assert len(readings) == 1
    return readings[0].mu


def ideal_mu(params, temp, vcal=0.0):
    found = known_blocks()
    vbe = float(np.interp(temp, found.temp, found.vbe))
    dvbe = float(np.interp(temp, found.temp, found.dvbe))
    alpha = params["cap_ptat"] / params["cap_vbe"]
    return alpha * dvbe / (alpha * dvbe + vbe + vcal * params["cap_cal"] / params["cap_vbe"])


def test_model_reads_the_charge_balance(tmp_path):
    params, _ = model_params.fit(known_blocks())
    mu = model_mu(tmp_path, params)
    assert mu == pytest.approx(ideal_mu(params, 27.0), abs=3e-4)


def test_model_takes_the_capacitor_ratio_of_its_sample(tmp_path):
    params, _ = model_params.fit(known_blocks())
    base = model_mu(tmp_path, params)
    params["cap_ptat"] *= 1.02
    moved = model_mu(tmp_path, params)
    expected = ideal_mu(params, 27.0) - ideal_mu({**params, "cap_ptat": params["cap_ptat"] / 1.02}, 27.0)
    assert moved - base == pytest.approx(expected, rel=0.15)


def test_model_trim_word_moves_the_reading_both_ways(tmp_path):
    params, _ = model_params.fit(known_blocks())
    zero = model_mu(tmp_path, params)
    positive = model_mu(tmp_path, params, word=40)
    negative = model_mu(tmp_path, params, word=0x80 | 40)
    vcal = 0.1e-3 + sum(0.4e-3 * 2 ** k for k in (3, 5))
    assert positive - zero == pytest.approx(ideal_mu(params, 27.0, vcal) - ideal_mu(params, 27.0), rel=0.1)
    assert negative - zero == pytest.approx(ideal_mu(params, 27.0, -vcal) - ideal_mu(params, 27.0), rel=0.1)


def test_make_trim_arguments():
    from leitho import trim
    assert trim.parse_temp("30") == 30.0
    assert trim.parse_temp("-40") == -40.0
    assert trim.parse_target("0") == 0
    assert trim.parse_target("8192") == 8192
    for bad in ("120", "-41", "hot", ""):
        with pytest.raises(ValueError, match="TEMP"):
            trim.parse_temp(bad)
    for bad in ("8193", "12.5", "-3", "x", ""):
        with pytest.raises(ValueError, match="TARGET"):
            trim.parse_target(bad)
    assert trim.main(["--check", "30", "8193"]) == 2
    assert trim.main(["--check", "200", "100"]) == 2


def test_ladder_fit_is_judged_against_the_lsb():
    found = known_blocks()
    lsb = float(np.min(found.vcal_bits[0]))
    found.vcal_bits[6, 2] += 0.005 * lsb
    model_params.fit(found)
    found.vcal_bits[6, 2] += 0.2 * lsb
    with pytest.raises(ValueError, match="ladder_bit6"):
        model_params.fit(found)
