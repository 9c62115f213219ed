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


# CODE MARGIN

def linear_line(crs, dly):
    return 100e-12 + 17e-12 * crs + 2e-12 * dly


def taps():
    delays = {(crs, 0): linear_line(crs, 0) for crs in range(8)}
    delays[skew.TOP] = linear_line(*skew.TOP)
    return delays


@pytest.mark.parametrize("line, low, high", [((3, 5), 30.5, 44.0), ((7, 13), 72.5, 2.0), ((0, 2), 2.0, 72.5)])
def test_code_margin_counts_fine_steps_to_each_end(line, low, high):
    assert skew.code_margin(line, taps()) == pytest.approx((low, high))


def test_code_margin_fails_on_a_line_that_does_not_grow():
    delays = taps()
    delays[skew.TOP] = delays[(7, 0)]
    with pytest.raises(ValueError, match="do not add delay"):
        skew.code_margin((3, 5), delays)


def test_code_margin_needs_both_ends():
    delays = taps()
    del delays[skew.TOP]
    with pytest.raises(KeyError):
        skew.code_margin((3, 5), delays)


@pytest.mark.parametrize("target, code, left", [(161.4e-12, (3, 5), 0.4e-12), (160.6e-12, (3, 5), -0.4e-12),
                                                (117.2e-12, (1, 0), 0.2e-12), (255e-12, (7, 15), 6e-12),
                                                (90e-12, (0, 0), -10e-12)])
def test_nearest_code_keeps_the_last_tap_short_of_the_target(target, code, left):
    found, remainder = skew.nearest_code(taps(), target)
    assert found == code
    assert remainder == pytest.approx(left, abs=1e-15)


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


# DECK AND CODES

def fake_corner(tmp_path):
    return skew.spice.Corner("tt", "tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


CODES = {"band": 7, "dac": 434, "full_rate": (3, 8), "half_speed": (3, 9)}


def test_deck_draws_mismatch_inside_the_control_block(tmp_path):
    deck = skew.reset_deck(fake_corner(tmp_path), CODES, (3, 8), 0, mismatch=[("n.xs0.ntail", 0.0123)])
    lines = deck.splitlines()
    assert lines.index(".control") < lines.index("alter n.xs0.ntail delvtrand=0.0123") < lines.index("run")


def test_half_speed_deck_turns_the_edge_samplers_off(tmp_path):
    full = skew.reset_deck(fake_corner(tmp_path), CODES, (3, 8), 0).splitlines()
    half = skew.reset_deck(fake_corner(tmp_path), CODES, (3, 8), 1).splitlines()
    assert "Vedge_en edge_en_src 0 {vdd}" in full and "Vedge_en edge_en_src 0 0" in half
    assert "Vhalf half_src 0 {vdd}" in half and "Vhalf half_src 0 0" in full
    assert "xs1 ck1 ddp ddn edge_en s1 sb1 vdd 0 sampler" in half
    assert "xs2 ck2 ddp ddn en s2 sb2 vdd 0 sampler" in half


def test_codes_file_is_read_and_checked(tmp_path, monkeypatch):
    path = tmp_path / "codes.json"
    monkeypatch.setenv("SKEW_CODES", str(path))
    path.write_text('{"tt": {"band": 7, "dac": 434, "full_rate": [3, 8]}}')
    codes, source = skew.trained_codes(fake_corner(tmp_path))
    assert codes == {"band": 7, "dac": 434, "full_rate": (3, 8)} and "not for sign-off" in source
    path.write_text('{"tt": {"band": 7, "dac": 434, "half_speed": [8, 2]}}')
    with pytest.raises(RuntimeError, match="out of range"):
        skew.trained_codes(fake_corner(tmp_path))
    path.write_text('{"ss": {"band": 7, "dac": 434}}')
    with pytest.raises(RuntimeError, match="no codes for corner tt"):
        skew.trained_codes(fake_corner(tmp_path))
    path.write_text('{"tt": {"band": 7')
    with pytest.raises(ValueError):
        skew.trained_codes(fake_corner(tmp_path))


def test_with_taps_keeps_measured_taps_and_fills_the_rest_on_the_line_between_the_ends():
    measured = {(0, 0): 100e-12, (7, 0): 219e-12, skew.TOP: 249e-12, (3, 0): 152e-12}
    filled = skew.with_taps(measured)
    assert filled[(3, 0)] == 152e-12
    assert filled[(5, 0)] == pytest.approx(185e-12)
    assert filled[(1, 0)] == pytest.approx(117e-12)
    with pytest.raises(KeyError):
        skew.with_taps({(0, 0): 100e-12, skew.TOP: 249e-12})
