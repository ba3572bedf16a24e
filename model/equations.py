import numpy as np
from scipy import optimize

BITS = 6
CODES = 1 << BITS
MID_CODE = CODES // 2
BOLTZMANN = 1.380649e-23

# Largest error of the decision threshold that the threshold deck has shown, in steps, between
# the chosen tolerances and ones ten times tighter. A code that differs where the transistors'
# smallest margin is below it does not count as a miss.
THRESHOLD_ERROR_LSB = 0.01


# OFFSET BEFORE TRIM

def group_offset(ratio, spread_mv):
    """Input offset of one matched group: its threshold spread between the two sides times the
    ratio of its transconductance to the pair's bulk transconductance."""
    return ratio * spread_mv


def offset_before_trim(groups):
    """Offset at code 32 as the sum over the matched groups, each a (ratio, spread_mv) pair."""
    return sum(group_offset(ratio, spread) for ratio, spread in groups)


def offset_sigma(groups):
    """Spread of the offset before trim from each group's own spread, each a (ratio, sigma_mv)
    pair; the groups are drawn independently."""
    return float(np.sqrt(sum((ratio * sigma) ** 2 for ratio, sigma in groups)))


# TRIM DAC

def code_bits(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


def code_offsets(offset_code0_mv, bit_weights_mv, codes=None):
    """DAC current at each code in offset units: the offset at code 0 plus the weight of each
    bit that is set."""
    weights = np.asarray(bit_weights_mv, dtype=float)
    if weights.shape != (BITS,):
        raise ValueError(f"expected {BITS} bit weights, got shape {weights.shape}")
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    return offset_code0_mv + code_bits(codes) @ weights


def bend(linear_mv, bend_per_mv):
    """Offset that a DAC current gives. The pair's bulk transconductance follows its well, so
    the offset bends by bend_per_mv times its own square."""
    linear = np.asarray(linear_mv, dtype=float)
    return linear + bend_per_mv * linear ** 2


def fit_transfer(codes, offsets_mv):
    """Offset at code 0, the six bit weights and the bend, fitted to offsets measured at
    `codes` (at least eight of them, code 0 and each bit alone among them)."""
    codes = np.asarray(codes, dtype=int)
    offsets = np.asarray(offsets_mv, dtype=float)
    if codes.shape != offsets.shape or codes.size < BITS + 2:
        raise ValueError(f"need at least {BITS + 2} codes with one offset each")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset to fit is not finite")
    bits = np.hstack([np.ones((codes.size, 1)), code_bits(codes)])
    if np.linalg.matrix_rank(bits) < BITS + 1:
        raise ValueError("the codes do not set every bit on its own")

    def error(parameters):
        return bend(bits @ parameters[:-1], parameters[-1]) - offsets

    start = np.append(np.linalg.lstsq(bits, offsets, rcond=None)[0], 0.0)
    fitted = optimize.least_squares(error, start, x_scale="jac")
    if not fitted.success:
        raise ValueError(f"the transfer fit failed: {fitted.message}")
    return float(fitted.x[0]), fitted.x[1:-1], float(fitted.x[-1])


def transfer(offset_code0_mv, bit_weights_mv, bend_per_mv):
    """Offset at every code."""
    return bend(code_offsets(offset_code0_mv, bit_weights_mv), bend_per_mv)


def trim_step(offsets_mv):
    """Mean step of a transfer, its full-scale span over 63 codes."""
    return float(offsets_mv[CODES - 1] - offsets_mv[0]) / (CODES - 1)


def dnl(offsets_mv):
    """Error of each of the 63 steps against the mean step, in steps."""
    return np.diff(offsets_mv) / trim_step(offsets_mv) - 1.0


def trim_range(offsets_mv):
    """The smaller of the two spans from code 32 to either end."""
    return float(min(offsets_mv[CODES - 1] - offsets_mv[MID_CODE], offsets_mv[MID_CODE] - offsets_mv[0]))


# SEARCH

def decision(offset_mv, half_step_mv, latch_mv, noise_mv):
    """cmp of one compare, high where ota_out ends above vref, which clears the trial bit.
    latch_mv is minus the decision threshold."""
    return offset_mv + half_step_mv + latch_mv + noise_mv > 0


def search(linear_mv, half_step_mv, latch_mv=0.0, noise_mv=None, base_mv=0.0, bend_per_mv=0.0):
    """Held code of the six-bit search from code 32. linear_mv holds the DAC current at every
    code in offset units; base_mv (one value a part) shifts it for each part of a population,
    half_step_mv is one value or one a code, latch_mv is minus the decision threshold, and
    noise_mv holds one draw a part and a bit."""
    base = np.asarray(base_mv, dtype=float)
    latch = np.asarray(latch_mv, dtype=float)
    linear = np.asarray(linear_mv, dtype=float)
    half = np.asarray(half_step_mv, dtype=float)
    code = np.full(np.broadcast(base, latch).shape, MID_CODE, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        code = code | (1 << bit)
        noise = 0.0 if noise_mv is None else noise_mv[..., BITS - 1 - bit]
        offset = bend(linear[code] + base, bend_per_mv)
        code = np.where(decision(offset, half[code] if half.ndim else half, latch, noise),
                        code & ~(1 << bit), code)
    return code


def trials(offset_out_mv, offset_in_mv, threshold_mv):
    """Each decision of one part's search from code 32 as (bit, previous code, trial code,
    margin), and the held code. The offsets map a code to the offset with the half unit out
    and in; the margin is the offset at the trial code with the half unit in less the
    threshold, so a positive margin clears the trial bit. A code that the search visits and
    the maps lack fails."""
    code = MID_CODE
    steps = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if trial not in offset_in_mv:
            raise ValueError(f"no offset at code {trial}, which the search visits")
        margin = offset_in_mv[trial] - threshold_mv
        steps.append((bit, code, trial, margin))
        code = trial & ~(1 << bit) if margin > 0 else trial
    if code not in offset_out_mv:
        raise ValueError(f"no offset at code {code}, which the search holds")
    return steps, code


def residual(linear_mv, code, base_mv=0.0, bend_per_mv=0.0):
    """Offset left at the held code, with the half step gone once calibration ends."""
    return bend(np.asarray(linear_mv, dtype=float)[code] + base_mv, bend_per_mv)


# DECISION TERMS

def threshold(offset_in_mv, series_offset_mv):
    """Decision threshold as an offset with the half unit in: the offset at the replayed trial
    code plus the series offset at which cmp flips there. The series source adds to the
    follower's offset, v(out) - v(inp)."""
    return offset_in_mv + series_offset_mv


def input_margin(level_mv, threshold_level_mv, gain):
    """A decision's margin referred to the input: how far ota_out - vref before lclk lay from
    its level at the threshold, over the integration gain. Positive clears the trial bit."""
    if gain <= 0:
        raise ValueError(f"the integration gain must be positive, got {gain}")
    return (np.asarray(level_mv, dtype=float) - threshold_level_mv) / gain


def code_miss(model_code, transistor_code, margin_min_lsb):
    """1 where the codes differ and the transistors' smallest margin exceeds the threshold
    error, else 0."""
    return int(model_code != transistor_code and margin_min_lsb > THRESHOLD_ERROR_LSB)


def band_noise(frequency_hz, density_v, window_s, lowest_hz):
    """RMS input noise in volts seen by one integration of window_s: the density weighted by
    the window's sinc squared, from lowest_hz up."""
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_v, dtype=float)
    keep = frequency >= lowest_hz
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two noise points above the lowest frequency")
    weight = np.sinc(frequency[keep] * window_s) ** 2
    return float(np.sqrt(np.trapezoid(density[keep] ** 2 * weight, frequency[keep])))


def reset_noise(gain, transconductance_s, window_s, kelvin):
    """kT/C of the reset on ota_out referred to the input. The capacitance on ota_out follows
    from the integration gain, gm * window / C."""
    capacitance = transconductance_s * window_s / gain
    return float(np.sqrt(BOLTZMANN * kelvin / capacitance) / gain)


# POPULATION

def population(linear_mv, bend_per_mv, half_step_mv, sigma_offset_mv, latch_mean_mv, sigma_latch_mv,
               sigma_noise_mv, parts, seed):
    """Residual of each of `parts` drawn parts. Each part shifts the DAC's transfer by its own
    draw of the offset before trim, takes its own latch threshold, and sees fresh noise at
    each compare."""
    generator = np.random.default_rng(seed)
    base = generator.normal(0.0, sigma_offset_mv, parts)
    latch = latch_mean_mv + generator.normal(0.0, sigma_latch_mv, parts)
    noise = generator.normal(0.0, sigma_noise_mv, (parts, BITS))
    code = search(linear_mv, half_step_mv, latch, noise, base, bend_per_mv)
    return residual(linear_mv, code, base, bend_per_mv)


def three_sigma(values):
    return 3.0 * float(np.std(values))
