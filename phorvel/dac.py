"""The integral DAC's control pins, and their levels for a static code."""

BITS = 9
CODES = 1 << BITS
PINS = [f"d{bit}" for bit in range(BITS)]


def levels(code):
    """Pin name to logic level (0 or 1) for integral code CODE."""
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError(f"integral code {code} outside 0 to {CODES - 1}")
    return {pin: (code >> bit) & 1 for bit, pin in enumerate(PINS)}
