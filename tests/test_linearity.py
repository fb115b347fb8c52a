import numpy as np
import pytest

from wimpel.linearity import endpoint_linearity, worst_of

CODES = np.arange(128)
LSB = 2.36e-3


def test_ideal_staircase_is_perfect():
    result = endpoint_linearity(0.1 + LSB * CODES)
    assert result.lsb == pytest.approx(LSB)
    assert result.inl_lsb == pytest.approx(0, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-9)


def test_one_wide_step():
    # step 63 to 64 is 0.3 LSB too wide, so the endpoint LSB grows by 0.3/127
    levels = LSB * (CODES + 0.3 * (CODES >= 64))
    result = endpoint_linearity(levels)
    scale = 127 / 127.3
    assert result.dnl[63] == pytest.approx(1.3 * scale - 1, abs=1e-9)
    assert result.dnl[0] == pytest.approx(scale - 1, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(1.3 * scale - 1, abs=1e-9)
    assert result.inl[63] == pytest.approx(63 * scale - 63, abs=1e-9)
    assert result.inl[64] == pytest.approx(64.3 * scale - 64, abs=1e-9)
    assert result.inl_lsb == pytest.approx(64.3 * scale - 64, abs=1e-9)
    assert result.inl[0] == result.inl[127] == pytest.approx(0, abs=1e-12)


def test_bow_gives_known_inl_and_dnl():
    bow = 1e-4
    levels = LSB * (CODES + bow * CODES * (127 - CODES))
    result = endpoint_linearity(levels)
    assert result.inl_lsb == pytest.approx(bow * 63 * 64, abs=1e-9)
    assert result.inl[63] > 0
    assert result.dnl_lsb == pytest.approx(bow * 126, abs=1e-9)


def test_falling_transfer_gives_the_same_errors():
    levels = LSB * (CODES + 0.3 * (CODES >= 64))
    rising = endpoint_linearity(levels)
    falling = endpoint_linearity(-levels)
    assert falling.lsb < 0
    assert np.allclose(falling.inl, rising.inl)
    assert np.allclose(falling.dnl, rising.dnl)


@pytest.mark.parametrize("bad", [np.arange(127.0), np.zeros(128), np.append(np.arange(127.0), np.nan)])
def test_bad_levels_raise(bad):
    with pytest.raises(ValueError):
        endpoint_linearity(bad)


def staircase(wide_step, bow):
    return LSB * (CODES + wide_step * (CODES >= 40) + bow * CODES * (127 - CODES))


def test_worst_of_a_and_b_in_both_orders():
    # one sub-DAC has the larger INL, the other the larger DNL
    bowed = staircase(0.05, 1e-4)
    stepped = staircase(0.25, 0.0)
    bowed_result = endpoint_linearity(bowed)
    stepped_result = endpoint_linearity(stepped)
    assert bowed_result.inl_lsb > stepped_result.inl_lsb
    assert stepped_result.dnl_lsb > bowed_result.dnl_lsb

    first = worst_of(bowed, stepped)
    assert first.inl_lsb == pytest.approx(bowed_result.inl_lsb)
    assert first.dnl_lsb == pytest.approx(stepped_result.dnl_lsb)
    assert (first.inl_from, first.dnl_from) == ("A", "B")

    second = worst_of(stepped, bowed)
    assert second.inl_lsb == pytest.approx(bowed_result.inl_lsb)
    assert second.dnl_lsb == pytest.approx(stepped_result.dnl_lsb)
    assert (second.inl_from, second.dnl_from) == ("B", "A")
