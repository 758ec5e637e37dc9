# ---------------------------------------------------------------------------
# readout.py  source follower and PGA transfer
# ---------------------------------------------------------------------------


def follower(v_store, reference, coefficients):
    offset = v_store - reference
    column = 0.0
    for coefficient in reversed(coefficients):
        column = column * offset + coefficient
    return column


def follower_gain(coefficients):
    if len(coefficients) < 2:
        raise ValueError("the follower needs at least a0 and a1")
    return coefficients[1]


def pga(step, gain, offset):
    return offset + gain * step
