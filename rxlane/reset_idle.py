import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

RING_SIGNALS = ["ck0", "ck1", "ck2", "ck3", "ck4", "ck5", "ck6", "ck7"]
RESET_SIGNALS = ["vdd", "din", "hold", "xclock.ph0", *RING_SIGNALS]
RUNT_SIGNALS = [*RESET_SIGNALS, "clk1g", "cal_pat"]
IDLE_SIGNALS = ["vdd", "idle", "stopped", "xclock.ph0", "xclock.ph3", "i_idac", "cop", "dp", *RING_SIGNALS, "clk1g"]
STOP_CHECK = 0.4e-9     # an entry must have stopped ck0 this long after idle rises
SETTLED = 0.01          # restart: within 1 % of the final value
HOLD = 5 / 8            # hold width, of a ring period
LATENCY = 3 / 4         # a data edge that starts no hold within this part of a period was not taken
OFFSET_TRAINS = ("locked", "slow", "fast")
RUNT_SEGMENTS = ("offsets", "sweep_ph0", "sweep_ck2")


# RUN LOG

def read_segments(text):
    """Segments echoed by the reset deck: name, free window and train window, in run order."""
    segments = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "segment":
            continue
        if len(fields) != 6:
            raise ValueError(f"garbled segment line: {line!r}")
        try:
            times = [float(field) for field in fields[2:]]
        except ValueError:
            raise ValueError(f"garbled segment line: {line!r}") from None
        free_open, free_close, train_start, train_end = times
        if not free_open < free_close <= train_start < train_end:
            raise ValueError(f"segment times out of order: {line!r}")
        segments.append({"name": fields[1], "free": (free_open, free_close), "train": (train_start, train_end)})
    if not segments:
        raise ValueError("the run log holds no segment line")
    return segments


def read_figure(text, name):
    """The last value printed as 'name = number' in a run log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise ValueError(f"the run log prints no {name}")
    return float(values[-1])


def window_failures(text):
    """The idle deck's windows in which the measure found no third rise of ck0. The deck stops at the
    first, so any is an error here, never a figure."""
    count = int(read_figure(text, "window_failures"))
    if count:
        first = re.search(r"^window_without_period\s+(\S+)\s+(\S+)", text, re.M)
        where = f" from {float(first[1]) * 1e9:.3f} to {float(first[2]) * 1e9:.3f} ns" if first else ""
        raise ValueError(f"a frequency window{where} found no period, so the run stopped without its figures")
    return count


def read_record(path, names):
    data = measure.read_wrdata(path)
    columns = {}
    for name in names:
        key = f"v({name})"
        if key not in data:
            raise ValueError(f"{path}: no column {key}")
        columns[name] = data[key]
    columns["time"] = data["time"]
    return columns


# EDGES

def window(t, v, start, end):
    keep = (t >= start) & (t <= end)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no record between {start:.4g} and {end:.4g} s")
    return t[keep], v[keep]


def first_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise ValueError(f"no edge after {start:.6g} s")
    return float(later[0])


def last_before(times, end):
    earlier = times[times < end]
    if earlier.size == 0:
        raise ValueError(f"no edge before {end:.6g} s")
    return float(earlier[-1])


def free_period(t, clock, level, start, end):
    """Mean period of the rising crossings inside one window; at least two periods."""
    rises = measure.crossings(*window(t, clock, start, end), level, "rise")
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges between {start:.4g} and {end:.4g} s, need three")
    return float(np.mean(np.diff(rises)))


def phase(time, reference, period):
    """Delay of time after the last reference edge before it, folded into one period."""
    return (time - last_before(reference, time)) % period


def largest_gap(phases, period):
    """Widest stretch of a period that holds none of the phases, with the wrap."""
    ordered = np.sort(np.asarray(phases, dtype=float) % period)
    if ordered.size == 0:
        raise ValueError("no phases")
    gaps = np.diff(np.append(ordered, ordered[0] + period))
    return float(np.max(gaps))


def narrowest(t, v, level, start):
    """Narrowest complete high or low pulse after start."""
    high, low = measure.min_pulse(*window(t, v, start, t[-1]), level)
    return min(high, low)


def narrowest_cycle(t, v, level, start):
    """Shortest time between two rising crossings after start."""
    rises = measure.crossings(*window(t, v, start, t[-1]), level, "rise")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges after {start:.4g} s, need two")
    return float(np.min(np.diff(rises)))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.max() - values.min())


# RESET BENCH

def resets(record, level, start, end, period, edges=None, train_end=None):
    """One row for every data edge between start and end (or for the given edges): landing,
    hold and offsets."""
    t = record["time"]
    train_end = end if train_end is None else train_end
    if edges is None:
        edges = measure.crossings(*window(t, record["din"], start, end), level, "rise")
    if len(edges) == 0:
        raise ValueError(f"no data edge between {start:.4g} and {end:.4g} s")
    hold_rises = measure.crossings(t, record["hold"], level, "rise")
    hold_falls = measure.crossings(t, record["hold"], level, "fall")
    ck1_rises = measure.crossings(t, record["ck1"], level, "rise")
    ph0_rises = measure.crossings(t, record["xclock.ph0"], level, "rise")
    ck2_rises = measure.crossings(t, record["ck2"], level, "rise")
    rows = []
    for edge in edges:
        hold_rise = first_after(hold_rises, edge)
        if hold_rise - edge > LATENCY * period:
            raise ValueError(f"the data edge at {edge:.6g} s started no hold")
        hold_fall = first_after(hold_falls, hold_rise)
        landing = first_after(ck1_rises, hold_fall)
        if landing > train_end:
            raise ValueError(f"ck1 lands after the end of the train for the edge at {edge:.6g} s")
        rows.append({"edge": float(edge), "hold_rise": hold_rise, "hold_fall": hold_fall,
                     "land": landing - edge, "latency": hold_rise - edge,
                     "hold_error": abs((hold_fall - hold_rise) / (HOLD * period) - 1),
                     "after_ph0": phase(hold_rise, ph0_rises, period),
                     "after_ck2": phase(hold_rise, ck2_rises, period)})
    return rows


def taken(record, level, start, end, period):
    """Rows of the data edges that started a hold; the rest were not taken."""
    t = record["time"]
    edges = measure.crossings(*window(t, record["din"], start, end), level, "rise")
    if edges.size == 0:
        raise ValueError(f"no data edge between {start:.4g} and {end:.4g} s")
    hold_rises = measure.crossings(t, record["hold"], level, "rise")
    kept = []
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < edges.size else end
        if np.any((hold_rises > edge) & (hold_rises < min(edge + LATENCY * period, following))):
            kept.append(edge)
    rows = resets(record, level, start, end, period, edges=kept) if kept else []
    return rows, int(edges.size)


def segment_rows(record, segments, level):
    """Reset rows by segment name, with each segment's free-running period. Every edge of a
    segment must start a reset, except in the short-gap check, which counts the edges taken."""
    t = record["time"]
    rows, periods, short = {}, {}, None
    for segment in segments:
        name = segment["name"]
        if name in rows:
            raise ValueError(f"segment {name} appears twice")
        periods[name] = free_period(t, record["ck0"], level, *segment["free"])
        if name == "short":
            rows[name], sent = taken(record, level, *segment["train"], periods[name])
            short = (len(rows[name]), sent)
        else:
            rows[name] = resets(record, level, *segment["train"], periods[name])
    return rows, periods, short


def reset_figures(record, segments):
    """Timing deck: hold and landing over offsets at three frequencies, spacing and the short gap."""
    t = record["time"]
    level = float(record["vdd"][0]) / 2
    rows, periods, short = segment_rows(record, segments, level)
    expected = set(OFFSET_TRAINS) | {"spacing", "short"}
    if set(rows) != expected:
        raise ValueError(f"record holds segments {sorted(rows)}, not {sorted(expected)}")

    figures = {}
    for name in OFFSET_TRAINS:
        figures[f"freq_{name}_ghz"] = 1e-9 / periods[name]
        figures[f"offset_gap_{name}_ps"] = largest_gap([row["after_ph0"] for row in rows[name][1:]], periods[name]) * 1e12
    for name, group in rows.items():
        if group:
            figures[f"ck1_land_spread_{name}_ps"] = spread([row["land"] for row in group]) * 1e12
            figures[f"hold_error_{name}_pct"] = max(row["hold_error"] for row in group) * 100
    figures["short_edges_taken"], figures["short_edges_sent"] = short

    # the rows: offsets at three frequencies for the landing, and every spacing of 2.5 T or more for the hold
    figures["ck1_land_spread_ps"] = max(figures[f"ck1_land_spread_{name}_ps"] for name in OFFSET_TRAINS)
    figures["hold_error_pct"] = max(figures[f"hold_error_{name}_pct"] for name in (*OFFSET_TRAINS, "spacing"))

    locked_land = float(np.mean([row["land"] for row in rows["locked"]]))
    figures["ck1_land_ps"] = locked_land * 1e12
    if rows["short"]:
        figures["short_land_error_ps"] = max(abs(row["land"] - locked_land) for row in rows["short"]) * 1e12
    every = [row for group in rows.values() for row in group]
    figures["hold_latency_ps"] = max(row["latency"] for row in every) * 1e12
    figures["hold_ps"] = float(np.mean([row["hold_fall"] - row["hold_rise"] for row in rows["locked"]])) * 1e12
    figures["resets"] = len(every)

    start = segments[0]["train"][0] - 50e-12
    figures["min_ck_pulse_ps"] = min(narrowest(t, record[name], level, start) for name in RING_SIGNALS) * 1e12
    table = [dict(row, segment=name) for name, group in rows.items() for row in group]
    return figures, table


def runt_figures(record, segments):
    """Runt deck: narrowest pulses with resets at offsets and the hold swept after ph0 and ck2 rise."""
    t = record["time"]
    level = float(record["vdd"][0]) / 2
    rows, periods, _ = segment_rows(record, segments, level)
    if set(rows) != set(RUNT_SEGMENTS):
        raise ValueError(f"record holds segments {sorted(rows)}, not {sorted(RUNT_SEGMENTS)}")

    figures = {"freq_locked_ghz": 1e-9 / periods["offsets"]}
    for name in ("ph0", "ck2"):
        delays = [row[f"after_{name}"] for row in rows[f"sweep_{name}"]]
        figures[f"sweep_{name}_first_ps"] = min(delays) * 1e12
        figures[f"sweep_{name}_last_ps"] = max(delays) * 1e12
    every = [row for group in rows.values() for row in group]
    figures["ck1_land_spread_ps"] = spread([row["land"] for row in every]) * 1e12
    figures["hold_error_pct"] = max(row["hold_error"] for row in every) * 100
    figures["resets"] = len(every)

    start = segments[0]["train"][0] - 50e-12
    figures["min_ck_pulse_ps"] = min(narrowest(t, record[name], level, start) for name in RING_SIGNALS) * 1e12
    for name in ("ck2", "clk1g", "cal_pat"):
        figures[f"min_{name}_pulse_ps"] = narrowest(t, record[name], level, start) * 1e12
    figures["min_clk1g_cycle_ps"] = narrowest_cycle(t, record["clk1g"], level, start) * 1e12
    table = [dict(row, segment=name) for name, group in rows.items() for row in group]
    return figures, table


# IDLE BENCH

def entries(record, level, start):
    """Idle entries after start: (idle rise, wake) pairs."""
    t = record["time"]
    rises = measure.crossings(t, record["idle"], level, "rise")
    falls = measure.crossings(t, record["idle"], level, "fall")
    pairs = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"the idle entry at {rise:.6g} s has no wake")
        pairs.append((float(rise), float(later[0])))
    if not pairs:
        raise ValueError("no idle entry in the record")
    return pairs


def entry_checks(record, level, pairs, period):
    """Per entry: whether ck0 still rose after the stop check, stop order margin and ring phase."""
    t = record["time"]
    ck0_rises = measure.crossings(t, record["ck0"], level, "rise")
    ph0_rises = measure.crossings(t, record["xclock.ph0"], level, "rise")
    stopped_rises = measure.crossings(t, record["stopped"], level, "rise")
    ph3 = np.sort(np.concatenate([measure.crossings(t, record["xclock.ph3"], level, edge) for edge in ("rise", "fall")]))
    running, margins, phases = [], [], []
    for rise, wake in pairs:
        if wake - rise < STOP_CHECK + period:
            raise ValueError(f"the idle entry at {rise:.6g} s lasts {wake - rise:.3g} s, too short to see a stop")
        running.append(bool(np.any((ck0_rises > rise + STOP_CHECK) & (ck0_rises < wake))))
        stopped = first_after(stopped_rises, rise)
        if stopped > wake:
            raise ValueError(f"stopped did not rise in the idle entry at {rise:.6g} s")
        margins.append(stopped - last_before(ph3, wake))
        phases.append(phase(rise, ph0_rises, period))
    return running, margins, phases


def idle_figures(record, start, period):
    t = record["time"]
    level = float(record["vdd"][0]) / 2
    pairs = entries(record, level, start)
    running, margins, phases = entry_checks(record, level, pairs, period)
    unstopped = sum(running)
    figures = {"entries": len(pairs), "unstopped_entries": unstopped,
               "stop_order_margin_ps": min(margins) * 1e12,
               "entry_phase_gap_ps": largest_gap(phases, period) * 1e12}
    begin = pairs[0][0] - 0.1e-9
    figures["min_ck_pulse_ps"] = min(narrowest(t, record[name], level, begin) for name in RING_SIGNALS) * 1e12
    figures["min_clk1g_pulse_ps"] = narrowest(t, record["clk1g"], level, begin) * 1e12
    figures.update(restart(record, level, pairs[-1], period, start))
    return figures


def restart(record, level, last_entry, period, reference_start):
    """Times from the last wake until the bias and ring are back, and the limiter's delay shift."""
    t = record["time"]
    entry, wake = last_entry
    end = t[-1]
    if end - wake < 10 * period:
        raise ValueError("the record ends too soon after the last wake")
    figures = {}

    # bias: the idac reference within 1 % of its level over the last nanosecond
    reference = record["i_idac"]
    tail = t >= end - 1e-9
    final = float(np.mean(reference[tail]))
    after = t > wake
    outside = np.abs(reference - final) > SETTLED * abs(final)
    if outside[after][-1]:
        raise ValueError("the idac reference is not settled at the end of the record")
    last_outside = t[after & outside]
    figures["bias_restart_ns"] = ((last_outside[-1] if last_outside.size else wake) - wake) * 1e9

    # ring: every ck0 period after this within 1 % of the mean of the last eight
    rises = measure.crossings(t, record["ck0"], level, "rise")
    rises = rises[rises > wake]
    if rises.size < 10:
        raise ValueError(f"{rises.size} ck0 rises after the last wake, need ten")
    periods = np.diff(rises)
    final_period = float(np.mean(periods[-8:]))
    off = np.flatnonzero(np.abs(periods / final_period - 1) > SETTLED)
    figures["ring_restart_ns"] = ((rises[off[-1] + 1] if off.size else rises[0]) - wake) * 1e9

    # limiter: its delay over the last four input edges against its delay before the entries.
    # It takes tens of nanoseconds to settle after a wake, longer than this record.
    inputs = measure.crossings(t, record["cop"], 0.4, "rise")
    outputs = measure.crossings(t, record["dp"], level, "rise")
    before = inputs[(inputs > reference_start - 1.1e-9) & (inputs < reference_start - 0.05e-9)]
    after = inputs[(inputs > wake) & (inputs < end - 0.1e-9)][-4:]
    if before.size == 0 or after.size < 4:
        raise ValueError("too few limiter input edges before the entries or after the last wake")
    delay_before = np.mean([first_after(outputs, edge) - edge for edge in before])
    delay_after = np.mean([first_after(outputs, edge) - edge for edge in after])
    figures["limiter_delay_shift_ps"] = (delay_after - delay_before) * 1e12
    return figures


# POST SCRIPT

def main(argv):
    if len(argv) != 2 or argv[1] not in ("reset", "reset_runt", "idle"):
        print("usage: python3 -m rxlane.reset_idle reset|reset_runt|idle", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        if bench == "idle":
            window_failures(log)
        record_end = re.findall(r"^record_end\s+(\S+)", log, re.M)
        if not record_end:
            raise ValueError("the run did not reach its record")
        if bench in ("reset", "reset_runt"):
            signals = RESET_SIGNALS if bench == "reset" else RUNT_SIGNALS
            record = read_record(folder / f"{bench}.txt", signals)
            segments = read_segments(log)
            if record["time"][-1] < segments[-1]["train"][1] - 1e-12:
                raise ValueError("the record ends before the last train")
            figures, table = (reset_figures if bench == "reset" else runt_figures)(record, segments)
            failures = int(read_figure(log, "search_failures"))
            with open(folder / "resets.csv", "w") as out:
                out.write("segment,edge_ns,land_ps,hold_error_pct,after_ph0_ps,after_ck2_ps\n")
                for row in table:
                    out.write(f"{row['segment']},{row['edge'] * 1e9:.4f},{row['land'] * 1e12:.2f},"
                              f"{row['hold_error'] * 100:.2f},{row['after_ph0'] * 1e12:.2f},{row['after_ck2'] * 1e12:.2f}\n")
            figures["reset_failures"] = failures
        else:
            record = read_record(folder / "idle.txt", IDLE_SIGNALS)
            start = read_figure(log, "entries_start_ns") * 1e-9
            period = 1e-9 / read_figure(log, "freq_locked_ghz")
            figures = idle_figures(record, start, period)
            figures["idle_failures"] = int(read_figure(log, "search_failures"))
            figures["idle_ua"] = read_figure(log, "idle_ua")
    except (OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
