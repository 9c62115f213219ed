import dataclasses

import numpy as np
import pytest

from model import convert_line
from model.params import LINE_CODES, Params
from model.plant import Lane

PINS = {"band": 8, "dac": 512, "crs": 5, "dly": 9, "half": 0, "rst_en": 0, "sel8": 0, "cal": 0, "idle": 0, "cp_gain": 1}


@pytest.fixture
def params():
    return dataclasses.replace(Params.for_corner("tt"), band_hz=[4e9] * 16, landing_s=[0.0] * 16)


# PARAMETER FILES

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_every_corner_file_loads_and_says_where_it_comes_from(name):
    path = Params.for_corner(name)
    first = open(f"model/corners/{name}.toml").readline()
    assert first.startswith("# ")
    assert path.corner == name


def test_parameter_file_with_a_missing_or_unknown_key_fails(tmp_path):
    text = open("model/corners/tt.toml").read()
    missing = tmp_path / "missing.toml"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("half_section_s")))
    with pytest.raises(ValueError, match="half_section_s"):
        Params.load(missing)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text(text + "tap_count = 8\n")
    with pytest.raises(ValueError, match="tap_count"):
        Params.load(unknown)
    with pytest.raises(FileNotFoundError):
        Params.for_corner("sf")


def test_straight_fit_converts_to_a_table_once(tmp_path):
    lines = [line for line in open("model/corners/tt.toml").read().splitlines()
             if not line.startswith(("line_s", "half_section_s"))]
    lines[0] = "# Generated for the test"
    lines += ["line_base_s = 1.8e-10", "coarse_tap_s = 1.6e-11", "fine_step_s = 1.9e-12"]
    path = tmp_path / "old.toml"
    path.write_text("\n".join(lines) + "\n")
    convert_line.convert(path)
    converted = Params.load(path)
    assert converted.line_s[0] == pytest.approx(180e-12)
    assert converted.line_s[16] - converted.line_s[0] == pytest.approx(16e-12)
    assert converted.line_s[127] == pytest.approx(180e-12 + 127e-12)
    assert converted.half_section_s == pytest.approx(converted.period_s / 8)
    assert path.read_text().startswith("# Generated for the test, with its line converted by")
    with pytest.raises(ValueError, match="no straight-fit line"):
        convert_line.convert(path)


def test_dac_ends_and_skew_known_answer(params):
    assert params.dac_ratio(0) == pytest.approx(1 + params.dac_low_pct / 100)
    assert params.dac_ratio(1023) == pytest.approx(1 + params.dac_high_pct / 100)
    assert params.dac_ratio(512) == 1.0

    # a 1 ps code step, a 40 ps half section taken at a 200 ps period, latency 300 ps with no ring part
    table = dataclasses.replace(params, line_s=[200e-12 + code * 1e-12 for code in range(LINE_CODES)],
                                half_section_s=40e-12, period_s=200e-12, reset_latency_s=300e-12, hold_ratio=1e-9,
                                wake_line_ratio=1.05, wake_detector_ratio=1.0)
    assert table.skew_s(37, 0, 200e-12) == pytest.approx(-63e-12)
    assert table.skew_s(38, 0, 200e-12) - table.skew_s(37, 0, 200e-12) == pytest.approx(1e-12)
    # the half section scales with the period, and ck2 comes T/8 after ck1: 287 - (275 + 31.25) - 31.25 ps
    assert table.line_delay_s(37, 1, 250e-12) - table.line_delay_s(37, 0, 250e-12) == pytest.approx(50e-12)
    assert table.skew_s(37, 1, 250e-12) == pytest.approx(-50.5e-12)
    assert table.skew_s(100, 0, 200e-12, "wake") == pytest.approx(300e-12 * 1.05 - 300e-12)


@pytest.mark.parametrize("code, half, condition", [(128, 0, "train"), (-1, 0, "train"), (3.5, 0, "train"),
                                                   (3, 2, "train"), (3, 0, "hot")])
def test_skew_refuses_a_code_mode_or_condition_out_of_range(params, code, half, condition):
    with pytest.raises(ValueError):
        params.skew_s(code, half, 250e-12, condition)


def test_line_table_must_have_every_code_positive_and_monotonic(params):
    line = list(params.line_s)
    with pytest.raises(ValueError, match="128 entries"):
        dataclasses.replace(params, line_s=line[:-1])
    with pytest.raises(ValueError, match="positive"):
        dataclasses.replace(params, line_s=[0.0] + line[1:])
    falling = list(line)
    falling[40] = line[39] - 0.1e-12
    with pytest.raises(ValueError, match="code 40 is 0.100 ps shorter than code 39"):
        dataclasses.replace(params, line_s=falling)
    flat = [line[0]] * LINE_CODES
    assert dataclasses.replace(params, line_s=flat).line_delay_s(127, 0, 250e-12) == line[0]


# THE LANE'S PINS AND OUTPUTS

def test_step_returns_the_contract(params):
    lane = Lane(params, seed=1)
    out = lane.step(PINS)
    assert set(out) >= {"d", "e", "period_s", "clock", "freq_hz", "phase_ui", "skew_ps", "slipped"}
    assert 0 <= out["d"] < 1 << 16 and 0 <= out["e"] < 1 << 16
    assert out["clock"] and out["period_s"] > 0.9e-9
    assert lane.time_s == pytest.approx(out["period_s"])


@pytest.mark.parametrize("pin, value", [("band", 16), ("dac", -1), ("cp_gain", 4), ("half", 0.5)])
def test_bad_pins_fail(params, pin, value):
    with pytest.raises(ValueError, match=pin):
        Lane(params).step({**PINS, pin: value})
    with pytest.raises(ValueError, match="missing"):
        Lane(params).step({name: value for name, value in PINS.items() if name != "idle"})


def test_idle_stops_the_clock_and_wake_restarts_it(params):
    lane = Lane(params, seed=1)
    lane.step(PINS)
    out = lane.step({**PINS, "idle": 1})
    assert not out["clock"] and out["d"] == 0
    out = lane.step(PINS)
    assert out["clock"] and out["period_s"] > params.restart_s


def test_wake_condition_moves_frequency_and_skew(params):
    lane = Lane(params, seed=1)
    train = lane.step(PINS)
    lane.set_condition("wake")
    wake = lane.step(PINS)
    assert wake["freq_hz"] / train["freq_hz"] == pytest.approx(params.wake_ratio, rel=0.01)
    assert wake["skew_ps"] != pytest.approx(train["skew_ps"])
    with pytest.raises(ValueError):
        lane.set_condition("hot")


def codes_at(params, skew):
    """Coarse and fine pins of the code whose reset-to-data skew at 4 GHz is nearest skew."""
    code = min(range(LINE_CODES), key=lambda code: abs(params.skew_s(code, 0, 250e-12) - skew))
    return code >> 4, code & 15


@pytest.mark.parametrize("skew, early", [(-8e-12, 1), (8e-12, 0)])
def test_cal_edge_sample_tells_early_from_late(params, skew, early):
    # a short line brings the data edge before the reset-aligned clock, so the e bit shows the new level
    lane = Lane(params, seed=1)
    crs, dly = codes_at(params, skew)
    pins = {**PINS, "crs": crs, "dly": dly, "cal": 1}
    samples = []
    for _ in range(40):
        out = lane.step(pins)
        bits = [(out["d"] >> k) & 1 for k in range(16)]
        samples += [(out["e"] >> (k - 1)) & 1 for k in range(1, 16) if bits[k - 1] == 0 and bits[k] == 1]
    assert len(samples) >= 15
    assert sum(samples) == (len(samples) if early else 0)


def test_resets_slip_bits_and_track_does_not(params):
    lane = Lane(params, seed=5, start_offset_pct=0.0)
    crs, dly = codes_at(params, 0.0)
    pins = {**PINS, "crs": crs, "dly": dly}
    with_resets = sum(lane.step({**pins, "rst_en": 1})["slipped"] for _ in range(100))
    for _ in range(5):
        lane.step(pins)                 # the cycle of the last reset
    without = sum(lane.step(pins)["slipped"] for _ in range(100))
    assert with_resets > 0
    assert without == 0


def test_half_speed_reads_no_edges(params):
    lane = Lane(params, seed=1)
    out = lane.step({**PINS, "half": 1})
    assert out["e"] == 0


@pytest.mark.parametrize("pause", ["resets off", "idle"])
def test_time_never_runs_back_when_resets_return(params, pause):
    """Data edges that pass while the resets are off, or while the lane idles, must not start a reset once
    the resets return; one would land in the past and step the lane's time backwards."""
    lane = Lane(params, seed=1)
    on = {**PINS, "rst_en": 1}
    off = {**PINS, "rst_en": 0} if pause == "resets off" else {**PINS, "rst_en": 1, "idle": 1}
    times = []
    for pins in [on] * 50 + [off] * 400 + [on] * 50:
        lane.step(pins)
        times.append(lane.time_s)
    assert np.all(np.diff(times) > 0)
