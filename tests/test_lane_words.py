import numpy as np
import pytest

from rxlane import lane, lane_deck, measure

VDD = 0.7
STEP = 1e-12
WORD = lane.WORD_BITS * lane.UI


def record(words=12, launch=30e-12, invert=False, drop=(), late_bit=None):
    """clk1g rising every 1 ns and d[15:0] carrying PRBS7, each word launched after its edge.

    drop leaves out clk1g edges; late_bit launches that bit of word 5 only 10 ps before the edge that samples it.
    """
    t = np.arange(0, (words + 2) * WORD, STEP)
    edges = [(k + 1) * WORD for k in range(words) if k not in drop]
    clock = np.zeros(t.size)
    for edge in edges:
        clock[(t >= edge) & (t < edge + WORD / 2)] = VDD
    stream = np.tile(measure.prbs7_reference(), 3)[: (words + 1) * lane.WORD_BITS]
    if invert:
        stream = 1 - stream
    data = {"time": t, "v(clk1g)": clock}
    for bit in range(lane.WORD_BITS):
        level = np.zeros(t.size)
        for k in range(words + 1):
            start = k * WORD + launch
            if late_bit is not None and bit == late_bit and k == 5:
                start = (k + 1) * WORD - 10e-12
            level[(t >= start)] = VDD * stream[k * lane.WORD_BITS + bit]
        data[f"v(d{bit})"] = level
    return t, data


def test_clean_words_have_no_error():
    t, data = record()
    result = lane.word_check(t, data, VDD, 1.5e-9, t[-1])
    assert result["bit_errors"] == 0
    assert result["missing_words"] == 0
    assert result["bits_checked"] >= 8 * lane.WORD_BITS
    assert result["hold_margin_ps"] == pytest.approx(30, abs=1.5)


def test_inverted_words_count_as_errors():
    t, data = record(invert=True)
    result = lane.word_check(t, data, VDD, 1.5e-9, t[-1])
    assert result["bit_errors"] == result["bits_checked"]


def test_missing_word_counts_sixteen():
    t, data = record(drop=(6,))
    result = lane.word_check(t, data, VDD, 1.5e-9, t[-1])
    assert result["missing_words"] == 1
    assert result["bit_errors"] >= lane.WORD_BITS


def test_bit_inside_setup_window_counts():
    stream = np.tile(measure.prbs7_reference(), 3)
    moving = [bit for bit in range(lane.WORD_BITS) if stream[4 * lane.WORD_BITS + bit] != stream[5 * lane.WORD_BITS + bit]]
    t, data = record(late_bit=moving[0])
    result = lane.word_check(t, data, VDD, 1.5e-9, t[-1])
    assert result["timing_errors"] >= 1
    assert result["bit_errors"] >= 1
    assert result["setup_margin_ps"] < lane.LOGIC_SETUP * 1e12


def test_lane_ports_follow_the_netlist():
    text = (lane.spice.ROOT / "circuits/lane/rx_lane.sp").read_text()
    header = text[text.index(".subckt rx_lane "):].split("\n")
    words = header[0].split()[2:]
    for line in header[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    assert words == lane_deck.LANE_PORTS


# WAKE CASE

def control_source(lines, pin):
    return next(line for line in lines if line.startswith(f"V{pin} "))


def test_wake_deck_starts_in_idle_and_wakes():
    lines = lane_deck.bench_lines(wake_at=1e-9, resets_off_at=14e-9)
    assert control_source(lines, "idle") == "Vidle idle_src 0 pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0)"
    assert "pwl(0 {vdd} 1.4e-08 {vdd} 1.402e-08 0)" in control_source(lines, "rst_en")


def test_idle_deck_still_enters_idle():
    lines = lane_deck.bench_lines(idle_at=2e-9)
    assert control_source(lines, "idle") == "Vidle idle_src 0 pwl(0 0 2e-09 0 2.02e-09 {vdd})"


def test_wake_window_holds_thirteen_words():
    start, end = lane.WAKE_COMPARE
    assert (end - start) / WORD == pytest.approx(13)
    assert lane.WAKE_AT < lane.WAKE_RESETS_OFF < start
