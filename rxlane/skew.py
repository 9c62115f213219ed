import argparse
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, prbs, spice, sweeps
from .lane import UI

SEEDS = (1, 2, 3, 4, 5)
SIGMA = 0.010                 # V, threshold offset of every IP device, one draw a seed
STEP = "1p"                   # the cap of every run here, search and measurement alike
TIMEOUT = 2400                # CPU-s, one ngspice run
SETTLE = 1.0e-9               # s, bias start-up from power-up
FIRST_EDGE = 1.1e-9           # s, first pattern edge, which resets the ring at a random phase
PERIOD = 1e-9                 # s, pattern period; the second edge meets a ring already aligned
SKEW_STOP = FIRST_EDGE + PERIOD + 0.45e-9
CHARACTERISE_STOP = 3.5e-9
GUESS = (3, 8)                # line code of a characterisation run when no code is given
DDJ_SEED = 0x4B               # starts PRBS7 where single bits and runs alternate, not on its run of seven ones
TOP = (7, 15)                 # coarse and fine codes at the top of the line
MARGIN = 3                    # codes from either end
MODES = {"full_rate": {"half": 0, "clock": "ck1", "ui": UI},
         "half_speed": {"half": 1, "clock": "ck2", "ui": 2 * UI}}
IP_CELLS = {"rx_clock", "ring", "ring_stage", "clkbuf", "edge_det", "dline", "limiter", "bias", "idac", "cp", "sampler"}


# DECK

def _gate_load(name, node, fins):
    return [f"N{name}n 0 {node} 0 0 nmos_rvt l=20n nfin={fins}", f"N{name}p vdd {node} vdd vdd pmos_rvt l=20n nfin={fins}"]


def _line_pins(prefix, crs, dly, half):
    return spice.bus(f"{prefix}crs", crs, 3) + spice.bus(f"{prefix}dly", dly, 4) + [(f"{prefix}half", "{vdd}" if half else "0")]


def _line(name, prefix, inputs, outputs):
    pins = " ".join([f"{prefix}crs{bit}" for bit in (2, 1, 0)] + [f"{prefix}dly{bit}" for bit in (3, 2, 1, 0)])
    return f"{name} {inputs} {pins} {prefix}half ictl vbp band3 band2 band1 band0 {outputs} vdd 0 dline"


def _prbs_source(name, node, ui, start, count):
    """PRBS7 on a pair of sources behind 1 kohm, each through two inverters as the limiter would deliver it."""
    bits = prbs.prbs7(count, seed=DDJ_SEED)
    points, level = [(0.0, 0)], 0
    for k, bit in enumerate(bits):
        if bit != level:
            edge = start + k * ui
            points += [(edge, level), (edge + 15e-12, int(bit))]
            level = int(bit)
    lines = []
    for side, high in (("p", 1), ("n", 0)):
        text = " ".join(f"{t:.6g} {'{vdd}' if value == high else '0'}" for t, value in points)
        lines += [f"V{name}{side} {name}{side}_source 0 pwl({text})", f"R{name}{side} {name}{side}_source {name}{side}_r 1k",
                  f"X{name}{side}1 {name}{side}_r {name}{side}_b vdd 0 skew_inverter nf=2",
                  f"X{name}{side}2 {name}{side}_b {node}{side} vdd 0 skew_inverter nf=4"]
    return lines


def reset_deck(corner, codes, line, half, copies=(), jitter=None, stop=SKEW_STOP, output="skew.txt", mismatch=()):
    """The reset path around one data line at line = (crs, dly), with eight samplers as its load.

    Pattern edges reach the limiter's calibration input with cal set, so every rising edge resets
    the ring. copies are further lines (crs, dly, half) on the same limiter output, each loaded like
    eight sampler inputs, for line delays at other codes.
    """
    pins = [("cal", "{vdd}"), ("sel8", "0"), ("rst_en", "{vdd}"), ("edge_en", "0" if half else "{vdd}")]
    pins += _line_pins("", *line, half)
    hold = "xed dp cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd 0 edge_det"
    # The clock core's 1 fF clock loads give way to the samplers and next stages below.
    core = [text for text in sweeps._clock_core(corner, codes["band"], codes["dac"], hold, samplers=False)
            if not text.startswith("Cload")]
    lines = [
        f"skew at {corner.name}", *corner.preamble(),
        "* CLOCK CORE AND EDGE DETECTOR", *core,
        "* CONTROLS", *spice.drive_lines(pins),
        "* PATTERN",
        f"Vpattern pattern_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 15p 15p {PERIOD / 2 - 15e-12:.6g} {PERIOD:.6g})",
        "Rpattern pattern_source cal_pat 1k",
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
    saved = ["v(dp)", "v(dn)", "v(ddp)", "v(ddn)", "v(hold)", "v(ck0)", "v(ck1)", "v(ck2)"]

    # line copies
    for index, (crs, dly, copy_half) in enumerate(copies):
        prefix = f"k{index}_"
        lines += spice.drive_lines(_line_pins(prefix, crs, dly, copy_half))
        lines += [_line(f"xcopy{index}", prefix, "dp dn", f"{prefix}p {prefix}n"),
                  f"Cw_{prefix}p {prefix}p 0 {{cwire}}", f"Cw_{prefix}n {prefix}n 0 {{cwire}}",
                  f"N{prefix}loadp vdd {prefix}p vdd 0 nmos_lvt l=20n nfin=24",
                  f"N{prefix}loadn vdd {prefix}n vdd 0 nmos_lvt l=20n nfin=24"]
        saved += [f"v({prefix}p)", f"v({prefix}n)"]

    # data-dependent jitter, a line at the same codes on PRBS7 at the mode's rate
    if jitter:
        mode, setting = jitter, MODES[jitter]
        prefix = f"{mode}_"
        count = int((stop - SETTLE) / setting["ui"])
        lines += _prbs_source(f"{mode}_data", f"{mode}_in", setting["ui"], SETTLE, count)
        lines += spice.drive_lines(_line_pins(prefix, *line, setting["half"]))
        lines += [_line(f"x{mode}_line", prefix, f"{mode}_inp {mode}_inn", f"{prefix}p {prefix}n"),
                  *_gate_load(f"{mode}_detector", f"{mode}_inp", 2), *_gate_load(f"{mode}_dummy", f"{mode}_inn", 2),
                  f"Cw_{prefix}p {prefix}p 0 {{cwire}}", f"Cw_{prefix}n {prefix}n 0 {{cwire}}",
                  f"N{prefix}loadp vdd {prefix}p vdd 0 nmos_lvt l=20n nfin=24",
                  f"N{prefix}loadn vdd {prefix}n vdd 0 nmos_lvt l=20n nfin=24"]
        saved += [f"v({mode}_inp)", f"v({mode}_inn)", f"v({prefix}p)", f"v({prefix}n)"]

    lines += [".subckt skew_inverter a y vdd vss nf=2", "Np y a vdd vdd pmos_rvt l=20n nfin={nf}",
              "Nn y a vss vss nmos_rvt l=20n nfin={nf}", ".ends skew_inverter"]
    tail = spice.transient(stop, STEP, saved, output)
    control = tail.index(".control") + 1
    tail[control:control] = [f"alter {device} delvtrand={value:.6g}" for device, value in mismatch]
    return "\n".join(lines + tail)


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


def fine_step(delays):
    """Mean fine step, from both ends of the fine section at the top coarse tap."""
    step = (delays[TOP] - delays[(TOP[0], 0)]) / TOP[1]
    if step <= 0:
        raise ValueError("the fine codes do not add delay")
    return step


def code_margin(line, delays):
    """Codes between a setting and either end of the line, counted in fine steps.

    delays holds the line delay at (0, 0), at the top coarse tap with fine 0 and 15, and at the
    setting's coarse tap with fine 0. The fine section follows the tap select, so its step is
    the same at every tap.
    """
    crs, dly = line
    step = fine_step(delays)
    here = delays[(crs, 0)] + dly * step
    return (here - delays[(0, 0)]) / step, (delays[TOP] - here) / step


def nearest_code(delays, target):
    """The coarse tap that rx_cal would keep (the last one not past target), then the nearest fine code."""
    step = fine_step(delays)
    crs = max((tap for tap in range(8) if delays[(tap, 0)] <= target), default=0)
    dly = int(np.clip(round((target - delays[(crs, 0)]) / step), 0, 15))
    return (crs, dly), target - delays[(crs, 0)] - dly * step


# RUNS

def run_deck(corner, text, name):
    folder = corner.folder / "skew"
    spice.run(text, name, folder, TIMEOUT, outputs=[f"{name}.txt"])
    return measure.read_wrdata(folder / f"{name}.txt")


def column(data, name):
    if name not in data:
        raise RuntimeError(f"the run wrote no {name}")
    return data[name]


def single_reset(corner, codes, mode, line, seed=None, name=None):
    """Residual skew of one reset on a ring already aligned, at line = (crs, dly)."""
    setting = MODES[mode]
    name = name or f"{mode}_{'nominal' if seed is None else f'seed{seed}'}"
    deck = reset_deck(corner, codes, line, setting["half"], output=f"{name}.txt")
    if seed is not None:
        deck = reset_deck(corner, codes, line, setting["half"], output=f"{name}.txt",
                          mismatch=draw(ip_devices(deck, library_texts(corner)), seed))
    data = run_deck(corner, deck, name)
    t, level = data["time"], corner.vdd / 2
    return residual(t, column(data, "v(hold)"), column(data, f"v({setting['clock']})"), column(data, "v(ddp)"),
                    column(data, "v(ddn)"), column(data, "v(dp)"), level, FIRST_EDGE + PERIOD / 2)


def wake_skew(corner, codes, mode="full_rate"):
    """Residual skew of held codes at the wake condition, on nominal devices, in seconds.

    corner is the wake condition (the corner's process at 105 C and 2 % less supply, as
    characterise.at_condition gives it). codes hold the band and line codes trained before idle and
    the DAC code that brings the ring back to 4 GHz at the wake condition, as the loop does after wake.
    """
    return single_reset(corner, codes, mode, codes[mode], name=f"wake_{mode}")


def characterise(corner, codes, mode, line):
    """One run with no mismatch: the residual at line, and line delays at both ends, at line and at
    fine 0 of its tap, and a line at the same codes on PRBS7 at the mode's rate for its jitter. The
    half-speed run also holds the line at line with half low, for the half section against T/8 of
    the ring in the same run.
    """
    setting = MODES[mode]
    half = setting["half"]
    copies = [(0, 0, half), (TOP[0], 0, half), (*TOP, half), (line[0], 0, half), (*line, half)]
    copies = list(dict.fromkeys(copies))
    if half:
        copies.append((*line, 0))
    name = f"{mode}_lines"
    deck = reset_deck(corner, codes, line, half, copies=copies, jitter=mode, stop=CHARACTERISE_STOP if half else SKEW_STOP,
                      output=f"{name}.txt")
    data = run_deck(corner, deck, name)
    t, level = data["time"], corner.vdd / 2
    after = FIRST_EDGE + PERIOD / 2
    skew = residual(t, column(data, "v(hold)"), column(data, f"v({setting['clock']})"), column(data, "v(ddp)"),
                    column(data, "v(ddn)"), column(data, "v(dp)"), level, after)
    delays = {copy: line_delay(t, column(data, "v(dp)"), column(data, f"v(k{index}_p)"),
                               column(data, f"v(k{index}_n)"), level, after) for index, copy in enumerate(copies)}
    result = {"skew": skew, "delays": {copy[:2]: value for copy, value in delays.items() if copy[2] == half},
              "ddj": ddj(t, column(data, f"v({mode}_inp)"), column(data, f"v({mode}_inn)"),
                         column(data, f"v({mode}_p)"), column(data, f"v({mode}_n)"), SETTLE - 50e-12)}

    # The copies carry off gates in place of the samplers, so the line delay that would leave no
    # residual is found through the copy at line, never from absolute delays.
    result["target"] = delays[(*line, half)] + skew
    if half:
        # T of the ring free-running at this band and ictl, before the first reset disturbs it
        clocks = measure.crossings(t, column(data, "v(ck0)"), level, "rise")
        free = clocks[(clocks > SETTLE / 2) & (clocks < FIRST_EDGE)]
        if free.size < 3:
            raise RuntimeError("too few free-running ring periods before the first reset")
        result["period"] = float(np.mean(np.diff(free)))
        result["half_section"] = delays[(*line, 1)] - delays[(*line, 0)]
    return result


def with_taps(delays):
    """Line delays with fine 0 of every coarse tap, the unmeasured ones interpolated between both ends."""
    filled = dict(delays)
    for crs in range(8):
        filled.setdefault((crs, 0), delays[(0, 0)] + crs * (delays[(TOP[0], 0)] - delays[(0, 0)]) / TOP[0])
    return filled


# CODES

def trained_codes(corner):
    """Band, DAC and each mode's delay codes that rx_cal trained on the model at this corner.

    For design runs SKEW_CODES names a JSON file (one entry a corner: band, dac, and full_rate and
    half_speed as [crs, dly], either of which may be left out), or SKEW_SEARCH=1 takes band and DAC
    from the ring sweep; a mode without codes is then searched by this bench's own runs. Returns the
    codes and a line saying where they came from.
    """
    path = os.environ.get("SKEW_CODES")
    if path:
        table = json.loads(Path(path).read_text())
        if corner.name not in table:
            raise RuntimeError(f"{path} holds no codes for corner {corner.name}")
        entry = table[corner.name]
        codes = {"band": int(entry["band"]), "dac": int(entry["dac"])}
        for mode in MODES:
            if mode in entry:
                crs, dly = (int(code) for code in entry[mode])
                if not (0 <= crs <= 7 and 0 <= dly <= 15):
                    raise RuntimeError(f"{path}: {mode} codes {crs}, {dly} are out of range")
                codes[mode] = (crs, dly)
        return codes, f"codes from {path}, not trained by the logic; figures are not for sign-off"
    if os.environ.get("SKEW_SEARCH"):
        ring = sweeps.ring_codes(corner)
        return ({"band": ring["band"], "dac": ring["dac"]},
                "band and DAC from the ring sweep at this corner, not trained by the logic; figures are not for sign-off")

    from . import lane, training
    params = lane.characterised(corner)
    trained = training.train(params)
    codes = {"band": trained["band"], "dac": trained["dac"], "full_rate": (trained["crs"], trained["dly"]),
             "half_speed": (trained["crs_half"], trained["dly_half"])}
    return codes, (f"codes from rx_logic trained in Icarus on the model at {corner.name}, characterised at the "
                   f"corner's own temperature and supply as the lane bench does")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.skew")
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("SKEW_SEEDS", len(SEEDS))),
                        help="run only the first N seeds (design runs; SKEW_SEEDS sets it under signoff)")
    args = parser.parse_args(argv)
    if not 0 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must be 0 to {len(SEEDS)}")
    started = time.time()
    corner = spice.Corner.from_environment()
    codes, source = trained_codes(corner)
    print(source)
    print(f"band {codes['band']}, dac {codes['dac']}")

    # LINE AND CODES
    # The half section is meant to leave both modes on one code, so half speed starts there.
    guesses = {mode: codes.get(mode, codes.get("full_rate", GUESS)) for mode in MODES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(MODES, pool.map(lambda mode: characterise(corner, codes, mode, guesses[mode]), MODES)))
    lines = {}
    for mode, line in runs.items():
        guess = guesses[mode]
        delays = line["delays"]
        print(f"{mode}: residual {line['skew'] * 1e12:+.2f} ps at coarse {guess[0]} fine {guess[1]}; line {delays[(0, 0)] * 1e12:.1f} ps at the bottom, "
              f"{delays[(TOP[0], 0)] * 1e12:.1f} ps at the top tap, {delays[TOP] * 1e12:.1f} ps at the top, "
              f"fine step {fine_step(delays) * 1e12:.2f} ps")
        if mode not in codes:
            choice, left = nearest_code(with_taps(delays), line["target"])
            codes[mode] = choice
            print(f"{mode}: this run's own search picks coarse {choice[0]} fine {choice[1]} "
                  f"({left * 1e12:+.2f} ps left over on nominal devices, the inner taps interpolated)")
        lines[mode] = line
    print(f"ring period before the first reset {lines['half_speed']['period'] * 1e12:.2f} ps, "
          f"half section {lines['half_speed']['half_section'] * 1e12:.2f} ps")

    # MISMATCH SEEDS
    if args.seeds < len(SEEDS):
        print(f"only {args.seeds} of the {len(SEEDS)} seeds: a design run, not for sign-off")
    print(f"mismatch: delvtrand on every FinFET of the IP, sigma {SIGMA * 1e3:.0f} mV, seeds {SEEDS[:args.seeds]}")
    print("residual: ck1 (full rate) or ck2 (half speed) rising through vdd/2 at the sampler clock pins, minus "
          "the rising zero crossing of ddp - ddn at the sampler inputs, on the second reset of a run")
    figures = {}
    for mode in MODES:
        with ThreadPoolExecutor(max_workers=2) as pool:
            values = list(pool.map(lambda seed: single_reset(corner, codes, mode, codes[mode], seed), SEEDS[:args.seeds]))
        for seed, value in zip(SEEDS, values):
            print(f"{mode} seed {seed}: {value * 1e12:+.2f} ps")
        low, high = code_margin(codes[mode], with_taps(lines[mode]["delays"]))
        print(f"{mode}: coarse {codes[mode][0]} fine {codes[mode][1]}, {low:.1f} codes above the bottom and "
              f"{high:.1f} below the top")
        figures[f"{mode}_code_margin"] = min(low, high)
        if values:
            index, worst = measure.worst(values)
            print(f"{mode}: worst seed {SEEDS[index]}")
            figures[f"{mode}_ps"] = abs(worst) * 1e12
    for mode in MODES:
        spread, edges = lines[mode]["ddj"]
        print(f"{mode} line on PRBS7 at {1e-9 / MODES[mode]['ui']:.0f} Gb/s: delay spread {spread * 1e12:.2f} ps "
              f"over {edges} edges")
        figures[f"{mode}_ddj_ps"] = spread * 1e12
    figures["half_section_error_ps"] = (lines["half_speed"]["half_section"] - lines["half_speed"]["period"] / 8) * 1e12

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s, wall {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
