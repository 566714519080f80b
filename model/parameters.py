"""Model parameters"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, fields, replace


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    # core, from core_delay
    trip: float          # V, INV1's trip point
    step: float          # V, P's step at each K edge (C3's share of K's swing)
    slope_up: float      # V/s, P while y is low, OTA off
    slope_down: float    # V/s, P while y is high, OTA off
    tau1_rise: float     # s, P at the trip point to K
    tau1_fall: float
    tau2_rise: float     # s, K to y
    tau2_fall: float
    charge_step: float   # V, net step of P left by each period's switching
    # current path, from ipath_noise
    source: float        # A, switched source
    sink: float          # A, constant sink
    # OTA, from ota_gm: io = sum(gm_poly[k] * v**k) - go * (P - trip)
    gm_poly: list
    go: float            # S
    # level shifter, from levelshifter
    shift_rise: float    # s, y to dout
    shift_fall: float
    # noise, input-referred, from ota_noise and ipath_noise: S(f) = flicker / f**alpha + white, V^2/Hz
    noise: dict
    # INV1, from core_delay with a current added to P: the part of tau1 that does not scale with P's slope
    tau1_rise_fixed: float = 0.0   # s
    tau1_fall_fixed: float = 0.0

    @property
    def capacitance(self):
        """P's capacitance, from the sink current and P's falling slope."""
        return self.sink / self.slope_down

    def io(self, vin):
        value = 0.0
        for coefficient in reversed(self.gm_poly):
            value = value * vin + coefficient
        return value


def check(parameters):
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if field.name == "corner":
            if not isinstance(value, str) or not value:
                raise ParameterError("corner is not named")
        elif field.name == "gm_poly":
            if not isinstance(value, list) or len(value) < 2 or not all(_finite(item) for item in value):
                raise ParameterError("gm_poly is not a list of numbers")
            if value[1] <= 0:
                raise ParameterError(f"OTA gm {value[1]:g} S is not positive")
        elif field.name == "noise":
            for part in ("ota", "ipath"):
                fit = value.get(part) if isinstance(value, dict) else None
                if not isinstance(fit, dict) or set(fit) != {"flicker", "alpha", "white"}:
                    raise ParameterError(f"noise fit of {part} lacks flicker, alpha or white")
                if not all(_finite(item) and item >= 0 for item in fit.values()):
                    raise ParameterError(f"noise fit of {part} is not finite and positive")
        elif not _finite(value):
            raise ParameterError(f"{field.name} is not a finite number")
    for name in ("step", "slope_up", "slope_down", "source", "sink", "trip"):
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"{name} = {getattr(parameters, name):g} is not positive")
    for name in ("tau1_rise", "tau1_fall", "tau2_rise", "tau2_fall", "go", "tau1_rise_fixed", "tau1_fall_fixed"):
        if getattr(parameters, name) < 0:
            raise ParameterError(f"{name} = {getattr(parameters, name):g} is negative")
    return parameters


def linear(parameters):
    """The same modulator with an OTA of io = gm * vin - go * (P - trip), gm fitted at zero input.

    It drops the OTA's offset and compression. It keeps the output conductance, whose term does not depend on
    the input, and the core and level shifter as they are, so the carrier's period stays that of the full model.
    """
    check(parameters)
    return check(replace(parameters, gm_poly=[0.0, parameters.gm_poly[1]]))


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=2)
        handle.write("\n")


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    names = {field.name for field in fields(Parameters)}
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    required = {field.name for field in fields(Parameters) if field.default is MISSING}
    missing = sorted(required - set(data))
    extra = sorted(set(data) - names)
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if extra:
        raise ParameterError(f"{path}: unknown {', '.join(extra)}")
    return check(Parameters(**data))
