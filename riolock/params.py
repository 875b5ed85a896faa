"""Loop model parameters"""

import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np


PUMP_SIDES = ("up", "dn", "least")


class ParameterError(ValueError):
    """A model parameter that is missing or impossible."""


@dataclass
class Params:
    """One corner's loop, as its block benches measured it.

    Every quantity is in SI units. The tuning table gives the settled ring frequency
    at each band and vctrl, with the regulator's static tracking already inside it,
    so the model drives the ring from vctrl passed through the regulator's normalised
    response H(s) = prod(1 - s/z) / prod(1 - s/p) over hreg_zeros and hreg_poles
    (rad/s, left half plane), whose gain at DC is one.
    """

    corner: str = "tt"
    fref: float = 400e6
    vdd: float = 0.7

    # control window
    vmid: float = 0.4
    vlow: float = 0.32
    vhigh: float = 0.48
    span_low: float = 0.32
    span_high: float = 0.48

    # ring tuning, freq[band][point] at vctrl[point]
    tune_vctrl: list = field(default_factory=list)
    tune_freq: list = field(default_factory=list)

    # regulator response from vctrl to vreg
    hreg_zeros: list = field(default_factory=list)
    hreg_poles: list = field(default_factory=list)

    # pump currents over vctrl, magnitudes
    icp_vctrl: list = field(default_factory=list)
    icp_up: list = field(default_factory=list)
    icp_dn: list = field(default_factory=list)

    # small-signal pump gain: the DC current of the side whose pulse moves at lock ("up", "dn",
    # or "least" for the smaller one), times the PFD run's gain over that current
    pump_gain_side: str = "least"
    pump_gain_scale: float = 1.0

    # phase detector: reset delay, the lag at which wide sets, and how much longer the dn pulse
    # drives the pump than the up pulse at zero lag (negative when the up pulse does)
    pfd_reset: float = 40e-12
    wide_threshold: float = 38e-12
    pfd_skew: float = 0.0

    # loop filter
    r_ohm: float = 1e3
    c1_f: float = 32e-12
    c2_f: float = 320e-15

    # start-up and hold
    enable_time: float = 200e-9
    hold_tau: float = 10e-9

    # fastest fall of vreg (V/s) on the running ring, 0 for none
    reg_fall_rate: float = 0.0

    def check(self):
        """Stop on a parameter that is missing or impossible, naming it."""
        for name in ("fref", "vdd", "r_ohm", "c1_f", "c2_f", "hold_tau"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParameterError(f"{self.corner}: {name} = {value} must be positive")
        for name in ("pfd_reset", "wide_threshold", "enable_time", "reg_fall_rate"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ParameterError(f"{self.corner}: {name} = {value} must not be negative")
        if not (isinstance(self.pfd_skew, (int, float)) and math.isfinite(self.pfd_skew)
                and abs(self.pfd_skew) < self.pfd_reset):
            raise ParameterError(f"{self.corner}: pfd_skew = {self.pfd_skew} must be finite and shorter "
                                 f"than the reset delay")
        if not self.span_low < self.vmid < self.span_high:
            raise ParameterError(f"{self.corner}: vmid {self.vmid} is outside the control span "
                                 f"[{self.span_low}, {self.span_high}]")
        if not self.vlow < self.vhigh:
            raise ParameterError(f"{self.corner}: vlow {self.vlow} is not below vhigh {self.vhigh}")

        volts = np.asarray(self.tune_vctrl, dtype=float)
        table = np.asarray(self.tune_freq, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or (np.diff(volts) <= 0).any():
            raise ParameterError(f"{self.corner}: tune_vctrl must rise through two or more points")
        if table.ndim != 2 or table.shape[1] != volts.size or table.shape[0] < 1:
            raise ParameterError(f"{self.corner}: tune_freq must hold one row of {volts.size} "
                                 f"frequencies a band, has shape {table.shape}")
        if not np.isfinite(table).all() or (table <= 0).any():
            dead = sorted({int(b) for b in np.argwhere(~(table > 0))[:, 0]})
            raise ParameterError(f"{self.corner}: band {dead} does not oscillate at every tuning point")
        if (np.diff(table, axis=1) <= 0).any():
            band = int(np.argwhere(np.diff(table, axis=1) <= 0)[0, 0])
            raise ParameterError(f"{self.corner}: band {band} has a tuning gain that is not positive")

        pump_volts = np.asarray(self.icp_vctrl, dtype=float)
        for name in ("icp_up", "icp_dn"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != pump_volts.shape or pump_volts.size < 1:
                raise ParameterError(f"{self.corner}: {name} needs one current for each of the "
                                     f"{pump_volts.size} icp_vctrl points")
            if not np.isfinite(values).all() or (values <= 0).any():
                raise ParameterError(f"{self.corner}: {name} holds a current that is not positive")

        if self.pump_gain_side not in PUMP_SIDES:
            raise ParameterError(f"{self.corner}: pump_gain_side '{self.pump_gain_side}' is not one of "
                                 f"{', '.join(PUMP_SIDES)}")
        if not (math.isfinite(self.pump_gain_scale) and self.pump_gain_scale > 0):
            raise ParameterError(f"{self.corner}: pump_gain_scale = {self.pump_gain_scale} must be positive")

        for name in ("hreg_zeros", "hreg_poles"):
            roots = np.asarray(getattr(self, name), dtype=complex)
            if (roots.real >= 0).any():
                raise ParameterError(f"{self.corner}: {name} holds a root outside the left half plane")
        if len(self.hreg_zeros) > len(self.hreg_poles):
            raise ParameterError(f"{self.corner}: the regulator response has more zeros than poles")
        return self

    @property
    def bands(self):
        return len(self.tune_freq)

    def to_toml(self):
        """TOML text of every field, readable by from_toml."""
        lines = []
        for item in fields(self):
            value = getattr(self, item.name)
            lines.append(f"{item.name} = {_toml_value(value)}")
        return "\n".join(lines) + "\n"

    @classmethod
    def from_dict(cls, data):
        known = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - known)
        if unknown:
            raise ParameterError(f"unknown model parameter(s): {', '.join(unknown)}")
        values = dict(data)
        for name in ("hreg_zeros", "hreg_poles"):
            if name in values:
                values[name] = [complex(*root) if isinstance(root, list) else root
                                for root in values[name]]
        return cls(**values).check()

    @classmethod
    def from_toml(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameter file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        return cls.from_dict(data)


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (complex, np.complexfloating)):
        value = complex(value)
        return f"[{value.real!r}, {value.imag!r}]" if value.imag else repr(value.real)
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))
