"""The integral DAC's control pins, and their levels for a static code."""

BITS = 9
CODES = 1 << BITS
FINE_CELLS = 44
COARSE_CELLS = 15
COARSE_STEP = 32                        # LSB in a coarse cell
MIDDLE_LOW = 6                          # a static code puts the fine count in [6, 38) away from the ends
FINE_PINS = [f"fn{cell}" for cell in range(FINE_CELLS)]
COARSE_PINS = [f"cn{cell}" for cell in range(COARSE_CELLS)]
PINS = FINE_PINS + COARSE_PINS


def split(code):
    """(coarse count, fine count) for integral code CODE held static."""
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError(f"integral code {code} outside 0 to {CODES - 1}")
    coarse = min(max((code - MIDDLE_LOW) // COARSE_STEP, 0), COARSE_CELLS)
    return coarse, code - COARSE_STEP * coarse


def levels(code):
    """Pin name to logic level (0 or 1) for integral code CODE. The lines are active low: a cell is on when
    its source switch's gate is low."""
    coarse, fine = split(code)
    return lines(coarse, fine)


def lines(coarse, fine):
    """Pin levels for a coarse and a fine count."""
    if not (0 <= coarse <= COARSE_CELLS and 0 <= fine <= FINE_CELLS):
        raise ValueError(f"counts {coarse}, {fine} outside the banks")
    levels = {pin: int(cell >= fine) for cell, pin in enumerate(FINE_PINS)}
    levels.update({pin: int(cell >= coarse) for cell, pin in enumerate(COARSE_PINS)})
    return levels


def counts(levels):
    """(coarse, fine) from pin levels, which must be thermometer lines."""
    found = []
    for pins in (COARSE_PINS, FINE_PINS):
        bits = [levels[pin] for pin in pins]
        if any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"unknown level among {pins[0]} to {pins[-1]}")
        on = bits.count(0)
        if bits != [0] * on + [1] * (len(bits) - on):
            raise ValueError(f"{pins[0]} to {pins[-1]} are not thermometer lines: {bits}")
        found.append(on)
    return tuple(found)


def nominal(coarse, fine):
    """The code that a coarse and a fine count stand for."""
    return COARSE_STEP * coarse + fine
