"""Input-referred offset"""


def input_offset(ctle_input, slicer_input, ctle_gain, transimpedance):
    """Photocurrent that balances a CTLE input offset and a slicer input offset: (v_c + v_s / A0) / Rt."""
    if not (ctle_gain > 0 and transimpedance > 0):
        raise ValueError("offset: the CTLE gain and the transimpedance must be positive")
    return (ctle_input + slicer_input / ctle_gain) / transimpedance


def tail_offset(mismatch, peaking, current, gm):
    """CTLE input offset of a tail current mismatch through Rs: epsilon P Id / gm."""
    if not (peaking >= 1 and current > 0 and gm > 0):
        raise ValueError("offset: the peaking must be 1 or more, and the current and gm positive")
    return mismatch * peaking * current / gm
