import dataclasses
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CORNERS = Path(__file__).resolve().parent / "corners"
BANDS = 16
CODES = 1024
MID_CODE = 512
LANDING_OFFSETS = 16          # reset arrival points across one ring period
LINE_CODES = 128              # crs * 16 + dly
CONDITIONS = ("train", "wake")


@dataclass
class Params:
    corner: str
    process: str
    vdd: float                          # V, the corner's nominal supply
    source: str                         # what made these figures

    # RING
    band_hz: list[float]                # free-running frequency at MID_CODE, train condition, bands 0 to 15
    dac_low_pct: float                  # frequency change from MID_CODE to code 0
    dac_high_pct: float                 # frequency change from MID_CODE to code 1023
    wake_ratio: float                   # ring frequency at the wake condition over train, same codes
    cp_step_pct: list[float]            # frequency step with all four switches on, cp_gain 0 to 3
    vote_latency_s: float               # edge sample to the charge pump's step on ictl
    restart_s: float                    # idle release to the first ring edge, references settled

    # RESET PATH
    reset_latency_s: float              # rising data edge at the limiter to ck1, train condition, at period_s
    period_s: float                     # ring period at which reset_latency_s was taken
    hold_ratio: float                   # hold width over half the ring period
    landing_s: list[float]              # ck1 landing error for resets arriving at 16 points of a ring period

    # DELAY LINE
    line_s: list[float]                 # full-rate line delay at each code, dp/dn crossing to the samplers' inputs
    half_section_s: float               # half=1 delay minus half=0 delay at one code, at period_s
    wake_line_ratio: float              # line delay at the wake condition over train, same codes
    wake_detector_ratio: float          # inverter part of the reset latency, wake over train

    # DATA
    edge_spread_s: float                # data-dependent spread of the zero crossing at the samplers
    eye_width_ui: float                 # CTLE output, 60 mVppd contour
    rj_ui: float = 0.01                 # random jitter, rms
    pulse_step_s: float = 0.0
    pulse_v: list[float] = field(default_factory=list)   # CTLE output pulse response of one UI, differential

    def __post_init__(self):
        if len(self.band_hz) != BANDS:
            raise ValueError(f"{self.corner}: band_hz needs {BANDS} entries, got {len(self.band_hz)}")
        if len(self.landing_s) != LANDING_OFFSETS:
            raise ValueError(f"{self.corner}: landing_s needs {LANDING_OFFSETS} entries, got {len(self.landing_s)}")
        if not self.dac_low_pct < 0 < self.dac_high_pct:
            raise ValueError(f"{self.corner}: the DAC must span below and above its mid code")
        if len(self.cp_step_pct) != 4 or min(self.cp_step_pct) <= 0:
            raise ValueError(f"{self.corner}: cp_step_pct needs four positive entries, got {self.cp_step_pct}")
        for name in ("vote_latency_s", "reset_latency_s", "period_s", "hold_ratio", "half_section_s",
                     "wake_ratio", "wake_line_ratio", "wake_detector_ratio"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{self.corner}: {name} must be positive, got {getattr(self, name)}")
        self._check_line()

    def _check_line(self):
        if len(self.line_s) != LINE_CODES:
            raise ValueError(f"{self.corner}: line_s needs {LINE_CODES} entries, got {len(self.line_s)}")
        line = np.asarray(self.line_s, dtype=float)
        if not np.all(np.isfinite(line)) or line.min() <= 0:
            raise ValueError(f"{self.corner}: every line_s entry must be positive, got {line.min():.4g} s")
        falls = np.nonzero(np.diff(line) < 0)[0]
        if falls.size:
            code = int(falls[0])
            raise ValueError(f"{self.corner}: the line is not monotonic, code {code + 1} is "
                             f"{(line[code] - line[code + 1]) * 1e12:.3f} ps shorter than code {code}")

    # RING FREQUENCY

    def dac_ratio(self, dac):
        """Frequency at a DAC code over the band's mid-code frequency, linear on either side of MID_CODE."""
        dac = min(max(int(dac), 0), CODES - 1)
        if dac < MID_CODE:
            return 1 + self.dac_low_pct / 100 * (MID_CODE - dac) / MID_CODE
        return 1 + self.dac_high_pct / 100 * (dac - MID_CODE) / (CODES - 1 - MID_CODE)

    def ring_hz(self, band, dac, condition="train"):
        ratio = self.wake_ratio if condition == "wake" else 1.0
        return self.band_hz[min(max(int(band), 0), BANDS - 1)] * self.dac_ratio(dac) * ratio

    def dac_lsb_pct(self):
        return (self.dac_high_pct - self.dac_low_pct) / (CODES - 1)

    # RESET-TO-DATA SKEW

    def line_delay_s(self, code, half, period, condition="train"):
        """Delay line from limiter to samplers. The half section is a replica ring stage, so it scales with the
        ring period."""
        _check_condition(condition)
        if int(code) != code or not 0 <= code < LINE_CODES:
            raise ValueError(f"line code must be an integer 0 to {LINE_CODES - 1}, got {code!r}")
        if half not in (0, 1):
            raise ValueError(f"half must be 0 or 1, got {half!r}")
        if not period > 0:
            raise ValueError(f"period must be positive, got {period!r}")
        scale = self.wake_line_ratio if condition == "wake" else 1.0
        delay = self.line_s[int(code)] * scale
        return delay + (self.half_section_s * period / self.period_s if half else 0.0)

    def detector_s(self, condition="train"):
        """Inverter part of the reset latency (edge detector and clock buffer)."""
        _check_condition(condition)
        scale = self.wake_detector_ratio if condition == "wake" else 1.0
        return (self.reset_latency_s - self.ring_part(self.period_s)) * scale

    def ring_part(self, period):
        """Hold and gate stage to ck1, both timed by ring stages."""
        return period * (self.hold_ratio / 2 + 1 / 8)

    def reset_latency(self, period, condition="train"):
        return self.detector_s(condition) + self.ring_part(period)

    def skew_s(self, code, half, period, condition="train"):
        """Delayed data edge at the samplers minus the reset-aligned edge clock (ck1, or ck2 in half mode)."""
        line = self.line_delay_s(code, half, period, condition)
        return line - self.reset_latency(period, condition) - (period / 8 if half else 0.0)

    # FILES

    @classmethod
    def load(cls, path):
        path = Path(path)
        with path.open("rb") as handle:
            table = tomllib.load(handle)
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = sorted(set(table) - names)
        if unknown:
            raise ValueError(f"{path}: unknown keys {', '.join(unknown)}")
        missing = sorted(item.name for item in dataclasses.fields(cls)
                         if item.name not in table and item.default is dataclasses.MISSING
                         and item.default_factory is dataclasses.MISSING)
        if missing:
            raise ValueError(f"{path}: missing keys {', '.join(missing)}")
        return cls(**table)

    @classmethod
    def for_corner(cls, name):
        path = CORNERS / f"{name}.toml"
        if not path.is_file():
            raise FileNotFoundError(f"no model parameters for corner {name!r} at {path}")
        return cls.load(path)

    def to_toml(self, first_line):
        lines = [f"# {first_line}"]
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            lines.append(f"{item.name} = {_toml_value(value)}")
        return "\n".join(lines) + "\n"


def _check_condition(condition):
    if condition not in CONDITIONS:
        raise ValueError(f"condition must be one of {CONDITIONS}, got {condition!r}")


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{float(value):.7g}"
