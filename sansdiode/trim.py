"""Offset trim code search"""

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


def pick_code(balances):
    """The correction whose corrected balance is closest to zero.

    balances maps each correction in LSB to its balance in volts. Ties go to the
    smaller correction, to keep the DAC's own error out.
    """
    if not balances:
        raise TrimError("no balances to choose from")
    missing = sorted(set(all_corrections()) - set(balances))
    if missing:
        raise TrimError(f"no balance for corrections {missing}")
    return min(balances, key=lambda correction: (abs(balances[correction]), abs(correction)))
