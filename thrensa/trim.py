"""Production trim of the switch PMOS fingers: a search of the 4-bit code on the pedestal's sign."""

BITS = 4
TOP = (1 << BITS) - 1


def find_code(measure):
    """Return (code, {code: pedestal}) for a measure(code) that gives the pedestal in volts.

    Each step sets one bit from the top and keeps it while the pedestal stays negative, since a
    negative pedestal calls for a wider PMOS. The neighbour above (below, at the top code) is then
    measured too, and the code with the smaller |pedestal| is kept.
    """
    seen = {}

    def pedestal(code):
        if code not in seen:
            seen[code] = float(measure(code))
        return seen[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if pedestal(trial) < 0:
            code = trial

    neighbour = code + 1 if code < TOP else code - 1
    best = min((code, neighbour), key=lambda candidate: (abs(pedestal(candidate)), candidate))
    return best, dict(sorted(seen.items()))


def bits(code):
    """The trim pins of a code, trim0 first."""
    if not 0 <= code <= TOP:
        raise ValueError(f"trim code {code} is outside 0 to {TOP}")
    return [(code >> bit) & 1 for bit in range(BITS)]
