import numpy as np
import pytest

from rxlane import skew

VDD = 0.7
T = np.arange(0, 3e-9, 0.5e-12)


def step(at, rise=True, width=10e-12):
    """A rail-to-rail edge centred on at, rising or falling."""
    ramp = np.clip((T - at) / width + 0.5, 0, 1)
    return VDD * (ramp if rise else 1 - ramp)


def pulse(start, stop):
    return step(start) - VDD + step(stop, rise=False)


def reset_event(data_at, release_at, clock_at, early_clock_at=None):
    data_in = step(data_at)
    hold = pulse(data_at + 40e-12, release_at)
    clock = pulse(clock_at, clock_at + 60e-12)
    if early_clock_at is not None:
        clock = clock + pulse(early_clock_at, early_clock_at + 20e-12)
    return data_in, hold, clock


# RESIDUAL

@pytest.mark.parametrize("line_out, expected", [(1.240e-9, 10e-12), (1.262e-9, -12e-12)])
def test_residual_sign_and_size(line_out, expected):
    data_in, hold, clock = reset_event(1.0e-9, 1.2e-9, 1.25e-9, early_clock_at=1.1e-9)
    value = skew.residual(T, hold, clock, step(line_out), step(line_out, rise=False), data_in, VDD / 2, 0.5e-9)
    assert value == pytest.approx(expected, abs=0.2e-12)


def test_residual_takes_the_differential_crossing():
    # ddp crosses mid-rail at 1.240 ns but ddn only at 1.250 ns, so the pair crosses at 1.245 ns
    data_in, hold, clock = reset_event(1.0e-9, 1.2e-9, 1.25e-9)
    value = skew.residual(T, hold, clock, step(1.240e-9), step(1.250e-9, rise=False), data_in, VDD / 2, 0.5e-9)
    assert value == pytest.approx(5e-12, abs=0.2e-12)


def test_residual_skips_events_before_after():
    first = reset_event(0.5e-9, 0.7e-9, 0.75e-9)
    second = reset_event(1.5e-9, 1.7e-9, 1.73e-9)
    _, hold, clock = (a + b for a, b in zip(first, second))
    data_in = pulse(0.5e-9, 1.0e-9) + pulse(1.5e-9, 2.0e-9)
    outp = pulse(0.74e-9, 1.24e-9) + pulse(1.71e-9, 2.21e-9)
    outn = VDD - outp
    assert skew.residual(T, hold, clock, outp, outn, data_in, VDD / 2, 0.3e-9) == pytest.approx(10e-12, abs=0.2e-12)
    assert skew.residual(T, hold, clock, outp, outn, data_in, VDD / 2, 1.0e-9) == pytest.approx(20e-12, abs=0.2e-12)


def test_residual_fails_without_a_reset():
    data_in, _, clock = reset_event(1.0e-9, 1.2e-9, 1.25e-9)
    with pytest.raises(RuntimeError, match="no reset"):
        skew.residual(T, np.zeros_like(T), clock, step(1.24e-9), step(1.24e-9, rise=False), data_in, VDD / 2, 0.5e-9)


def test_residual_fails_without_a_rising_data_edge():
    _, hold, clock = reset_event(1.0e-9, 1.2e-9, 1.25e-9)
    with pytest.raises(RuntimeError, match="no rising data edge"):
        skew.residual(T, hold, clock, step(1.24e-9), step(1.24e-9, rise=False), step(1.0e-9, rise=False),
                      VDD / 2, 0.5e-9)


def test_residual_rejects_garbled_traces():
    data_in, hold, clock = reset_event(1.0e-9, 1.2e-9, 1.25e-9)
    with pytest.raises(ValueError):
        skew.residual(T, hold[:-5], clock, step(1.24e-9), step(1.24e-9, rise=False), data_in, VDD / 2, 0.5e-9)
    broken = clock.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        skew.residual(T, hold, broken, step(1.24e-9), step(1.24e-9, rise=False), data_in, VDD / 2, 0.5e-9)


# LINE DELAY AND JITTER

def test_line_delay_known_answer():
    delay = skew.line_delay(T, step(1.0e-9), step(1.185e-9), step(1.185e-9, rise=False), VDD / 2, 0.5e-9)
    assert delay == pytest.approx(185e-12, abs=0.2e-12)


def test_line_delay_fails_when_nothing_passes():
    with pytest.raises(RuntimeError, match="passed no edge"):
        skew.line_delay(T, step(1.0e-9), np.zeros_like(T), np.full_like(T, VDD), VDD / 2, 0.5e-9)


def pattern(edges, delays):
    """Input pair toggling at the given times and the output pair following each edge by its delay."""
    inp = np.zeros_like(T)
    outp = np.zeros_like(T)
    for k, (at, delay) in enumerate(zip(edges, delays)):
        sign = 1 if k % 2 == 0 else -1
        inp = inp + sign * (step(at) if sign > 0 else VDD - step(at, rise=False))
        outp = outp + sign * (step(at + delay) if sign > 0 else VDD - step(at + delay, rise=False))
    return inp, VDD - inp, outp, VDD - outp


@pytest.mark.parametrize("delays", [[40e-12, 43e-12] * 6, [43e-12, 40e-12] * 6, [41e-12] * 5 + [45e-12] + [41e-12] * 6])
def test_ddj_is_the_delay_spread_over_both_edges(delays):
    edges = 0.2e-9 + 0.2e-9 * np.arange(12)
    inp, inn, outp, outn = pattern(edges, delays)
    spread, count = skew.ddj(T, inp, inn, outp, outn, 0.1e-9)
    assert count == 12
    assert spread == pytest.approx(max(delays) - min(delays), abs=0.2e-12)


def test_ddj_pairs_edges_of_a_line_longer_than_a_bit():
    edges = 0.2e-9 + 62.5e-12 * np.array([0, 1, 3, 4, 5, 8, 9, 11, 14, 15, 16, 20])
    delays = [270e-12, 272e-12] * 6
    spread, count = skew.ddj(T, *pattern(edges, delays), 0.1e-9)
    assert count == 12
    assert spread == pytest.approx(2e-12, abs=0.2e-12)


def test_ddj_fails_with_too_few_edges():
    edges = 0.2e-9 + 0.2e-9 * np.arange(4)
    inp, inn, outp, outn = pattern(edges, [40e-12] * 4)
    with pytest.raises(RuntimeError, match="edges"):
        skew.ddj(T, inp, inn, outp, outn, 0.1e-9)


def test_ddj_fails_on_a_line_that_drops_edges():
    edges = 0.2e-9 + 0.2e-9 * np.arange(12)
    inp, inn, _, _ = pattern(edges, [40e-12] * 12)
    _, _, outp, outn = pattern(edges[:6], [40e-12] * 6)
    with pytest.raises(RuntimeError, match="edges"):
        skew.ddj(T, inp, inn, outp, outn, 0.1e-9)


# LINE TABLE AND CODES

STEP = 1.125e-12


def tap_table(codes, bow=0.0):
    """Line delays at the given codes, a straight line with a bow inside each tap."""
    return {code: 180e-12 + code * STEP + bow * np.sin(np.pi * (code % 16) / 16) for code in codes}


def test_ten_code_offset_is_found_from_one_residual():
    table = tap_table([74, 90, 106])
    assert skew.last_early(table, 90, 10.5 * STEP, 0.0) == 100
    assert skew.last_early(table, 90, 10.5 * STEP - 7e-12, 7e-12) == 100


@pytest.mark.parametrize("offset", [-10, 10])
def test_ten_code_offset_either_way(offset):
    table = tap_table([74, 90, 106])
    assert skew.last_early(table, 90, (offset + 0.3) * STEP, 0.0) == 90 + offset
    assert skew.last_early(table, 90, (offset + 0.7) * STEP, 0.0) == 90 + offset
    assert skew.last_early(table, 90, (offset - 0.3) * STEP, 0.0) == 89 + offset


def test_sampler_lag_moves_the_reversal_to_more_delay():
    table = tap_table([74, 90, 106])
    assert skew.last_early(table, 90, 0.5 * STEP, 3 * STEP) == 93


def test_residual_beyond_the_table_extrapolates_its_end_slope():
    table = tap_table([74, 90])
    assert skew.last_early(table, 90, 25.5 * STEP, 0.0) == 115


def test_last_early_stops_at_the_ends_of_the_line():
    table = tap_table([0, 16])
    assert skew.last_early(table, 0, -5 * STEP, 0.0) == -1
    table = tap_table([111, 127])
    assert skew.last_early(table, 127, 5 * STEP, 0.0) == 127


def test_line_table_must_grow():
    with pytest.raises(ValueError, match="does not grow"):
        skew.delay_at({74: 200e-12, 90: 199e-12}, 80)
    with pytest.raises(ValueError, match="two codes"):
        skew.delay_at({90: 200e-12}, 80)


@pytest.mark.parametrize("code, margin", [(0, 0), (3, 3), (64, 63), (124, 3), (127, 0)])
def test_code_margin_counts_to_the_nearer_end(code, margin):
    assert skew.code_margin(code) == margin


def test_code_pins_split_the_code_into_coarse_and_fine():
    pins = dict(skew.code_pins(90, 1))
    assert [pins[f"crs{bit}"] for bit in (2, 1, 0)] == ["{vdd}", "0", "{vdd}"]
    assert [pins[f"dly{bit}"] for bit in (3, 2, 1, 0)] == ["{vdd}", "0", "{vdd}", "0"]
    assert pins["half"] == "{vdd}"
    with pytest.raises(ValueError):
        skew.code_pins(128, 0)


def test_mode_pins_turn_the_edge_samplers_off_at_half_speed():
    assert dict(skew.mode_pins("full_rate", 90))["edge_en"] == "{vdd}"
    half = dict(skew.mode_pins("half_speed", 90))
    assert half["edge_en"] == "0" and half["half"] == "{vdd}"


def test_edge_sample_reads_the_pair_after_the_clock():
    clock = pulse(1.0e-9, 1.125e-9)
    high = step(0.9e-9)
    assert skew.edge_sample(T, clock, high, VDD - high, VDD / 2, 0.5e-9)
    assert not skew.edge_sample(T, clock, VDD - high, high, VDD / 2, 0.5e-9)
    with pytest.raises(RuntimeError, match="no sampler clock edge"):
        skew.edge_sample(T, clock, high, VDD - high, VDD / 2, 1.2e-9)


# RING RETUNE

def draw_at(params, gain=None):
    subject = object.__new__(skew.Draw)
    subject.params, subject.gain, subject.start = params, gain, (9, 486)
    return subject


def test_retune_uses_the_corners_gain_then_a_secant():
    params = skew.Params.for_corner("tt")
    subject = draw_at(params)
    band, dac = subject.retune([((9, 486), 4.2e9)])
    assert band == 9 and params.ring_hz(9, dac) / params.ring_hz(9, 486) == pytest.approx(4.0 / 4.2, abs=1e-3)
    band, dac = subject.retune([((9, 486), 4.2e9), ((9, 300), 3.9e9)])
    assert (band, dac) == (9, 362)   # 300 + (4.0 - 3.9) / (4.2 - 3.9) * 186


def test_retune_takes_the_nominal_draws_gain_on_its_band():
    params = skew.Params.for_corner("tt")
    assert draw_at(params, gain=2e-4).retune([((9, 486), 4.1e9)]) == (9, 486 - 122)   # -2.44 % at 0.02 % a code
    assert draw_at(params, gain=2e-4).retune([((8, 486), 4.1e9)]) == draw_at(params).retune([((8, 486), 4.1e9)])


def test_retune_steps_the_band_beyond_the_dac_range():
    params = skew.Params.for_corner("tt")
    band, dac = draw_at(params).retune([((9, 1023), 3.0e9)])
    assert band < 9 and 0 <= dac <= 1023


# MISMATCH

LIBRARY = """
.subckt sampler clk inp inn en q qb vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=5   $ a comment naming xfoo
Xinv q qb vdd vss skew_leaf
.ends sampler
.subckt skew_leaf a y vdd
+ vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends skew_leaf
"""


def test_ip_devices_are_named_as_ngspice_flattens_them():
    deck = "title\nxs0 ck0 ddp ddn en s0 sb0 vdd 0 sampler\nXbench a b vdd 0 skew_inverter nf=2\n"
    assert skew.ip_devices(deck, [LIBRARY]) == ["n.xs0.ntail", "n.xs0.xinv.np", "n.xs0.xinv.nn"]


def test_ip_devices_fail_on_a_missing_subcircuit():
    with pytest.raises(RuntimeError, match="defines"):
        skew.ip_devices("title\nxs0 ck0 ddp ddn en s0 sb0 vdd 0 sampler\n", [LIBRARY.replace("skew_leaf", "other", 1)])
    with pytest.raises(RuntimeError, match="no IP device"):
        skew.ip_devices("title\nXbench a b vdd 0 skew_inverter\n", [LIBRARY])


def test_draw_is_fixed_by_its_seed_at_the_stated_sigma():
    devices = [f"n.x{k}" for k in range(4000)]
    first, again, other = skew.draw(devices, 1), skew.draw(devices, 1), skew.draw(devices, 2)
    assert first == again
    assert [value for _, value in first] != [value for _, value in other]
    assert np.std([value for _, value in first]) == pytest.approx(0.010, rel=0.05)
    assert [name for name, _ in first] == devices


# DECK

def fake_corner(tmp_path):
    return skew.spice.Corner("tt", "tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_deck_carries_the_shunt_and_no_analysis(tmp_path):
    lines = skew.skew_deck(fake_corner(tmp_path), (9, 486), "full_rate", 90).splitlines()
    assert ".options rshunt=1e12" in lines
    assert not any(line.startswith((".tran", ".control")) for line in lines)
    assert "Vedge_en edge_en_src 0 {vdd}" in lines and "Vhalf half_src 0 0" in lines
    assert "xs1 ck1 ddp ddn edge_en s1 sb1 vdd 0 sampler" in lines
    assert "xs2 ck2 ddp ddn en s2 sb2 vdd 0 sampler" in lines


def test_deck_saves_both_sides_of_the_line_for_the_jitter(tmp_path):
    lines = skew.skew_deck(fake_corner(tmp_path), (9, 486), "half_speed", 90).splitlines()
    saved = next(line for line in lines if line.startswith(".save")).split()
    assert {"v(dp)", "v(dn)", "v(ddp)", "v(ddn)"} <= set(saved)


def test_cpu_line_is_required():
    assert skew.cpu_of("x\nngspice CPU 12.5 s\n", "deck") == 12.5
    with pytest.raises(RuntimeError, match="no ngspice CPU"):
        skew.cpu_of("ngspice CPU unknown: no ngspice process above this shell\n", "deck")


# REVERSAL SEARCH

UI_FULL = 62.5e-12


def fake_line(zero, lag, slope=1.4e-12, alias=False):
    """read(code) of a line whose crossing-time residual is zero at code zero and whose sample reverses lag later.

    With alias, a sample beyond half a bit reads the wrong sign, as an edge inside the hold does.
    """
    fired = []

    def read(code):
        fired.append(code)
        value = (zero - code) * slope
        early = value > -lag
        if alias and abs(value) >= UI_FULL / 2:
            early = not early
        return {"code": code, "residual": value, "delay": 180e-12 + code * slope, "early": early}

    return read, fired


def straight_table(slope=1.4e-12):
    return {code: 180e-12 + code * slope for code in range(skew.LINE_CODES)}


# A prior of no lag at all is the crossing-time zero, which the old one-code walk started from.
@pytest.mark.parametrize("zero, lag, prior, most", [(63.4, 7.0e-12, 7.5e-12, 2), (63.4, 7.0e-12, 0.0, 7),
                                                    (40.2, 5.0e-12, 9e-12, 4), (100.7, 8.2e-12, 6e-12, 3),
                                                    (20.3, 6.0e-12, 7.5e-12, 2)])
def test_search_ends_on_the_reversal_that_a_walk_would_find(zero, lag, prior, most):
    read, fired = fake_line(zero, lag)
    first = read(90)
    low, high, readings, _ = skew.find_reversal(read, straight_table(), first, prior, UI_FULL)
    walk = next(code for code in range(127) if read(code)["early"] and not read(code + 1)["early"])
    assert (low, high) == (walk, walk + 1)
    assert {low, high} <= set(readings)
    assert len(readings) - 1 <= most


def test_search_with_the_measured_lag_takes_two_resets():
    read, _ = fake_line(63.4, 7.0e-12)
    low, high, readings, lag = skew.find_reversal(read, straight_table(), read(90), 7.0e-12, UI_FULL)
    assert (low, high) == (68, 69) and len(readings) - 1 == 2


def test_search_converts_with_a_table_of_another_slope():
    read, _ = fake_line(30.5, 7.0e-12, slope=1.9e-12)
    low, high, readings, _ = skew.find_reversal(read, straight_table(1.1e-12), read(90), 7.5e-12, UI_FULL)
    assert (low, high) == (34, 35) and len(readings) - 1 <= 5


def test_search_ignores_samples_beyond_half_a_bit():
    read, _ = fake_line(60.2, 7.0e-12, alias=True)
    low, high, _, _ = skew.find_reversal(read, straight_table(), read(110), 7.5e-12, UI_FULL)
    assert (low, high) == (65, 66)


def test_search_reports_either_end_of_the_line():
    read, _ = fake_line(140.0, 7.0e-12)
    low, high, readings, _ = skew.find_reversal(read, straight_table(), read(90), 7.5e-12, UI_FULL)
    assert (low, high) == (127, None) and readings[127]["early"]
    read, _ = fake_line(-12.0, 7.0e-12)
    low, high, readings, _ = skew.find_reversal(read, straight_table(), read(20), 7.5e-12, UI_FULL)
    assert (low, high) == (None, 0) and not readings[0]["early"]


def test_search_gives_up_after_its_resets():
    read, _ = fake_line(63.4, 7.0e-12)
    with pytest.raises(RuntimeError, match="in 1 resets"):
        skew.find_reversal(read, straight_table(), read(90), 0.0, UI_FULL, tries=1)

