# ---------------------------------------------------------------------------
# rld.py  rapid lifetime determination with background
# ---------------------------------------------------------------------------
import math


class NoLifetime(ValueError):
    pass


def lifetime(n0, n1, n2, spacing):
    if not spacing > 0:
        raise ValueError(f"gate spacing must be positive, got {spacing}")
    first = n1 - n0
    second = n2 - n0
    if not first > second > 0:
        raise NoLifetime(f"N1 - N0 = {first:.6g} and N2 - N0 = {second:.6g} give no lifetime")
    return spacing / math.log(first / second)
