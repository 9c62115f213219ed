import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.loop import Codes, Controller
from model.params import LINE_CODES, Params
from model.plant import Lane

PERIOD = 250e-12
PINS = {"band": 8, "dac": 512, "crs": 5, "dly": 9, "half": 0, "rst_en": 0, "sel8": 0, "cal": 0, "idle": 0, "cp_gain": 0}


FIXED = Path(__file__).parent / "cases/model_tt_fixed.toml"   # parameters that the known answers below assume


def quiet(**changes):
    """tt parameters with a 4 GHz ring at every band, no data-dependent or random jitter and no landing error."""
    params = Params.load(FIXED)
    settings = {"edge_spread_s": 0.0, "rj_ui": 1e-4, "band_hz": [4e9] * 16, "landing_s": [0.0] * 16}
    settings.update(changes)
    return dataclasses.replace(params, **settings)


def centred(params, band=8, dac=512):
    """Codes whose reset-to-data skew is nearest zero at 4 GHz."""
    code = min(range(LINE_CODES), key=lambda code: abs(params.skew_s(code, 0, PERIOD)))
    return Codes(band=band, dac=dac, code=code)


def edge_phases(lane, steps, pins):
    """Phase of ck1 against the bit boundary, one value a ring cycle, in ps."""
    phases, cycle = [], lane._cycle

    def recorded():
        times, frequency = cycle()
        phases.append(((times[1] - lane.stream_start) / lane.bit_period + 0.5) % 1 - 0.5)
        return times, frequency
    lane._cycle = recorded
    for _ in range(steps):
        lane.step(pins)
    return np.array(phases) * lane.bit_period * 1e12


# BANG-BANG LIMIT CYCLE

@pytest.mark.parametrize("delay", [1, 2, 3])
def test_limit_cycle_is_2d_plus_1_steps(delay):
    # a 1010 pattern votes on all four pairs every cycle, so the step is the whole cp step of one period
    step_pct = 0.4
    params = quiet(vote_latency_s=delay * PERIOD, cp_step_pct=[step_pct] * 4)
    phases = edge_phases(Lane(params, seed=1, payload="clock"), 300, PINS)[400:]
    delta = step_pct / 100 * PERIOD * 1e12
    assert np.ptp(phases) == pytest.approx((2 * delay + 1) * delta, abs=0.3 * delta)


def test_limit_cycle_follows_the_cp_step():
    small = quiet(vote_latency_s=PERIOD, cp_step_pct=[0.2] * 4)
    large = quiet(vote_latency_s=PERIOD, cp_step_pct=[0.4] * 4)
    ratio = (np.ptp(edge_phases(Lane(large, payload="clock"), 200, PINS)[300:])
             / np.ptp(edge_phases(Lane(small, payload="clock"), 200, PINS)[300:]))
    assert ratio == pytest.approx(2.0, rel=0.2)


# LOCK TIME

def test_pull_in_gear_moves_the_dac_at_8_lsb_a_ns():
    # The ring starts 160 codes slow, so every word votes late until the DAC has climbed 160 codes at 8 LSB a ns,
    # after the 8 ns of integral latency: about 28 ns.
    params = quiet(band_hz=[4e9 / params_ratio(160)] * 16)
    lane = Lane(params, seed=2)
    control = Controller(lane, centred(params), cp_gain=0)
    times = []
    for _ in range(80):
        record = control.step("pull4")
        times.append((record["time_ns"], record["dac"]))
    reached = next(time for time, dac in times if dac >= 512 + 150)
    assert 20 <= reached <= 36


def params_ratio(codes):
    return Params.load(FIXED).dac_ratio(512 + codes)


def test_integral_moves_toward_a_fast_ring_too():
    params = quiet(band_hz=[4e9 / params_ratio(-160)] * 16)
    control = Controller(Lane(params, seed=3), centred(params), cp_gain=0)
    for _ in range(40):
        control.step("pull4")
    assert control.codes.dac < 512 - 100


def test_pull_in_locks_from_a_small_offset_and_words_are_clean():
    params = quiet(edge_spread_s=4e-12, rj_ui=0.01, cp_step_pct=[0.17, 0.3, 0.37, 0.5])
    control = Controller(Lane(params, seed=4, start_offset_pct=-1.0), centred(params))
    assert control.pull_in(2000)
    assert loop.error_free_from(control.track(250), 200) is not None


# VOTES AND CHECKER

def test_votes_known_word():
    # d 0,1,1,0 with e after each: e0 = 1 shows the new bit (late), e1 = 1 sits between equal bits, e2 = 1 keeps the old bit (early)
    d = 0b0110
    e = 0b0111
    late, early, anomalies = loop.votes(d, e)
    assert (late, early) == (1, 1)
    assert anomalies == 0
    # an edge sample that differs from equal data on both sides is an anomaly
    assert loop.votes(0b0000, 0b0001)[2] == 1


def test_checker_finds_one_flipped_bit_and_misses_none():
    from rxlane.prbs import prbs7
    stream = prbs7(300)
    assert not loop.checker_errors(stream).any()
    stream[150] ^= 1
    assert loop.checker_errors(stream).sum() == 3
    with pytest.raises(ValueError):
        loop.checker_errors([1, 0, 1])


# BAND SEARCH

def test_band_search_calibrates_each_band_from_the_mid_codes():
    """Band 8 runs at 3.1 GHz and band 9 at 2.4 GHz, where the hold is far longer than at 4 GHz, so their
    calibrations end far from the 4 GHz codes. Band 7 holds 4 GHz at mid code and must still calibrate within
    two fine steps of zero skew, as it does from the mid codes."""
    params = quiet(band_hz=[4e9 * 1.3 ** (7 - band) for band in range(16)], dac_low_pct=-30.0, dac_high_pct=22.0,
                   cp_step_pct=[0.11, 0.22, 0.33, 0.44], reset_latency_s=283e-12, period_s=249e-12, hold_ratio=1.0,
                   line_s=[196e-12 + code * 18e-12 / 16 for code in range(LINE_CODES)])
    assert abs(params.skew_s(loop.LINE_MID, 0, PERIOD)) < 0.5 * 62.5e-12
    control = Controller(Lane(params, seed=1), Codes())
    control.band_search(bands=3)
    visited = [event for _, event in control.events if event.startswith("band search: band ")]
    assert [event.split()[3] for event in visited[:3]] == ["8", "9", "7"]
    assert control.codes.band == 7
    skew = params.skew_s(control.codes.code, 0, 1 / params.ring_hz(7, control.codes.dac))
    assert abs(skew) <= 2 * 18e-12 / 16, (control.codes, skew)


# LOCK CHECK

@pytest.mark.parametrize("ratio, expected", [(1.0, True), (1.125, False)])
def test_verify_refuses_a_ring_that_samples_bits_twice(ratio, expected):
    """A ring 12.5 % fast of the data samples one bit in eight twice, so its data samples change less often
    than random data does; at the data's own rate they change every other sample."""
    params = quiet(band_hz=[4e9 * ratio] * 16)
    control = Controller(Lane(params, seed=5), centred(params))
    for _ in range(64):
        control.step("pull4")
    assert control.verify() is expected


# CALIBRATION

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12


def at_4ghz(params):
    band = min(range(16), key=lambda band: abs(params.band_hz[band] - 4e9))
    dac = int(round(512 + (4e9 / params.band_hz[band] - 1) * 100 / params.dac_lsb_pct()))
    return band, dac


def optimum(params, codes):
    """Code whose reset-to-data skew is nearest zero at the ring's own period."""
    period = 1 / params.ring_hz(codes.band, codes.dac)
    return min(range(LINE_CODES), key=lambda code: abs(params.skew_s(code, 0, period)))


# At ff the converted line puts code 64 at -55 ps, inside the reset's hold, where the edge sample reads late,
# so the walk goes down to the hold's edge near code 7 while the optimum is code 124.
@pytest.mark.parametrize("corner, path", [
    ("tt", [64, 80, 96, 95]),
    ("ss", [64, 48, 49]),
    pytest.param("ff", [64, 48], marks=pytest.mark.xfail(strict=True, reason="listed miss: mid-scale inside the hold at ff")),
])
def test_calibration_ends_within_one_code_of_the_optimum(corner, path):
    params = Params.load(CASES / f"model_{corner}_cal.toml")
    band, dac = at_4ghz(params)
    control = Controller(Lane(params, seed=1), Codes(band=band, dac=dac))
    voted, vote = [], control._vote_at
    control._vote_at = lambda code: voted.append(code) or vote(code)
    assert not control.calibrate()
    assert voted[:len(path)] == path
    assert abs(control.codes.code - optimum(params, control.codes)) <= 1, control.events


@pytest.mark.parametrize("centre_ps, end", [(-16.0, 127), (-70.0, 0)])
def test_calibration_fails_on_a_line_that_cannot_reach_a_valid_code(centre_ps, end):
    """A line of 0.1 ps steps spans 12.7 ps. Centred 16 ps early of the reset every code reads early, so the walk
    ends at the top; centred 70 ps early every code puts the data edge inside the hold and reads late."""
    params = Params.load(CASES / "model_tt_cal.toml")
    band, dac = at_4ghz(params)
    latency = params.reset_latency(1 / params.ring_hz(band, dac))
    line = [latency + centre_ps * 1e-12 + (code - 63.5) * 0.1e-12 for code in range(LINE_CODES)]
    params = dataclasses.replace(params, line_s=line)
    control = Controller(Lane(params, seed=1), Codes(band=band, dac=dac))
    assert control.calibrate()
    assert control.codes.code == end


@pytest.mark.parametrize("offset", [-6, 5])
def test_calibration_from_the_held_code_walks_by_one_code(offset):
    params = Params.load(CASES / "model_tt_cal.toml")
    band, dac = at_4ghz(params)
    best = optimum(params, Codes(band=band, dac=dac))
    control = Controller(Lane(params, seed=1), Codes(band=band, dac=dac, code=best + offset))
    voted, vote = [], control._vote_at
    control._vote_at = lambda code: voted.append(code) or vote(code)
    assert not control.calibrate(from_held=True)
    assert abs(control.codes.code - best) <= 1, control.events
    assert all(abs(code - before) <= 1 for before, code in zip(voted, voted[1:])), voted


# BAND STEP AT THE END OF THE RANGE

@pytest.mark.parametrize("band, dac, ratio", [(0, 1000, 1 / (1.0982 * 1.02)), (15, 20, 1.02 / 0.873)])
def test_dac_saturating_at_an_end_band_fails_the_pull_in_without_a_band_step(band, dac, ratio):
    # the ring sits 2 % beyond the DAC's reach, slow at the fastest band and fast at the slowest
    params = quiet(band_hz=[4e9 * ratio] * 16)
    codes = centred(params)
    control = Controller(Lane(params, seed=6), Codes(band=band, dac=dac, code=codes.code))
    assert control.pull_in(400, band_steps=1) is False
    assert control.codes.band == band
    assert any("end of the band range" in event for _, event in control.events)
