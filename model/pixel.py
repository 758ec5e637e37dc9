# ---------------------------------------------------------------------------
# pixel.py  charge sharing and storage-node drop
# ---------------------------------------------------------------------------
import math


def share(c_pd, v_pd, c_store, v_store):
    return (c_pd * v_pd + c_store * v_store) / (c_pd + c_store)


def storage_drop(charge, c_tot, c_slope):
    """Drop dV for charge Q = c_tot * dV + c_slope * dV**2 / 2."""
    if not charge >= 0:
        raise ValueError(f"collected charge must not be negative, got {charge}")
    if not c_tot > 0:
        raise ValueError(f"c_tot must be positive, got {c_tot}")
    if c_slope == 0:
        return charge / c_tot

    discriminant = c_tot * c_tot + 2 * c_slope * charge
    if discriminant < 0:
        raise ValueError(f"no drop holds {charge} C on {c_tot} F falling by {c_slope} F/V")

    # Take the root nearer zero, in the form that keeps its digits when
    # c_slope * Q is small against c_tot**2.
    return 2 * charge / (c_tot + math.sqrt(discriminant))
