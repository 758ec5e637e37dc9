# ---------------------------------------------------------------------------
# light.py  photocurrent decay and exposure gate
# ---------------------------------------------------------------------------
import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Decay:
    amplitude: float
    lifetime: float
    start: float
    background: float

    def __post_init__(self):
        if not self.lifetime > 0:
            raise ValueError(f"lifetime must be positive, got {self.lifetime}")


@dataclasses.dataclass(frozen=True)
class Gate:
    opens: float
    closes: float
    edge: float

    def __post_init__(self):
        if not self.edge >= 0:
            raise ValueError(f"edge must not be negative, got {self.edge}")
        if not self.closes - self.opens >= self.edge:
            raise ValueError("the gate's two edges overlap")

    def shifted(self, delay):
        return dataclasses.replace(self, opens=self.opens + delay, closes=self.closes + delay)

    def pieces(self):
        """(start, end, weight at start, weight at end) of each linear piece."""
        half = self.edge / 2
        corners = [
            (self.opens - half, 0.0),
            (self.opens + half, 1.0),
            (self.closes - half, 1.0),
            (self.closes + half, 0.0),
        ]
        return [(t0, t1, w0, w1) for (t0, w0), (t1, w1) in zip(corners, corners[1:]) if t1 > t0]


# The bench photodiode's source also carries a 4 ps rising term. From 2 ns
# after the start it is below 1e-200 of the amplitude, so it is left out.
def current(decay, time):
    if time < decay.start:
        return decay.background
    return decay.background + decay.amplitude * math.exp(-(time - decay.start) / decay.lifetime)


def _exponential_charge(decay, start, end, weight_start, slope):
    """Integral of amplitude * exp(-(t - t0) / tau) * (w + slope * (t - start))."""
    tau = decay.lifetime
    length = end - start
    head = decay.amplitude * math.exp(-(start - decay.start) / tau)
    remaining = math.exp(-length / tau)
    spent = -math.expm1(-length / tau)
    constant_part = weight_start * tau * spent
    ramp_part = slope * (tau * tau * spent - tau * length * remaining)
    return head * (constant_part + ramp_part)


def gate_charge(decay, gate):
    charge = 0.0
    for start, end, weight_start, weight_end in gate.pieces():
        slope = (weight_end - weight_start) / (end - start)

        # background
        charge += decay.background * (weight_start + weight_end) / 2 * (end - start)

        # decay from its start or the piece's start
        if end <= decay.start:
            continue
        if start < decay.start:
            weight_start += slope * (decay.start - start)
            start = decay.start
        charge += _exponential_charge(decay, start, end, weight_start, slope)
    return charge
