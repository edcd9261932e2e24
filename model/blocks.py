# Measured block figures at one corner

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

TRIM_CODES = 64
TAP_CODES = 32
DLEV_CODES = 64
BOOST_CODES = 8


class BlocksError(ValueError):
    """A set of block figures that the model cannot use."""


@dataclass
class Blocks:
    """What the transistor benches of one corner give the link model. Every figure is in SI units.

    The pulses are the front end's differential output (fep - fen) for one bit of +1 among -1 bits at the
    driver, less the all -1 level and halved, so that the output for symbols a_k = +-1 is the sum of
    a_k * pulse(t - k UI). pulse_time counts from the start of that bit at the driver. A bench that runs one
    boost code may hold that code's pulse alone. loop_corner_hz is the closed offset loop's high-pass corner.
    """

    corner: str
    pulse_time: list[float]
    pulse: dict[int, list[float]]
    summer_gain: float
    summer_bandwidth_hz: float
    summer_curve_in: list[float]
    summer_curve_out: list[float]
    error_curve_out: list[float]
    noise_rms: float
    clock_jitter_rms: float
    duty_error: float
    skew: float
    sensitivity: float
    h1_residual: float
    tap_level: list[float]
    trim_level: list[float]
    error_tap_level: list[float]
    error_trim_level: list[float]
    dlev_level: list[float]
    offset: dict[str, float]
    code_to_q: float
    insertion_delay: float
    loop_corner_hz: float
    bench_jitter_rms: float = 0.5e-12
    unit_interval: float = 100e-12
    notes: dict[str, str] = field(default_factory=dict)

    def __post_init__(self):
        self.pulse = {int(code): list(values) for code, values in self.pulse.items()}
        self.check()

    def check(self):
        """Fail on a figure that is missing, not finite or of the wrong length."""
        size = len(self.pulse_time)
        if size < 2 or not self.pulse or not set(self.pulse) <= set(range(BOOST_CODES)):
            raise BlocksError("pulses of one or more of the eight boost codes on a common time axis are needed")
        if any(len(values) != size for values in self.pulse.values()):
            raise BlocksError("every pulse must have the length of pulse_time")
        if len(self.summer_curve_in) != len(self.summer_curve_out) or len(self.summer_curve_in) < 3:
            raise BlocksError("the summer curve needs matching input and output points")
        if len(self.error_curve_out) != len(self.summer_curve_in):
            raise BlocksError("the error summer curve needs one point for each input point")
        for name, length in (("tap_level", TAP_CODES), ("trim_level", TRIM_CODES), ("error_tap_level", TAP_CODES),
                             ("error_trim_level", TRIM_CODES), ("dlev_level", DLEV_CODES)):
            if len(getattr(self, name)) != length:
                raise BlocksError(f"{name} needs {length} values")
        if sorted(self.offset) != ["error", "even", "odd"]:
            raise BlocksError("offset needs the even, odd and error paths")
        for item in fields(self):
            value = getattr(self, item.name)
            for number in _numbers(value):
                if not math.isfinite(number):
                    raise BlocksError(f"{item.name} holds a value that is not finite")

    def trim(self, code, path="even"):
        """Summer-output shift of a signed trim code (-32 to 31) on a data path or the error path."""
        levels = self.error_trim_level if path == "error" else self.trim_level
        return levels[code + TRIM_CODES // 2]

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            figures = json.loads(Path(path).read_text())
        except json.JSONDecodeError as failure:
            raise BlocksError(f"{path}: {failure}") from failure
        if not isinstance(figures, dict):
            raise BlocksError(f"{path}: the blocks are not a dictionary")
        required = [item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING]
        missing = [name for name in required if name not in figures]
        if missing:
            raise BlocksError(f"{path}: no {', '.join(missing)}")
        try:
            return cls(**figures)
        except TypeError as failure:
            raise BlocksError(f"{path}: {failure}") from failure


def _numbers(value):
    if isinstance(value, bool) or isinstance(value, str):
        return
    if isinstance(value, (int, float)):
        yield float(value)
    elif isinstance(value, dict):
        for item in value.values():
            yield from _numbers(item)
    elif isinstance(value, (list, tuple)):
        for item in value:
            yield from _numbers(item)
