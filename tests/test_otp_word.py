"""The OTP word of the trim procedure: known words, byte order, bad codes."""
import pytest

from cedaro.trim import TrimError, otp_bytes, otp_word


def test_known_word():
    # c = 45 = 101101b, l = 24 = 011000b: W[11:0] = 0110 0010 1101b = 0x62D;
    # nibbles D, 2, 6; rol 2 = 4, rol 6 = C: D ^ 4 ^ C ^ 7 = 2 -> 0x262D
    assert otp_word(45, 24) == 0x262D
    assert otp_bytes(45, 24) == (0x2D, 0x26)


def check_ok(word):
    return otp_word(word & 0x3F, (word >> 6) & 0x3F) == word


def test_swapped_bytes_fail():
    # every word whose two bytes differ fails when read swapped
    for c in range(64):
        for l in range(64):
            b0, b1 = otp_bytes(c, l)
            if b0 != b1:
                assert not check_ok((b0 << 8) | b1), (c, l)


def test_single_bit_errors_fail():
    for c, l in ((44, 31), (0, 0), (63, 63)):
        w = otp_word(c, l)
        assert all(not check_ok(w ^ (1 << b)) for b in range(16))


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
