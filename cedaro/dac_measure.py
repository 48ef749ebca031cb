# ----------------------------------------------------------------------------
# cedaro/dac_measure.py: linearity of a 64-code trim mirror
# ----------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

from cedaro.measure import MeasureError

CODES     = 64
CHORD     = (16, 48)
NEAR_TRIM = range(36, 53)
STEPS     = (-3, -2, -1, 1, 2, 3)
BLOCK     = 8

# A worst error, in LSB, and where it falls: at code c, step d (0 for the
# chord and for a DNL, whose step is c -> c + 1).
Worst = namedtuple("Worst", "lsb code step")


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def currents(i):
    """The 64 currents as a float array; raises on any other shape or a NaN."""
    try:
        x = np.asarray(i, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the currents are not numbers") from None
    if x.shape != (CODES,):
        raise MeasureError(f"expected {CODES} currents, one a code, got shape {x.shape}")
    if not np.isfinite(x).all():
        raise MeasureError("the currents contain NaN or inf")
    return x


def _step(low, high, span):
    """(high - low) / span; raises unless the mirror rises over the span."""
    lsb = (high - low) / span
    if not lsb > 0:
        raise MeasureError(f"the current does not rise over {span} codes ({low:.4g} to {high:.4g})")
    return lsb


def chord_lsb(i):
    """The trim's slope per code, from the chord through codes 16 and 48."""
    x = currents(i)
    low, high = CHORD
    return _step(x[low], x[high], high - low)


def _worst(errors):
    """The entry of largest |lsb| among (lsb, code, step) tuples."""
    lsb, code, step = max(errors, key=lambda e: abs(e[0]))
    return Worst(abs(float(lsb)), code, step)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def refine_inl(i, codes=NEAR_TRIM, steps=STEPS, block=BLOCK):
    """Worst error of the refined trim's linear model,
    |I(c + d) - I(c) - d LSB| / LSB over the codes c and steps d, with LSB
    from the 16/48 chord. The trim never models a step across a multiple of
    block (cedaro.trim.block_step measures there instead), so such steps are
    left out; block=None keeps them."""
    x = currents(i)
    lsb = chord_lsb(x)
    errors = []
    for c in codes:
        for d in steps:
            if d == 0 or not 0 <= c + d < CODES:
                raise MeasureError(f"step {d} from code {c} is not a move within 0..{CODES - 1}")
            if block and c // block != (c + d) // block:
                continue
            errors.append(((x[c + d] - x[c] - d * lsb) / lsb, c, d))
    return _worst(errors)


def chord_inl(i, codes=NEAR_TRIM):
    """Worst distance from the 16/48 chord, |I(c) - I(16) - (c - 16) LSB| / LSB,
    over the codes c."""
    x = currents(i)
    lsb = chord_lsb(x)
    low = CHORD[0]
    return _worst([((x[c] - x[low] - (c - low) * lsb) / lsb, c, 0) for c in codes])


def dnl(i):
    """Worst step error against the end-point LSB, (I(63) - I(0)) / 63, over
    every step c -> c + 1."""
    x = currents(i)
    lsb = _step(x[0], x[-1], CODES - 1)
    return _worst([((x[c + 1] - x[c] - lsb) / lsb, c, 0) for c in range(CODES - 1)])
