"""Radix estimation, reconstruction and gain fit for the 15 raw decisions of a WIMBEX conversion."""
import math

STEPS = 15
FULL_SCALE_V = 1.2
LSB_V = FULL_SCALE_V / 1024
BETA_LOW = 1.5
BETA_HIGH = 2.0


class DecodeError(ValueError):
    pass


def parse_record(record):
    """Decisions b1..b15 from a record: a string of 15 '0'/'1' characters (b1 first) or bits[14:0] as an int."""
    if record is None:
        raise DecodeError("missing record: no decisions were given")
    if isinstance(record, int) and not isinstance(record, bool):
        if not 0 <= record < 1 << STEPS:
            raise DecodeError(f"garbled record: {record} does not fit in {STEPS} bits")
        return [(record >> (STEPS - 1 - index)) & 1 for index in range(STEPS)]
    text = str(record).strip()
    if not text:
        raise DecodeError("missing record: the record is empty")
    if any(character not in "01" for character in text):
        raise DecodeError(f"garbled record {text!r}: only the characters 0 and 1 may appear")
    if len(text) != STEPS:
        raise DecodeError(f"short record {text!r}: {len(text)} decisions where {STEPS} are needed" if len(text) < STEPS
                          else f"long record {text!r}: {len(text)} decisions where {STEPS} are needed")
    return [int(character) for character in text]


def signs(record):
    return [1 if bit else -1 for bit in parse_record(record)]


def average_signs(records):
    """Mean of s_i over several records (the model averages 16 estimation pairs)."""
    if isinstance(records, (str, int)):
        records = [records]
    if not records:
        raise DecodeError("missing record: no estimation conversions were given")
    rows = [signs(record) for record in records]
    return [sum(column) / len(rows) for column in zip(*rows)]


def beta_error(beta, forced_low, forced_high):
    """e(beta) = sum (s0_i - s1_i) beta^-i for the forced-0 and forced-1 estimation conversions."""
    low, high = average_signs(forced_low), average_signs(forced_high)
    return sum((a - b) * beta ** -(index + 1) for index, (a, b) in enumerate(zip(low, high)))


def estimate_beta(forced_low, forced_high, low=BETA_LOW, high=BETA_HIGH, tolerance=1e-9):
    """Root of e(beta) in (low, high) by bisection; the two records may come in either order."""
    error_low = beta_error(low, forced_low, forced_high)
    error_high = beta_error(high, forced_low, forced_high)
    if error_low * error_high >= 0:
        raise DecodeError(f"no sign change of e(beta) on ({low}, {high}): e = {error_low:.4g} and {error_high:.4g}, "
                          "so the estimation records give no radix")
    for _ in range(200):
        middle = 0.5 * (low + high)
        error_middle = beta_error(middle, forced_low, forced_high)
        if (error_middle > 0) == (error_low > 0):
            low, error_low = middle, error_middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


def reconstruct(record, beta):
    """x = sum s_i beta^-i, proportional to the differential input."""
    return sum(sign * beta ** -(index + 1) for index, sign in enumerate(signs(record)))


def offset(forced_low, forced_high, beta):
    """Decoded value of the shorted input: the mean of the two estimation conversions at the estimated beta."""
    return 0.5 * (reconstruct(forced_low, beta) + reconstruct(forced_high, beta))


def code(x, gain):
    """10-bit output code: 512 + gain x, rounded and clipped."""
    return min(1023, max(0, int(math.floor(512 + gain * x + 0.5))))


def fit_gain(xs, volts):
    """Least-squares gain through zero from x to LSB; returns (gain, worst code error in LSB, unrounded worst)."""
    if len(xs) != len(volts) or not xs:
        raise DecodeError("gain fit needs one reconstruction for each input voltage")
    targets = [volt / LSB_V for volt in volts]
    denominator = sum(x * x for x in xs)
    if denominator == 0:
        raise DecodeError("gain fit: every reconstruction is zero")
    gain = sum(x * target for x, target in zip(xs, targets)) / denominator
    code_error = max(abs(code(x, gain) - 512 - target) for x, target in zip(xs, targets))
    fit_error = max(abs(gain * x - target) for x, target in zip(xs, targets))
    return gain, code_error, fit_error
