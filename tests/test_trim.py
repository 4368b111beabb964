import math

import pytest

from lq import trim


def dac(lsb=10.0, carry=0.0):
    """Current that the DAC adds out of IOUT at a code, with the MSB (8 units) `carry` LSB low."""

    def current(code):
        magnitude = abs(code)
        return math.copysign(lsb * magnitude - (carry * lsb if magnitude >= 8 else 0.0), code)

    return current


def reader(offset, current):
    calls = []

    def read(code):
        calls.append(code)
        return offset + current(code)

    return read, calls


@pytest.mark.parametrize("code, levels", [(0, (0, 0, 0, 0, 0)), (5, (0, 0, 1, 0, 1)), (-5, (1, 0, 1, 0, 1)),
                                          (8, (0, 1, 0, 0, 0)), (-15, (1, 1, 1, 1, 1)), (15, (0, 1, 1, 1, 1))])
def test_pins_are_sign_magnitude(code, levels):
    assert trim.pins(code) == levels


@pytest.mark.parametrize("code", [16, -16, 1.0, True, None])
def test_pins_reject_codes_out_of_range(code):
    with pytest.raises(ValueError):
        trim.pins(code)


@pytest.mark.parametrize("offset, code", [(104.0, -10), (-104.0, 10), (37.0, -4), (-37.0, 4), (3.0, 0), (-3.0, 0),
                                          (0.0, 0), (149.0, -15), (-149.0, 15)])
def test_ideal_dac(offset, code):
    read, _ = reader(offset, dac())
    result = trim.search(read)
    assert result.code == code
    assert result.residual == pytest.approx(offset + 10 * code)
    assert abs(result.residual) <= 5.0
    assert result.untrimmed == offset


@pytest.mark.parametrize("sign", [1, -1])
def test_low_lsb_with_carry_error_is_searched_past_the_nominal_pick(sign):
    # 9 nA LSB and the 7 -> 8 carry 0.5 LSB low: the nominal pick -10 would leave 18.5 nA.
    read, calls = reader(sign * 104.0, dac(lsb=9.0, carry=0.5))
    result = trim.search(read)
    assert result.code == sign * -12
    assert result.residual == pytest.approx(sign * 0.5)
    assert calls == [0, sign * -10, sign * -11, sign * -12, sign * -13]
    assert result.reading(sign * -10) == pytest.approx(sign * 18.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_saturation_at_the_code_limit(sign):
    read, calls = reader(sign * 200.0, dac())
    result = trim.search(read)
    assert result.code == sign * -15
    assert result.residual == pytest.approx(sign * 50.0)
    assert calls == [0, sign * -15]


def test_best_reading_is_kept_whichever_comes_first():
    # Picked code best, its neighbour worse
    read, calls = reader(104.0, dac())
    assert trim.search(read).code == -10 and calls == [0, -10, -11]

    # Picked code worse, its neighbour best
    read, calls = reader(106.0, dac())
    assert trim.search(read).code == -11 and calls == [0, -11, -10]

    # Same two codes, readings given in the other order
    table = {0: 50.0, -5: 4.0, -6: -7.0}
    assert trim.search(table.__getitem__).code == -5
    table = {0: 50.0, -5: 7.0, -6: -4.0}
    assert trim.search(table.__getitem__).code == -6


def test_at_most_three_reads_after_the_pick():
    # A DAC that does nothing never changes the residual's sign.
    read, calls = reader(60.0, lambda code: 0.0)
    result = trim.search(read)
    assert calls == [0, -6, -7, -8, -9]
    assert result.code == 0 and result.residual == 60.0


def test_a_failed_read_propagates():
    def read(code):
        if code:
            raise RuntimeError("simulation failed")
        return 42.0

    with pytest.raises(RuntimeError, match="simulation failed"):
        trim.search(read)


def test_a_nan_reading_raises():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan") if code else 42.0)
