import pytest

from wimbex_host import LSB_V, DecodeError, code, estimate_beta, fit_gain, offset, parse_record, reconstruct

REFERENCE_V = 0.6
DC_INPUTS_V = [-0.57, -0.41, -0.25, -0.09, 0.07, 0.23, 0.39, 0.55]


def encode(volt, beta, forced=None, input_offset=0.0):
    """Ideal beta-encoder: r' = beta r - s (beta - 1) Vref, decision at zero."""
    bits, residue = [], volt + input_offset
    for step in range(15):
        bit = forced if step == 0 and forced is not None else int(residue > 0)
        bits.append(bit)
        residue = beta * residue - (1 if bit else -1) * (beta - 1) * REFERENCE_V
    return "".join(str(bit) for bit in bits)


@pytest.mark.parametrize("beta", [1.8, 1.75])
def test_ideal_encoder_decodes_within_half_lsb(beta):
    estimated = estimate_beta(encode(0.0, beta, 0), encode(0.0, beta, 1))
    volts = [step * 0.01 - 0.595 for step in range(120)]
    xs = [reconstruct(encode(volt, beta), estimated) for volt in volts]
    gain, code_error, fit_error = fit_gain(xs, volts)
    assert fit_error < 0.5
    assert code_error < 1.0
    assert gain == pytest.approx((beta - 1) * REFERENCE_V / LSB_V, rel=2e-3)


@pytest.mark.parametrize("beta", [1.62, 1.75, 1.8, 1.93])
def test_estimation_recovers_beta_in_either_order(beta):
    low, high = encode(0.0, beta, 0), encode(0.0, beta, 1)
    assert estimate_beta(low, high) == pytest.approx(beta, abs=2e-3)
    assert estimate_beta(high, low) == pytest.approx(estimate_beta(low, high), abs=1e-9)


def test_wrong_beta_is_caught_by_the_error_figure():
    xs = [reconstruct(encode(volt, 1.75), 1.8) for volt in DC_INPUTS_V]
    _, code_error, _ = fit_gain(xs, DC_INPUTS_V)
    assert code_error > 2.0
    xs = [reconstruct(encode(volt, 1.75), 1.75) for volt in DC_INPUTS_V]
    assert fit_gain(xs, DC_INPUTS_V)[1] <= 1.0


def test_estimation_pair_removes_an_input_offset():
    beta, shift = 1.8, 0.0077
    low, high = encode(0.0, beta, 0, shift), encode(0.0, beta, 1, shift)
    estimated = estimate_beta(low, high)
    zero = offset(low, high, estimated)
    assert zero * (beta - 1) * REFERENCE_V == pytest.approx(shift, abs=0.2 * LSB_V)
    xs = [reconstruct(encode(volt, beta, input_offset=shift), estimated) for volt in DC_INPUTS_V]
    assert fit_gain(xs, DC_INPUTS_V)[1] > 5.0
    assert fit_gain([x - zero for x in xs], DC_INPUTS_V)[1] < 1.0


def test_record_forms_agree():
    record = encode(0.3, 1.8)
    assert parse_record(record) == parse_record(int(record, 2))
    assert parse_record(record)[0] == 1


@pytest.mark.parametrize("record, words", [
    (None, "missing"), ("", "missing"), ("0101", "short"), ("01010101010101x", "garbled"),
    ("0101010101010101", "long"), (1 << 15, "garbled"),
])
def test_bad_records_fail_clearly(record, words):
    with pytest.raises(DecodeError, match=words):
        parse_record(record)


def test_no_sign_change_is_an_error():
    with pytest.raises(DecodeError, match="no sign change"):
        estimate_beta("1" * 15, "0" * 15)
    with pytest.raises(DecodeError, match="no sign change"):
        estimate_beta("1" * 15, "1" * 15)


def test_code_rounds_and_clips():
    assert code(0.0, 409.6) == 512
    assert code(1.0, 409.6) == 922
    assert code(10.0, 409.6) == 1023
    assert code(-10.0, 409.6) == 0
    assert code(-0.5 / 409.6, 409.6) == 512
