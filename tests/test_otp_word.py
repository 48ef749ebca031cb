"""The OTP word of the trim procedure: known words, byte order, bad codes."""
import pytest

from cedaro.trim import TrimError, otp_bytes, otp_word


def test_known_word():
    # c = 45 = 101101b, l = 24 = 011000b: W[11:0] = 0110 0010 1101b = 0x62D;
    # nibbles D, 2, 6: D ^ 2 ^ 6 = 9, check = NOT 9 = 6 -> 0x662D
    assert otp_word(45, 24) == 0x662D
    assert otp_bytes(45, 24) == (0x2D, 0x66)


def test_slope_and_level_not_swapped():
    assert otp_word(1, 0) & 0x3F == 1 and otp_word(0, 1) & 0xFC0 == 0x40


def test_blank_and_all_ones_fail_the_check():
    # no pair of codes gives the blank word 0x0000 or 0xFFFF
    words = {otp_word(c, l) for c in range(64) for l in range(64)}
    assert 0x0000 not in words and 0xFFFF not in words


@pytest.mark.parametrize("c,l", [(64, 0), (0, -1), (1.5, 2), ("3", 4)])
def test_bad_codes_fail(c, l):
    with pytest.raises(TrimError):
        otp_word(c, l)
