from collections import deque
from dataclasses import dataclass

import numpy as np

from rxlane.prbs import ORDER

from .params import BANDS, CODES, LINE_CODES, MID_CODE

# INTEGRAL PATH AND RESET POLICY
LATENCY_NS = 8                # deser, gearbox and accumulator
GEARS = {"pull4": 8.0, "pull8": 2.0, "settle": 0.5, "track": 0.5}    # LSB a ns
INTERVAL = {"pull4": 0, "pull8": 1, "settle": 1}                      # sel8 in each reset stage
LOCK_WINDOW_NS = 64
LOCK_IMBALANCE = 0.2          # |net votes| over all votes in the window
LOCK_ANOMALIES = 0.02         # anomalies over all votes in the window
FAST_DENSITY = 0.48           # transitions a data sample below which the ring runs fast of the data
SATURATION_DWELL_NS = 48
SATURATION_MARGIN = 16        # codes
PULL_TIMEOUT_NS = 400

# CALIBRATION
CAL_MAJORITY = 16             # reset-aligned samples a move
CAL_LONG = 48                 # samples for each code around the first reversal
CAL_SETTLE = 3                # samples dropped after a code change
COARSE_STEP = 16              # codes, one tap
LINE_MID = LINE_CODES // 2
END_DWELL = 4                 # decisions at an end of the line before the calibration fails
CAL_DECISIONS = 48


def votes(d, e):
    """Alexander votes of one clk1g word: late and early counts over the transitions, and the anomalies.

    An anomaly is an edge sample that differs from equal data samples on both sides. It needs data samples
    near a bit boundary, so it marks a phase error near half a UI, where early and late votes also balance.
    """
    bits = [(d >> k) & 1 for k in range(16)]
    edges = [(e >> k) & 1 for k in range(16)]
    late = early = anomalies = 0
    for k in range(15):
        if bits[k] != bits[k + 1]:
            if edges[k] == bits[k + 1]:
                late += 1
            else:
                early += 1
        elif edges[k] != bits[k]:
            anomalies += 1
    return late, early, anomalies


def walk(vote, start, step, limit=CAL_DECISIONS):
    """rx_cal's walk over the line code. vote(code) is one majority decision at code, True where the delayed data
    edge reads early. The code moves by step until the first reversal, then by one code until the next. Returns
    the code of that reversal and the code before it, or None after END_DWELL decisions at an end or limit
    decisions in all. A data edge inside the reset's hold reads late, so when every step down to code 0 has
    read late the crossing lies more than half a UI above the start: the steps begin once more from the top
    code, once."""
    code, moved, moved_up, at_end, wrapped = start, False, False, 0, False
    for _ in range(limit):
        up = vote(code)
        if moved and up != moved_up:
            if step == 1:
                return code, code + (-1 if moved_up else 1)
            step, code, moved_up, at_end = 1, code + (1 if up else -1), up, 0
            continue
        target = min(max(code + (step if up else -step), 0), LINE_CODES - 1)
        if target == code and step > 1 and not up and not wrapped:
            code, moved, at_end, wrapped = LINE_CODES - 1, False, 0, True
            continue
        if target == code:
            at_end += 1
            if at_end == END_DWELL:
                return None
            continue
        code, moved, moved_up, at_end = target, True, up, 0
    return None


def bits_of(word, count=16):
    return [(word >> k) & 1 for k in range(count)]


@dataclass
class Codes:
    band: int = 8
    dac: int = MID_CODE
    code: int = LINE_MID              # data line, crs * 16 + dly

    @property
    def crs(self):
        return self.code >> 4

    @property
    def dly(self):
        return self.code & 15


class Controller:
    """The model's own version of the sequencer's pull-in, integral path, reset policy and calibration."""

    def __init__(self, lane, codes=None, cp_gain=3, recalibrate=True, sel8_only=False):
        self.lane = lane
        self.codes = codes or Codes()
        self.cp_gain = cp_gain
        self.recalibrate = recalibrate
        self.sel8_only = sel8_only
        self.accumulator = float(self.codes.dac)
        self.pipeline = deque([0] * LATENCY_NS)
        self.trace = []
        self.events = []

    # ONE CLK1G CYCLE

    def pins(self, stage, cal=0, idle=0):
        resets = stage in INTERVAL or cal
        sel8 = 1 if (self.sel8_only or INTERVAL.get(stage, 0)) else 0
        return {"band": self.codes.band, "dac": self.codes.dac, "crs": self.codes.crs, "dly": self.codes.dly,
                "half": 0, "rst_en": int(bool(resets)), "sel8": sel8, "cal": cal, "idle": idle, "cp_gain": self.cp_gain}

    def step(self, stage, cal=0, idle=0, hold=False):
        out = self.lane.step(self.pins(stage, cal, idle))
        late, early, anomalies = votes(out["d"], out["e"]) if out["clock"] and not cal else (0, 0, 0)
        self.pipeline.append(np.sign(late - early))
        vote = self.pipeline.popleft()
        if not hold and not cal and out["clock"]:
            rate = GEARS[stage] * out["period_s"] * 1e9
            self.accumulator = float(np.clip(self.accumulator + rate * vote, 0, CODES - 1))
            self.codes.dac = int(round(self.accumulator))
        record = {"time_ns": self.lane.time_s * 1e9, "stage": stage, "late": late, "early": early,
                  "anomalies": anomalies, **out,
                  "dac": self.codes.dac, "band": self.codes.band}
        self.trace.append(record)
        return record

    def set_dac(self, code):
        self.codes.dac = int(code)
        self.accumulator = float(code)

    # PULL-IN TO LOCK

    def pull_in(self, limit_ns, hold_ns=0.0, band_steps=1):
        """Resets every four edges, then eight, then off; True once the loop is in track."""
        start = self.lane.time_s * 1e9
        stage, stage_start, saturated_since = "pull4", start, None
        window = deque(maxlen=LOCK_WINDOW_NS)
        while self.lane.time_s * 1e9 - start < limit_ns:
            held = self.lane.time_s * 1e9 - start < hold_ns
            record = self.step(stage, hold=held)
            window.append((record["late"], record["early"], record["anomalies"], record["dac"]))

            # saturation steps the band once, with the DAC preset by the band spacing
            # the pull-in gear dithers the code, so a few codes from an end count as saturated
            if min(self.codes.dac, CODES - 1 - self.codes.dac) <= SATURATION_MARGIN:
                saturated_since = saturated_since if saturated_since is not None else record["time_ns"]
                if record["time_ns"] - saturated_since > SATURATION_DWELL_NS and band_steps > 0:
                    faster = self.codes.dac > MID_CODE
                    following = self.codes.band + (-1 if faster else 1)
                    if not 0 <= following <= BANDS - 1:
                        self.events.append((record["time_ns"], f"DAC saturated at band {self.codes.band}, "
                                            "the end of the band range; pull-in failed"))
                        return False
                    self.codes.band = following
                    spacing = self.band_spacing_codes()
                    self.set_dac(int(np.clip(self.codes.dac + (-spacing if faster else spacing), 0, CODES - 1)))
                    band_steps -= 1
                    self.events.append((record["time_ns"], f"band step to {self.codes.band}"))
                    saturated_since, stage, stage_start = None, "pull4", record["time_ns"]
                    window.clear()
                    continue
            else:
                saturated_since = None

            if len(window) == window.maxlen and record["time_ns"] - stage_start > LOCK_WINDOW_NS:
                late = sum(item[0] for item in window)
                early = sum(item[1] for item in window)
                anomalies = sum(item[2] for item in window)
                codes = [item[3] for item in window]
                # the DAC must also have stopped moving, to within the gear's own limit cycle
                settled = max(codes) - min(codes) <= 2 * GEARS[stage] * LATENCY_NS + 2
                if (late + early and abs(late - early) / (late + early) < LOCK_IMBALANCE
                        and anomalies / (late + early) < LOCK_ANOMALIES and settled):
                    following = {"pull4": "pull8", "pull8": "settle", "settle": "track"}[stage]
                    self.events.append((record["time_ns"], f"lock in {stage}, on to {following}"))
                    if following == "track":
                        if self.verify():
                            return True
                        self.events.append((self.lane.time_s * 1e9, "lost lock in track, back to pull-in"))
                        following = "pull4"
                    stage, stage_start = following, record["time_ns"]
                    window.clear()
        return False

    def verify(self):
        """Track with resets off for two lock windows; no anomalies, no saturated DAC, and data samples that
        change as often as random data does.

        A ring faster than the data can balance its votes with resets off, because it samples some bits
        twice; those repeats show as a transition density below a half.
        """
        late = early = anomalies = 0
        samples = []
        for _ in range(2 * LOCK_WINDOW_NS):
            record = self.step("track")
            late, early, anomalies = late + record["late"], early + record["early"], anomalies + record["anomalies"]
            if record["clock"]:
                samples += bits_of(record["d"])
        density = float(np.mean(np.diff(samples) != 0)) if len(samples) > 1 else 0.0
        return bool(late + early > 0 and anomalies / (late + early) < LOCK_ANOMALIES and 0 < self.codes.dac < CODES - 1
                and density >= FAST_DENSITY)

    def band_spacing_codes(self):
        params = self.lane.params
        step = params.band_hz[max(self.codes.band - 1, 0)] / params.band_hz[self.codes.band] - 1
        return int(round(100 * step / params.dac_lsb_pct()))

    def track(self, duration_ns):
        records = []
        start = self.lane.time_s * 1e9
        while self.lane.time_s * 1e9 - start < duration_ns:
            records.append(self.step("track"))
        return records

    # DELAY CALIBRATION

    def _cal_samples(self, count, limit_ns=2000):
        """e at each cal_pat rising edge: 1 where the delayed data edge came before the reset-aligned clock."""
        samples, previous = [], None
        start = self.lane.time_s * 1e9
        while len(samples) < count and self.lane.time_s * 1e9 - start < limit_ns:
            out = self.step("pull4", cal=1, hold=True)
            bits, edges = bits_of(out["d"]), bits_of(out["e"])
            for k in range(16):
                before = bits[k - 1] if k else previous
                if before == 0 and bits[k] == 1:
                    samples.append(edges[k - 1] if k else self._last_edge)
            previous, self._last_edge = bits[15], edges[15]
        if len(samples) < count:
            raise RuntimeError("calibration saw too few cal_pat edges")
        return samples[:count]

    def cal_share(self, count=CAL_MAJORITY):
        """Share of reset-aligned samples that find the delayed data edge early, at the present code."""
        self._last_edge = 0
        self._settle_code()
        return sum(self._cal_samples(count)) / count

    def _settle_code(self):
        self._cal_samples(CAL_SETTLE)

    def _early(self, count=CAL_MAJORITY):
        return sum(self._cal_samples(count)) * 2 > count

    def _vote_at(self, code):
        self.codes.code = code
        self._settle_code()
        return self._early()

    def _long_score(self):
        """Distance of the early count from an even split over a long count; smaller is nearer the crossing."""
        return abs(2 * sum(self._cal_samples(CAL_LONG)) - CAL_LONG)

    def calibrate(self, from_held=False, limit=CAL_DECISIONS):
        """rx_cal on the model lane: the walk from mid-scale, or from the present code by single codes with
        from_held, then the better of the two codes around its reversal by a long count, the lower one of a
        tie. True when it failed."""
        self._last_edge = 0
        start = self.lane.time_s * 1e9
        first = self.codes.code if from_held else LINE_MID
        reversal = walk(self._vote_at, first, 1 if from_held else COARSE_STEP, limit)
        if reversal is not None:
            last, back = reversal
            last_score = self._long_score()
            self.codes.code = back
            self._settle_code()
            if (last_score, last) < (self._long_score(), back):
                self.codes.code = last
        failed = reversal is None
        self.events.append((self.lane.time_s * 1e9, f"calibrated to code {self.codes.code} from code {first} in "
                            f"{self.lane.time_s * 1e9 - start:.0f} ns" + (", failed" if failed else "")))
        return failed

    # BAND SEARCH

    def band_search(self, limit_ns=600, bands=16):
        """Bands out from band 8, each calibrated at its own frequency and pulled in; the search keeps the band
        whose verified code is nearest mid-scale and ends on one inside the middle half.

        A pull-in from far off can settle where early and late votes balance, so only a band whose lock
        held in track counts.
        """
        order = [8]
        for step in range(1, 8):
            order += [band for band in (8 + step, 8 - step) if 0 <= band <= 15]
        verified, settled = {}, {}
        for band in order[:bands]:
            self.codes.band = band
            self.set_dac(MID_CODE)
            self.calibrate()
            locked = self.pull_in(limit_ns, band_steps=0)
            settled[band] = self.codes.dac
            self.events.append((self.lane.time_s * 1e9, f"band search: band {band} "
                                f"{'locks' if locked else 'does not lock'} at code {self.codes.dac}"))
            if locked:
                verified[band] = self.codes.dac
                if CODES // 4 <= self.codes.dac <= 3 * CODES // 4:
                    break
        pool = verified or settled
        band = min(pool, key=lambda key: abs(pool[key] - MID_CODE))
        self.codes.band = band
        self.set_dac(pool[band])
        self.events.append((self.lane.time_s * 1e9, f"band search: band {band}, code {pool[band]}"))
        return pool


def checker_errors(stream):
    """Self-synchronising PRBS7 check: each bit against the two received bits six and seven before it."""
    stream = np.asarray(stream, dtype=np.int8)
    if stream.size <= ORDER:
        raise ValueError("too few bits to check")
    return stream[ORDER:] != (stream[1:-ORDER + 1 or None][:stream.size - ORDER] ^ stream[:stream.size - ORDER])


def error_free_from(records, tail_ns):
    """Time of the first word after the last PRBS7 error, or None when the run ends within tail_ns of it."""
    words = [(record["time_ns"], record["d"]) for record in records if record["clock"]]
    if not words:
        return None
    stream = np.array([bit for _, word in words for bit in bits_of(word)], dtype=np.int8)
    wrong = np.nonzero(checker_errors(stream))[0]
    first = 0 if wrong.size == 0 else (wrong[-1] + ORDER) // 16 + 1
    if first >= len(words) or words[-1][0] - words[first][0] < tail_ns:
        return None
    return words[first][0]
