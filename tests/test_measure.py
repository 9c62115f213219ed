import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rxlane import measure

CASES = Path(__file__).parent / "cases"
from rxlane.stimulus import UI


def square_wave(edges, low=0.0, high=0.7, edge_time=2e-12, stop=None, step=0.1e-12):
    """Piecewise-linear wave that starts low and toggles at each listed edge time."""
    times, values = [0.0], [low]
    level = low
    for edge in edges:
        times += [edge - edge_time / 2, edge + edge_time / 2]
        values += [level, high if level == low else low]
        level = values[-1]
    stop = stop or edges[-1] + 100e-12
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times + [stop], values + [level])


def trapezoid_nrz(bits, amplitude, edge_time, first_crossing, step=0.25e-12):
    """Differential NRZ at +-amplitude with linear edges centred on the UI boundaries."""
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        boundary = first_crossing + (index - 1) * UI
        times += [boundary - edge_time / 2, boundary + edge_time / 2]
        values += [levels[index - 1], levels[index]]
    stop = first_crossing + (len(levels) - 1) * UI
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, values)


# WRDATA

@pytest.fixture(scope="module")
def rc_record(tmp_path_factory):
    """Waveforms of the RC deck in tests/cases, from a fresh ngspice run."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_wrdata.sp", folder)
    run = subprocess.run([ngspice, "-b", "rc_wrdata.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "error" not in (run.stdout + run.stderr).lower()
    return folder / "rc_wrdata.txt"


def test_read_wrdata_ngspice_run(rc_record):
    data = measure.read_wrdata(rc_record)
    assert list(data) == ["time", "v(in)", "v(out)", "i(V1)"]
    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(8e-9)

    # one time constant after the step
    assert np.interp(1.51e-9, t, data["v(out)"]) == pytest.approx(0.7 * (1 - np.exp(-1)), rel=0.01)

    # source delivers power while the capacitor charges
    charging = (t > 0.6e-9) & (t < 3e-9)
    expected = -(data["v(in)"] - data["v(out)"]) / 1e3
    assert np.all(data["i(V1)"][charging] < 0)
    assert np.allclose(data["i(V1)"][charging], expected[charging], rtol=1e-3)


GARBLED = {
    "empty": ("", "empty"),
    "header only": (" time v(out)\n", "no data rows"),
    "no header": (" 0.0 1.0\n 1e-12 2.0\n", "header"),
    "wrong scale": (" frequency v(out)\n 1.0 2.0\n", "header"),
    "ragged row": (" time v(out)\n 0.0 1.0\n 1e-12\n", "fields"),
    "extra field": (" time v(out)\n 0.0 1.0\n 1e-12 2.0 3.0\n", "fields"),
    "non-numeric": (" time v(out)\n 0.0 1.0\n 1e-12 abc\n", "non-numeric"),
    "nan": (" time v(out)\n 0.0 1.0\n 1e-12 nan\n", "non-finite"),
    "second plot": (" time v(out)\n 0.0 1.0\n 1e-12 2.0\n 0.0 1.0\n", "does not increase"),
    "repeated name": (" time v(out) v(out)\n 0.0 1.0 1.0\n", "repeated"),
}


@pytest.mark.parametrize("text, message", GARBLED.values(), ids=GARBLED.keys())
def test_read_wrdata_rejects_garbled_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


# EDGES AND FREQUENCY

def test_crossings_of_sine():
    frequency = 4e9
    t = np.arange(0, 1e-9, 0.1e-12)
    v = np.sin(2 * np.pi * frequency * t)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert np.allclose(rises, (np.arange(4) + 1 / 12) / frequency, atol=0.05e-12)
    assert np.allclose(falls, (np.arange(4) + 5 / 12) / frequency, atol=0.05e-12)


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([], [], "rise"),
])
def test_crossings_rejects_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


def test_frequency_and_period_jitter():
    periods = np.tile([240e-12, 260e-12], 10)
    t, v = square_wave(100e-12 + np.cumsum(np.concatenate([[0], np.repeat(periods / 2, 2)])))
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-4)
    assert measure.period_jitter(t, v, 0.35) == pytest.approx(10e-12, rel=1e-3)


def test_frequency_needs_two_rising_edges():
    t, v = square_wave([100e-12, 200e-12])
    with pytest.raises(ValueError, match="two rising"):
        measure.frequency(t, v, 0.35)


def test_min_pulse_finds_runt_in_either_order():
    # pulses alternate high and low, 125 ps except for a 30 ps high and a 50 ps low
    normal = [125e-12] * 6
    for pulses in (normal + [30e-12, 50e-12], [30e-12, 50e-12] + normal):
        t, v = square_wave(100e-12 + np.cumsum([0] + pulses))
        high, low = measure.min_pulse(t, v, 0.35)
        assert high == pytest.approx(30e-12, abs=0.05e-12)
        assert low == pytest.approx(50e-12, abs=0.05e-12)


def test_min_pulse_needs_complete_pulses():
    t, v = square_wave([100e-12, 300e-12])
    with pytest.raises(ValueError, match="complete"):
        measure.min_pulse(t, v, 0.35)


# SAMPLING

def test_sample_ramp():
    t = np.linspace(0, 1e-9, 11)
    bits = measure.sample(t, t / 1e-9, [0.2e-9, 0.7e-9, 0.49e-9, 0.51e-9], 0.5)
    assert bits.tolist() == [0, 1, 0, 1]


def test_sample_rejects_times_outside_record():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.sample(t, t, [1.1e-9], 0.5)


def test_words_to_stream_oldest_bit_first():
    words = np.array([[1, 0, 0], [0, 1, 1]])
    assert measure.words_to_stream(words).tolist() == [1, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("words", [[1, 0, 1], [[0, 2]], [[]], [[0.5, 1]]])
def test_words_to_stream_rejects_bad_words(words):
    with pytest.raises(ValueError):
        measure.words_to_stream(words)


# PRBS7 CHECK

def test_prbs7_reference_is_maximal_length():
    sequence = measure.prbs7_reference().astype(int)
    assert sequence.size == 127 and sequence.sum() == 64
    doubled = np.tile(sequence, 2)
    for n in range(7, 254):
        assert doubled[n] == doubled[n - 6] ^ doubled[n - 7]
    for shift in range(1, 127):
        assert not np.array_equal(np.roll(sequence, shift), sequence)


def test_compare_prbs7_finds_offset_polarity_and_errors():
    stream = np.tile(measure.prbs7_reference(), 6)[37:37 + 600].copy()
    assert measure.compare_prbs7(stream) == (0, 600, 37, False)
    assert measure.compare_prbs7(1 - stream) == (0, 600, 37, True)

    stream[[3, 200, 599]] ^= 1
    assert measure.compare_prbs7(stream) == (3, 600, 37, False)


def test_compare_prbs7_rejects_reversed_polynomial():
    # x^7 + x + 1 is the time-reversed sequence, never a shift of x^7 + x^6 + 1
    reversed_sequence = np.tile(measure.prbs7_reference()[::-1], 3)
    errors, checked, _, _ = measure.compare_prbs7(reversed_sequence)
    assert errors > 0.2 * checked


def test_compare_prbs7_short_stream_still_counts():
    errors, checked, offset, inverted = measure.compare_prbs7(measure.prbs7_reference()[10:30])
    assert (errors, checked, offset, inverted) == (0, 20, 10, False)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [[0, 1]]])
def test_compare_prbs7_rejects_bad_stream(bits):
    with pytest.raises(ValueError):
        measure.compare_prbs7(bits)


# EYE

EYE_BITS = np.tile(measure.prbs7_reference(), 2)


@pytest.mark.parametrize("first_crossing", [80e-12, 93e-12])
def test_eye_width_trapezoid(first_crossing):
    # edges sweep 0.2 Vppd in 40 ps, so a 60 mV contour loses 6 ps each side
    t, v = trapezoid_nrz(EYE_BITS, 0.1, 40e-12, first_crossing)
    expected = (UI - 2 * 6e-12) / UI
    assert measure.eye_width(t, v, UI, 0.060, 0.0) == pytest.approx(expected, abs=0.005)
    assert measure.eye_width(t, v, UI, 0.120, 0.0) == pytest.approx((UI - 24e-12) / UI, abs=0.005)


def test_eye_width_explicit_centre():
    t, v = trapezoid_nrz(EYE_BITS, 0.1, 40e-12, 80e-12)
    centre = 80e-12 + UI / 2
    assert measure.eye_width(t, v, UI, 0.060, 0.0, centre=centre) == pytest.approx(0.808, abs=0.005)

    # 10 ps late, the window starts inside the eye and ends 6 ps short of the crossing
    late = measure.eye_width(t, v, UI, 0.060, 0.0, centre=centre + 10e-12)
    assert late == pytest.approx((UI - 16e-12) / UI, abs=0.005)


def test_eye_width_closed_eye_is_zero():
    t, v = trapezoid_nrz(EYE_BITS, 0.1, 40e-12, 80e-12)
    assert measure.eye_width(t, v, UI, 0.25, 0.0) == 0.0


def test_eye_width_ignores_record_before_start():
    t, v = trapezoid_nrz(EYE_BITS, 0.1, 40e-12, 80e-12)
    early = t < 2e-9
    v = np.where(early, 0.01 * np.sign(v), v)
    assert measure.eye_width(t, v, UI, 0.060, 0.0) == 0.0
    assert measure.eye_width(t, v, UI, 0.060, 2.1e-9) == pytest.approx(0.808, abs=0.005)


def test_eye_width_counts_weak_bits_at_end_of_record():
    # the last six whole bits swing a quarter of the rest, so ones and zeros there are 50 mV apart
    t, v = trapezoid_nrz(EYE_BITS, 0.1, 40e-12, 80e-12)
    weak_from = 80e-12 + (EYE_BITS.size - 8) * UI
    weak = t > weak_from
    assert len(set(EYE_BITS[-8:-1])) == 2
    assert measure.eye_width(t, np.where(weak, 0.25 * v, v), UI, 0.060, 0.0) == 0.0
    assert measure.eye_width(t, v, UI, 0.060, 0.0) == pytest.approx(0.808, abs=0.005)


@pytest.mark.parametrize("bits", [np.ones(40), np.zeros(40)])
def test_eye_width_needs_ones_and_zeros(bits):
    t, v = trapezoid_nrz(bits, 0.1, 40e-12, 80e-12)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, UI, 0.060, 0.0)


def test_eye_width_rejects_bad_arguments():
    t, v = trapezoid_nrz(EYE_BITS, 0.1, 40e-12, 80e-12)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, 0.0, 0.060, 0.0)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, UI, -0.060, 0.0)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, UI, 0.060, t[-1] + 1e-9)


# SUPPLY POWER

def test_power_and_energy_constant_draw():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, -1e-3)
    assert measure.power_mw(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7)
    assert measure.energy_per_bit(t, current, 0.7, 1e-9, 9e-9, 16e9) == pytest.approx(0.04375)


def test_power_uses_window_only():
    t = np.array([0, 1e-9, 1.001e-9, 2e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    vdd = np.full(t.size, 0.7)
    assert measure.power_mw(t, current, vdd, 0.5e-9, 0.9e-9) == pytest.approx(0.7)
    assert measure.power_mw(t, current, vdd, 1.5e-9, 2e-9) == pytest.approx(2.1)


def test_power_rejects_absorbing_supply():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="sign"):
        measure.power_mw(t, np.full(t.size, 1e-3), 0.7, 0, 10e-9)


def test_power_rejects_window_outside_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="window"):
        measure.power_mw(t, np.full(t.size, -1e-3), 0.7, 0, 11e-9)


def test_energy_of_rc_charge_from_ngspice(rc_record):
    # charging C to V through R draws C V^2 from the source
    data = measure.read_wrdata(rc_record)
    energy = measure.energy_per_bit(data["time"], data["i(V1)"], data["v(in)"], 0, 8e-9, 1 / 8e-9)
    assert energy == pytest.approx(1e-12 * 0.7**2 * 1e12, rel=0.02)


# WORST CASE

def test_worst_skew_in_both_orders():
    assert measure.worst([1e-12, -5e-12, 3e-12]) == (1, -5e-12)
    assert measure.worst([3e-12, -5e-12, 1e-12][::-1]) == (1, -5e-12)
    assert measure.worst([-5e-12, 1e-12, 3e-12]) == (0, -5e-12)
    assert measure.worst([1e-12, 3e-12, -5e-12]) == (2, -5e-12)


def test_worst_smallest_eye_in_both_orders():
    def narrowest(width):
        return -width

    assert measure.worst([0.5, 0.42, 0.6], key=narrowest) == (1, 0.42)
    assert measure.worst([0.6, 0.7, 0.42], key=narrowest) == (2, 0.42)
    assert measure.worst([0.42, 0.7, 0.6], key=narrowest) == (0, 0.42)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


def test_read_wrdata_keeps_last_of_repeated_times(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-12 2.0\n 1e-12 3.0\n 2e-12 4.0\n")
    data = measure.read_wrdata(path)
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]
    assert list(data["v(out)"]) == [1.0, 3.0, 4.0]


# PRBS7 ERROR FLAGS

def test_prbs7_errors_flags_the_flipped_bits():
    stream = np.tile(measure.prbs7_reference(), 2)[20:220].copy()
    stream[[5, 150]] ^= 1
    errors, checked, offset, inverted = measure.compare_prbs7(stream)
    flags = measure.prbs7_errors(stream, offset, inverted)
    assert np.flatnonzero(flags).tolist() == [5, 150]
    assert flags.sum() == errors


def test_prbs7_errors_inverted_stream():
    stream = 1 - np.tile(measure.prbs7_reference(), 2)[3:140]
    _, _, offset, inverted = measure.compare_prbs7(stream)
    assert inverted and offset == 3
    assert not measure.prbs7_errors(stream, offset, inverted).any()
    assert measure.prbs7_errors(stream, offset, False).all()


@pytest.mark.parametrize("offset", [-1, 127])
def test_prbs7_errors_rejects_bad_offset(offset):
    with pytest.raises(ValueError, match="offset"):
        measure.prbs7_errors(measure.prbs7_reference(), offset, False)


# DATA VALID WINDOW

def test_valid_margins_known_answer():
    # clock rises every 1 ns from 0.5 ns; the data move 30 ps before and 200 ps after edges
    clock_edges = [0.5e-9 + k * 1e-9 for k in range(5)]
    clock_t, clock = square_wave([edge + offset for edge in clock_edges for offset in (0, 0.5e-9)], stop=5e-9)
    early_t, early = square_wave([edge - 30e-12 for edge in clock_edges], stop=5e-9)
    late_t, late = square_wave([edge + 200e-12 for edge in clock_edges], stop=5e-9)
    assert np.array_equal(clock_t, early_t) and np.array_equal(clock_t, late_t)
    edges, setup, hold = measure.valid_margins(clock_t, clock, [early, late], 0.35)
    assert edges == pytest.approx(clock_edges[1:4], abs=0.1e-12)
    assert setup[:, 0] == pytest.approx([30e-12] * 3, abs=0.2e-12)
    assert hold[:, 0] == pytest.approx([970e-12] * 3, abs=0.2e-12)
    assert setup[:, 1] == pytest.approx([800e-12] * 3, abs=0.2e-12)
    assert hold[:, 1] == pytest.approx([200e-12] * 3, abs=0.2e-12)


def test_valid_margins_still_signal_gets_whole_period():
    clock_t, clock = square_wave([0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9], stop=4e-9)
    _, setup, hold = measure.valid_margins(clock_t, clock, [np.zeros(clock_t.size)], 0.35)
    assert setup[:, 0] == pytest.approx([1e-9], abs=0.2e-12)
    assert hold[:, 0] == pytest.approx([1e-9], abs=0.2e-12)


def test_valid_margins_needs_three_edges_and_signals():
    clock_t, clock = square_wave([0.5e-9, 1e-9, 1.5e-9], stop=2e-9)
    with pytest.raises(ValueError, match="three rising"):
        measure.valid_margins(clock_t, clock, [clock], 0.35)
    with pytest.raises(ValueError, match="no signals"):
        measure.valid_margins(clock_t, clock, [], 0.35)
