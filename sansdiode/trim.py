"""Offset trim code search"""

import math

MAGNITUDE_STEPS = 15


class TrimError(Exception):
    """A trim search that can't choose a code."""


def all_corrections():
    """Every distinct correction, in LSB, from -15 to +15 (31 codes)."""
    return list(range(-MAGNITUDE_STEPS, MAGNITUDE_STEPS + 1))


def code_bits(correction):
    """Trim pins t0 to t4 for a correction in LSB.

    t4 is the sign (0 sources current into D, a positive correction) and t3..t0
    the magnitude, so 00000 is no correction.
    """
    if not -MAGNITUDE_STEPS <= correction <= MAGNITUDE_STEPS or int(correction) != correction:
        raise TrimError(f"correction {correction} is not a whole number from -15 to 15")
    magnitude = abs(int(correction))
    bits = [(magnitude >> bit) & 1 for bit in range(4)]
    bits.append(1 if correction < 0 else 0)
    return bits


def code_text(correction):
    """The code as the five pins read t4 t3 t2 t1 t0."""
    return "".join(str(bit) for bit in reversed(code_bits(correction)))


def balance(hwp, hwn, vcmo, pedestal_positive, pedestal_negative):
    """Half-wave balance at zero input with the blocked-half pedestals removed.

    hwp + hwn - 2 vcmo also holds the standing currents that each half-wave path
    leaves in its blocked half. They are no input offset, so they are subtracted
    before the balance is judged.
    """
    return (hwp - vcmo) + (hwn - vcmo) - pedestal_positive - pedestal_negative


def pick_code(balances, required=None):
    """The correction whose corrected balance is closest to zero.

    balances maps each correction in LSB to its balance in volts, and must hold
    every correction of required (all 31 by default). Ties go to the smaller
    correction, to keep the DAC's own error out.
    """
    if not balances:
        raise TrimError("no balances to choose from")
    required = all_corrections() if required is None else required
    missing = sorted(set(required) - set(balances))
    if missing:
        raise TrimError(f"no balance for corrections {missing}")
    for correction, value in balances.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"balance {value!r} of correction {correction} is not a number")
    return min(balances, key=lambda correction: (abs(balances[correction]), abs(correction)))


def search_code(measure):
    """Bisect on the sign of the balance, then take the closer of the two neighbours.

    measure(correction) returns the corrected balance at zero input, which rises
    with the correction. The codes just below -15 and just above +15 stand in as
    negative and positive, so an offset beyond the range ends on the range's end.
    Returns the chosen correction and every balance that was measured.
    """
    balances = {}

    def read(correction):
        value = measure(correction)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"balance {value!r} of correction {correction} is not a number")
        balances[correction] = float(value)
        return balances[correction]

    # Bisect between the two stand-ins
    below, above = -MAGNITUDE_STEPS - 1, MAGNITUDE_STEPS + 1
    while above - below > 1:
        middle = (below + above) // 2
        if read(middle) >= 0:
            above = middle
        else:
            below = middle

    # Compare the neighbours that lie inside the range
    neighbours = [code for code in (below, above) if abs(code) <= MAGNITUDE_STEPS]
    chosen = pick_code({code: balances[code] for code in neighbours}, required=neighbours)
    return chosen, balances
