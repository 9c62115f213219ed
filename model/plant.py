import math
from collections import deque

import numpy as np

from rxlane.stimulus import UI
from rxlane.prbs import PERIOD, prbs7

from .params import CONDITIONS, LANDING_OFFSETS

PHASES = 8
CYCLES = 4                    # ring cycles in one clk1g cycle
IDLE_STEP = 1e-9              # s, time a step covers while the ring is stopped
BLOCK = 4096                  # payload bits generated at a time
PINS = {"band": 15, "dac": 1023, "crs": 7, "dly": 15, "half": 1, "rst_en": 1, "sel8": 1, "cal": 1, "idle": 1,
        "cp_gain": 3}


def check_pins(pins):
    missing = sorted(set(PINS) - set(pins))
    if missing:
        raise ValueError(f"pins missing: {', '.join(missing)}")
    for name, top in PINS.items():
        value = pins[name]
        if int(value) != value or not 0 <= value <= top:
            raise ValueError(f"pin {name} must be an integer 0 to {top}, got {value!r}")
    return {name: int(pins[name]) for name in PINS}


def pack(bits):
    """16 samples, oldest first, to an int with the oldest in bit 0."""
    return sum(int(bit) << k for k, bit in enumerate(bits))


class Lane:
    """The lane in the phase domain, one clk1g cycle a step."""

    def __init__(self, params, seed=1, payload="prbs7", start_offset_pct=0.0, condition="train", sj_uipp=0.0,
                 sj_hz=20e6, rj_ui=None):
        if payload not in ("prbs7", "random", "clock"):
            raise ValueError(f"payload must be 'prbs7', 'random' or 'clock', got {payload!r}")
        self.params = params
        self.payload = payload
        self.offset = start_offset_pct / 100
        self.sj_amplitude = sj_uipp / 2 * UI
        self.sj_hz = sj_hz
        self.rj = (params.rj_ui if rj_ui is None else rj_ui) * UI
        self.set_condition(condition)
        self.data_rng = np.random.default_rng([seed, 1])
        self.jitter_rng = np.random.default_rng([seed, 2])
        self.pattern = prbs7(PERIOD)

        self.time_s = 0.0
        self.half = 0
        self.idle = False
        self.pins = None
        self._new_stream(0.0)
        self.next_start = float(np.random.default_rng([seed, 3]).uniform(0, params.period_s))
        self.switches = np.zeros(4)
        self.updates = deque()
        self.pending = None
        self.count = 0
        self.blind_until = -math.inf
        self.resets = 0                   # holds released so far
        self.cal_edges = []               # cal_pat rising edges at the limiter
        self.cal_levels = [(-math.inf, 0)]  # cal_pat at the samplers: (time, level)
        self.cal_cursor = 0
        self.cal_cycle = 0
        self.word_count = 0
        self.last_sample = None           # previous data sample, for the vote across cycle ends
        self.last_index = None

    def set_condition(self, condition):
        if condition not in CONDITIONS:
            raise ValueError(f"condition must be one of {CONDITIONS}, got {condition!r}")
        self.condition = condition

    # PAYLOAD AT THE SAMPLERS

    def _new_stream(self, start):
        self.stream_start = start
        self.bit_period = UI * (2 if self.half else 1)
        self.bits = np.zeros(0, dtype=np.int8)
        self.boundaries = np.zeros(0)
        self.run = 1
        self.edge_cursor = 1

    def _extend(self, until):
        params = self.params
        while self.boundaries.size == 0 or self.boundaries[-1] < until:
            first = self.bits.size
            index = np.arange(first, first + BLOCK)
            if self.payload == "prbs7":
                bits = self.pattern[index % PERIOD].astype(np.int8)
            elif self.payload == "clock":
                bits = (index % 2).astype(np.int8)
            else:
                bits = self.data_rng.integers(0, 2, BLOCK, dtype=np.int8)
            nominal = self.stream_start + index * self.bit_period

            # A crossing after a long run comes late: the run length sets the data-dependent part.
            previous = self.bits[-1] if first else 1 - bits[0]
            isi = np.empty(BLOCK)
            run = self.run
            for k, bit in enumerate(bits):
                if bit == previous:
                    run += 1
                    isi[k] = 0.0
                else:
                    isi[k] = params.edge_spread_s * ((min(run, 4) - 1) / 3 - 0.5)
                    run = 1
                previous = bit
            self.run = run

            jitter = isi + self.jitter_rng.normal(0.0, 1.0, BLOCK) * self.rj + self._sj(nominal)
            boundaries = np.concatenate([self.boundaries, nominal + jitter])
            self.boundaries = np.maximum.accumulate(boundaries)
            self.bits = np.concatenate([self.bits, bits])

    def _sj(self, t):
        return self.sj_amplitude * np.sin(2 * np.pi * self.sj_hz * t)

    def _payload_at(self, t):
        self._extend(t + 2e-9)
        index = int(np.searchsorted(self.boundaries, t, side="right")) - 1
        return int(self.bits[index]) if index >= 0 else 0

    def _cal_at(self, t):
        for time, level in reversed(self.cal_levels):
            if time <= t:
                return level
        return 0

    # DELAYS AT THE PRESENT CODE

    def line_code(self):
        return self.pins["crs"] * 16 + self.pins["dly"]

    def _line_delay(self, period):
        return self.params.line_delay_s(self.line_code(), self.pins["half"], period, self.condition)

    def skew_s(self, period=None):
        period = self.params.period_s if period is None else period
        return self.params.skew_s(self.line_code(), self.pins["half"], period, self.condition)

    # EDGE DETECTOR

    def _schedule(self, horizon, period):
        """Count rising edges at the limiter up to horizon and arm the next reset."""
        pins = self.pins
        if not (pins["rst_en"] or pins["cal"]):
            # Edges that pass while the resets are off never count. Left in the queue, they would start a
            # reset in the past once the resets came back, and the ring's time would run backwards.
            self.blind_until = max(self.blind_until, horizon)
            self.count = 0
            return
        if self.pending is not None:
            return
        needed = 1 if pins["cal"] else (8 if pins["sel8"] else 4)
        line = self._line_delay(period)
        while True:
            if pins["cal"]:
                if self.cal_cursor >= len(self.cal_edges):
                    return
                edge = self.cal_edges[self.cal_cursor]
                if edge > horizon:
                    return
                self.cal_cursor += 1
            else:
                self._extend(horizon + line + 1e-9)
                n = self.edge_cursor
                edge = self.boundaries[n] - line
                if edge > horizon:
                    return
                self.edge_cursor += 1
                if not (self.bits[n - 1] == 0 and self.bits[n] == 1):
                    continue
            if edge < self.blind_until:
                continue
            self.count += 1
            if self.count >= needed:
                self.count = 0
                latency = self.params.reset_latency(period, self.condition)
                hold = period * self.params.hold_ratio / 2
                self.pending = {"edge": edge, "latency": latency, "hold": hold,
                                "start": edge + latency - period / 8 - hold}
                return

    # RING

    def _frequency(self, at):
        while self.updates and self.updates[0][0] <= at:
            _, switch, vote = self.updates.popleft()
            self.switches[switch] = vote
        pins = self.pins
        base = self.params.ring_hz(pins["band"], pins["dac"], self.condition) * (1 + self.offset)
        step = self.params.cp_step_pct[pins["cp_gain"]] / 100
        return base, base * (1 + step * self.switches.sum() / 4)

    def _cycle(self):
        """Phase times of one ring cycle, with a reset's hold folded in."""
        start = self.next_start
        # a vote counts from the middle of the cycle it lands in, so on average it acts from its own time
        _, frequency = self._frequency(start + self.params.period_s / 2)
        period = 1 / frequency
        times = start + np.arange(PHASES) * period / PHASES
        if self.pins["cal"]:
            self._cal_pattern(times)
        self._schedule(start + period, period)
        following = start + period
        reset = self.pending
        if reset is not None and reset["start"] < start + period:
            phase = max(reset["start"] - start, 0.0) / period
            landing = self.params.landing_s[int(phase * LANDING_OFFSETS) % LANDING_OFFSETS]
            clock = reset["edge"] + reset["latency"] + landing
            release = clock - period / 8
            # The forced stop of a high gate stage sends its falling edge on at once, even ahead of the
            # rising edge still in stages 1 to 3, so these samples can come out of order.
            if phase < 0.5:
                times[4:] = reset["start"] + np.arange(4) * period / PHASES
            following = release
            self.blind_until = release
            self.pending = None
            self.resets += 1
        self.next_start = following
        return times, frequency

    # SAMPLERS, DESERIALISER, VOTES

    def _sample(self, t):
        return self._cal_at(t) if self.pins["cal"] else self._payload_at(t)

    def _vote(self, switch, before, edge, after, time):
        if before == after:
            vote = 0
        else:
            vote = 1 if edge == after else -1       # edge sample already shows the new bit: clock late, speed up
        self.updates.append((time + self.params.vote_latency_s, switch, vote))

    def _index(self, t):
        return math.floor((t - self.stream_start) / self.bit_period)

    def step(self, pins):
        pins = check_pins(pins)
        self.pins = pins
        start = self.time_s
        out = {"d": 0, "e": 0, "clock": False, "period_s": IDLE_STEP, "freq_hz": 0.0, "phase_ui": 0.0,
               "skew_ps": self.skew_s() * 1e12, "slipped": 0}

        # IDLE AND WAKE
        if pins["idle"]:
            if not self.idle:
                self.idle = True
                self.switches[:] = 0
                self.updates.clear()
                self.pending = None
                self.count = 0
                self.last_sample = None
            self.time_s = start + IDLE_STEP
            return out
        if self.idle:
            self.idle = False
            self.next_start = start + self.params.restart_s
            self.blind_until = self.next_start
            self.last_index = None
        if pins["half"] != self.half:
            self.half = pins["half"]
            self._new_stream(start)
            self.last_index = None
            self.last_sample = None

        data, edges = [], []
        slipped = 0
        for _ in range(CYCLES):
            times, frequency = self._cycle()
            samples = [self._sample(t) for t in times]
            if pins["half"]:
                order, edge_slots = [(0, 2, 4), (4, 6, 8)], (2, 6)
                data += [samples[0], samples[2], samples[4], samples[6]]
            else:
                order, edge_slots = [(0, 1, 2), (2, 3, 4), (4, 5, 6), (6, 7, 8)], (1, 3, 5, 7)
                data += samples[0::2]
                edges += samples[1::2]

            # votes, the last pair closes on the next cycle's first data sample
            # each vote dates from its edge sample, as the latency is measured
            if self.last_sample is not None:
                before, edge, time = self.last_sample
                self._vote(len(order) - 1, before, edge, samples[0], time)
            for switch, (first, middle, last) in enumerate(order[:-1]):
                self._vote(switch, samples[first], samples[middle], samples[last], times[middle])
            first, middle, _ = order[-1]
            self.last_sample = (samples[first], samples[middle], times[middle])

            # bit index through resets
            for slot in range(0, PHASES, 4 if pins["half"] else 2):
                index = self._index(times[slot])
                if self.last_index is not None and not pins["cal"]:
                    slipped += abs(index - self.last_index - 1)
                self.last_index = index
            phases = []
            for slot in edge_slots:
                phases.append((times[slot] - self._sj(times[slot]) - self.stream_start) / self.bit_period)

        self.time_s = self.next_start
        self.word_count += 1
        angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(phases))))
        out.update(d=pack(data), e=0 if pins["half"] else pack(edges), clock=True, period_s=self.time_s - start,
                   freq_hz=frequency, phase_ui=float(angle / (2 * np.pi)), slipped=slipped)
        return out

    # CALIBRATION PATTERN

    def _cal_pattern(self, times):
        """cal_pat is clk1g / 2 from the deserialiser, so it turns on ck2 of every fourth ring cycle."""
        if self.cal_cycle % CYCLES == 0:
            level = 1 - self.cal_levels[-1][1]
            period = (times[1] - times[0]) * PHASES
            arrival = times[2] + self._line_delay(period) + self.jitter_rng.normal() * self.rj
            if level:
                self.cal_edges.append(times[2])
            self.cal_levels.append((arrival, level))
            del self.cal_levels[:-4]
        self.cal_cycle += 1
