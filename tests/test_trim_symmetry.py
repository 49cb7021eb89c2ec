import pytest

from leitho import trim_symmetry


def ladder(step, zero=0.0, span=24, base=30.0):
    """Readings of an ideal trim: step C a code, and an offset zero in codes that the sign flips."""
    readings = {}
    for code in range(-span, span + 1):
        offset = zero if code >= 0 else -zero
        readings[code] = base - step * (code + offset)
    return readings


def test_word_of_sets_the_sign_bit():
    assert trim_symmetry.word_of(16) == 16
    assert trim_symmetry.word_of(-16) == 144
    assert trim_symmetry.word_of(0) == 0
    for bad in (128, -128, 1.5):
        with pytest.raises(ValueError):
            trim_symmetry.word_of(bad)


def test_steps_of_an_ideal_trim_are_equal():
    plus, minus = trim_symmetry.steps(ladder(0.12), 16)
    assert plus == pytest.approx(1.92)
    assert minus == pytest.approx(1.92)


def test_a_zero_offset_lengthens_the_step_across_the_sign_only():
    plus, minus = trim_symmetry.steps(ladder(0.12, zero=0.4), 16)
    assert plus == pytest.approx(1.92)
    assert minus == pytest.approx(1.92 + 2 * 0.4 * 0.12)


def test_steps_refuse_a_reversed_trim_and_a_missing_code():
    with pytest.raises(ValueError):
        trim_symmetry.steps(ladder(-0.12), 16)
    readings = ladder(0.12)
    del readings[-16]
    with pytest.raises(ValueError):
        trim_symmetry.steps(readings, 16)


def test_step_spread_finds_the_short_and_the_long_step():
    readings = ladder(0.1, span=4)
    readings[2] -= 0.05
    low, high = trim_symmetry.step_spread(readings, 2)
    assert low == pytest.approx(0.15)
    assert high == pytest.approx(0.25)
    with pytest.raises(ValueError):
        trim_symmetry.step_spread({0: 1.0}, 2)


def test_window_error_takes_the_worst_with_its_sign_in_either_order():
    long = {0: 30.0, 1: 29.9, 2: 29.8}
    for short in ({0: 30.1, 1: 29.7, 2: 29.8}, {0: 29.9, 1: 30.1, 2: 29.8}):
        rms, worst = trim_symmetry.window_error(short, long)
        assert rms == pytest.approx((0.1 ** 2 + 0.2 ** 2) ** 0.5 / 3 ** 0.5)
        assert abs(worst) == pytest.approx(0.2)
    _, worst = trim_symmetry.window_error({0: 30.1, 1: 29.7, 2: 29.8}, long)
    assert worst == pytest.approx(-0.2)
    _, worst = trim_symmetry.window_error({0: 29.9, 1: 30.1, 2: 29.8}, long)
    assert worst == pytest.approx(0.2)
    with pytest.raises(ValueError):
        trim_symmetry.window_error({0: 30.0}, {1: 30.0})


def test_step_ratios_of_a_known_ladder():
    ratios = trim_symmetry.step_ratios([30.0, 31.0], [28.0, 29.0], [33.0, 33.0])
    assert ratios == [pytest.approx(1.5), pytest.approx(1.0)]
    assert trim_symmetry.step_ratios([30.0], [29.0], [30.5]) == [pytest.approx(0.5)]


def test_step_ratios_refuse_unequal_lists_and_a_reversed_step():
    with pytest.raises(ValueError):
        trim_symmetry.step_ratios([30.0, 31.0], [28.0], [33.0, 33.0])
    with pytest.raises(ValueError):
        trim_symmetry.step_ratios([], [], [])
    with pytest.raises(ValueError):
        trim_symmetry.step_ratios([30.0], [31.0], [33.0])
