"""PRBS7 pattern"""

PERIOD = 127


def prbs7(count, state=0x7F):
    """Return count bits of x^7 + x^6 + 1, the same sequence that rx_bist sends."""
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 state must be 1 to 127, not {state}")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
