"""Kit header and ngspice runner"""

import pytest

from leitho import kit


def test_corners_come_from_the_limits():
    corners = kit.corners()
    assert list(corners) == ["typical", "slow_cold", "fast_hot"]
    assert corners["slow_cold"] == kit.Corner("slow_cold", "ss", 1.62, -40.0, "high", "high")
    assert corners["fast_hot"] == kit.Corner("fast_hot", "ff", 1.98, 105.0, "low", "low")
    assert (corners["typical"].res, corners["typical"].cap) == ("nom", "nom")


def test_slow_cold_header_matches_the_signoff_form():
    combined = kit.pdk_root() / "sky130A" / "libs.tech" / "combined"
    lines = kit.header(kit.corners()["slow_cold"]).splitlines()
    assert lines[0] == "* run at ss, 1.62 V, -40 C, res high, cap high"
    assert lines[1:6] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                          ".param process_mc_factor=1", ".param mismatch_factor=1"]
    assert f".include {combined}/continuous/parameters_fet_ss.spice" in lines
    assert f".include {combined}/continuous/parameters_res_high.spice" in lines
    assert f".include {combined}/corners/ss/specialized_cells.spice" in lines
    assert f".include {combined}/rescap/res_high__cap_high__lin.spice" in lines
    assert lines[-3:] == [".option seed=1", ".temp -40", ".param vdd=1.62"]


def test_typical_header_uses_nominal_passives_and_every_include_exists():
    header = kit.header(kit.corners()["typical"])
    assert header.splitlines()[0] == "* run at tt, 1.8 V, 27 C"
    assert "parameters_res_nom.spice" in header and "res_typical__cap_typical.spice" in header
    for line in header.splitlines():
        if line.startswith(".include"):
            assert kit.Path(line.split()[1]).is_file(), line


def test_header_with_mismatch_draws_the_given_seed():
    header = kit.with_mismatch(kit.header(kit.corners()["slow_cold"]), 9602).splitlines()
    assert header[1] == ".param MC_MM_SWITCH=1"
    assert header[-3] == ".option seed=9602"
    assert len(header) == len(kit.header(kit.corners()["slow_cold"]).splitlines())
    with pytest.raises(ValueError):
        kit.with_mismatch(".temp 27\n.param vdd=1.8\n", 9602)
    with pytest.raises(ValueError):
        kit.with_mismatch(kit.header(kit.corners()["typical"]) + ".option seed=2\n", 9602)


def test_missing_kit_exits(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as unset:
        kit.pdk_root()
    assert unset.value.code not in (0, None)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit) as empty:
        kit.pdk_root()
    assert "sky130A" in str(empty.value.code)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname = typical\n")
    with pytest.raises(ValueError):
        kit.corners(limits)
    with pytest.raises(OSError):
        kit.corners(tmp_path / "absent.toml")


def _deck(folder, body):
    (folder / "run.sp").write_text("* runner check\n" + body + "\n.end\n")
    return folder


def test_runner_passes_a_clean_deck(tmp_path):
    log = kit.run_ngspice(_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc"))
    assert "v(a) = 1" in log
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("body", [
    "r1 a 0 1k\nv1 a 0 1\nxnothing a 0 no_such_cell\n.control\nop\n.endc",
    "r1 a 0 1k\nv1 a 0 pulse(0 1 1u 1n 1n 1u 2u)\n.control\ntran 10n 5u\nmeas tran tx when v(a)=2 rise=1\n.endc",
    "r1 a 0 1k\n.control\necho Transient op\n.endc",
    "r1 a 0 1k\n.control\necho Simulation interrupted\n.endc",
    "r1 a 0 1k\n.control\nquit 3\n.endc",
])
def test_runner_fails_loudly(tmp_path, body):
    with pytest.raises(kit.SimulationError):
        kit.run_ngspice(_deck(tmp_path, body))


def test_runner_fails_without_a_deck(tmp_path):
    with pytest.raises(kit.SimulationError):
        kit.run_ngspice(tmp_path)


def test_seeded_header_follows_leitho_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(kit.corners()["typical"]))
    monkeypatch.delenv("LEITHO_SEED", raising=False)
    assert kit.seeded_header(header, tmp_path) == (header, None)
    monkeypatch.setenv("LEITHO_SEED", "9604")
    path, seed = kit.seeded_header(header, tmp_path)
    assert seed == 9604 and path == tmp_path / "header_seeded.spice"
    assert ".option seed=9604" in path.read_text().splitlines()
    assert ".param MC_MM_SWITCH=1" in path.read_text().splitlines()
    monkeypatch.setenv("LEITHO_SEED", "many")
    with pytest.raises(ValueError):
        kit.seeded_header(header, tmp_path)
