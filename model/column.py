# ---------------------------------------------------------------------------
# column.py  frames, lifetime and noise trials of the column
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
import random

from . import light, noise, pixel, readout, rld

RANGE_NAMES = ("x4", "x1")
DOUBLINGS = 64
HALVINGS = 100
GAUSSIAN_ABOVE = 1000
POISSON_CHUNK = 500


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Parameters:
    vdd: float                      # bench supply at the corner
    kt: float                       # k * T at the corner's temperature
    c_pd: float                     # pixel deck, constant-current ramp, gate switch open
    c_tot: float                    # pixel deck, constant-current ramp of the joined node
    c_slope: float                  # pixel deck, same ramp, F per volt of drop
    follower_reference: float       # pixel deck, storage level of the follower fit
    follower_coefficients: tuple    # pixel deck, DC sweep of the follower
    ranges: dict                    # PGA deck, range name -> (gain, offset)
    read_noise: float               # noise deck amplifier and kT/C terms, V rms at the column
    amplifier_noise: float          # noise deck, amplifier term at the column line
    c_in: float                     # noise deck, PGA input capacitance
    c_vg: float                     # noise deck, capacitance on vg

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "follower_coefficients":
                if not isinstance(value, (list, tuple)):
                    raise ValueError("follower_coefficients must be a list of numbers")
                value = tuple(_number(item, field.name) for item in value)
                if len(value) < 2:
                    raise ValueError("follower_coefficients needs at least a0 and a1")
            elif field.name == "ranges":
                value = _ranges(value)
            else:
                value = _number(value, field.name)
            object.__setattr__(self, field.name, value)

    def to_json(self):
        record = dataclasses.asdict(self)
        record["follower_coefficients"] = list(self.follower_coefficients)
        record["ranges"] = {name: list(pair) for name, pair in self.ranges.items()}
        return json.dumps(record, indent=2) + "\n"

    @classmethod
    def from_json(cls, text):
        record = json.loads(text)
        if not isinstance(record, dict):
            raise ValueError("the parameter file does not hold an object")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(record))
        extra = sorted(set(record) - names)
        if missing:
            raise ValueError(f"parameters missing: {', '.join(missing)}")
        if extra:
            raise ValueError(f"unknown parameters: {', '.join(extra)}")
        return cls(**record)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _ranges(ranges):
    if not isinstance(ranges, dict) or not ranges:
        raise ValueError("ranges must map at least one range name to (gain, offset)")
    checked = {}
    for name, pair in ranges.items():
        if name not in RANGE_NAMES:
            raise ValueError(f"unknown range {name!r}")
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise ValueError(f"range {name} must be (gain, offset)")
        checked[name] = (_number(pair[0], f"{name} gain"), _number(pair[1], f"{name} offset"))
    return checked


def range_of(parameters, range_name):
    if range_name not in parameters.ranges:
        raise ValueError(f"range {range_name} is not in the parameters")
    return parameters.ranges[range_name]


# ---------------------------------------------------------------------------
# noiseless frames
# ---------------------------------------------------------------------------
def _joined_level(parameters):
    c_store = parameters.c_tot - parameters.c_pd
    return pixel.share(parameters.c_pd, parameters.vdd, c_store, parameters.vdd)


def column_step(parameters, charge):
    level = _joined_level(parameters)
    drop = pixel.storage_drop(charge, parameters.c_tot, parameters.c_slope)
    reference = parameters.follower_reference
    coefficients = parameters.follower_coefficients
    return (readout.follower(level, reference, coefficients)
            - readout.follower(level - drop, reference, coefficients))


def frame(parameters, decay, gate, range_name="x4"):
    gain, offset = range_of(parameters, range_name)
    step = column_step(parameters, light.gate_charge(decay, gate))
    return readout.pga(step, gain, offset)


def _frame_setups(decay, gate, spacing):
    dark = dataclasses.replace(decay, amplitude=0.0)
    return ((dark, gate), (decay, gate), (decay, gate.shifted(spacing)))


def frames(parameters, decay, gate, spacing, range_name="x4"):
    return tuple(frame(parameters, each_decay, each_gate, range_name)
                 for each_decay, each_gate in _frame_setups(decay, gate, spacing))


def model_lifetime(parameters, decay, gate, spacing, range_name="x4"):
    return rld.lifetime(*frames(parameters, decay, gate, spacing, range_name), spacing)


def amplitude_for_step(parameters, decay, gate, output_step, range_name="x4"):
    if not output_step > 0:
        raise ValueError(f"output step must be positive, got {output_step}")
    dark = frame(parameters, dataclasses.replace(decay, amplitude=0.0), gate, range_name)

    def step_at(amplitude):
        return frame(parameters, dataclasses.replace(decay, amplitude=amplitude), gate, range_name) - dark

    start = decay.amplitude if decay.amplitude > 0 else 1e-6
    return rising_solution(step_at, output_step, start,
                           f"no amplitude gives a {output_step} V step")


def rising_solution(function, target, start, failure):
    """x >= 0 where a rising function reaches target: doubling, then halving."""
    low, high = 0.0, start
    for _ in range(DOUBLINGS):
        if function(high) >= target:
            break
        low, high = high, 2 * high
    else:
        raise ValueError(f"{failure} up to {high:.3g}")

    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------------------
# noisy frames
# ---------------------------------------------------------------------------
def _poisson(mean, generator):
    # Multiply uniforms in chunks of at most POISSON_CHUNK, because exp(-mean)
    # underflows long before the 1000 electrons where the Gaussian takes over.
    count = 0
    remaining = mean
    while remaining > 0:
        chunk = min(remaining, POISSON_CHUNK)
        remaining -= chunk
        limit = math.exp(-chunk)
        product = generator.random()
        for _ in range(100 * POISSON_CHUNK):
            if product <= limit:
                break
            count += 1
            product *= generator.random()
        else:
            raise RuntimeError(f"Poisson draw of mean {chunk} did not end")
    return count


def shot_electrons(mean, generator):
    if mean > GAUSSIAN_ABOVE:
        return generator.gauss(mean, math.sqrt(mean))
    return _poisson(mean, generator)


def noisy_frames(parameters, decay, gate, spacing, generator, range_name="x4"):
    gain, offset = range_of(parameters, range_name)
    outputs = []
    for each_decay, each_gate in _frame_setups(decay, gate, spacing):
        mean = noise.electrons(light.gate_charge(each_decay, each_gate))
        charge = shot_electrons(mean, generator) * noise.ELEMENTARY_CHARGE
        step = column_step(parameters, charge) + generator.gauss(0.0, parameters.read_noise)
        outputs.append(readout.pga(step, gain, offset))
    return tuple(outputs)


def trials(parameters, decay, gate, spacing, count, seed, range_name="x4"):
    if count < 0:
        raise ValueError(f"trial count must not be negative, got {count}")
    generator = random.Random(seed)
    lifetimes = []
    failures = 0
    for _ in range(count):
        n0, n1, n2 = noisy_frames(parameters, decay, gate, spacing, generator, range_name)
        try:
            lifetimes.append(rld.lifetime(n0, n1, n2, spacing))
        except rld.NoLifetime:
            failures += 1
    return lifetimes, failures


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def rms_error_pct(lifetimes, true_lifetime):
    if not lifetimes:
        raise ValueError("no lifetimes to take the rms error of")
    if not true_lifetime > 0:
        raise ValueError(f"true lifetime must be positive, got {true_lifetime}")
    mean_square = sum((value - true_lifetime) ** 2 for value in lifetimes) / len(lifetimes)
    return 100 * math.sqrt(mean_square) / true_lifetime


def agreement_pct(model, transistors):
    if not transistors > 0 or not math.isfinite(model):
        raise ValueError(f"cannot compare a lifetime of {model} with {transistors}")
    return 100 * abs(model - transistors) / transistors
