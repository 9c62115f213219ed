import argparse
import hashlib
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from model.params import BANDS, CODES, CORNERS, LINE_CODES, MID_CODE, Params

from . import measure, prbs, spice, sweeps, training
from .logic import SOURCES
from .lane import UI

SEEDS = (1, 2, 3, 4, 5)
CI_SEEDS = 1                  # seeds of make skew beside nominal devices; make skew-seeds runs all five
SIGMA = 0.010                 # V, threshold offset of every IP device, one draw a seed
STEP = os.environ.get("SKEW_STEP", "2p")   # time-step cap; SKEW_STEP for the check at half of it
TIMEOUT = 2400                # CPU-s, one ngspice session
TARGET_HZ = 4e9
TOLERANCE = 5e-4              # ring frequency against 4 GHz before the first reset
RING_TRIES = 4                # DAC corrections a draw before the bench gives up
SEARCH_TRIES = 12             # resets a mode in the search for the reversal before the bench gives up
LAG = 7.5e-12                 # s, sampler decision after its clock crosses vdd/2, until a draw has measured its own
LAG_MARGIN = 0.5e-12          # s, kept beyond the nearest reading when a reading rules the lag estimate out
SETTLE = 0.6e-9               # s, bias and ring start-up from power-up
FIRST_WINDOW = 0.8e-9         # s, free ring at the model's codes
RING_SETTLE = 0.3e-9          # s, ictl after a DAC step
WINDOW = 1.0e-9               # s, four periods, free ring after a DAC step
COARSE = 0.01                 # ring error beyond which the next window is a short one
SHORT_WINDOW = 0.5e-9         # s, two periods, enough to correct an error beyond COARSE
# The code pins act at the tap muxes, which an edge reaches some 180 ps after it enters the line, so
# 20 ps ahead of the edge covers the pins' 1 kohm and the select gates.
LEAD = 20e-12                 # s, line pins settled ahead of the next edge
MODE_SETTLE = 0.7e-9          # s, the half section's switching edge through the whole line at ss
RESOLVED = 0.4e-9             # s after an edge, first look for its clock, sample and line output
LOOK = 10e-12                 # s, further steps until they are all there
LOOK_LIMIT = 1.0e-9           # s after an edge, no reading by then fails the bench
SAMPLE_AFTER = 0.1e-9         # s, sampler output read after its clock edge
SESSION_END = 40e-9           # s, final time of the transient, never reached
OVERRUN = 5e-12               # s, a stop this far past its time fails the bench
ALTER_BATCH = 200             # mismatch lines a command
DDJ_SEED = 0x4B               # starts PRBS7 where single bits and runs alternate, not on its run of seven ones
MODES = {"full_rate": {"half": 0, "clock": "ck1", "sampler": 1, "ui": UI},
         "half_speed": {"half": 1, "clock": "ck2", "sampler": 2, "ui": 2 * UI}}
IP_CELLS = {"rx_clock", "ring", "ring_stage", "clkbuf", "edge_det", "dline", "limiter", "bias", "idac", "cp", "sampler"}
CPU_LINE = re.compile(r"^ngspice CPU ([0-9.]+) s$", re.M)
SAVED = ["v(dp)", "v(dn)", "v(ddp)", "v(ddn)", "v(hold)", "v(ck0)", "v(ck1)", "v(ck2)", "v(s1)", "v(sb1)", "v(s2)",
         "v(sb2)"]
JITTER_BITS = 24              # PRBS7 bits at 8 Gb/s through the limiter and the line, resets off


# DECK

def _gate_load(name, node, fins):
    return [f"N{name}n 0 {node} 0 0 nmos_rvt l=20n nfin={fins}", f"N{name}p vdd {node} vdd vdd pmos_rvt l=20n nfin={fins}"]


def _line(name, prefix, inputs, outputs):
    pins = " ".join([f"{prefix}crs{bit}" for bit in (2, 1, 0)] + [f"{prefix}dly{bit}" for bit in (3, 2, 1, 0)])
    return f"{name} {inputs} {pins} {prefix}half ictl vbp band3 band2 band1 band0 {outputs} vdd 0 dline"


def code_pins(code, half, prefix=""):
    """Line pins of a 7-bit code (crs2..0, dly3..0) and the half pin, as 0 / vdd levels."""
    if int(code) != code or not 0 <= code < LINE_CODES:
        raise ValueError(f"line code must be 0 to {LINE_CODES - 1}, got {code!r}")
    bits = [(f"{prefix}crs{bit}", (code >> (4 + bit)) & 1) for bit in (2, 1, 0)]
    bits += [(f"{prefix}dly{bit}", (code >> bit) & 1) for bit in (3, 2, 1, 0)]
    return [(pin, "{vdd}" if value else "0") for pin, value in bits + [(f"{prefix}half", half)]]


def mode_pins(mode, code):
    half = MODES[mode]["half"]
    return code_pins(code, half) + [("edge_en", "0" if half else "{vdd}")]


def ring_pins(band, dac):
    return spice.bus("band", band, 4) + spice.bus("c", dac, 10)


def skew_deck(corner, ring, mode, code):
    """The reset path around one data line, eight samplers as its load, the ring at ring = (band, dac).

    Pattern edges reach the limiter's calibration input with cal set, so every rising edge resets
    the ring while rst_en is high. The session writes the pattern and steps the pins as it goes.
    """
    band, dac = ring
    pins = [("cal", "{vdd}"), ("sel8", "0"), ("rst_en", "{vdd}"), *mode_pins(mode, code)]
    hold = "xed dp cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd 0 edge_det"
    # The clock core's 1 fF clock loads give way to the samplers and next stages below.
    core = [text for text in sweeps._clock_core(corner, band, dac, hold, samplers=False)
            if not text.startswith("Cload")]
    lines = [
        f"skew at {corner.name}", *corner.preamble(),
        "* CLOCK CORE AND EDGE DETECTOR", *core,
        "* CONTROLS", *spice.drive_lines(pins),
        "* PATTERN", "Vpattern pattern_source 0 pwl(0 0 1 0)", "Rpattern pattern_source cal_pat 1k",
        "Vfront front_source 0 {vdd/2}", "Rfront_p front_source cop 1k", "Rfront_n front_source con 1k",
        "* DATA PATH",
        "xlim cop con cal cal_pat idle dp dn vdd 0 limiter",
        _line("xdl", "", "dp dn", "ddp ddn"),
        "* SAMPLERS",
        *[f"xs{k} ck{k} ddp ddn {'edge_en' if k % 2 else 'en'} s{k} sb{k} vdd 0 sampler" for k in range(8)],
        "* NEXT STAGES",
        *[line_ for k in range(8) for line_ in _gate_load(f"load_s{k}", f"s{k}", 2)],
        *_gate_load("load_ck2", "ck2", 2), *_gate_load("load_ck5", "ck5", 2),
        "* WIRE LOADS",
        *[f"Cw_{net} {net} 0 {{cwire}}" for net in
          ["cop", "con", "cal_pat", "dp", "dn", "ddp", "ddn", "hold", *[f"s{k}" for k in range(8)],
           *[f"sb{k}" for k in range(8)]]],
    ]
    lines += [".subckt skew_inverter a y vdd vss nf=2", "Np y a vdd vdd pmos_rvt l=20n nfin={nf}",
              "Nn y a vss vss nmos_rvt l=20n nfin={nf}", ".ends skew_inverter", sweeps.SHUNT,
              ".options method=gear reltol=1e-3 klu", f".save {' '.join(SAVED)}", ".end", ""]
    return "\n".join(lines)


# MISMATCH

def _subcircuits(texts):
    """Device and instance lines of every subcircuit in the texts, continuation lines joined."""
    found, current = {}, None
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            words = line.split("$", 1)[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "nx":
                current.append([word for word in words if "=" not in word])
    return found


def ip_devices(deck, library):
    """Flattened names of the FinFETs inside the IP's instances of a deck, as ngspice names them."""
    cells = _subcircuits(library)
    names = []

    def walk(path, subcircuit, depth):
        if depth > 8:
            raise RuntimeError(f"subcircuits nest deeper than 8 under {path}")
        for words in cells[subcircuit]:
            if words[0][0].lower() == "n":
                names.append("n." + ".".join(path + [words[0].lower()]))
            else:
                child = words[-1].lower()
                if child not in cells:
                    raise RuntimeError(f"{words[0]} instances {child}, which no file defines")
                walk(path + [words[0].lower()], child, depth + 1)

    for line in deck.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x" and words[-1].lower() in IP_CELLS:
            if words[-1].lower() not in cells:
                raise RuntimeError(f"no file defines {words[-1]}")
            walk([words[0].lower()], words[-1].lower(), 0)
    if not names:
        raise RuntimeError("the deck holds no IP device to draw mismatch for")
    return names


def draw(devices, seed, sigma=SIGMA):
    """One threshold offset a device, from a fixed seed, in a fixed order."""
    values = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    return list(zip(devices, values))


def library_texts(corner):
    return [corner.netlist.read_text(), *[(spice.ROOT / "circuits/lane" / slice_).read_text() for slice_ in spice.SLICES]]


# MEASUREMENT

def data_crossings(t, positive, negative, edge="rise"):
    """Zero crossings of the differential line output, which is where a sampler's decision flips."""
    return measure.crossings(t, np.asarray(positive) - np.asarray(negative), 0.0, edge)


def residual(t, hold, clock, positive, negative, data_in, level, after):
    """Clock edge minus delayed data edge for the first reset after time after, in seconds.

    The data edge is the rising zero crossing of the line's differential output that follows the
    rising input edge which started the reset. The clock edge is the first rising crossing of
    level after the hold ends. Positive means the clock comes late.
    """
    starts = measure.crossings(t, data_in, level, "rise")
    starts = starts[starts > after]
    if starts.size == 0:
        raise RuntimeError(f"no rising data edge after {after * 1e9:.2f} ns")
    start = starts[0]
    releases = measure.crossings(t, hold, level, "fall")
    releases = releases[releases > start]
    if releases.size == 0:
        raise RuntimeError(f"the data edge at {start * 1e9:.3f} ns started no reset")
    clocks = measure.crossings(t, clock, level, "rise")
    clocks = clocks[clocks > releases[0]]
    data = data_crossings(t, positive, negative)
    data = data[data > start]
    if clocks.size == 0 or data.size == 0:
        raise RuntimeError(f"no clock or delayed data edge after the reset at {start * 1e9:.3f} ns")
    return float(clocks[0] - data[0])


def line_delay(t, data_in, positive, negative, level, after):
    """Delay from the first rising input edge after time after to the line's output crossing."""
    starts = measure.crossings(t, data_in, level, "rise")
    starts = starts[starts > after]
    if starts.size == 0:
        raise RuntimeError(f"no rising data edge after {after * 1e9:.2f} ns")
    arrivals = data_crossings(t, positive, negative)
    arrivals = arrivals[arrivals > starts[0]]
    if arrivals.size == 0:
        raise RuntimeError("the line passed no edge")
    return float(arrivals[0] - starts[0])


def ddj(t, inp, inn, outp, outn, quiet):
    """Spread of the line delay over every edge of a data pattern, both directions, in seconds.

    The line is longer than a bit, so the k-th input edge of a direction is paired with the k-th
    output edge of that direction, counted from quiet, a time before the pattern starts when the
    line's input and output both rest.
    """
    delays = []
    for edge in ("rise", "fall"):
        starts = data_crossings(t, inp, inn, edge)
        arrivals = data_crossings(t, outp, outn, edge)
        starts, arrivals = starts[starts > quiet], arrivals[arrivals > quiet]
        if starts.size == 0:
            raise RuntimeError(f"no {edge} edge in the data pattern")
        count = min(starts.size, arrivals.size)
        if arrivals.size > starts.size or count < starts.size - 2:
            raise RuntimeError(f"the line gave {arrivals.size} {edge} edges for {starts.size} in its pattern")
        delays += list(arrivals[:count] - starts[:count])
    delays = np.array(delays)
    if delays.size < 8:
        raise RuntimeError(f"only {delays.size} data edges passed the line")
    if np.any(delays <= 0):
        raise RuntimeError("an output edge came before its input edge")
    return float(np.ptp(delays)), int(delays.size)


# LINE TABLE AND CODES

def delay_at(table, code):
    """Line delay at any code, straight between the codes measured and beyond the outer ones."""
    codes = np.array(sorted(table), dtype=float)
    if codes.size < 2:
        raise ValueError("a line table needs two codes or more")
    delays = np.array([table[int(code_)] for code_ in codes])
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the line table does not grow with its code")
    if codes[0] <= code <= codes[-1]:
        return float(np.interp(code, codes, delays))
    end = (0, 1) if code < codes[0] else (-2, -1)
    slope = (delays[end[1]] - delays[end[0]]) / (codes[end[1]] - codes[end[0]])
    return float(delays[end[1]] + slope * (code - codes[end[1]]))


def code_margin(code):
    """Codes between a setting and the nearer end of the line."""
    return min(code, LINE_CODES - 1 - code)


# REVERSAL SEARCH

def last_early(table, code, residual, lag):
    """Highest code whose edge sample the table expects to read early, from a residual read at code.

    The sampler decides lag after its clock crosses vdd/2, so the sample reverses where the
    crossing-time residual reaches -lag, not where it reaches zero. Returns -1 when every code
    should read late.
    """
    wanted = delay_at(table, code) + residual + lag
    early = [candidate for candidate in range(LINE_CODES) if delay_at(table, candidate) < wanted]
    return max(early) if early else -1


def lag_bounds(readings, ui):
    """Lowest and highest sampler lag that the readings allow, from those whose sample can be trusted."""
    trusted = [edge for edge in readings.values() if abs(edge["residual"]) < ui / 2]
    low = max([-edge["residual"] for edge in trusted if edge["early"]], default=-np.inf)
    high = min([-edge["residual"] for edge in trusted if not edge["early"]], default=np.inf)
    return low, high


def own_table(readings, fallback):
    """Line delays of the codes read so far, or fallback until they make a growing table of two codes or more."""
    table = {code: edge["delay"] for code, edge in readings.items()}
    try:
        delay_at(table, 0)
    except ValueError:
        return fallback
    return table


def find_reversal(read, table, first, lag, ui, tries=SEARCH_TRIES):
    """The first pair of neighbouring codes whose edge samples read opposite signs.

    read(code) fires one reset at code and returns its reading. The next code comes from the
    residual by the line table, aimed where the residual reaches -lag. Each reading bounds the
    lag and, where its sample can be trusted (residual within half a bit), brackets the
    reversal. Outside the bracket the step doubles after each miss, and inside it a guess that
    falls on a code already read gives way to bisection, so the search ends on two neighbours
    that were both fired. Returns (early code, late code, readings, lag); the late code is None
    when the end of the line still reads early, and the early code is None when code 0 reads late.
    """
    readings = {first["code"]: first}
    reach = {1: 1, -1: 1}
    for _ in range(tries + 1):
        trusted = {code: edge for code, edge in readings.items() if abs(edge["residual"]) < ui / 2}
        early = [code for code, edge in trusted.items() if edge["early"]]
        late = [code for code, edge in trusted.items() if not edge["early"]]
        low, high = max(early, default=None), min(late, default=None)
        if low is not None and high is not None:
            if low > high:
                raise RuntimeError(f"code {low} reads early above code {high}, which reads late: the edge samples "
                                   "do not change sign once along the line")
            if high == low + 1:
                return low, high, readings, lag
        if high is None and low == LINE_CODES - 1:
            return low, None, readings, lag
        if low is None and high == 0:
            return None, high, readings, lag
        if len(readings) > tries:
            break

        # lag estimate moved no further than the readings ask
        floor, ceiling = lag_bounds(readings, ui)
        if ceiling - floor <= 2 * LAG_MARGIN:
            lag = (floor + ceiling) / 2
        elif lag <= floor:
            lag = floor + (max(LAG_MARGIN, floor - lag) if np.isinf(ceiling) else LAG_MARGIN)
        elif lag >= ceiling:
            lag = ceiling - (max(LAG_MARGIN, lag - ceiling) if np.isinf(floor) else LAG_MARGIN)

        # guess from the reading nearest the reversal
        nearest = min(readings.values(), key=lambda edge: abs(edge["residual"] + lag))
        guess = last_early(own_table(readings, table), nearest["code"], nearest["residual"], lag)
        floor_code = -1 if low is None else low
        ceiling_code = LINE_CODES if high is None else high
        candidates = [code for code in (guess, guess + 1)
                      if floor_code < code < ceiling_code and 0 <= code < LINE_CODES and code not in readings]
        if low is not None and high is not None:
            code = candidates[0] if candidates else (low + high) // 2
        elif low is not None:
            # every trusted sample early: more delay
            code = max(candidates[-1] if candidates else low + 1, low + reach[1])
            code = min(code, LINE_CODES - 1)
            reach[1] *= 2
        elif high is not None:
            code = min(candidates[0] if candidates else high - 1, high - reach[-1])
            code = max(code, 0)
            reach[-1] *= 2
        else:
            code = candidates[0] if candidates else int(np.clip(guess, 0, LINE_CODES - 1))
        if code in readings:
            raise RuntimeError(f"the search came back to code {code}, which it has read")
        readings[code] = read(code)
    raise RuntimeError(f"no pair of neighbouring codes read both signs in {tries} resets")


# READINGS

def edge_sample(t, clock, positive, negative, level, after):
    """Whether the sampler on clock read the data high on the first clock edge after time after."""
    clocks = measure.crossings(t, clock, level, "rise")
    clocks = clocks[clocks > after]
    if clocks.size == 0:
        raise RuntimeError(f"no sampler clock edge after {after * 1e9:.3f} ns")
    when = clocks[0] + SAMPLE_AFTER
    if when > t[-1]:
        raise RuntimeError("the record ends before the sampler resolves")
    return bool(np.interp(when, t, positive) > np.interp(when, t, negative))


def window_frequency(t, clock, level, begin, end):
    keep = (t >= begin) & (t <= end)
    return measure.frequency(t[keep], clock[keep], level)


def read_edge(data, mode, rise, level):
    """Residual, line delay and edge sample of the reset that the rising edge at rise started."""
    t = data["time"]
    setting = MODES[mode]
    after = rise - 20e-12
    clock = column(data, f"v({setting['clock']})")
    value = residual(t, column(data, "v(hold)"), clock, column(data, "v(ddp)"), column(data, "v(ddn)"),
                     column(data, "v(dp)"), level, after)
    delay = line_delay(t, column(data, "v(dp)"), column(data, "v(ddp)"), column(data, "v(ddn)"), level, after)
    releases = measure.crossings(t, column(data, "v(hold)"), level, "fall")
    released = releases[releases > after][0]
    sampler = setting["sampler"]
    early = edge_sample(t, clock, column(data, f"v(s{sampler})"), column(data, f"v(sb{sampler})"), level, released)
    falls = data_crossings(t, column(data, "v(ddp)"), column(data, "v(ddn)"), "fall")
    if not np.any(falls > rise + setting["ui"]):
        raise RuntimeError("the pulse's falling edge has not left the line")
    return {"mode": mode, "residual": value, "delay": delay, "early": early}


def column(data, name):
    if name not in data:
        raise RuntimeError(f"the run wrote no {name}")
    return data[name]


def cpu_of(log_text, deck):
    match = CPU_LINE.search(log_text)
    if not match:
        raise RuntimeError(f"{deck}: the session printed no ngspice CPU line")
    return float(match.group(1))


# SESSION

class Session:
    """One ngspice process in pipe mode: the transient is stopped, its sources altered and resumed.

    Every deck of this bench powers up once per draw, so the ring's DAC, the line's code and the
    pattern are all stepped in one transient instead of one run each.
    """

    def __init__(self, corner, deck_text, name):
        self.folder = corner.folder / "skew"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck, self.name = self.folder / f"{name}.sp", name
        self.deck.write_text(deck_text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.vdd = corner.vdd
        self.started = False
        self.now = 0.0
        self.pattern = ["0 0"]
        self.outputs = 0
        self.phase = "start"
        self.spent = {}               # phase: [simulated s, ngspice CPU-s]
        self.cpu = 0.0
        try:
            # ngspice buffers its stdout on a pipe, so each line is flushed for the replies to come back
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except FileNotFoundError:
            raise RuntimeError("stdbuf or ngspice is not on PATH") from None
        spice.limit_cpu(self.process.pid, TIMEOUT)
        self.command("set num_threads=1")

    def command(self, *lines):
        """Sends the lines and returns what ngspice printed for them; an error line fails the bench."""
        marker = f"@@done{self.outputs}"
        self.outputs += 1
        text = "".join(f"{line}\n" for line in lines)
        self.log.write(text)
        try:
            self.process.stdin.write(text + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"{self.deck}: ngspice has stopped; see {self.log.name}") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                self.log.flush()
                raise RuntimeError(f"{self.deck}: ngspice stopped; see {self.log.name}")
            if line.rstrip().endswith(marker) and not line.lstrip().startswith("ngspice"):
                break
            printed.append(line)
        output = "".join(printed)
        self.log.write(output)
        self.log.flush()
        if match := spice._FATAL.search(output):
            raise RuntimeError(f"{self.deck}: ngspice reported '{match.group(0).strip()}'; see {self.log.name}")
        return output

    def advance(self, until):
        """Runs the transient on to time until."""
        if until <= self.now:
            return
        start = f"tran {STEP} {SESSION_END:.6g} uic" if not self.started else "resume"
        # An equality stop can be stepped over (4.775 ns and then 4.8 ns ran on to the end), so every stop
        # is cleared and the next one taken at the first time point at or after until.
        self.command("delete all", f"stop when time >= {until:.6g}", start)
        self.started = True
        cpu = self.cpu_now()
        spent = self.spent.setdefault(self.phase, [0.0, 0.0])
        spent[0] += until - self.now
        spent[1] += cpu - self.cpu
        self.log.write(f"* {self.phase}: {self.now * 1e9:.3f} to {until * 1e9:.3f} ns, {cpu - self.cpu:.1f} CPU-s\n")
        self.now, self.cpu = until, cpu

    def cpu_now(self):
        """ngspice CPU so far, from the process's own counters."""
        try:
            return spice.process_cpu(self.process.pid)
        except OSError:
            raise RuntimeError(f"{self.deck}: ngspice has stopped; see {self.log.name}") from None

    def pins(self, levels):
        self.command(*[f"alter v{pin} dc = {self.vdd if level == '{vdd}' else 0:.6g}" for pin, level in levels])

    def pulse(self, rise, width):
        vdd = self.vdd
        self.pattern += [f"{rise:.6g} 0", f"{rise + 15e-12:.6g} {vdd:.6g}", f"{rise + width:.6g} {vdd:.6g}",
                         f"{rise + width + 15e-12:.6g} 0"]
        self.command(f"alter @vpattern[pwl] = [ {' '.join(self.pattern)} ]")

    def bits(self, start, ui, bits):
        """A bit pattern on the pattern source from start, one rising or falling edge a change."""
        vdd, level = self.vdd, 0
        for index, bit in enumerate(bits):
            if bit != level:
                at = start + index * ui
                self.pattern += [f"{at:.6g} {vdd * level:.6g}", f"{at + 15e-12:.6g} {vdd * bit:.6g}"]
                level = int(bit)
        if level:
            at = start + len(bits) * ui
            self.pattern += [f"{at:.6g} {vdd:.6g}", f"{at + 15e-12:.6g} 0"]
        self.command(f"alter @vpattern[pwl] = [ {' '.join(self.pattern)} ]")

    def data(self, names):
        output = f"{self.name}_{self.outputs}.txt"
        self.command("set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(names)}")
        path = self.folder / output
        record = measure.read_wrdata(path)
        path.unlink()
        if not self.now - 1e-13 <= record["time"][-1] <= self.now + OVERRUN:
            raise RuntimeError(f"{self.deck}: the transient stopped at {record['time'][-1] * 1e9:.4f} ns, "
                               f"not at {self.now * 1e9:.4f} ns; see {self.log.name}")
        return record

    def close(self):
        """Prints the session's ngspice CPU in its log and returns it."""
        output = self.command("shell sh $ROOT/benches/ngspice_cpu.sh")
        seconds = cpu_of(output, self.deck)
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)
        self.log.close()
        return seconds


# DRAWS

class Draw:
    """One set of devices, nominal or one seed, in one session: ring tuned, then resets in both modes."""

    def __init__(self, corner, params, codes, seed=None, table=None, ring=None, gain=None, lag=None, start=None):
        self.corner, self.params, self.codes, self.seed = corner, params, codes, seed
        self.first_codes = start or {mode: codes[mode] for mode in MODES}
        self.label = "nominal" if seed is None else f"seed{seed}"
        self.table = table
        self.lag = {mode: value for mode, value in (lag or {}).items() if value is not None}
        self.start = ring or (codes["band"], codes["dac"])
        self.gain = gain
        self.level = corner.vdd / 2
        self.last_rise = None
        self.mode = "full_rate"
        self.resolved = {}

    def say(self, text):
        print(f"{self.label}: {text}", flush=True)

    # ring

    def retune(self, points):
        """Band and DAC for 4 GHz from the windows so far.

        After one window on a band the DAC moves by the gain the nominal draw measured on transistors,
        or by the model's for the nominal draw itself; after two, by a secant through the two nearest.
        """
        (band, dac), hz = points[-1]
        same = [((b, d), f) for (b, d), f in points if b == band and d != dac]
        if same:
            (_, other), other_hz = min(same, key=lambda point: abs(point[1] - TARGET_HZ))
            if other_hz != hz:
                code = dac + (TARGET_HZ - hz) * (other - dac) / (other_hz - hz)
                if 0 <= code <= CODES - 1:
                    return band, int(round(code))
        if self.gain and band == self.start[0]:
            code = dac + (TARGET_HZ / hz - 1) / self.gain
            if 0 <= code <= CODES - 1:
                return band, int(round(code))
        wanted = self.params.dac_ratio(dac) * TARGET_HZ / hz
        low, high = self.params.dac_ratio(0), self.params.dac_ratio(CODES - 1)
        if not low <= wanted <= high:
            # larger band code = lower frequency
            target = self.params.band_hz[band] * wanted
            band = min(range(BANDS), key=lambda other: abs(np.log(self.params.band_hz[other] / target)))
            wanted = target / self.params.band_hz[band]
        if wanted < 1:
            code = MID_CODE - (wanted - 1) * 100 / self.params.dac_low_pct * MID_CODE
        else:
            code = MID_CODE + (wanted - 1) * 100 / self.params.dac_high_pct * (CODES - 1 - MID_CODE)
        return band, int(np.clip(round(code), 0, CODES - 1))

    def tune(self, session):
        """The free ring, its DAC (and band) corrected until it runs within TOLERANCE of 4 GHz."""
        ring, points = self.start, []
        begin = SETTLE
        session.phase = "tuning"
        session.advance(SETTLE + FIRST_WINDOW)
        for attempt in range(RING_TRIES + 1):
            data = session.data(["v(ck0)"])
            hz = window_frequency(data["time"], data["v(ck0)"], self.level, begin, session.now)
            error = hz / TARGET_HZ - 1
            self.say(f"band {ring[0]} dac {ring[1]} runs free at {hz / 1e9:.5f} GHz ({100 * error:+.4f} %) from "
                     f"{begin * 1e9:.2f} to {session.now * 1e9:.2f} ns")
            if abs(error) <= TOLERANCE and session.now - begin < FIRST_WINDOW - 1e-13:
                # a short window is not accurate enough to accept, so the same ring runs a full one
                session.advance(begin + WINDOW)
                data = session.data(["v(ck0)"])
                hz = window_frequency(data["time"], data["v(ck0)"], self.level, begin, session.now)
                error = hz / TARGET_HZ - 1
                self.say(f"band {ring[0]} dac {ring[1]} runs free at {hz / 1e9:.5f} GHz ({100 * error:+.4f} %) from "
                         f"{begin * 1e9:.2f} to {session.now * 1e9:.2f} ns")
            points.append((ring, hz))
            if abs(error) <= TOLERANCE:
                same = [(code, f) for (b, code), f in points if b == ring[0] and code != ring[1]]
                if same:
                    code, other_hz = min(same, key=lambda point: abs(point[0] - ring[1]))
                    self.gain = (other_hz / hz - 1) / (code - ring[1])
                return ring, hz
            new = self.retune(points)
            if new in [point for point, _ in points] or attempt == RING_TRIES:
                break
            ring = new
            session.pins(ring_pins(*ring))
            begin = session.now + RING_SETTLE
            session.advance(begin + (SHORT_WINDOW if abs(error) > COARSE else WINDOW))
        raise RuntimeError(f"{self.label}: no band and DAC code brought the ring within {100 * TOLERANCE:.2f} % "
                           "of 4 GHz")

    # resets

    def fire(self, session, mode, code):
        """One rising edge at the line code given, on the ring's grid of whole periods after the last one."""
        session.pins(mode_pins(mode, code))
        earliest = session.now + LEAD
        # The held half section rests with one output high, so switching it in sends an edge down the line.
        if mode != self.mode:
            earliest += MODE_SETTLE
        self.mode = mode
        if self.last_rise is None:
            rise = earliest
        else:
            period = 1 / TARGET_HZ
            rise = self.last_rise + np.ceil((earliest - self.last_rise) / period - 1e-9) * period
        session.pulse(rise, MODES[mode]["ui"])
        self.last_rise = rise
        session.phase = f"resets {mode}"
        # start one step short of where the last reading of the mode came in
        session.advance(rise + max(RESOLVED, self.resolved.get(mode, RESOLVED) - LOOK))
        session.phase = "look-ahead"
        while True:
            try:
                edge = read_edge(session.data(SAVED), mode, rise, self.level)
                break
            except (RuntimeError, ValueError, IndexError) as error:
                if session.now - rise >= LOOK_LIMIT:
                    raise RuntimeError(f"{self.label}: the reset at {rise * 1e9:.3f} ns ({mode}, code {code}) gave "
                                       f"no reading: {error}") from None
                session.advance(session.now + LOOK)
        self.resolved[mode] = session.now - rise
        edge["code"] = code
        edge["rise"] = rise
        return edge

    def calibrate(self, session, mode, table, measured, first=None):
        """Residual at the first code, then the search for the reversal, whose pair the edge samples confirm.

        The first code is the model's on nominal devices and the nominal draw's kept code for a seed.
        first is the reading there when it has been taken already. Returns that
        reading, the kept reading (marked "end" where the line ends before the samples reverse),
        the table of this mode's readings, and the lag between the two readings of the pair.
        """
        start = self.first_codes[mode]
        if first is None:
            first = self.fire(session, mode, start)
            measured.append(first)
        lag = self.lag.get(mode, LAG)
        guess = last_early(table, start, first["residual"], lag)
        whose = "the model's code" if start == self.codes[mode] else "code"
        self.say(f"{mode} {first['residual'] * 1e12:+.2f} ps at {whose} {start}; reversal expected "
                 f"between codes {guess} and {guess + 1} at {lag * 1e12:.1f} ps of sampler lag")

        def read(code):
            edge = self.fire(session, mode, code)
            measured.append(edge)
            agree = edge["early"] == (edge["residual"] > 0)
            self.say(f"{mode} code {code}: {edge['residual'] * 1e12:+.2f} ps, edge sample "
                     f"{'early' if edge['early'] else 'late'}" + ("" if agree else ", against the crossing times"))
            return edge

        low, high, readings, lag = find_reversal(read, table, first, lag, MODES[mode]["ui"])
        table = own_table(readings, table)
        if high is None or low is None:
            end = low if high is None else high
            self.say(f"{mode}: code {end} is the end of the line and still reads "
                     f"{'early' if high is None else 'late'}, where rx_cal raises cal_fail")
            return first, {**readings[end], "end": True}, table, None
        floor, ceiling = lag_bounds({low: readings[low], high: readings[high]}, MODES[mode]["ui"])
        choice = min((readings[low], readings[high]), key=lambda edge: (abs(edge["residual"]), edge["code"]))
        self.say(f"{mode}: codes {low} early and {high} late after {len(readings) - 1} resets; sampler lag "
                 f"{floor * 1e12:.2f} to {ceiling * 1e12:.2f} ps; keeps code {choice['code']}")
        return first, choice, table, (floor + ceiling) / 2

    def jitter(self, session):
        """Delay spread of the line at the model's half-speed code on PRBS7 at 8 Gb/s, resets off."""
        ui = MODES["half_speed"]["ui"]
        session.pins([("rst_en", "0"), *mode_pins("half_speed", self.codes["half_speed"])])
        session.phase = "jitter"
        quiet = session.now + LEAD
        start = quiet + 20e-12
        session.bits(start, ui, prbs.prbs7(JITTER_BITS, seed=DDJ_SEED))
        session.advance(start + (JITTER_BITS + 1) * ui + RESOLVED)
        data = session.data(SAVED)
        return ddj(data["time"], data["v(dp)"], data["v(dn)"], data["v(ddp)"], data["v(ddn)"], quiet)

    def run(self, mismatch=()):
        deck = skew_deck(self.corner, self.start, "full_rate", self.codes["full_rate"])
        session = Session(self.corner, deck, self.label)
        result = {}
        try:
            if mismatch:
                # In batches, because ngspice echoes each line, and one batch of thousands filled both
                # pipes and stopped the session.
                lines = [f"alter {device} delvtrand={value:.6g}" for device, value in mismatch]
                for start in range(0, len(lines), ALTER_BATCH):
                    session.command(*lines[start:start + ALTER_BATCH])
                self.say(f"delvtrand on {len(mismatch)} FinFETs of the IP, sigma {SIGMA * 1e3:.0f} mV, "
                         f"seed {self.seed}")
            result["ring"], result["hz"] = self.tune(session)

            # the first reset lands on a ring of random phase; the rest find it aligned
            self.fire(session, "full_rate", self.codes["full_rate"])
            measured, result["model_residual"], result["kept"], result["tables"], result["lag"] = [], {}, {}, {}, {}
            full_table = self.table["full_rate"] if self.table else dict(enumerate(self.params.line_s))
            first, result["kept"]["full_rate"], full_table, result["lag"]["full_rate"] = self.calibrate(
                session, "full_rate", full_table, measured)
            at_model = first["code"] == self.codes["full_rate"]
            result["model_residual"]["full_rate"] = first["residual"] if at_model else None
            result["tables"]["full_rate"] = full_table

            # the half section sits ahead of the taps, so the half-speed table is the full-rate one moved by it
            half_code = self.first_codes["half_speed"]
            first = self.fire(session, "half_speed", half_code)
            measured.append(first)
            section = first["delay"] - delay_at(full_table, half_code)
            if not 0 < section < 0.25 / TARGET_HZ:
                raise RuntimeError(f"{self.label}: the half section reads {section * 1e12:.1f} ps, outside 0 to T/4")
            half_table = {code: delay + section for code, delay in full_table.items()}
            half_table[half_code] = first["delay"]
            result["section"] = section
            _, result["kept"]["half_speed"], half_table, result["lag"]["half_speed"] = self.calibrate(
                session, "half_speed", half_table, measured, first)
            at_model = half_code == self.codes["half_speed"]
            result["model_residual"]["half_speed"] = first["residual"] if at_model else None
            result["tables"]["half_speed"] = half_table
            if self.seed is None:
                result["ddj"] = self.jitter(session)
            result["end"] = session.now
        finally:
            try:
                result["cpu"] = session.close()
            except Exception:
                session.process.kill()
                raise
        self.say(f"{result['end'] * 1e9:.2f} ns simulated, ngspice CPU {result['cpu']:.0f} s")
        for phase, (simulated, cpu) in session.spent.items():
            self.say(f"{phase}: {simulated * 1e9:.2f} ns, {cpu:.0f} CPU-s"
                     + (f", {cpu / simulated / 1e9:.1f} CPU-s a ns" if simulated > 0 else ""))
        result["spent"] = session.spent
        return result


# CODES

def git_commit(*paths):
    try:
        return subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=spice.ROOT, check=True,
                              capture_output=True, text=True).stdout.strip() or "uncommitted"
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"


def trained_codes(corner):
    """Band, DAC and both modes' line codes that rx_logic trains in Icarus on the corner's committed model."""
    path = CORNERS / f"{corner.name}.toml"
    params = Params.for_corner(corner.name)
    trained = training.train(params)
    digest = hashlib.sha256(b"".join(source.read_bytes() for source in SOURCES)).hexdigest()[:12]
    codes = {"band": trained["band"], "dac": trained["dac"], "full_rate": trained["code"],
             "half_speed": trained["code_half"]}
    source = (f"codes from rx_logic ({', '.join(source.name for source in SOURCES)}, commit "
              f"{git_commit('rtl')}, sha256 {digest}) trained in Icarus on the model of "
              f"{path.relative_to(spice.ROOT)} (commit {git_commit(str(path.relative_to(spice.ROOT)))})")
    return params, codes, source


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.skew")
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("SKEW_SEEDS", CI_SEEDS)),
                        help=f"mismatch seeds to run, 0 to {len(SEEDS)} (SKEW_SEEDS sets it under signoff)")
    args = parser.parse_args(argv)
    if not 0 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must be 0 to {len(SEEDS)}")
    started = time.time()
    os.environ.setdefault("ROOT", str(spice.ROOT))
    corner = spice.Corner.from_environment()
    params, codes, source = trained_codes(corner)
    print(source)
    print(f"model codes: band {codes['band']}, dac {codes['dac']}, full rate {codes['full_rate']}, "
          f"half speed {codes['half_speed']}")
    print(f"runs: one ngspice session a draw, one at a time, step cap {STEP}; resets a whole number of ring "
          "periods apart, each a pulse of one bit of its mode")
    print("residual: ck1 (full rate) or ck2 (half speed) rising through vdd/2 at the sampler clock pins, minus "
          "the rising zero crossing of ddp - ddn at the sampler inputs, one reset on a ring already aligned")
    print(f"mismatch: delvtrand on every FinFET of the IP, sigma {SIGMA * 1e3:.0f} mV, seeds {SEEDS[:args.seeds]}")

    # DRAWS
    # The nominal draw measures the line table; a seed's own delays replace it only if its pair misses.
    results = {}
    nominal = Draw(corner, params, codes)
    results["nominal"] = nominal.run()
    for seed in SEEDS[:args.seeds]:
        kept = {mode: results["nominal"]["kept"][mode]["code"] for mode in MODES}
        subject = Draw(corner, params, codes, seed, table=results["nominal"]["tables"], ring=results["nominal"]["ring"],
                       gain=nominal.gain, lag=results["nominal"]["lag"], start=kept)
        sample = skew_deck(corner, (codes["band"], codes["dac"]), "full_rate", codes["full_rate"])
        results[subject.label] = subject.run(draw(ip_devices(sample, library_texts(corner)), seed))

    # FIGURES
    figures = {}
    for mode in MODES:
        values = []
        for label, result in results.items():
            edge = result["kept"][mode]
            distance = edge["code"] - codes[mode]
            if edge.get("end"):
                print(f"{mode} {label}: no code reaches the crossing; the figure is the residual at the end code")
            at_model = result["model_residual"][mode]
            print(f"{mode} {label}: kept code {edge['code']} ({distance:+d} from the model's), "
                  f"{edge['residual'] * 1e12:+.2f} ps there, "
                  + ("not read at the model's code" if at_model is None else
                     f"{at_model * 1e12:+.2f} ps at the model's code")
                  + f", {code_margin(edge['code'])} codes from the nearer end")
            values.append(edge["residual"])
        index, worst = measure.worst(values)
        print(f"{mode}: worst {list(results)[index]}, model's code {codes[mode]} is {code_margin(codes[mode])} codes "
              "from the nearer end")
        figures[f"{mode}_ps"] = abs(worst) * 1e12
        figures[f"{mode}_code_margin"] = min(code_margin(result["kept"][mode]["code"]) for result in results.values())

    # half section against T/8, nominal devices
    nominal = results["nominal"]
    section = nominal["section"]
    print(f"half section {section * 1e12:.2f} ps at code {codes['half_speed']} against T/8 "
          f"{1e12 / nominal['hz'] / 8:.2f} ps of the ring at {nominal['hz'] / 1e9:.5f} GHz")
    figures["half_section_error_ps"] = (section - 1 / nominal["hz"] / 8) * 1e12
    spread, count = nominal["ddj"]
    print(f"half-speed line at code {codes['half_speed']} on PRBS7 at 8 Gb/s: delay spread {spread * 1e12:.2f} ps "
          f"over {count} edges")
    figures["half_speed_ddj_ps"] = spread * 1e12

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {sum(result['cpu'] for result in results.values()):.0f} s by the sessions' own lines, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of children in all, wall {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
