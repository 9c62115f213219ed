import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .skew import ip_devices

EDGE_LEVELS = (0.2, 0.8)      # of vdd
SWING_NOISE = 0.2             # of vdd
CODES_PER_TAP = 16
TOP_CODE = 127
LINE_INSTANCE = "Xdut inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 0 ictl vbp band3 band2 band1 band0 outp outn vdd 0 dline"


# RUN LOG

def _numbers(line, count):
    fields = line.split()
    if len(fields) != count + 1:
        raise ValueError(f"garbled line: {line!r}")
    try:
        return [float(field) for field in fields[1:]]
    except ValueError:
        raise ValueError(f"garbled line: {line!r}") from None


def read_log(text):
    """Segments, code windows, the end of the code steps and the drawn devices, as the deck echoes them."""
    segments, windows, drawn, sweep_end = [], [], [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "segment":
            code, start, end, sent = _numbers(line, 4)
            if not start < end or sent < 1:
                raise ValueError(f"segment out of order or empty: {line!r}")
            segments.append({"code": int(code), "start": start, "end": end, "sent": int(sent)})
        elif fields[0] == "window":
            code, start = _numbers(line, 2)
            windows.append({"code": int(code), "start": start})
        elif fields[0] == "sweep_end":
            sweep_end = _numbers(line, 1)[0]
        elif fields[0] == "drawn":
            if len(fields) != 2:
                raise ValueError(f"garbled line: {line!r}")
            drawn.append(fields[1].lower())
    if not segments:
        raise ValueError("the run log holds no segment line")
    if not windows or sweep_end is None:
        raise ValueError("the run log holds no code windows")
    starts = [window["start"] for window in windows] + [sweep_end]
    if np.any(np.diff(starts) <= 0):
        raise ValueError("code windows out of order")
    return {"segments": segments, "windows": windows, "sweep_end": sweep_end, "drawn": drawn}


def analysis_seconds(text):
    values = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not values:
        raise ValueError("the run log prints no analysis time")
    return float(values[-1])


# DRAW

def check_draw(drawn, expected):
    """Every device of the line drawn once, and nothing else."""
    drawn, expected = list(drawn), set(expected)
    if not expected:
        raise ValueError("the netlist holds no device of the line")
    repeated = sorted({name for name in drawn if drawn.count(name) > 1})
    missing = sorted(expected - set(drawn))
    foreign = sorted(set(drawn) - expected)
    if repeated or missing or foreign:
        raise ValueError(f"threshold draw: {len(missing)} devices missed (first {missing[:3]}), "
                         f"{len(foreign)} unknown (first {foreign[:3]}), {len(repeated)} drawn twice")
    return len(expected)


# PRBS SEGMENTS

def node_edges(t, v, vdd, start, end):
    """Mid-supply crossings of one node in [start, end], the swing between turning points and each 20-80 % edge.

    An edge that does not reach both levels between its neighbouring crossings is incomplete and has no time.
    """
    keep = (t >= start) & (t <= end)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"no record between {start:.4g} and {end:.4g} s")
    t, v = t[keep], v[keep]
    low, high = (level * vdd for level in EDGE_LEVELS)
    rises = measure.crossings(t, v, vdd / 2, "rise")
    falls = measure.crossings(t, v, vdd / 2, "fall")
    crossings = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(crossings)
    crossings, rising = crossings[order], rising[order]
    bounds = np.concatenate([[t[0]], crossings, [t[-1]]])

    # swings
    # Turning points that stand more than a fifth of vdd from the last one, so a bit that
    # dies between crossings still shows its own swing.
    extremes, rising_now = [v[0]], None
    for value in v[1:]:
        if rising_now is None:
            if abs(value - extremes[-1]) > SWING_NOISE * vdd:
                rising_now = value > extremes[-1]
                extremes.append(value)
        elif (value > extremes[-1]) == rising_now:
            extremes[-1] = value
        elif abs(value - extremes[-1]) > SWING_NOISE * vdd:
            rising_now = not rising_now
            extremes.append(value)
    swings = np.abs(np.diff(extremes)) if len(extremes) > 1 else np.array([np.ptp(v)])

    # 20-80 % edges
    times, incomplete = [], 0
    for index, crossing in enumerate(crossings):
        left, right = bounds[index], bounds[index + 2]
        first, second = (low, high) if rising[index] else (high, low)
        edge = "rise" if rising[index] else "fall"
        before = measure.crossings(t, v, first, edge)
        after = measure.crossings(t, v, second, edge)
        before = before[(before >= left) & (before <= crossing)]
        after = after[(after >= crossing) & (after <= right)]
        if before.size == 0 or after.size == 0:
            incomplete += 1
            continue
        times.append(after[0] - before[-1])
    return {"count": int(crossings.size), "swings": swings, "edges": np.array(times), "incomplete": incomplete}


def segment_figures(record, vdd, segments):
    """Edges passed against edges sent, narrowest swing and slowest edge over every node of the line.

    Every node carries every edge whatever the code, so each node is judged from the first segment to the
    end of the record.
    """
    t = record["time"]
    line_input = record["v(inp)"] - record["v(inn)"]
    nodes = [name for name in record if name not in ("time", "v(inp)", "v(inn)")]
    if not nodes:
        raise ValueError("the record holds no node of the line")
    for segment in segments:
        keep = (t >= segment["start"]) & (t <= segment["end"])
        arrived = sum(measure.crossings(t[keep], line_input[keep], 0.0, edge).size for edge in ("rise", "fall"))
        if arrived != segment["sent"]:
            raise ValueError(f"segment at code {segment['code']}: {segment['sent']} edges sent, {arrived} at the input")
    start, end = segments[0]["start"], t[-1]
    if end < segments[-1]["end"]:
        raise ValueError("the record ends before the last segment")
    sent = sum(segment["sent"] for segment in segments)
    lost = incomplete = 0
    swing, edge = (np.inf, None), (-np.inf, None)
    for name in nodes:
        result = node_edges(t, record[name], vdd, start, end)
        lost = max(lost, abs(result["count"] - sent))
        incomplete += result["incomplete"]
        if result["swings"].min() < swing[0]:
            swing = (float(result["swings"].min()), name)
        if result["edges"].size and result["edges"].max() > edge[0]:
            edge = (float(result["edges"].max()), name)
    if edge[1] is None:
        raise ValueError("no node made a complete edge")
    figures = {"edges_sent": sent, "edges_passed": max(sent - lost, 0), "edges_lost": min(lost, sent),
               "incomplete_edges": incomplete, "min_swing_pct": 100 * swing[0] / vdd, "max_edge_ps": edge[0] * 1e12}
    return figures, swing[1], edge[1]


# CODE STEPS

def window_delays(record, windows, end):
    """Differential delay of the rising and the falling edge of each code window, edges paired in order."""
    t = record["time"]
    line_input = record["v(inp)"] - record["v(inn)"]
    line_output = record["v(outp)"] - record["v(outn)"]
    start = windows[0]["start"]
    bounds = [window["start"] for window in windows] + [end]
    delays = {}
    for edge in ("rise", "fall"):
        inputs = measure.crossings(t, line_input, 0.0, edge)
        inputs = inputs[(inputs > start) & (inputs < end)]
        outputs = measure.crossings(t, line_output, 0.0, edge)
        outputs = outputs[outputs > start]
        if inputs.size != len(windows):
            raise ValueError(f"{inputs.size} input {edge} edges in {len(windows)} code windows")
        if outputs.size != inputs.size:
            raise ValueError(f"{inputs.size} input {edge} edges but {outputs.size} at the output")
        for index, (time, window) in enumerate(zip(inputs, windows)):
            if not bounds[index] <= time < bounds[index + 1]:
                raise ValueError(f"the {edge} edge of the window at code {window['code']} is outside it")
        if np.any(outputs <= inputs):
            raise ValueError(f"an output {edge} edge comes before its input edge")
        delays[edge] = outputs - inputs
    return delays


def step_figures(codes, delays):
    """Largest and smallest step between neighbouring codes, and the smallest at a tap boundary.

    Rising and falling edges are taken apart, so an offset between them never enters a step.
    """
    codes = list(codes)
    if len(set(codes)) != len(codes):
        raise ValueError("a code is measured twice")
    steps, boundary = [], []
    for index in range(len(codes) - 1):
        if codes[index + 1] != codes[index] + 1:
            continue
        for edge in ("rise", "fall"):
            step = delays[edge][index + 1] - delays[edge][index]
            steps.append(step)
            if codes[index + 1] % CODES_PER_TAP == 0:
                boundary.append(step)
    expected = TOP_CODE // CODES_PER_TAP
    if len(boundary) != 2 * expected:
        raise ValueError(f"{len(boundary) // 2} of the {expected} tap boundaries measured")
    mean = {code: (delays["rise"][index] + delays["fall"][index]) / 2 for index, code in enumerate(codes)}
    for code in (0, TOP_CODE):
        if code not in mean:
            raise ValueError(f"code {code} not measured")
    figures = {"fine_step_max_ps": max(steps) * 1e12, "fine_step_min_ps": min(steps) * 1e12,
               "boundary_step_min_ps": min(boundary) * 1e12, "delay_min_ps": mean[0] * 1e12,
               "delay_max_ps": mean[TOP_CODE] * 1e12,
               "tap_ps": (mean[TOP_CODE] - mean[0]) / TOP_CODE * CODES_PER_TAP * 1e12}
    if 64 in mean:
        figures["delay_mid_ps"] = mean[64] * 1e12
    return figures


# POST SCRIPT

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        log = (folder / "run.log").read_text(errors="replace")
        if not re.search(r"^record_end\s", log, re.M):
            raise ValueError("the run did not reach its last window")
        events = read_log(log)
        drawn = check_draw(events["drawn"], ip_devices(LINE_INSTANCE, [(folder / "cells.spice").read_text()]))
        prbs = measure.read_wrdata(folder / "dline_prbs.txt")
        figures, swing_at, edge_at = segment_figures(prbs, vdd, events["segments"])
        steps = measure.read_wrdata(folder / "dline_steps.txt")
        for name in ("v(inp)", "v(inn)", "v(outp)", "v(outn)"):
            if name not in steps:
                raise ValueError(f"dline_steps.txt has no column {name}")
        delays = window_delays(steps, events["windows"], events["sweep_end"])
        figures.update(step_figures([window["code"] for window in events["windows"]], delays))
        figures["drawn_devices"] = drawn
        figures["cpu_s"] = analysis_seconds(log)
    except (OSError, KeyError, ValueError) as error:
        print(f"dline: {error}", file=sys.stderr)
        return 1
    print(f"narrowest swing at {swing_at}, slowest edge at {edge_at}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
