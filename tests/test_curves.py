"""Recorded curves"""

from pathlib import Path

import numpy as np
import pytest

from leitho import curves

CASES = Path(__file__).parent / "cases"


def write_trim_run(out, name, rows, word=5, log="command.log"):
    folder = out / "spec" / "model_trim" / name
    folder.mkdir(parents=True)
    (folder / "model_trim.csv").write_text("temp_c,error_before_c,error_after_c,error_after_corrected_c\n" + rows)
    (folder / log).write_text(f"sweeping\nsigned_word = {word}\nerror_after_c = 0.5\n")
    return folder


def write_loop_run(out, corner, gains):
    folder = out / "spec" / "ota1_ac" / corner
    folder.mkdir(parents=True)
    for setup, (frequency, gain) in gains.items():
        lines = [" frequency         lg                lg"]
        lines += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
        (folder / f"loopgain_{setup}.txt").write_text("\n".join(lines) + "\n")


def test_trim_runs_collect_by_corner_and_sample(tmp_path):
    write_trim_run(tmp_path, "slow_cold_sample_2", "-40,1.5,-0.2,-0.1\n105,-1.0,0.4,0.3\n", word=-7)
    write_trim_run(tmp_path, "slow_cold_sample_1", "-40,2.5,0.1,0.05\n105,0.5,-0.3,-0.15\n", word=11, log="run.log")
    write_trim_run(tmp_path, "typical_sample_1", "30,0.0,0.0,0.0\n105,1.0,1.0,0.5\n")
    write_trim_run(tmp_path, "typical_sample_2", "30,0.2,0.1,0.1\n105,1.2,1.1,0.6\n")
    write_trim_run(tmp_path, "typical", "30,9.0,9.0,9.0\n105,9.0,9.0,9.0\n")
    rows = curves.collect_trim(tmp_path, ["typical", "slow_cold"], 2)
    assert rows[0][:2] == ("typical", 0)
    assert [row[:2] for row in rows[2::2]] == [("typical", 1), ("typical", 2), ("slow_cold", 1), ("slow_cold", 2)]
    assert rows[6][2:] == (-40.0, 2.5, 0.1, 0.05, 11)
    assert rows[-1][2:] == (105.0, -1.0, 0.4, 0.3, -7)

    path = tmp_path / "model_trim.csv"
    curves.write_rows(path, "make model-curves", "abc1234", curves.TRIM_COLUMNS, rows)
    run, sweeps = curves.trim_curves(path)
    assert run == "`make model-curves` of commit abc1234"
    assert sweeps[("slow_cold", 2)]["word"] == -7
    assert list(sweeps[("slow_cold", 2)]["error_after_c"]) == [-0.2, 0.4]
    assert list(sweeps[("slow_cold", 2)]["error_after_corrected_c"]) == [-0.1, 0.3]


def test_a_missing_sample_column_or_word_fails(tmp_path):
    write_trim_run(tmp_path, "typical_sample_1", "30,0.0,0.0,0.0\n105,1.0,1.0,0.5\n")
    with pytest.raises(ValueError, match="typical_sample_2"):
        curves.collect_trim(tmp_path, ["typical"], 2)
    with pytest.raises(ValueError, match="no run slow_cold_sample_1"):
        curves.collect_trim(tmp_path, ["typical", "slow_cold"], 1)
    with pytest.raises(ValueError, match="has not run"):
        curves.collect_trim(tmp_path / "elsewhere", ["typical"], 1)

    folder = write_trim_run(tmp_path, "fast_hot_sample_1", "30,0.0,0.0\n")
    with pytest.raises(ValueError, match="line 2 is not 4"):
        curves.trim_run(folder)
    (folder / "model_trim.csv").write_text("temp_c,error_before_c,error_after_c\n30,0,0\n105,1,1\n")
    with pytest.raises(ValueError, match="header"):
        curves.trim_run(folder)
    (folder / "model_trim.csv").write_text("temp_c,error_before_c,error_after_corrected_c,error_after_c\n30,0,0,0\n")
    with pytest.raises(ValueError, match="header"):
        curves.trim_run(folder)
    (folder / "model_trim.csv").write_text("temp_c,error_before_c,error_after_c,error_after_corrected_c\n30,0,0,0\n105,1,1,1\n")
    (folder / "command.log").write_text("signed_word = 3\nsigned_word = 4\n")
    with pytest.raises(ValueError, match="2 times"):
        curves.trim_run(folder)
    (folder / "command.log").write_text("signed_word = 140\n")
    with pytest.raises(ValueError, match="-127 to 127"):
        curves.trim_run(folder)
    (folder / "command.log").unlink()
    with pytest.raises(ValueError, match="no command.log"):
        curves.trim_run(folder)


def test_recorded_trim_curves_and_their_worst_with_sign():
    run, sweeps = curves.trim_curves(CASES / "model_trim.csv")
    assert run == "`make model-curves` of commit 0123abc"
    assert list(sweeps[("typical", 2)]["temp_c"]) == [-40, 30, 105]
    assert list(sweeps[("typical", 2)]["error_after_c"]) == [0.8, 0.1, 0.3]
    assert list(sweeps[("typical", 2)]["error_after_corrected_c"]) == [0.6, 0.1, 0.2]
    summary = curves.trim_summary(sweeps, ["typical", "slow_cold", "fast_hot"])
    assert summary["typical"] == {"runs": 2, "error_before_c": -2.5, "error_after_c": -1.2,
                                  "error_after_corrected_c": -0.7}
    assert summary["slow_cold"]["error_after_c"] == 1.1
    assert summary["slow_cold"]["error_after_corrected_c"] == -0.95
    assert summary["fast_hot"]["error_before_c"] == 3.6
    with pytest.raises(ValueError, match="no run at ss_passives_low"):
        curves.trim_summary(sweeps, ["ss_passives_low"])


def test_worst_keeps_the_sign_in_either_order():
    assert curves.worst([0.5, -2.0, 1.5]) == -2.0
    assert curves.worst([-0.5, 2.0, -1.5]) == 2.0
    assert curves.worst([2.0, -0.5]) == curves.worst([-0.5, 2.0]) == 2.0


def test_a_garbled_recorded_csv_fails(tmp_path):
    text = (CASES / "model_trim.csv").read_text().splitlines()
    cases = {
        "first line": ["corner,sample"] + text[1:],
        "header": [text[0], "corner,sample,temp_c,error_after_c,error_before_c,error_after_corrected_c,word"] + text[2:],
        "not a number": text[:3] + ["typical,1,hot,1.0,0.5,0.4,12"] + text[4:],
        "fields": text[:3] + ["typical,1,30,1.0,0.5,12"] + text[4:],
        "no data": text[:2],
        "more than one trim word": text[:3] + [text[3].replace(",12", ",13")] + text[4:],
    }
    for message, lines in cases.items():
        path = tmp_path / "model_trim.csv"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(ValueError, match=message):
            curves.trim_curves(path)
    with pytest.raises(ValueError, match="does not exist"):
        curves.trim_curves(tmp_path / "none.csv")


def test_loop_gain_of_a_known_pole_and_its_thinning(tmp_path):
    frequency = np.logspace(2, 9, 7 * 80 + 1)
    pole = 1e4
    one = 1000 / (1 + 1j * frequency / pole)
    two = 500 / (1 + 1j * frequency / pole) ** 3
    write_loop_run(tmp_path, "typical", {"phi1": (frequency, one), "phi2": (frequency, two)})
    write_loop_run(tmp_path, "fast_hot", {"phi1": (frequency, one), "phi2": (frequency, two)})
    rows = curves.collect_loop(tmp_path, ["typical", "fast_hot"], most_per_decade=40)
    typical = [row for row in rows if row[:2] == ("typical", "phi1")]
    assert len(typical) == 7 * 40 + 1
    assert typical[0][2] == pytest.approx(100) and typical[-1][2] == pytest.approx(1e9)
    at_pole = min(typical, key=lambda row: abs(row[2] - pole))
    assert at_pole[3] == pytest.approx(60 - 10 * np.log10(2), abs=1e-6)
    assert at_pole[4] == pytest.approx(-45, abs=1e-6)

    # the third-order loop passes -180 deg, so its phase must unwrap rather than jump to +180
    high = [row for row in rows if row[:2] == ("typical", "phi2")][-1]
    assert high[4] == pytest.approx(-270, abs=0.1)

    path = tmp_path / "ota1_loopgain.csv"
    curves.write_rows(path, "make loopgain", "abc1234", curves.LOOP_COLUMNS, rows)
    run, loops = curves.loop_curves(path)
    assert run == "`make loopgain` of commit abc1234"
    assert set(loops) == {("typical", "phi1"), ("typical", "phi2"), ("fast_hot", "phi1"), ("fast_hot", "phi2")}


def test_thinning_keeps_coarse_sweeps_and_both_ends():
    coarse = np.logspace(2, 4, 41)
    assert list(curves.thin(coarse, 40)) == list(range(41))
    fine = np.logspace(2, 3, 101)
    kept = curves.thin(fine, 10)
    assert list(kept) == list(range(0, 101, 10))
    with pytest.raises(ValueError, match="rising"):
        curves.thin([1e3, 1e2], 10)


def test_a_missing_or_garbled_loop_gain_fails(tmp_path):
    frequency = np.logspace(2, 4, 5)
    write_loop_run(tmp_path, "typical", {"phi1": (frequency, 100 / (1 + 1j * frequency / 1e3))})
    with pytest.raises(OSError):
        curves.collect_loop(tmp_path, ["typical"])
    (tmp_path / "spec/ota1_ac/typical/loopgain_phi2.txt").write_text("frequency lg lg\n100 1.0\n")
    with pytest.raises(ValueError, match="not 3 numbers"):
        curves.collect_loop(tmp_path, ["typical"])

    text = (CASES / "ota1_loopgain.csv").read_text().splitlines()
    path = tmp_path / "ota1_loopgain.csv"
    path.write_text("\n".join(text[:2] + [text[2].replace("phi1", "phi3")] + text[3:]) + "\n")
    with pytest.raises(ValueError, match="phi3"):
        curves.loop_curves(path)
    path.write_text("\n".join(text[:3] + [text[2]] + text[4:]) + "\n")
    with pytest.raises(ValueError, match="rising"):
        curves.loop_curves(path)
