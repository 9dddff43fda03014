"""The slice's analog front end as the logic sees it: codes and a bit stream in, four slicers' decisions out."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pufir import deck, eye, prbs

CURSOR_TAP = 1
CURSOR_CODE = 21
SLICER_TRIM_FULL_SCALE = 127
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


@dataclass
class FrontEnd:
    """Summer pulse responses at the sampling instant, DAC steps and offsets, all referred to the summer.

    pulses is (5, N) on `time`, each tap at code +31 for one transmitted bit. gains maps a signed weight
    code to its gain relative to +31. A tap offset is in volts at the summer per unit of full-scale
    gain, so it appears only as its weight grows. A slicer offset is the trip point's shift."""

    ui: float
    instant: float
    time: np.ndarray
    pulses: np.ndarray
    gains: dict
    threshold_step: float = 150e-3 / 63
    slicer_trim_step: float = 2e-3
    summer_trim_step: float = 1e-3
    slicer_offsets: dict = field(default_factory=lambda: {name: 0.0 for name in deck.SLICERS})
    summer_offset: float = 0.0
    tap_offsets: tuple = (0.0,) * deck.TAPS
    noise: float = 1e-3
    seed: int = 1

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.pulses = np.asarray(self.pulses, dtype=float)
        if self.pulses.shape != (deck.TAPS, len(self.time)):
            raise ValueError(f"pulses must be ({deck.TAPS}, {len(self.time)}), not {self.pulses.shape}")
        if not np.all(np.isfinite(self.pulses)):
            raise ValueError("pulses hold NaN or inf")
        self.gains = {int(code): float(gain) for code, gain in self.gains.items()}
        missing = [code for code in range(-deck.WEIGHT_FULL_SCALE, deck.WEIGHT_FULL_SCALE + 1)
                   if code not in self.gains]
        if missing:
            raise ValueError(f"gains lack codes {missing[:5]}")
        if set(self.slicer_offsets) != set(deck.SLICERS):
            raise ValueError(f"slicer offsets must name {deck.SLICERS}")
        if len(self.tap_offsets) != deck.TAPS:
            raise ValueError(f"{deck.TAPS} tap offsets needed")
        for name in ("threshold_step", "slicer_trim_step", "summer_trim_step"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if self.noise < 0:
            raise ValueError("noise must not be negative")
        self.random = np.random.default_rng(self.seed)
        self._levels = {}
        self._summer_cache = {}

    # Construction

    @classmethod
    def from_case(cls, corner, **options):
        """From tests/cases/frontend_CORNER.txt, written by generators/frontend_cases.py."""
        path = Path(corner) if str(corner).endswith(".txt") else CASES / f"frontend_{corner}.txt"
        lines = path.read_text().splitlines()
        if len(lines) < 2 or not lines[0].startswith("# generated"):
            raise ValueError(f"{path}: not a generated front-end case")
        body = json.loads(lines[1])
        pulses = np.array(body["pulses_uv"], dtype=float) * 1e-6
        time = np.arange(pulses.shape[1]) * body["step"]
        values = dict(ui=body["ui"], instant=body["instant"], time=time, pulses=pulses, gains=body["gains"],
                      threshold_step=body["threshold_step"], slicer_trim_step=body["slicer_trim_step"],
                      summer_trim_step=body["summer_trim_step"])
        values.update(options)
        return cls(**values)

    @classmethod
    def stand_in(cls, tap_gain=0.8, divider=0.25, pole=13e9, **options):
        """Taps as delayed copies of the pad pulse from pufir.channel behind a one-pole summer."""
        from pufir import channel
        step = 0.5e-12
        time, pad = channel.pulse_response(0.4, step=step, span=4e-9, transfer_function=channel.link_transfer)
        frequency = np.fft.rfftfreq(len(pad), step)
        summer = 1 / (1 + 1j * frequency / pole)
        pulses = []
        for tap in range(deck.TAPS):
            delay = np.exp(-2j * np.pi * frequency * tap * deck.UI / 2)
            pulses.append(np.fft.irfft(np.fft.rfft(pad) * summer * delay, len(pad)) * divider * tap_gain)
        pulses = np.array(pulses)
        gains = {code: code / deck.WEIGHT_FULL_SCALE for code in range(-31, 32)}
        reference = eye.tallest_instant(time, pulses.T, prbs.prbs7(prbs.PERIOD), deck.UI, CURSOR_TAP,
                                        gains[CURSOR_CODE], points=16)
        return cls(ui=deck.UI, instant=reference["instant"], time=time, pulses=pulses, gains=gains, **options)

    # Levels

    def tap_levels(self, pattern):
        """(taps, bits) summer level of each tap at full scale for each bit of a cyclic pattern."""
        return _tap_levels(self, np.asarray(pattern, dtype=np.int8).tobytes())

    def summer(self, codes, pattern):
        """Noise-free summer level of every bit of the cyclic pattern under these codes."""
        key = (tuple(codes.weights), codes.summer_trim, np.asarray(pattern, dtype=np.int8).tobytes())
        cache = self.__dict__.setdefault("_summer_cache", {})
        if key not in cache:
            if len(cache) > 4096:
                cache.clear()
            cache[key] = self._summer_level(codes, pattern)
        return cache[key]

    def _summer_level(self, codes, pattern):
        levels = self.tap_levels(pattern)
        gains = np.array([self.gains[int(code)] for code in codes.weights])
        offsets = np.asarray(self.tap_offsets, dtype=float)
        return (gains @ (levels + offsets[:, None]) + self.summer_offset
                + codes.summer_trim * self.summer_trim_step)

    def decide(self, codes, pattern, first, count):
        """Data and error decisions for stream bits first .. first+count-1 of the cyclic pattern.

        Stream bit n is pattern[n % len(pattern)]; even n go to half 0 (sd0, se0) and odd n to half 1.
        Each slicer adds its own noise. Returns (data, error) as arrays of 0 and 1."""
        pattern = np.asarray(pattern)
        index = (first + np.arange(count)) % len(pattern)
        level = self.summer(codes, pattern)[index]
        odd = (first + np.arange(count)) % 2 == 1
        data_trip = np.where(odd, self._trip("sd1", codes), self._trip("sd0", codes))
        error_trip = (np.where(odd, self._trip("se1", codes), self._trip("se0", codes))
                      + codes.threshold * self.threshold_step)
        data = level + self.noise * self.random.standard_normal(count) > data_trip
        error = level + self.noise * self.random.standard_normal(count) > error_trip
        return data.astype(np.int8), error.astype(np.int8)

    def data_thresholds(self, codes):
        """Trip points of sd0 and sd1 referred to the pulse responses' summed level (V).

        The summer's own offset, its trim and the taps' offsets at these weights come off each trip,
        so a data bit is a one where the weighted responses lie above it."""
        gains = np.array([self.gains[int(code)] for code in codes.weights])
        shift = (gains @ np.asarray(self.tap_offsets, dtype=float) + self.summer_offset
                 + codes.summer_trim * self.summer_trim_step)
        return np.array([self._trip("sd0", codes), self._trip("sd1", codes)]) - shift

    def _trip(self, name, codes):
        # a positive trim lowers the trip point
        trim = codes.slicer_trims[name]
        if abs(trim) > SLICER_TRIM_FULL_SCALE:
            raise ValueError(f"{name} trim {trim} is out of range")
        return self.slicer_offsets[name] - trim * self.slicer_trim_step

    def sampled_tap(self):
        """The tap whose pulse peaks nearest the sampling instant, the reference of the LMS regressors."""
        peaks = self.time[np.argmax(self.pulses, axis=1)]
        return int(np.argmin(np.abs(peaks - self.instant)))

    # Eyes

    def pulse(self, weights):
        return sum(self.gains[int(code)] * pulse for code, pulse in zip(weights, self.pulses))

    def eye_height(self, weights, pattern=None):
        """Noise-free inner eye at the instant for these weight codes (PRBS7 by default)."""
        pattern = prbs.prbs7(prbs.PERIOD) if pattern is None else pattern
        return eye.inner_eye(self.time, self.pulse(weights), pattern, self.ui, at=self.instant)["height"]

    def reference(self, pattern=None):
        """best_eye at the instant with the cursor held at its code's gain."""
        pattern = prbs.prbs7(prbs.PERIOD) if pattern is None else pattern
        return eye.best_eye(self.time, self.pulses.T, self.instant, pattern, self.ui, CURSOR_TAP,
                            self.gains[CURSOR_CODE])

    def best_codes(self, pattern=None):
        """The reference weights rounded to the nearest code's gain, cursor at its code."""
        weights = self.reference(pattern)["weights"]
        codes = [min(self.gains, key=lambda code: abs(self.gains[code] - weight)) for weight in weights]
        codes[CURSOR_TAP] = CURSOR_CODE
        return codes


def _tap_levels(front_end, pattern_bytes):
    cache = front_end.__dict__.setdefault("_levels", {})
    if pattern_bytes not in cache:
        pattern = np.frombuffer(pattern_bytes, dtype=np.int8).astype(int)
        rows = []
        for pulse in front_end.pulses:
            _, level = eye.pattern_levels(front_end.time, pulse, [front_end.instant], pattern, front_end.ui)
            rows.append(level[0])
        cache[pattern_bytes] = np.array(rows)
    return cache[pattern_bytes]
