import numpy as np
import pytest

from rxlane import dline

VDD = 0.7
PS = 1e-12


def ramps(t, edges, low=0.0, high=VDD):
    """A node that starts low and moves linearly over (start, duration, target) edges."""
    v = np.full(t.size, low)
    level = low
    for start, duration, target in edges:
        rising = np.clip((t - start) / duration, 0, 1)
        v = np.where(t >= start, level + (target - level) * rising, v)
        level = target
    return v


# NODE EDGES

def test_node_edges_times_swings_and_a_weak_pulse():
    t = np.arange(0, 1000 * PS, 0.05 * PS)
    # full rise over 20 ps (12 ps from 20 to 80 %), full fall over 30 ps (18 ps), then a
    # pulse that reaches only 60 % of vdd
    v = ramps(t, [(100 * PS, 20 * PS, VDD), (300 * PS, 30 * PS, 0.0), (500 * PS, 12 * PS, 0.6 * VDD),
                  (560 * PS, 12 * PS, 0.0)])
    result = dline.node_edges(t, v, VDD, 0, 1000 * PS)
    assert result["count"] == 4
    assert sorted(result["edges"] / PS) == pytest.approx([12, 18], abs=0.01)
    assert result["incomplete"] == 2
    assert result["swings"].min() == pytest.approx(0.6 * VDD, rel=1e-3)
    assert result["swings"].max() == pytest.approx(VDD, rel=1e-3)


def test_node_edges_on_an_inverted_node():
    t = np.arange(0, 600 * PS, 0.05 * PS)
    v = ramps(t, [(0, 1 * PS, VDD), (100 * PS, 30 * PS, 0.0), (300 * PS, 20 * PS, VDD)])
    result = dline.node_edges(t, v, VDD, 50 * PS, 600 * PS)
    assert result["count"] == 2
    assert sorted(result["edges"] / PS) == pytest.approx([12, 18], abs=0.01)
    assert result["incomplete"] == 0


def test_overshoot_is_no_swing():
    t = np.arange(0, 600 * PS, 0.05 * PS)
    # a rise that overshoots by 6 % of vdd and settles back
    v = ramps(t, [(100 * PS, 20 * PS, 1.06 * VDD), (125 * PS, 20 * PS, VDD)])
    result = dline.node_edges(t, v, VDD, 0, 600 * PS)
    assert result["swings"] == pytest.approx([1.06 * VDD], rel=1e-3)


def test_node_edges_needs_a_record_in_the_window():
    t = np.arange(0, 100 * PS, 1 * PS)
    with pytest.raises(ValueError, match="no record"):
        dline.node_edges(t, np.zeros(t.size), VDD, 200 * PS, 300 * PS)


# PRBS SEGMENTS

def _segment_record(lose_one):
    t = np.arange(0, 2000 * PS, 0.1 * PS)
    edges = [(200 * PS, 1), (262.5 * PS, 0), (500 * PS, 1), (625 * PS, 0)]
    data = ramps(t, [(time, 15 * PS, VDD * level) for time, level in edges])
    good = ramps(t, [(0, 1 * PS, VDD)] + [(time + 150 * PS, 20 * PS, VDD * (1 - level)) for time, level in edges])
    # the weak node loses the single bit: its first pulse stops at 40 % of vdd
    weak_edges = [(350 * PS, 20 * PS, 0.4 * VDD), (412.5 * PS, 20 * PS, 0.0)] if lose_one else \
        [(350 * PS, 20 * PS, VDD), (412.5 * PS, 20 * PS, 0.0)]
    weak = ramps(t, weak_edges + [(650 * PS, 25 * PS, VDD), (775 * PS, 25 * PS, 0.0)])
    return {"time": t, "v(inp)": data, "v(inn)": VDD - data, "v(xdut.good)": good, "v(xdut.weak)": weak}


def test_segment_counts_lost_edges_and_finds_the_worst_node():
    record = _segment_record(lose_one=True)
    segments = [{"code": 0, "start": 100 * PS, "end": 1900 * PS, "sent": 4}]
    figures, swing_at, edge_at = dline.segment_figures(record, VDD, segments)
    assert figures["edges_sent"] == 4
    assert figures["edges_lost"] == 2
    assert figures["edges_passed"] == 2
    assert figures["min_swing_pct"] == pytest.approx(40, abs=0.1)
    assert figures["max_edge_ps"] == pytest.approx(15, abs=0.05)
    assert "weak" in swing_at and "weak" in edge_at

    # the same worst whichever node comes first
    swapped = {key: record[key] for key in ("time", "v(inp)", "v(inn)", "v(xdut.weak)", "v(xdut.good)")}
    assert dline.segment_figures(swapped, VDD, segments)[0] == figures


def test_segment_passes_every_edge():
    figures = dline.segment_figures(_segment_record(lose_one=False), VDD,
                                    [{"code": 0, "start": 100 * PS, "end": 1900 * PS, "sent": 4}])[0]
    assert figures["edges_lost"] == 0 and figures["incomplete_edges"] == 0
    assert figures["min_swing_pct"] == pytest.approx(100, abs=0.1)
    assert figures["max_edge_ps"] == pytest.approx(15, abs=0.05)


def test_a_late_edge_counts_across_segments():
    # the good node's last edge lands after the first segment's end, inside the second
    record = _segment_record(lose_one=False)
    segments = [{"code": 0, "start": 100 * PS, "end": 600 * PS, "sent": 3},
                {"code": 64, "start": 600 * PS, "end": 1900 * PS, "sent": 1}]
    figures = dline.segment_figures(record, VDD, segments)[0]
    assert figures["edges_sent"] == 4 and figures["edges_lost"] == 0


def test_segment_input_must_match_the_edges_sent():
    with pytest.raises(ValueError, match="edges sent"):
        dline.segment_figures(_segment_record(lose_one=False), VDD,
                              [{"code": 0, "start": 100 * PS, "end": 1900 * PS, "sent": 6}])


# CODE STEPS

CODES = [0, 15, 16, 31, 32, 47, 48, 49, 50, 63, 64, 79, 80, 95, 96, 111, 112, 127]


def _delay(code, edge):
    # 1 ps a code, 0.3 ps into tap 4, 2.5 ps into code 50 on falling edges only, falls 3 ps slower
    delay = 200 + code * 1.0 - (0.7 if code >= 64 else 0) + (1.5 if edge == "fall" and code >= 50 else 0)
    return (delay + (3 if edge == "fall" else 0)) * PS


def _step_record(codes, lose=None):
    window = 150 * PS
    starts = [1000 * PS + k * window for k in range(len(codes))]
    t = np.arange(0, starts[-1] + 800 * PS, 0.1 * PS)
    inputs, outputs = [], []
    for index, (start, code) in enumerate(zip(starts, codes)):
        inputs += [(start, 1), (start + 62.5 * PS, 0)]
        if index != lose:
            outputs += [(start + _delay(code, "rise"), 1), (start + 62.5 * PS + _delay(code, "fall"), 0)]
    data = ramps(t, [(time - 5 * PS, 10 * PS, VDD * level) for time, level in inputs])
    out = ramps(t, [(time - 5 * PS, 10 * PS, VDD * level) for time, level in sorted(outputs)])
    record = {"time": t, "v(inp)": data, "v(inn)": VDD - data, "v(outp)": out, "v(outn)": VDD - out}
    windows = [{"code": code, "start": start - 5 * PS} for code, start in zip(codes, starts)]
    return record, windows, starts[-1] + window


def test_steps_known_answer():
    record, windows, end = _step_record(CODES)
    delays = dline.window_delays(record, windows, end)
    assert delays["rise"][0] == pytest.approx(200 * PS, abs=0.01 * PS)
    assert delays["fall"][0] == pytest.approx(203 * PS, abs=0.01 * PS)
    figures = dline.step_figures(CODES, delays)
    assert figures["fine_step_max_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["fine_step_min_ps"] == pytest.approx(0.3, abs=0.01)
    assert figures["boundary_step_min_ps"] == pytest.approx(0.3, abs=0.01)
    assert figures["delay_min_ps"] == pytest.approx(201.5, abs=0.01)
    assert figures["delay_max_ps"] == pytest.approx(200 + 127 - 0.7 + (1.5 + 3) / 2, abs=0.01)
    assert figures["tap_ps"] == pytest.approx((127 - 0.7 + 0.75) / 127 * 16, abs=0.01)


def test_steps_pick_the_worst_edge_in_either_order():
    record, windows, end = _step_record(CODES)
    delays = dline.window_delays(record, windows, end)
    swapped = {"rise": delays["fall"], "fall": delays["rise"]}
    assert dline.step_figures(CODES, swapped) == dline.step_figures(CODES, delays)


def test_steps_need_every_tap_boundary():
    codes = [code for code in CODES if code not in (95, 96)]
    record, windows, end = _step_record(codes)
    with pytest.raises(ValueError, match="6 of the 7 tap boundaries"):
        dline.step_figures(codes, dline.window_delays(record, windows, end))


def test_a_lost_edge_in_the_steps_fails():
    record, windows, end = _step_record(CODES, lose=4)
    with pytest.raises(ValueError, match="at the output"):
        dline.window_delays(record, windows, end)


# RUN LOG AND DRAW

LOG = """segment 0 1.03E-09 3.18E-09 10
drawn n.xdut.xp.xt0a.np
drawn n.xdut.xp.xt0a.nn
window 0 8.5E-09
window 15 8.8E-09
sweep_end 9.2E-09
Total analysis time (seconds) = 412.5
"""


def test_log_reads_segments_windows_and_draw():
    events = dline.read_log(LOG)
    assert events["segments"] == [{"code": 0, "start": 1.03e-9, "end": 3.18e-9, "sent": 10}]
    assert [window["code"] for window in events["windows"]] == [0, 15]
    assert events["sweep_end"] == pytest.approx(9.2e-9)
    assert events["drawn"] == ["n.xdut.xp.xt0a.np", "n.xdut.xp.xt0a.nn"]
    assert dline.analysis_seconds(LOG) == pytest.approx(412.5)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("segment 0 1.03E-09 3.18E-09 10\n", ""), "no segment"),
    (LOG.replace("3.18E-09 10", "3.18E-09"), "garbled"),
    (LOG.replace("window 15 8.8E-09", "window 15 8.4E-09"), "out of order"),
    (LOG.replace("sweep_end 9.2E-09\n", ""), "no code windows"),
])
def test_log_garbled_or_short_fails(text, message):
    with pytest.raises(ValueError, match=message):
        dline.read_log(text)


def test_log_without_analysis_time_fails():
    with pytest.raises(ValueError, match="analysis time"):
        dline.analysis_seconds(LOG.replace("Total analysis time (seconds) = 412.5", ""))


def test_draw_must_reach_every_device_once():
    expected = ["n.xdut.a.np", "n.xdut.a.nn", "n.xdut.b.np"]
    assert dline.check_draw(expected, expected) == 3
    with pytest.raises(ValueError, match="1 devices missed"):
        dline.check_draw(expected[:2], expected)
    with pytest.raises(ValueError, match="1 unknown"):
        dline.check_draw(expected + ["n.xdut.c.np"], expected)
    with pytest.raises(ValueError, match="1 drawn twice"):
        dline.check_draw(expected + expected[:1], expected)
