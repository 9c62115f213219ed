import dataclasses
import math
import os
import re
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import lane_deck, measure, prbs, spice, stimulus, sweeps

STEP = "2p"                   # the lane's own time-step cap
TIMEOUT = 900
WORKERS = 2                   # ngspice runs at once, one thread each
TRAIN = {"temp": 75.0, "supply": 1.00}
WAKE = {"temp": 105.0, "supply": 0.98}
SETTLE = 2.0e-9               # s, bias from power-up
CODE_SETTLE = 0.6e-9          # s, ictl after a DAC or charge-pump step
WINDOW = 4.4e-9               # s, six periods or more down to 1.4 GHz, for the band search
NEAR_WINDOW = 2.4e-9          # s, seven periods or more down to 2.9 GHz, near 4 GHz
LINE_SETTINGS = [(0, 0), (7, 0), (0, 15), (7, 15)]   # the line's ends; the model's line is linear in both codes
BAND_STEP = 1.06              # frequency ratio of adjacent bands until two bands are measured
PROBE_CODES = (0, 512, 1023)
GAINS = 4
RESETS = 16                   # reset offsets across one ring period
VOTE_EDGES = 6
PULSE_PER_UI = 32
PULSE_UI = 16                 # UIs of pulse response kept, 3 before the peak


# CONDITIONS

def settings_of(corner, condition):
    """Temperature and supply factor of the train or wake condition, or the corner's own for the lane."""
    if condition == "lane":
        return {"temp": corner.temp, "supply": 1.0}
    return TRAIN if condition == "train" else WAKE


def at_condition(corner, condition, nudge=0.0):
    """The corner's process at the train, wake or lane temperature and supply, through a copy of its header."""
    settings = settings_of(corner, condition)
    vdd = corner.vdd * settings["supply"]
    temp = settings["temp"] + nudge
    text = corner.header.read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:.6g}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise RuntimeError(f"{corner.header}: expected one .temp and one .param vdd line, found {temps} and {supplies}")
    folder = corner.folder / (condition if not nudge else f"{condition}_{temp:g}C")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    # A deck running in another worker may be reading this header, so an unchanged one is left alone and a
    # new one replaces the old in one step.
    if not header.is_file() or header.read_text() != text:
        draft = folder / f"header.spice.{os.getpid()}.{threading.get_ident()}"
        draft.write_text(text)
        os.replace(draft, header)
    return dataclasses.replace(corner, name=f"{corner.name}-{condition}", vdd=vdd, temp=temp, header=header,
                               folder=folder)


def frontend_run(function, corner, condition, name, log):
    """A front-end run at the condition; once more 1 C warmer if the front end's operating point fails there.

    The kit's models have lone temperatures where a DC operating point will not converge (25 C does so for the
    ring), so the retry is logged with the temperature it used.
    """
    try:
        return function(apart(at_condition(corner, condition), name))
    except RuntimeError as error:
        if "frontend_op" not in str(error):
            raise
        log(f"{name}, {corner.name}: the front end's operating point failed at {settings_of(corner, condition)['temp']:g} C; "
            f"run again at 1 C more")
        return function(apart(at_condition(corner, condition, nudge=1.0), name))


def _frequency(t, clock, level, begin, end):
    inside = (t >= begin) & (t <= end)
    edges = measure.crossings(t[inside], clock[inside], level, "rise")
    if edges.size < 7:
        raise RuntimeError(f"fewer than six ring periods between {begin:.3g} and {end:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# RING AGAINST BAND AND DAC

class Ring:
    """The clock core at one condition in one ngspice session, powered up once.

    Each window sets a band, DAC code and charge-pump gain (None for the pump idle) on the control pins, waits
    CODE_SETTLE and counts ring periods. The first window holds its settings from power-up and starts at SETTLE.
    Each later one steps the pins with 10 ps edges at the stop that ended the window before, so every batch of
    windows after the first saves a power-up.
    """

    SIGNALS = ["v(ck0)", "v(ictl)", "v(up0)"]
    RING_BATCHES = 8              # the start band, five search steps, the charge pump and the neighbours
    BOUND = 2e-6                  # s, the transient's own end, past any stop
    PINS = [f"band{bit}" for bit in range(4)] + [f"c{bit}" for bit in range(10)] + ["g0", "g1"] + [f"up{k}" for k in range(4)]

    def __init__(self, corner, name):
        self.corner, self.name = corner, name
        self.session, self.levels = None, {}
        self.spent = {}               # CPU-s of each batch, by its label

    def _levels(self, code, gain, band):
        gain_code = 0 if gain is None else gain
        levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        levels.update({f"c{bit}": (code >> bit) & 1 for bit in range(10)})
        levels.update({"g0": gain_code & 1, "g1": (gain_code >> 1) & 1})
        levels.update({f"up{k}": int(gain is not None) for k in range(4)})
        return levels

    def _start(self, levels):
        hold = "Vhold hold_src 0 pwl(0 {vdd} 100p {vdd} 110p 0)\nRhold hold_src hold 1k"
        controls = {pin: [(0.0, "{vdd}" if levels[pin] else "0")] for pin in self.PINS}
        deck = "\n".join([
            "ring windows", *self.corner.preamble(),
            *sweeps._clock_core(self.corner, 0, 0, hold, samplers=False, controls=controls),
            sweeps.SHUNT, spice.OPTIONS, f".save {' '.join(self.SIGNALS)}", ".end", ""])
        self.session = spice.Session(deck, self.name, self.corner.folder, TIMEOUT, ceiling=self.RING_BATCHES * TIMEOUT)
        self.levels = dict(levels)

    def _step(self, levels):
        now, vdd = self.session.time, self.corner.vdd
        changes = []
        for pin in self.PINS:
            if levels[pin] != self.levels[pin]:
                old, new = vdd * self.levels[pin], vdd * levels[pin]
                changes.append(f"alter @v{pin}[pwl] = [ 0 {old:.6g} {now:.12g} {old:.6g} {now + 10e-12:.12g} {new:.6g} ]")
        if changes:
            self.session.command("\n".join(changes))
        self.levels = dict(levels)
        return now

    def windows(self, windows, window=WINDOW, label="ring"):
        """Ring frequency in each window of (DAC code, gain, band); the spans (step, start, end) of each window."""
        # each batch gets the CPU limit that a deck of its own had
        before = 0.0
        if self.session:
            before = self.session.cpu()
            self.session.allow(TIMEOUT)
        spans = []
        for code, gain, band in windows:
            levels = self._levels(code, gain, band)
            if self.session is None:
                self._start(levels)
                begin = SETTLE
            else:
                begin = self._step(levels)
            end = self.session.run_to(begin + CODE_SETTLE + window, STEP, self.BOUND)
            spans.append((begin, begin + CODE_SETTLE, end))
        data = self.data()
        t, clock = data["time"], data["v(ck0)"]
        frequencies = [_frequency(t, clock, self.corner.vdd / 2, span[1], span[2]) for span in spans]
        self.spent[label] = self.spent.get(label, 0.0) + self.session.cpu() - before
        return frequencies, spans

    def data(self):
        return measure.read_wrdata(self.session.write(f"{self.name}.txt", self.SIGNALS))

    def close(self):
        if self.session is not None:
            self.session.close()


def ring_codes(ring, band, codes, label, window=WINDOW):
    frequencies, _ = ring.windows([(code, None, band) for code in codes], window, label)
    return dict(zip(codes, frequencies))


def ring_bands(ring, bands, code, label):
    """Frequency of each band at one code, at the near window."""
    frequencies, _ = ring.windows([(code, None, band) for band in bands], NEAR_WINDOW, label)
    return {band: {code: frequency} for band, frequency in zip(bands, frequencies)}


def describe(corner, band, codes):
    return (f"ring, {corner.name}: band {band} at codes " + ", ".join(str(code) for code in codes) + ": "
            + ", ".join(f"{value / 1e9:.4f}" for value in codes.values()) + " GHz")


def band_search(ring, log, start=8, target=4e9):
    """From start toward the band that holds target nearest mid-scale.

    The start band is run at mid code alone. Each later run takes the band that the measured band ratio
    predicts at codes 0, 512 and 1023 and its two neighbours at mid code, which the band table needs.
    """
    corner = ring.corner
    measured = {start: ring_codes(ring, start, (512,), f"ring_band{start}")}
    log(describe(corner, start, measured[start]))
    for attempt in range(5):
        known = sorted(measured)
        step = BAND_STEP
        if len(known) > 1:
            step = (measured[known[0]][512] / measured[known[-1]][512]) ** (1 / (known[-1] - known[0]))
        # larger band code = lower frequency
        anchor = min(known, key=lambda band: abs(math.log(measured[band][512] / target)))
        band = int(np.clip(round(anchor + math.log(measured[anchor][512] / target) / math.log(step)), 0, 15))
        full = [band for band in measured if set(PROBE_CODES) <= set(measured[band])]
        if band in full:
            low, high = measured[band][0], measured[band][1023]
            position = (target - low) / (high - low)
            if 0.25 <= position <= 0.75:
                break
            band = int(np.clip(band + (1 if position < 0.25 else -1), 0, 15))
            if band in full:
                break
        windows = [(code, None, band) for code in PROBE_CODES]
        windows += [(512, None, other) for other in (band - 1, band + 1) if 0 <= other <= 15 and other not in measured]
        # code 0 runs up to 40 % below mid code at the slow end of the bands
        slowest = min(measured[anchor][512] * step ** (anchor - other) * (0.6 if code == 0 else 0.9)
                      for code, _, other in windows)
        window = float(np.clip(7.5 / slowest, NEAR_WINDOW, WINDOW))
        frequencies, _ = ring.windows(windows, window, f"ring_search{attempt}")
        for (code, _, other), frequency in zip(windows, frequencies):
            measured.setdefault(other, {})[code] = frequency
        for other in sorted({entry[2] for entry in windows}):
            log(describe(corner, other, measured[other]))
        low, high = measured[band][0], measured[band][1023]
        if 0.25 <= (target - low) / (high - low) <= 0.75:
            break
    candidates = [band for band in measured if set(PROBE_CODES) <= set(measured[band])
                  and measured[band][0] <= target <= measured[band][1023]]
    if not candidates:
        raise RuntimeError("no measured band holds 4 GHz within its DAC range")

    def distance(band):
        low, high = measured[band][0], measured[band][1023]
        return abs((target - low) / (high - low) - 0.5)
    return min(candidates, key=distance), measured


def code_for(frequency_at, target=4e9):
    """DAC code for target from the piecewise-linear fit through codes 0, 512 and 1023."""
    low, mid, high = (frequency_at[code] for code in PROBE_CODES)
    if target <= mid:
        code = 512 * (target - low) / (mid - low)
    else:
        code = 512 + 511 * (target - mid) / (high - mid)
    return int(np.clip(round(code), 0, 1023))


def band_table(measured, neighbours):
    """Band centres at mid code; bands not measured follow the mean measured ratio of adjacent bands."""
    centres = {band: values[512] for band, values in {**neighbours, **measured}.items()}
    bands = sorted(centres)
    ratios = [centres[a] / centres[b] for a, b in zip(bands, bands[1:]) if b == a + 1]
    if not ratios:
        raise RuntimeError("two adjacent bands are needed for the band step")
    step = float(np.exp(np.mean(np.log(ratios))))
    table = []
    for band in range(16):
        if band in centres:
            table.append(float(centres[band]))
        else:
            anchor = min(bands, key=lambda known: abs(known - band))
            table.append(float(centres[anchor] * step ** (anchor - band)))
    return table, step


# CHARGE PUMP

def cp_steps(ring, band, dac, log):
    """Frequency step with all four switches sourcing at each gain code, and the time ictl takes to move half-way."""
    corner = ring.corner
    windows = [(dac, None, band)] + [(dac, gain, band) for gain in range(GAINS)]
    frequencies, spans = ring.windows(windows, NEAR_WINDOW, "cp")
    data = ring.data()
    base = frequencies[0]
    steps = [100 * (value / base - 1) for value in frequencies[1:]]

    # ictl before and after the first up step, each averaged over whole ring periods
    t, ictl, level = data["time"], data["v(ictl)"], corner.vdd / 2
    width = 1 / base
    before = np.mean(ictl[(t > spans[1][0] - 4 * width) & (t < spans[1][0])])
    after = np.mean(ictl[(t > spans[1][2] - 4 * width) & (t < spans[1][2])])
    ripple = np.ptp(ictl[(t > spans[1][0] - 4 * width) & (t < spans[1][0])])
    if abs(after - before) < 2 * ripple:
        raise RuntimeError(f"ictl moved {abs(after - before) * 1e3:.2f} mV with the charge pump, within twice its ripple")
    edge = measure.crossings(t, data["v(up0)"], level, "rise")
    if edge.size == 0:
        raise RuntimeError("the up control never rose in the charge-pump run")
    moved = measure.crossings(t, ictl, (before + after) / 2, "rise" if after > before else "fall")
    moved = moved[moved > edge[0] - width / 4]
    if moved.size == 0:
        raise RuntimeError("ictl never reached half its step")
    response = max(float(moved[0] - edge[0]), 0.0)      # ictl can cross a ripple early by a few ps
    log(f"charge pump, {corner.name}: steps " + ", ".join(f"{value:.4f}" for value in steps)
        + f" % at gain 0..3 with all four switches up, base {base / 1e9:.4f} GHz at band {band} code {dac}; "
        f"ictl half-way {response * 1e12:.0f} ps after up")
    if any(value <= 0 for value in steps):
        raise RuntimeError("a charge-pump step did not raise the frequency")
    return steps, response


# RESET LATENCY AND LANDING

def reset_landing_checked(corner, band, dac, log, resets=RESETS // 2, name="landing"):
    """reset_landing at the lane's step cap; at half of it where ngspice finds the step too small at a reset.

    At ff this deck has stopped with a step of 2.5e-24 s at the first reset, and ran at a 1 ps cap.
    """
    try:
        return reset_landing(corner, band, dac, resets, name)
    except RuntimeError:
        text = (corner.folder / f"{name}.log").read_text()
        if "timestep too small" not in text.lower():
            raise
        log(f"reset, {corner.name}: ngspice found the time step too small at a {STEP} cap; run again at 1 ps")
        return reset_landing(corner, band, dac, resets, name, step="1p")


def reset_landing(corner, band, dac, resets=RESETS // 2, name="landing", step=STEP):
    """Resets on every rising edge, each arriving at a later offset of the ring that the previous one set.

    Edges come 2.5 T plus k T/16 apart, the lane's shortest reset spacing, so successive resets meet the ring at
    offsets spread across a period. With the five-stage hold an edge 1.7 T after the last gets no reset.
    """
    period = 250e-12
    times, now = [], SETTLE + 100e-12
    for k in range(resets):
        times.append(now)
        now += 2.5 * period + k * period / resets
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6g} 0", f"{time + 15e-12:.6g} {{vdd}}", f"{time + 120e-12:.6g} {{vdd}}",
                   f"{time + 135e-12:.6g} 0"]
    stop = times[-1] + 500e-12
    detector = ("xed dp cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd 0 edge_det\n"
                + "\n".join(spice.drive_lines([("cal", "{vdd}"), ("sel8", "0"), ("rst_en", "{vdd}")])))
    deck = "\n".join([
        f"reset landing, band {band}, code {dac}", *corner.preamble(),
        *sweeps._clock_core(corner, band, dac, detector, samplers=False),
        *sweeps._edge_drive(source=f"pwl({' '.join(points)})"),
        sweeps.SHUNT, *spice.transient(stop, step, ["v(dp)", "v(hold)", "v(ck0)", "v(ck1)"], f"{name}.txt")])
    spice.run(deck, name, corner.folder, TIMEOUT, outputs=[f"{name}.txt"])
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    t, level = data["time"], corner.vdd / 2
    edges = measure.crossings(t, data["v(dp)"], level, "rise")
    holds = measure.crossings(t, data["v(hold)"], level, "rise")
    releases = measure.crossings(t, data["v(hold)"], level, "fall")
    phase0 = measure.crossings(t, data["v(ck0)"], level, "rise")
    phase1 = measure.crossings(t, data["v(ck1)"], level, "rise")
    free = phase0[(phase0 > SETTLE - 1e-9) & (phase0 < times[0])]
    if free.size < 3:
        raise RuntimeError("the ring did not run before the first reset")
    ring_period = float(np.median(np.diff(free)))

    offsets, latencies = [], []
    for edge in edges[edges > SETTLE]:
        hold = holds[(holds > edge) & (holds < edge + 200e-12)]
        if hold.size == 0:
            raise RuntimeError(f"no hold followed the data edge at {edge:.4g} s")
        release = releases[releases > hold[0]]
        before = phase0[phase0 < hold[0]]
        after = phase1[phase1 > release[0]] if release.size else np.array([])
        if before.size == 0 or after.size == 0:
            raise RuntimeError(f"ck0 or ck1 missing around the reset at {edge:.4g} s")
        offsets.append(((hold[0] - before[-1]) / ring_period) % 1.0)
        latencies.append(after[0] - edge)
    if len(latencies) < resets - 1:
        raise RuntimeError(f"only {len(latencies)} of {resets} resets were seen")
    latencies = np.array(latencies)
    widths = [releases[releases > hold][0] - hold for hold in holds[holds > SETTLE] if np.any(releases > hold)]
    hold_width = float(np.median(widths))
    return {"period": ring_period, "offsets": np.array(offsets), "latencies": latencies, "hold": hold_width}


def landing_table(result):
    """Landing error against offset: latency minus the median, binned over 16 offsets, empty bins from the nearest."""
    median = float(np.median(result["latencies"]))
    bins = [[] for _ in range(RESETS)]
    for offset, latency in zip(result["offsets"], result["latencies"]):
        bins[int(offset * RESETS) % RESETS].append(latency - median)
    filled = [k for k in range(RESETS) if bins[k]]
    table = []
    for k in range(RESETS):
        nearest = min(filled, key=lambda j: min((j - k) % RESETS, (k - j) % RESETS))
        table.append(float(np.mean(bins[nearest])))
    return median, table


# DATA LINE

def line_table(corner, core, log):
    """Delays at the line's four ends; mean coarse tap and fine step from them."""
    delays = sweeps.line_delays(corner, LINE_SETTINGS, STEP, core)
    tap = (delays[(7, 0)] - delays[(0, 0)]) / 7
    fine = float(np.mean([(delays[(crs, 15)] - delays[(crs, 0)]) / 15 for crs in (0, 7)]))
    log(f"data line, {corner.name}: " + ", ".join(f"coarse {crs} fine {dly} {delays[(crs, dly)] * 1e12:.1f} ps"
                                                  for crs, dly in LINE_SETTINGS)
        + f"; mean tap {tap * 1e12:.2f} ps, mean fine step {fine * 1e12:.3f} ps")
    return delays, tap, fine


# PULSE RESPONSE

def _frontend_deck(corner, bits, stop, conditions, title, saved, output, extra=(), bench=None):
    lines = [
        title, f".include {corner.header}", f".include {corner.netlist}", lane_deck.frontend_only(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, lane_deck.UI, start=lane_deck.START_UI * lane_deck.UI),
        *(bench if bench is not None else lane_deck.bench_lines()), *extra, ".options rshunt=1e12",
        *[f".ic v({net})={value:.9g}" for net, value in conditions.items()],
        *spice.transient(stop, STEP, saved, output)]
    return "\n".join(lines)


def pulse_response(corner, log, before=24, after=40):
    """CTLE output pulse response of one UI, from one step: p(t) = (v(t) - v(t - UI)) / 2."""
    bits = np.array([0] * before + [1] * after)
    conditions = lane_deck.frontend_conditions(corner, bits)
    stop = (lane_deck.START_UI + bits.size) * lane_deck.UI
    deck = _frontend_deck(corner, bits, stop, conditions, f"pulse response at {corner.name}",
                          ["v(xdut.cop)", "v(xdut.con)"], "pulse.txt")
    spice.run(deck, "pulse", corner.folder, TIMEOUT, outputs=["pulse.txt"])
    data = measure.read_wrdata(corner.folder / "pulse.txt")
    t, v = data["time"], data["v(xdut.cop)"] - data["v(xdut.con)"]
    step = lane_deck.UI / PULSE_PER_UI
    grid = np.arange((lane_deck.START_UI + before - 4) * lane_deck.UI, stop - lane_deck.UI, step)
    pulse = (np.interp(grid, t, v) - np.interp(grid - lane_deck.UI, t, v)) / 2
    if pulse.max() < 0.02:
        raise RuntimeError(f"the pulse response peaks at {pulse.max() * 1e3:.1f} mV; the front end does not pass data")
    peak = int(np.argmax(pulse))
    start = max(peak - 3 * PULSE_PER_UI, 0)
    pulse = pulse[start:start + PULSE_UI * PULSE_PER_UI]
    log(f"pulse response, {corner.name}: peak {pulse.max() * 1e3:.1f} mV, {pulse.size} points at UI/{PULSE_PER_UI} from a "
        f"{before}+{after} bit step")
    return step, pulse


# RESTART AFTER IDLE

def ring_restart(corner, band, dac, wake_at=1.0e-9, stop=5.0e-9):
    """Bias, DAC and ring released from idle: first ck0 edge, and the period within 0.2 % of its final value."""
    idle = [(0.0, "{vdd}"), (wake_at, "0")]
    hold = "Vhold hold_src 0 0\nRhold hold_src hold 1k"
    deck = "\n".join([
        f"ring restart after idle, band {band}, code {dac}", *corner.preamble(),
        *sweeps._clock_core(corner, band, dac, hold, samplers=False, controls={"idle": idle}),
        sweeps.SHUNT, *spice.transient(stop, STEP, ["v(ck0)"], "ring_restart.txt")])
    spice.run(deck, "ring_restart", corner.folder, TIMEOUT, outputs=["ring_restart.txt"])
    data = measure.read_wrdata(corner.folder / "ring_restart.txt")
    clock = measure.crossings(data["time"], data["v(ck0)"], corner.vdd / 2, "rise")
    clock = clock[clock > wake_at]
    if clock.size < 10:
        raise RuntimeError("the ring did not restart after idle")
    periods = np.diff(clock)
    final = np.median(periods[-4:])
    wrong = np.nonzero(np.abs(periods / final - 1) > 2e-3)[0]
    if wrong.size and wrong[-1] >= periods.size - 4:
        raise RuntimeError("the ring period had not settled by the end of the restart run")
    settled = clock[wrong[-1] + 1] if wrong.size else clock[0]
    return {"first_edge": float(clock[0] - wake_at), "ring": float(settled - wake_at)}


def limiter_restart(corner, log, wake_at=0.5e-9, stop=45e-9):
    """Front end released from idle with PRBS7 at its pads: time until every limiter crossing sits on the data grid.

    A limiter still off the grid 5 ns before the end gives the run's length, as a bound, with a note in the log.
    """
    bits = prbs.prbs7(int(stop / lane_deck.UI) + 8)
    conditions = lane_deck.frontend_conditions(corner, bits, idle=True)
    bench = lane_deck.bench_lines(idle=True)
    source = next(k for k, line in enumerate(bench) if line.startswith("Vidle "))
    bench[source] = f"Vidle idle_src 0 pwl(0 {{vdd}} {wake_at:.6g} {{vdd}} {wake_at + 20e-12:.6g} 0)"
    deck = _frontend_deck(corner, bits, stop, conditions, f"limiter restart after idle at {corner.name}",
                          ["v(xdut.dp)"], "limiter_restart.txt", bench=bench)
    spice.run(deck, "limiter_restart", corner.folder, TIMEOUT, outputs=["limiter_restart.txt"])
    data = measure.read_wrdata(corner.folder / "limiter_restart.txt")
    t, level = data["time"], corner.vdd / 2
    crossings = np.sort(np.concatenate([measure.crossings(t, data["v(xdut.dp)"], level, edge) for edge in ("rise", "fall")]))
    crossings = crossings[crossings > wake_at]
    late = crossings[crossings > stop - 5e-9]
    if late.size < 20:
        raise RuntimeError("the limiter output does not follow the data at the end of the restart run")
    phase = np.angle(np.mean(np.exp(2j * np.pi * late / lane_deck.UI))) / (2 * np.pi)
    error = (crossings / lane_deck.UI - phase + 0.5) % 1.0 - 0.5
    bad = np.nonzero(np.abs(error) > 0.25)[0]
    if bad.size and bad[-1] + 1 >= crossings.size - 20:
        log(f"restart, {corner.name}: the limiter output is still off the data grid {(stop - 5e-9) * 1e9:.0f} ns "
            f"into the run; the restart time is taken as the run's {(stop - wake_at) * 1e9:.1f} ns")
        return float(stop - wake_at)
    return float((crossings[bad[-1] + 1] if bad.size else crossings[0]) - wake_at)


# VOTE LATENCY

def vote_latency(corner, band, dac, log):
    """Edge sample to the Alexander vote, from isolated data transitions with the ring free-running."""
    times = [SETTLE + 0.3e-9 + k * 0.43e-9 for k in range(VOTE_EDGES)]
    points, level_text = ["0 0"], "0"
    for time in times:
        other = "{vdd}" if level_text == "0" else "0"
        points += [f"{time:.6g} {level_text}", f"{time + 15e-12:.6g} {other}"]
        level_text = other
    stop = times[-1] + 1.2e-9
    hold = "Vhold hold_src 0 pwl(0 {vdd} 100p {vdd} 110p 0)\nRhold hold_src hold 1k"
    lines = [
        f"alexander vote latency, band {band}, code {dac}", *corner.preamble(),
        *sweeps._clock_core(corner, band, dac, hold, samplers=False),
        *sweeps._edge_drive(source=f"pwl({' '.join(points)})"),
        *spice.drive_lines([("half", "0")]),
        *[f"xs{k} ck{k} dp dn vdd s{k} sb{k} vdd 0 sampler" for k in range(8)],
        "xalex " + " ".join(f"s{k}" for k in range(8)) + " " + " ".join(f"ck{k}" for k in range(8))
        + " half up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd 0 alexander",
        *[f"Cw_s{k} s{k} 0 {{cwire}}" for k in range(8)],
        *[f"Cw_{name}{k} {name}{k} 0 {{cwire}}" for name in ("up", "dn") for k in range(4)]]
    lines = [line for line in lines if not line.startswith(("Cload", "Vup", "Rup", "Vdn", "Rdn"))]
    # the charge pump of the core keeps its own idle up and down pins
    lines = [line.replace("xcp up0 up1 up2 up3 dn0 dn1 dn2 dn3", "xcp 0 0 0 0 0 0 0 0") for line in lines]
    saved = ["v(dp)", "v(ck1)", "v(ck3)", "v(ck5)", "v(ck7)"] + [f"v({name}{k})" for name in ("up", "dn") for k in range(4)]
    deck = "\n".join(lines + [sweeps.SHUNT] + spice.transient(stop, STEP, saved, "votes.txt"))
    spice.run(deck, "votes", corner.folder, TIMEOUT, outputs=["votes.txt"])
    data = measure.read_wrdata(corner.folder / "votes.txt")
    t, level = data["time"], corner.vdd / 2
    transitions = np.sort(np.concatenate([measure.crossings(t, data["v(dp)"], level, "rise"),
                                          measure.crossings(t, data["v(dp)"], level, "fall")]))
    edge_clocks = {k: measure.crossings(t, data[f"v(ck{2 * k + 1})"], level, "rise") for k in range(4)}
    votes = {k: np.sort(np.concatenate([measure.crossings(t, data[f"v(up{k})"], level, "rise"),
                                        measure.crossings(t, data[f"v(dn{k})"], level, "rise")])) for k in range(4)}
    latencies = []
    for transition in transitions[transitions > SETTLE]:
        # the edge sampler whose clock is nearest the transition takes the vote
        pair, clock = min(((k, edge_clocks[k][np.argmin(np.abs(edge_clocks[k] - transition))]) for k in range(4)),
                          key=lambda item: abs(item[1] - transition))
        later = votes[pair][votes[pair] > clock]
        if later.size:
            latencies.append(later[0] - clock)
    if len(latencies) < VOTE_EDGES // 2:
        raise RuntimeError(f"only {len(latencies)} of {VOTE_EDGES} data transitions gave a vote")
    latency = float(np.median(latencies))
    log(f"votes, {corner.name}: edge sample to vote {latency * 1e12:.0f} ps (median of {len(latencies)}, "
        f"{min(latencies) * 1e12:.0f} to {max(latencies) * 1e12:.0f} ps)")
    return latency


# THE WHOLE CHARACTERISATION

def apart(corner, name):
    """The same corner with a folder of its own, for runs that share deck names."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


class Jobs:
    """Decks on WORKERS threads, each started once the jobs whose results it takes have finished.

    A free worker takes the first waiting job, in the order of adding, whose needs are met, so the order of
    adding is the priority. Jobs start only while the caller waits in result. Each job logs into a list of its
    own, which the caller prints in an order that does not depend on timing.
    """

    def __init__(self, workers):
        self.workers = workers
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.waiting = []             # (name, function, needs)
        self.running = {}             # future: name
        self.finished = {}            # name: future
        self.notes = {}

    def noted(self, name):
        return self.notes.setdefault(name, []).append

    def add(self, name, function, needs=()):
        """function takes the results of needs, in their order."""
        self.waiting.append((name, function, tuple(needs)))

    def _ready(self, job):
        return all(need in self.finished and self.finished[need].exception() is None for need in job[2])

    def _launch(self):
        while len(self.running) < self.workers:
            job = next((job for job in self.waiting if self._ready(job)), None)
            if job is None:
                return
            self.waiting.remove(job)
            name, function, needs = job
            future = self.pool.submit(function, *[self.finished[need].result() for need in needs])
            self.running[future] = name

    def result(self, name):
        """The job's result, once it has finished; what can start meanwhile starts."""
        while name not in self.finished:
            self._launch()
            if not self.running:
                for future in self.finished.values():
                    future.result()
                raise RuntimeError(f"characterisation job {name} waits on a job that was never added")
            done, _ = wait(self.running, return_when=FIRST_COMPLETED)
            for future in done:
                self.finished[self.running.pop(future)] = future
        self._launch()
        return self.finished[name].result()

    def log(self, name, log):
        for line in self.notes.pop(name, []):
            log(line)

    def close(self):
        """Waits for the running jobs; the waiting ones never start."""
        self.waiting.clear()
        self.pool.shutdown(wait=True)


def run(corner, log, start_band=8, lane=False):
    """Every transistor figure the model needs at the corner, WORKERS ngspice runs at a time.

    With lane set the model is characterised at the corner's own temperature and supply, where the transistor
    lane runs, and the wake condition is not run: its entries repeat the lane condition's, and the restart after
    idle, which only the wake uses, is None.
    """
    spent_before = dict(spice.SPENT)
    rings = []
    own = "lane" if lane else "train"
    train = at_condition(corner, own)
    wake = None if lane else at_condition(corner, "wake")
    log(f"conditions: {own} {train.temp:g} C at {train.vdd:.4g} V, "
        + ("wake not characterised" if lane else f"wake {wake.temp:g} C at {wake.vdd:.4g} V")
        + f", process {corner.process}; step cap {STEP}")
    log(f"characterisation: {WORKERS} workers")
    ring = Ring(train, "ring")
    rings.append(ring)
    jobs = Jobs(WORKERS)
    try:
        results = _jobs(jobs, ring, rings, corner, train, wake, own, start_band, lane, log)
    finally:
        jobs.close()
        for each in rings:
            each.close()
    band, dac, measured, landing, latency, table = (results[key] for key in
                                                    ("band", "dac", "measured", "landing", "latency", "table"))
    coarse, tap, fine_step = results["lines"]
    crs = int(np.clip((latency - coarse[(0, 0)]) // tap, 0, 7))
    if lane:
        wake, wake_ring, wake_dac = train, {code: measured[band][code] for code in PROBE_CODES}, dac
        results.update({"wake_landing": landing, "wake_lines": results["lines"]})
    else:
        wake_ring, wake_dac = results["wake_ring"], results["wake_dac"]

    wake_landing = results["wake_landing"]
    wake_latency = float(np.median(wake_landing["latencies"]))
    log(f"reset, {train.name}: data edge to ck1 {latency * 1e12:.1f} ps (median over {landing['latencies'].size} "
        f"offsets, ring period {landing['period'] * 1e12:.1f} ps, hold {landing['hold'] * 1e12:.1f} ps); landing "
        f"{min(table) * 1e12:+.1f} to {max(table) * 1e12:+.1f} ps against offset")
    if not lane:
        log(f"reset, {wake.name}: data edge to ck1 {wake_latency * 1e12:.1f} ps at code {wake_dac} "
            f"(ring period {wake_landing['period'] * 1e12:.1f} ps)")
    restart = None
    if not lane:
        restart = {**results["ring_restart"], "limiter": results["limiter_restart"]}
        log(f"restart, {train.name}: first ring edge {restart['first_edge'] * 1e9:.3f} ns, ring period settled "
            f"{restart['ring'] * 1e9:.3f} ns, limiter on the data grid {restart['limiter'] * 1e9:.2f} ns after idle falls")
    log_cpu(corner.folder, spent_before, rings, log)
    return {"band": band, "dac": dac, "measured": measured, "wake_ring": wake_ring, "wake_dac": wake_dac,
            "cp": results["cp"], "landing": landing, "latency": latency, "landing_table": table,
            "wake_landing": wake_landing, "wake_latency": wake_latency, "votes": results["votes"],
            "pulse": results["pulse"], "coarse": coarse, "wake_coarse": results["wake_lines"][0],
            "tap": tap, "crs": crs, "fine_step": fine_step, "restart": restart,
            "train": train, "wake": wake}


def _jobs(jobs, ring, rings, corner, train, wake, own, start_band, lane, log):
    """The decks of run on the workers, and their log lines in the order of a run one deck at a time.

    The band search sets the band and DAC code that every clock-core deck runs at, and the wake's landing and
    line take the wake DAC code from the wake ring. The front-end decks need nothing, so they run beside the
    band search. Within each of those levels the longest decks go first.
    """
    noted = jobs.noted

    def search():
        try:
            return band_search(ring, noted("search"), start_band)
        except BaseException:
            ring.close()
            raise

    jobs.add("search", search)
    if not lane:
        jobs.add("limiter_restart", lambda: frontend_run(
            lambda place: limiter_restart(place, noted("limiter_restart")), corner, own, "restart",
            noted("limiter_restart")))
    jobs.add("pulse", lambda: frontend_run(lambda place: pulse_response(place, noted("pulse")), corner, own, "pulse",
                                           noted("pulse")))
    try:
        band, measured = jobs.result("search")
    finally:
        jobs.log("search", log)
    dac = code_for(measured[band])
    neighbours = [other for other in (band - 1, band + 1) if 0 <= other <= 15 and other not in measured]
    log(f"ring, {train.name}: band {band} holds 4 GHz at code {dac} by the fit through codes 0, 512, 1023")

    def ring_rest():
        """The charge pump and the band's neighbours, on from the band search in the same session."""
        try:
            rest = {"cp": cp_steps(ring, band, dac, noted("ring"))}
            if neighbours:
                rest["neighbours"] = ring_bands(ring, neighbours, 512, "ring_neighbours")
        finally:
            ring.close()
        return rest

    def wake_codes():
        # seven periods of code 0 at wake, which can run 10 % below code 0 at train
        wake_window = float(np.clip(7.5 / (0.9 * measured[band][0]), NEAR_WINDOW, WINDOW))
        wake_ring = Ring(wake, f"ring_band{band}")
        rings.append(wake_ring)
        try:
            return ring_codes(wake_ring, band, PROBE_CODES, f"ring_band{band}", wake_window)
        finally:
            wake_ring.close()

    jobs.add("ring", ring_rest)
    # the restart after idle and the wake ring are wake figures, which the lane bench does not use
    if not lane:
        jobs.add("wake_ring", wake_codes)
    jobs.add("landing", lambda: reset_landing_checked(train, band, dac, noted("landing")))
    jobs.add("votes", lambda: vote_latency(train, band, dac, noted("votes")))
    jobs.add("lines", lambda: line_table(train, {"band": band, "dac": dac}, noted("lines")))
    if not lane:
        jobs.add("wake_lines", lambda codes: line_table(wake, {"band": band, "dac": code_for(codes)},
                                                        noted("wake_lines")), needs=["wake_ring"])
        jobs.add("wake_landing", lambda codes: reset_landing_checked(wake, band, code_for(codes),
                                                                     noted("wake_landing"), 4, "landing_wake"),
                 needs=["wake_ring"])
        jobs.add("ring_restart", lambda: ring_restart(train, band, dac))

    # log lines in the order of the decks one at a time
    order = ["ring", "landing", "votes", "pulse", "lines"]
    if not lane:
        order += ["ring_restart", "limiter_restart", "wake_ring"]
    results = {"band": band, "dac": dac, "measured": measured}
    for name in order:
        results[name] = jobs.result(name)
    for name in order:
        jobs.log(name, log)
    results.update(results.pop("ring"))
    for other in neighbours:
        measured[other] = results["neighbours"][other]
        log(describe(train, other, measured[other]))
    results["latency"], results["table"] = landing_table(results["landing"])
    if not lane:
        log(describe(wake, band, results["wake_ring"]))
        results["wake_dac"] = code_for(results["wake_ring"])
        for name in ("wake_landing", "wake_lines"):
            results[name] = jobs.result(name)
        for name in ("wake_landing", "wake_lines"):
            jobs.log(name, log)
    return results


def log_cpu(folder, before, rings, log):
    """ngspice CPU-s of each deck run since before, a ring session's with its batches, and their total."""
    batches = {str(ring.session.deck): ring.spent for ring in rings if ring.session is not None}
    entries, total = [], 0.0
    # by path, since the workers finish decks in an order that depends on timing
    for deck, seconds in sorted(spice.SPENT.items()):
        seconds -= before.get(deck, 0.0)
        if seconds <= 0 or not Path(deck).is_relative_to(folder):
            continue
        total += seconds
        entry = f"{Path(deck).relative_to(folder).with_suffix('')} {seconds:.0f}"
        if deck in batches:
            entry += " (" + ", ".join(f"{label} {value:.0f}" for label, value in batches[deck].items()) + ")"
        entries.append(entry)
    log("characterisation: ngspice CPU-s by deck " + ", ".join(entries) + f"; total {total:.0f}")


def held_line(corner, codes):
    """Line delay of the held codes at one condition, the ring's bias at the band and code given with them."""
    return sweeps.line_delays(corner, [(codes["crs"], codes["dly"])], STEP, codes)[(codes["crs"], codes["dly"])]
