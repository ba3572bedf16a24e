import numpy as np
import pytest

from model import equations

STEP = 1.0
IDEAL_WEIGHTS = [STEP * (1 << bit) for bit in range(equations.BITS)]


def ideal(step=STEP, offset=0.0):
    """DAC current in offset units of an ideal DAC centred on code 32, plus an offset."""
    return equations.code_offsets(offset - 32 * step, [step * (1 << bit) for bit in range(equations.BITS)])


def spread(step=STEP, half=-0.5, parts=200_000, seed=7):
    """Residuals of parts whose offsets are spread far wider than the trim step."""
    base = np.random.default_rng(seed).uniform(-20.0, 20.0, parts)
    linear = ideal(step)
    code = equations.search(linear, half * step, base_mv=base)
    return equations.residual(linear, code, base)


# OFFSET BEFORE TRIM

def test_group_offset_is_ratio_times_spread():
    assert equations.group_offset(4.5, 0.2) == pytest.approx(0.9)


def test_offset_adds_groups_with_their_signs():
    assert equations.offset_before_trim([(4.5, 0.2), (0.5, -1.0), (1.0, 0.1)]) == pytest.approx(0.5)


def test_offset_sigma_adds_in_quadrature():
    assert equations.offset_sigma([(3.0, 1.0), (4.0, 1.0)]) == pytest.approx(5.0)


# TRIM DAC

def test_code_offsets_add_set_bits():
    table = equations.code_offsets(-10.0, [1, 2, 4, 8, 16, 32])
    assert table[0] == pytest.approx(-10.0)
    assert table[5] == pytest.approx(-5.0)
    assert table[63] == pytest.approx(53.0)


def test_wrong_number_of_weights_fails():
    with pytest.raises(ValueError, match="6 bit weights"):
        equations.code_offsets(0.0, [1, 2, 4])


def test_bend_is_quadratic():
    assert equations.bend(10.0, 0.01) == pytest.approx(11.0)
    assert equations.bend(-10.0, 0.01) == pytest.approx(-9.0)


def test_fit_recovers_weights_and_bend():
    codes = (32, 0, 1, 2, 4, 8, 16, 31, 63)
    weights = np.array([1.02, 2.05, 4.01, 8.2, 16.1, 33.0])
    truth = equations.bend(equations.code_offsets(-32.5, weights, codes), 3e-4)
    zero, fitted, curve = equations.fit_transfer(codes, truth)
    assert zero == pytest.approx(-32.5, abs=1e-6)
    assert fitted == pytest.approx(weights, abs=1e-6)
    assert curve == pytest.approx(3e-4, rel=1e-4)


def test_fit_without_every_bit_fails():
    with pytest.raises(ValueError, match="every bit"):
        equations.fit_transfer((0, 1, 2, 4, 8, 16, 3, 5), np.arange(8.0))


def test_fit_with_too_few_codes_fails():
    with pytest.raises(ValueError, match="at least 8"):
        equations.fit_transfer((0, 1, 2), [0.0, 1.0, 2.0])


def test_step_and_dnl_of_an_ideal_dac():
    table = ideal(1.5)
    assert equations.trim_step(table) == pytest.approx(1.5)
    assert np.max(np.abs(equations.dnl(table))) == pytest.approx(0.0, abs=1e-12)


def test_dnl_of_a_heavy_msb_at_the_major_carry():
    # a step of 2 at the carry against a mean step of 64/63
    table = equations.code_offsets(0.0, [1, 2, 4, 8, 16, 33])
    assert equations.dnl(table)[31] == pytest.approx(2.0 * 63 / 64 - 1.0, rel=1e-9)
    assert equations.dnl(table)[30] == pytest.approx(63 / 64 - 1.0, rel=1e-9)


@pytest.mark.parametrize("low, high, expected", [(30.0, 33.0, 30.0), (33.0, 30.0, 30.0)])
def test_range_is_the_shorter_span_in_both_orders(low, high, expected):
    table = np.zeros(equations.CODES)
    table[0], table[32], table[63] = -low, 0.0, high
    assert equations.trim_range(table) == pytest.approx(expected)


# SEARCH

def test_decision_sign():
    assert equations.decision(0.6, -0.5, 0.0, 0.0)
    assert not equations.decision(0.4, -0.5, 0.0, 0.0)


def test_search_holds_the_code_below_half_a_step():
    # offset(code) = code - 32 + 5.3, so the search holds 27 with 0.3 left
    linear = ideal(offset=5.3)
    code = equations.search(linear, -0.5)
    assert code == 27
    assert equations.residual(linear, code) == pytest.approx(0.3)


def test_search_of_a_negative_offset():
    linear = ideal(offset=-7.8)
    code = equations.search(linear, -0.5)
    assert code == 40
    assert equations.residual(linear, code) == pytest.approx(0.2)


def test_latch_term_moves_the_decision():
    linear = ideal(offset=5.3)
    assert equations.search(linear, -0.5, latch_mv=-0.9) == 28


def test_residual_is_uniform_within_half_a_step():
    values = spread()
    assert np.min(values) >= -0.5 * STEP - 1e-9
    assert np.max(values) <= 0.5 * STEP + 1e-9
    assert np.mean(values) == pytest.approx(0.0, abs=0.01)
    assert np.std(values) == pytest.approx(STEP / np.sqrt(12), rel=0.01)


def test_doubled_step_doubles_the_spread():
    assert np.std(spread(2.0 * STEP)) / np.std(spread(STEP)) == pytest.approx(2.0, rel=0.02)


def test_swapped_half_step_moves_the_mean_by_one_step():
    assert np.mean(spread(half=0.5)) - np.mean(spread(half=-0.5)) == pytest.approx(-STEP, abs=0.01)


def test_noise_widens_the_residual():
    linear = ideal()
    base = np.random.default_rng(3).uniform(-20.0, 20.0, 50_000)
    quiet = equations.residual(linear, equations.search(linear, -0.5, base_mv=base), base)
    noise = np.random.default_rng(4).normal(0.0, 0.5, (base.size, equations.BITS))
    noisy = equations.residual(linear, equations.search(linear, -0.5, noise_mv=noise, base_mv=base), base)
    assert np.std(noisy) > 1.1 * np.std(quiet)


def test_population_is_repeatable_and_centred():
    linear = ideal()
    first = equations.population(linear, 0.0, -0.5, 5.0, 0.0, 0.1, 0.05, 20_000, 1)
    second = equations.population(linear, 0.0, -0.5, 5.0, 0.0, 0.1, 0.05, 20_000, 1)
    assert np.array_equal(first, second)
    assert np.mean(first) == pytest.approx(0.0, abs=0.02)
    assert equations.three_sigma(first) == pytest.approx(3 * np.std(first))


# DECISION TERMS

def test_threshold_adds_the_series_offset():
    assert equations.threshold(-0.374397, 0.328079) == pytest.approx(-0.046318)
    assert equations.threshold(0.644161, -0.692988) == pytest.approx(-0.048827)


def test_input_margin_is_the_level_over_the_gain():
    margins = equations.input_margin([-33.8312, 57.9647], -4.21413, 90.3246)
    assert margins == pytest.approx([(-33.8312 + 4.21413) / 90.3246, (57.9647 + 4.21413) / 90.3246])


def test_input_margin_without_gain_fails():
    with pytest.raises(ValueError, match="must be positive"):
        equations.input_margin([1.0], 0.0, 0.0)


@pytest.mark.parametrize("model, transistor, margin, miss", [
    (32, 33, 0.3, 1),
    (33, 32, 0.3, 1),
    (32, 33, 0.005, 0),
    (32, 33, equations.THRESHOLD_ERROR_LSB, 0),
    (32, 32, 0.3, 0),
])
def test_code_miss_needs_a_decided_difference(model, transistor, margin, miss):
    assert equations.code_miss(model, transistor, margin) == miss


def measured(offset, half=-0.5, codes=range(equations.CODES)):
    """Offsets of an ideal DAC centred on code 32 with the half unit out and in."""
    out = {code: code - 32 + offset for code in codes}
    return out, {code: value + half for code, value in out.items()}


def test_trials_follow_the_search():
    out, half_in = measured(5.3)
    steps, code = equations.trials(out, half_in, 0.0)
    assert code == 27 == equations.search(ideal(offset=5.3), -0.5)
    assert [trial for _, _, trial, _ in steps] == [32, 16, 24, 28, 26, 27]
    assert [previous for _, previous, _, _ in steps] == [32, 0, 16, 24, 24, 26]
    assert steps[0][3] == pytest.approx(4.8)
    assert steps[-1][3] == pytest.approx(-0.2)


def test_threshold_in_trials_and_search_agree():
    out, half_in = measured(5.3)
    assert equations.trials(out, half_in, 0.9)[1] == 28
    assert equations.search(ideal(offset=5.3), -0.5, latch_mv=-0.9) == 28
    assert equations.trials(out, half_in, -0.9)[1] == 26


def test_search_takes_a_half_step_a_code():
    linear = ideal(offset=5.3)
    halves = np.full(equations.CODES, -0.5)
    assert equations.search(linear, halves) == equations.search(linear, -0.5) == 27
    halves[27] = -0.1
    assert equations.search(linear, halves) == 26


def test_trials_without_a_visited_code_fail():
    out, half_in = measured(5.3, codes=[32, 16, 24, 28, 26])
    with pytest.raises(ValueError, match="no offset at code 27"):
        equations.trials(out, half_in, 0.0)
