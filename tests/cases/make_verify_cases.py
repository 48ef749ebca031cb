# ----------------------------------------------------------------------------
# make_verify_cases.py: kicked transients for sim.check_verified
# ----------------------------------------------------------------------------
"""Write tests/cases/verify_*_tr.txt as wrdata writes PROBES: columns
(t, i(vout), t, pb-pa, t, cb-ca), the output sinking 9.8736 uA (negative
into vout), a 0.3 uA kick 1 us after the start that pulls it 1.7 % low.

    plain            0 .. 60 us, back within 0.004 %
    settled          from 12 ns after 300 us to 360 us, back within 0.004 %
    settled_drift    as settled, ending 0.1 % high
    settled_short    as settled, ending at 359.5 us
    settled_late     as settled, first sample 0.6 us after 300 us

Run: python3 tests/cases/make_verify_cases.py
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
I_OP = 9.8736e-6
STEP = 0.5e-6


def table(start, first, stop, end_rel):
    grid = [start + k * STEP for k in range(1, round((stop - start) / STEP) + 1)]
    times = [first] + [t for t in grid if t > first]
    rows = []
    for t in times:
        after = t - start
        if 1e-6 <= after <= 2.5e-6:
            i = I_OP * (1 - 0.017)
        else:
            i = I_OP * (1 + end_rel * min(after / 60e-6, 1.0))
        rows.append(f" {t:.8e} {-i:.8e} {t:.8e} {1.0e-4:.8e} {t:.8e} {-5.0e-4:.8e}")
    return "\n".join(rows) + "\n"


CASES = {
    "plain": (0.0, 0.0, 60e-6, 4e-5),
    "settled": (300e-6, 300.012e-6, 360e-6, 4e-5),
    "settled_drift": (300e-6, 300.012e-6, 360e-6, 1e-3),
    "settled_short": (300e-6, 300.012e-6, 359.5e-6, 4e-5),
    "settled_late": (300e-6, 300.6e-6, 360e-6, 4e-5),
}

if __name__ == "__main__":
    for name, args in CASES.items():
        (HERE / f"verify_{name}_tr.txt").write_text(table(*args))
