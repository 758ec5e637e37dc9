# ---------------------------------------------------------------------------
# noise.py  frozen kT/C terms and read noise
# ---------------------------------------------------------------------------
import math

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19


def electrons(charge):
    return charge / ELEMENTARY_CHARGE


def ktc_terms(kt, c_pd, c_tot, c_in, c_vg, follower_gain):
    if not (kt > 0 and c_tot > c_pd > 0 and c_in > 0 and c_vg >= 0):
        raise ValueError("kT/C terms need kt > 0, c_tot > c_pd > 0, c_in > 0 and c_vg >= 0")
    c_store = c_tot - c_pd
    a_sf = follower_gain
    return {
        # photodiode reset, frozen when the drain releases
        "kt_pd": math.sqrt(kt * c_pd) / c_tot * a_sf,
        # partition frozen when the gate switch opens
        "kt_gate": math.sqrt(kt * c_pd * c_store / c_tot) / c_store * a_sf,
        # Joining scales the sampled storage reset by c_store / c_tot, so CDS
        # leaves the rest of it.
        "kt_storage": math.sqrt(kt / c_store) * c_pd / c_tot * a_sf,
        # PGA samples
        "kt_reset_sample": math.sqrt(kt * c_vg) / c_in,
        "kt_signal_sample": math.sqrt(kt / c_in),
    }


def read_noise(amplifier, terms):
    return math.sqrt(amplifier * amplifier + sum(value * value for value in terms.values()))
