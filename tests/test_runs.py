"""Recorded study tables"""

import pytest

from leitho import runs


def write_sample(root, seed, text):
    folder = root / "spec" / "sensor" / f"typical_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_samples_in_seed_order_with_their_figures(tmp_path):
    write_sample(tmp_path, 10, "mu = 0.5\nerror_c = -1.5\nidd_ua = 38.0\n")
    write_sample(tmp_path, 2, "bitstream: 0101\nmu = 0.4\nerror_c = 2.5\nidd_ua = 36.0\n")
    rows = runs.sample_rows(tmp_path)
    assert [seed for seed, _ in rows] == [2, 10]
    assert rows[0][1] == {"mu": 0.4, "error_c": 2.5, "idd_ua": 36.0}
    text = runs.table(rows)
    assert "| 2 | 0.400000 | +2.500 | 36.00 |" in text
    assert "mean +0.500 C" in text and "from -1.500 to +2.500 C over 2 seeds" in text


def test_a_missing_or_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "mu = 0.4\nidd_ua = 36.0\n")
    with pytest.raises(ValueError, match="error_c"):
        runs.sample_rows(tmp_path)
    with pytest.raises(ValueError, match="not a number"):
        log = tmp_path / "bad.log"
        log.write_text("mu = 0.4x\nerror_c = 1\nidd_ua = 3\n")
        runs.read_figures(log)


def test_no_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample"):
        runs.sample_rows(tmp_path)
