"""Model parameters."""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from model.transfer import BITS

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# The noise budget is drawn up at ff_hot, where kT is largest.
IDEAL_TEMPERATURE = 85.0

UNIT_CAPACITANCE = 50e-15

# file key, field, description with unit
FILE_KEYS = [
    ("a", "a", "second sharing, C2/(C2 + C3); the NTF zero is 1 - a"),
    ("g", "g", "integrator gain, pair ratio times the first-sharing loss"),
    ("weights", "weights", "bit 7 to bit 0, in LSB-array units"),
    ("dummy", "dummy", "dummy unit, in LSB-array units"),
    ("c1_farad", "c1", "CDAC top-plate node, F"),
    ("c2_farad", "c2", "sharing capacitor node, F"),
    ("c3_farad", "c3", "integrating capacitor node, F"),
    ("top_plate_gain", "top_plate_gain", "top-plate volts per volt of residue at the input"),
    ("comparator_noise_volt", "comparator_noise", "rms per decision at the comparator's main input, V"),
    ("offset_volt", "offset", "main-input voltage at which the comparator balances, V"),
    ("temperature_celsius", "temperature", "temperature, C"),
]
LABEL_KEY = "source"


def finite(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


@dataclass(frozen=True)
class Parameters:
    """Loop, CDAC and noise parameters; capacitances in F, voltages in V, temperature in C."""
    a: float
    g: float
    weights: tuple
    dummy: float
    c1: float
    c2: float
    c3: float
    top_plate_gain: float
    comparator_noise: float
    offset: float
    temperature: float

    def __post_init__(self):
        def store(name, value):
            object.__setattr__(self, name, value)

        # check the scalars
        for name in ["a", "g", "dummy", "c1", "c2", "c3", "top_plate_gain",
                     "comparator_noise", "offset", "temperature"]:
            store(name, finite(name, getattr(self, name)))

        # check the weights
        if isinstance(self.weights, (str, bytes)) or not hasattr(self.weights, "__len__"):
            raise ValueError(f"weights must be a list of {BITS} numbers, got {self.weights!r}")
        if len(self.weights) != BITS:
            raise ValueError(f"weights must hold {BITS} values, bit 7 first, got {len(self.weights)}")
        store("weights", tuple(finite(f"weights[{index}]", weight)
                               for index, weight in enumerate(self.weights)))
        if min(self.weights) <= 0:
            raise ValueError(f"every bit weight must be positive, got {list(self.weights)}")
        if self.dummy <= 0:
            raise ValueError(f"the dummy weight must be positive, got {self.dummy}")

        # check the loop
        if not 0 < self.a < 1:
            raise ValueError(f"a must lie between 0 and 1, got {self.a}")
        if self.g < 0:
            raise ValueError(f"g is {self.g}, a negative gain means the integrator pair is reversed")
        if self.g >= self.stability_limit:
            raise ValueError(f"g is {self.g}, at or above the loop's stability limit "
                             f"2/a - 1 = {self.stability_limit:.4g}")

        # check the passives and the comparator
        for name in ["c1", "c2", "c3"]:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be a positive capacitance, got {getattr(self, name)} F")
        if not 0 < self.top_plate_gain <= 1:
            raise ValueError(f"top_plate_gain must lie in (0, 1], got {self.top_plate_gain}")
        if self.comparator_noise < 0:
            raise ValueError(f"comparator_noise must not be negative, got {self.comparator_noise} V")
        if self.temperature <= -ZERO_CELSIUS:
            raise ValueError(f"temperature {self.temperature} C is below absolute zero")

    @classmethod
    def ideal(cls, temperature=IDEAL_TEMPERATURE):
        """The design on paper: binary weights, C1 = 16 C0, C2 = C1/8, C3 = 9 C2."""
        c1 = 16 * UNIT_CAPACITANCE
        c2 = c1 / 8
        return cls(a=0.1, g=13.3,
                   weights=tuple(float(2 ** bit) for bit in range(BITS - 1, -1, -1)),
                   dummy=1.0, c1=c1, c2=c2, c3=9 * c2, top_plate_gain=1.0,
                   comparator_noise=4.6e-3, offset=0.0, temperature=temperature)

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature + ZERO_CELSIUS)

    @property
    def share_loss(self):
        """Fraction of the top-plate residue kept on C2 by the first sharing."""
        return self.c1 / (self.c1 + self.c2)

    @property
    def pair_ratio(self):
        return self.g / self.share_loss

    @property
    def stability_limit(self):
        return 2 / self.a - 1

    @property
    def zero(self):
        return 1 - self.a

    @property
    def pole(self):
        return 1 - self.a - self.a * self.g

    @property
    def inband_gain(self):
        return 1 / (1 + self.g)

    @property
    def ntf_peak(self):
        """NTF magnitude at half the sample rate."""
        return (1 + self.zero) / (1 + self.pole)

    def replace(self, **changes):
        values = {field: getattr(self, field) for _, field, _ in FILE_KEYS}
        values.update(changes)
        return Parameters(**values)


def read_parameters(path):
    """Parameters and their source label from a TOML file; every key is required."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameters file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unparsed parameters file ({error})") from None

    # refuse a missing or unknown key
    known = {key for key, _, _ in FILE_KEYS} | {LABEL_KEY}
    unknown = sorted(set(table) - known)
    if unknown:
        raise ValueError(f"{path}: unknown key {', '.join(unknown)}")
    missing = [key for key, _, _ in FILE_KEYS if key not in table]
    if missing:
        raise ValueError(f"{path}: missing key {', '.join(missing)}")

    label = table.get(LABEL_KEY, "")
    if not isinstance(label, str):
        raise ValueError(f"{path}: {LABEL_KEY} must be a string")
    try:
        parameters = Parameters(**{field: table[key] for key, field, _ in FILE_KEYS})
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return parameters, label


def format_parameters(parameters, source=""):
    """TOML text of a parameter set, with units in the key names."""
    if '"' in source or "\\" in source or "\n" in source:
        raise ValueError("the source label must be one line without quotes or backslashes")
    lines = ["# Colshape model parameters", f'{LABEL_KEY} = "{source}"']
    for key, field, description in FILE_KEYS:
        value = getattr(parameters, field)
        if field == "weights":
            text = "[" + ", ".join(repr(weight) for weight in value) + "]"
        else:
            text = repr(value)
        lines.append(f"{key} = {text}  # {description}")
    return "\n".join(lines) + "\n"


def write_parameters(parameters, path, source=""):
    Path(path).write_text(format_parameters(parameters, source))
