import numpy as np
import pytest

from rxlane import reset_idle

LEVEL = 0.35
PERIOD = 250e-12
STEP = 0.5e-12


def wave(pulses, stop, edge=4e-12):
    """A 0 / 0.7 V record with a high pulse for every (start, width), with linear edges."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    for start, width in pulses:
        v = np.maximum(v, np.clip((t - start) / edge + 0.5, 0, 1) * np.clip((start + width - t) / edge + 0.5, 0, 1))
    return t, v * 0.7


def clock(first, period, stop, high=None):
    count = int((stop - first) / period) + 1
    return [(first + k * period, high or period / 2) for k in range(count)]


def reset_record(edges, hold_width=125e-12, latency=70e-12, landing=31e-12, stop=6e-9):
    """Data edges, a hold after each and a ck1 rise a fixed time after each release."""
    t, din = wave([(edge, 100e-12) for edge in edges], stop)
    _, hold = wave([(edge + latency, hold_width) for edge in edges], stop)
    ck1_pulses = [(edge + latency + hold_width + landing, 100e-12) for edge in edges]
    _, ck1 = wave(ck1_pulses, stop)
    _, ph0 = wave(clock(10e-12, PERIOD, stop), stop)
    _, ck2 = wave(clock(10e-12 + PERIOD / 4, PERIOD, stop), stop)
    return {"time": t, "din": din, "hold": hold, "ck1": ck1, "xclock.ph0": ph0, "ck2": ck2,
            "vdd": np.full_like(t, 0.7)}


# RUN LOG

def test_segments_read_in_order():
    log = "noise\nsegment locked 1e-9 2e-9 2.05e-9 8e-9\nsegment slow 8.3e-9 9.3e-9 9.35e-9 15e-9\n"
    segments = reset_idle.read_segments(log)
    assert [segment["name"] for segment in segments] == ["locked", "slow"]
    assert segments[1]["free"] == (8.3e-9, 9.3e-9)
    assert segments[0]["train"] == (2.05e-9, 8e-9)


@pytest.mark.parametrize("log", ["", "segment locked 1e-9 2e-9 8e-9\n", "segment locked 1e-9 2e-9 x 8e-9\n",
                                 "segment locked 2e-9 1e-9 2e-9 8e-9\n"])
def test_segments_missing_or_garbled_fail(log):
    with pytest.raises(ValueError):
        reset_idle.read_segments(log)


def test_figure_takes_last_value_and_fails_when_missing():
    assert reset_idle.read_figure("search_failures = 1\nsearch_failures = 0\n", "search_failures") == 0
    with pytest.raises(ValueError):
        reset_idle.read_figure("best_band = 8\n", "search_failures")


def test_window_failures_count_zero_passes():
    assert reset_idle.window_failures("freq_locked_ghz = 4.01\nwindow_failures = 0\n") == 0


@pytest.mark.parametrize("log", ["window_without_period 3.6E-09 6.1E-09\nwindow_failures = 1\n",
                                 "window_failures = 1\n", "record_end 2.9E-08\n"])
def test_window_without_period_or_count_fails(log):
    with pytest.raises(ValueError):
        reset_idle.window_failures(log)


# RESETS

def test_reset_landing_hold_and_offset():
    edges = [1.003e-9, 1.5e-9, 2.2e-9]
    record = reset_record(edges, hold_width=125e-12)
    rows = reset_idle.resets(record, LEVEL, 0.9e-9, 3e-9, PERIOD)
    assert len(rows) == 3
    for row, edge in zip(rows, edges):
        # din crosses mid-swing at its nominal time, so the landing is latency + hold + landing
        assert row["land"] == pytest.approx(70e-12 + 125e-12 + 31e-12, abs=0.3e-12)
        # half a period against the 5T/8 hold
        assert row["hold_error"] == pytest.approx(0.2, abs=0.005)
        assert row["latency"] == pytest.approx(70e-12, abs=0.3e-12)
        assert row["after_ph0"] == pytest.approx((edge + 70e-12 - 10e-12) % PERIOD, abs=0.3e-12)
        assert row["after_ck2"] == pytest.approx((edge + 70e-12 - 10e-12 - PERIOD / 4) % PERIOD, abs=0.3e-12)


def test_short_hold_reads_the_same_error_as_long():
    short = reset_idle.resets(reset_record([1e-9], hold_width=131.25e-12), LEVEL, 0.9e-9, 2e-9, PERIOD)
    long = reset_idle.resets(reset_record([1e-9], hold_width=181.25e-12), LEVEL, 0.9e-9, 2e-9, PERIOD)
    assert short[0]["hold_error"] == pytest.approx(0.16, abs=0.005)
    assert short[0]["hold_error"] == pytest.approx(long[0]["hold_error"], abs=0.005)
    assert short[0]["land"] < long[0]["land"]


def test_reset_with_no_hold_fails():
    record = reset_record([1e-9])
    record["hold"] = np.zeros_like(record["hold"])
    with pytest.raises(ValueError):
        reset_idle.resets(record, LEVEL, 0.9e-9, 2e-9, PERIOD)


def test_reset_with_no_data_edge_fails():
    record = reset_record([1e-9])
    with pytest.raises(ValueError):
        reset_idle.resets(record, LEVEL, 2e-9, 3e-9, PERIOD)


def test_spread_in_both_orders():
    assert reset_idle.spread([3e-12, 10e-12, 5e-12]) == pytest.approx(7e-12)
    assert reset_idle.spread([10e-12, 3e-12, 5e-12]) == pytest.approx(7e-12)
    with pytest.raises(ValueError):
        reset_idle.spread([])


def test_largest_gap_wraps():
    phases = [k * PERIOD / 16 for k in range(16)]
    assert reset_idle.largest_gap(phases, PERIOD) == pytest.approx(PERIOD / 16)
    assert reset_idle.largest_gap(phases[::-1], PERIOD) == pytest.approx(PERIOD / 16)
    # a missing phase doubles the gap, wherever it is
    assert reset_idle.largest_gap(phases[1:], PERIOD) == pytest.approx(PERIOD / 8)
    assert reset_idle.largest_gap(phases[:-1], PERIOD) == pytest.approx(PERIOD / 8)


def test_free_period_and_short_window():
    t, v = wave(clock(0.1e-9, 263e-12, 2e-9), 2e-9)
    assert reset_idle.free_period(t, v, LEVEL, 0.05e-9, 1.1e-9) == pytest.approx(263e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        reset_idle.free_period(t, v, LEVEL, 0.05e-9, 0.5e-9)


@pytest.mark.parametrize("runt", [0, 2])
def test_narrowest_finds_a_runt_high_or_low(runt):
    pulses = clock(0.1e-9, PERIOD, 1.6e-9)
    start, _ = pulses[runt + 1]
    pulses[runt + 1] = (start, 20e-12)
    t, v = wave(pulses, 1.6e-9)
    assert reset_idle.narrowest(t, v, LEVEL, 0.05e-9) == pytest.approx(20e-12, abs=0.3e-12)
    # a low runt: invert the wave
    assert reset_idle.narrowest(t, 0.7 - v, LEVEL, 0.05e-9) == pytest.approx(20e-12, abs=0.3e-12)


@pytest.mark.parametrize("rises", [[0.1e-9, 0.975e-9, 2.1e-9, 3.1e-9], [0.1e-9, 1.1e-9, 2.1e-9, 2.975e-9]])
def test_narrowest_cycle_first_or_last(rises):
    t, v = wave([(rise, 0.4e-9) for rise in rises], 4e-9)
    assert reset_idle.narrowest_cycle(t, v, LEVEL, 0.05e-9) == pytest.approx(0.875e-9, abs=0.3e-12)


def test_narrowest_cycle_of_one_edge_fails():
    t, v = wave([(0.1e-9, 0.4e-9)], 4e-9)
    with pytest.raises(ValueError):
        reset_idle.narrowest_cycle(t, v, LEVEL, 0.05e-9)


def test_narrowest_counts_complete_pulses_only():
    # the last high pulse runs past the end of the record
    t, v = wave([(0.2e-9, 300e-12), (0.8e-9, 300e-12), (1.4e-9, 40e-12 + 1e-9)], 1.6e-9)
    assert reset_idle.narrowest(t, v, LEVEL, 0.1e-9) == pytest.approx(300e-12, abs=0.3e-12)


def test_narrowest_of_a_quiet_signal_fails():
    t, v = wave([], 1e-9)
    with pytest.raises(ValueError):
        reset_idle.narrowest(t, v, LEVEL, 0.1e-9)


# IDLE

def idle_record(run_on, stopped_after=200e-12, stop=5e-9):
    """Two idle entries; the ring runs on for run_on[k] into entry k, stopped rises later."""
    entries = [(1e-9, 0.7e-9), (2.3e-9, 2e-9)]
    t, idle = wave(entries, stop)
    ring, ph3 = [], []
    start = 0.05e-9
    for (rise, width), extra in zip(entries + [(stop, 0)], list(run_on) + [0]):
        pulses = [pulse for pulse in clock(start, PERIOD, rise + extra) if pulse[0] < rise + extra]
        ring += pulses
        ph3 += [(pulse[0] + 3 * PERIOD / 8, pulse[1]) for pulse in pulses]
        start = rise + width + 20e-12
    _, ck0 = wave(ring, stop)
    _, ph3_wave = wave(ph3, stop)
    _, stopped = wave([(rise + extra + stopped_after, width - extra - stopped_after)
                       for (rise, width), extra in zip(entries, run_on)], stop)
    return {"time": t, "idle": idle, "ck0": ck0, "xclock.ph0": ck0, "xclock.ph3": ph3_wave,
            "stopped": stopped, "vdd": np.full_like(t, 0.7)}


def test_idle_entries_and_stops():
    record = idle_record([0.3e-9, 0.3e-9])
    pairs = reset_idle.entries(record, LEVEL, 0.5e-9)
    assert pairs == [pytest.approx((1e-9, 1.7e-9), abs=1e-12), pytest.approx((2.3e-9, 4.3e-9), abs=1e-12)]
    running, margins, phases = reset_idle.entry_checks(record, LEVEL, pairs, PERIOD)
    assert running == [False, False]
    assert min(margins) > 0
    assert phases[0] == pytest.approx((1e-9 - 0.05e-9) % PERIOD, abs=0.3e-12)


@pytest.mark.parametrize("run_on", [[0.3e-9, 0.65e-9], [0.65e-9, 0.3e-9]])
def test_idle_counts_the_entry_whose_ring_runs_on(run_on):
    record = idle_record(run_on, stopped_after=-0.2e-9)
    pairs = reset_idle.entries(record, LEVEL, 0.5e-9)
    running, margins, _ = reset_idle.entry_checks(record, LEVEL, pairs, PERIOD)
    assert running == [extra > 0.5e-9 for extra in run_on]
    # stopped rose before the ring's last ph3 edge, so the margin is negative
    assert min(margins) < 0


def test_idle_entry_without_wake_fails():
    record = idle_record([0.3e-9, 0.3e-9])
    record["idle"] = np.where(record["time"] > 2.2e-9, 0.7, record["idle"])
    with pytest.raises(ValueError):
        reset_idle.entries(record, LEVEL, 1.5e-9)


# POST SCRIPT

def test_post_script_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("segment locked 1e-9 2e-9 2e-9 3e-9\nrecord_end 3e-9\nsearch_failures = 0\n")
    assert reset_idle.main(["reset_idle", "reset"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_post_script_fails_when_the_run_stopped_early(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("segment locked 1e-9 2e-9 2e-9 3e-9\n")
    assert reset_idle.main(["reset_idle", "reset"]) == 1


def train_record(names, hold_width, per_train=4, gap=0.65e-9, dropped=()):
    """Segments of four edges each and a record whose every edge starts a hold, except the
    edges listed in dropped, which come too soon after the one before to start their own."""
    segments, edges, start = [], [], 0.5e-9
    for name in names:
        free = (start, start + 1e-9)
        train = (start + 1e-9, start + 1.1e-9 + per_train * gap)
        segments.append({"name": name, "free": free, "train": train})
        edges += [train[0] + 0.1e-9 + k * gap for k in range(per_train)]
        start = train[1]
    stop = start + 0.2e-9
    held = [edge for index, edge in enumerate(edges) if index not in dropped]
    record = reset_record(held, hold_width=hold_width, stop=stop)
    record["din"] = wave([(edge, 100e-12) for edge in edges], stop)[1]
    for name in ["ck3", "ck4", "ck5", "ck6", "ck7", "clk1g", "cal_pat"]:
        record[name] = wave(clock(0.02e-9, PERIOD, stop), stop)[1]
    record["ck0"] = record["xclock.ph0"]
    return record, segments


def test_reset_figures_over_every_train():
    record, segments = train_record(["locked", "spacing", "short", "slow", "fast"], hold_width=162.5e-12)
    figures, table = reset_idle.reset_figures(record, segments)
    assert len(table) == 20
    assert figures["ck1_land_spread_ps"] == pytest.approx(0, abs=0.3)
    assert figures["hold_error_pct"] == pytest.approx(4, abs=0.5)
    assert figures["hold_ps"] == pytest.approx(162.5, abs=0.5)
    assert figures["freq_locked_ghz"] == pytest.approx(4, abs=0.01)
    assert (figures["short_edges_taken"], figures["short_edges_sent"]) == (4, 4)


def test_short_gap_counts_the_edges_taken():
    # edges 9 and 10 are the short check's second and third
    record, segments = train_record(["locked", "spacing", "short", "slow", "fast"], hold_width=150e-12, dropped=(9, 10))
    figures, _ = reset_idle.reset_figures(record, segments)
    assert (figures["short_edges_taken"], figures["short_edges_sent"]) == (2, 4)
    assert figures["hold_error_pct"] == pytest.approx(4, abs=0.5)


def test_a_dropped_edge_in_a_row_train_fails():
    record, segments = train_record(["locked", "spacing", "short", "slow", "fast"], hold_width=150e-12, dropped=(1,))
    with pytest.raises(ValueError):
        reset_idle.reset_figures(record, segments)


def test_runt_figures():
    record, segments = train_record(["offsets", "sweep_ph0", "sweep_ck2"], hold_width=150e-12)
    figures, table = reset_idle.runt_figures(record, segments)
    assert len(table) == 12
    assert figures["min_clk1g_pulse_ps"] == pytest.approx(125, abs=0.5)
    assert figures["min_cal_pat_pulse_ps"] == pytest.approx(125, abs=0.5)
    assert figures["min_clk1g_cycle_ps"] == pytest.approx(250, abs=0.5)
    assert figures["hold_error_pct"] == pytest.approx(4, abs=0.5)


@pytest.mark.parametrize("names", [["locked"], ["locked", "slow", "fast", "spacing"], ["locked", "locked", "slow", "fast", "spacing", "short"]])
def test_reset_figures_need_every_train(names):
    record, segments = train_record(names, hold_width=150e-12)
    with pytest.raises(ValueError):
        reset_idle.reset_figures(record, segments)


def full_idle_record(stop=8e-9, wake=4.3e-9):
    record = idle_record([0.3e-9, 0.3e-9], stop=stop)
    t = record["time"]
    for name in ["ck1", "ck2", "ck3", "ck4", "ck5", "ck6", "ck7"]:
        record[name] = record["ck0"]
    record["clk1g"] = wave(clock(0.05e-9, 1e-9, stop), stop)[1]
    record["i_idac"] = np.where((t > wake) & (t < wake + 0.1e-9), 0.25, 0.3)
    record["cop"] = 0.3 + wave(clock(0.05e-9, PERIOD, stop), stop)[1] * 0.2 / 0.7
    record["dp"] = wave([(start + 20e-12, width) for start, width in clock(0.05e-9, PERIOD, stop)], stop)[1]
    return record


def test_idle_figures_end_to_end():
    record = full_idle_record()
    figures = reset_idle.idle_figures(record, 0.5e-9, PERIOD)
    assert figures["entries"] == 2
    assert figures["unstopped_entries"] == 0
    assert figures["bias_restart_ns"] == pytest.approx(0.1, abs=0.01)
    assert figures["limiter_delay_shift_ps"] == pytest.approx(0, abs=0.3)
    assert figures["min_clk1g_pulse_ps"] == pytest.approx(500, abs=0.5)


def test_idle_post_script_needs_the_idle_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record = full_idle_record()
    t = record["time"]
    names = reset_idle.IDLE_SIGNALS
    with open(tmp_path / "idle.txt", "w") as out:
        out.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for k in range(t.size):
            out.write(" ".join(f"{value:.9e}" for value in [t[k]] + [record[name][k] for name in names]) + "\n")
    log = f"freq_locked_ghz = {1e-9 / PERIOD}\nentries_start_ns = 0.5\nsearch_failures = 0\nrecord_end 8e-9\nwindow_failures = 0\n"
    (tmp_path / "run.log").write_text(log)
    assert reset_idle.main(["reset_idle", "idle"]) == 1
    assert "idle_ua" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log + "idle_ua = 12.5\n")
    assert reset_idle.main(["reset_idle", "idle"]) == 0
    assert "idle_ua = 12.5" in capsys.readouterr().out
