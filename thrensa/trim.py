"""Production trim: a search of a binary code on the sign of a measured error."""

BITS = 4                      # switch PMOS fingers
TOP = (1 << BITS) - 1
OFFSET_BITS = 5               # output buffer offset trim
OFFSET_TOP = (1 << OFFSET_BITS) - 1
OFFSET_MID = 1 << (OFFSET_BITS - 1)


def find_code(measure, bits=BITS):
    """Return (code, {code: error}) for a measure(code) that gives the error in volts.

    Each step sets one bit from the top and keeps it while the error stays negative, since a
    higher code raises the error (a negative pedestal calls for a wider PMOS, a line below the
    video for more offset). The neighbour above (below, at the top code) is then measured too, and
    the code with the smaller |error| is kept.
    """
    top = (1 << bits) - 1
    seen = {}

    def error(code):
        if code not in seen:
            seen[code] = float(measure(code))
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if error(trial) < 0:
            code = trial

    neighbour = code + 1 if code < top else code - 1
    best = min((code, neighbour), key=lambda candidate: (abs(error(candidate)), candidate))
    return best, dict(sorted(seen.items()))


def bits(code, width=BITS):
    """The pins of a code, bit 0 first."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"trim code {code} is outside 0 to {(1 << width) - 1}")
    return [(code >> bit) & 1 for bit in range(width)]
