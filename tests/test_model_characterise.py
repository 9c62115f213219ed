import dataclasses
from pathlib import Path

import numpy as np
import pytest

from rxlane import characterise, spice


def square(frequency, stop, step=1e-12, vdd=0.7):
    t = np.arange(0, stop, step)
    return t, np.where((t * frequency) % 1 < 0.5, vdd, 0.0)


def fake_ring(band, code):
    """Bands 4 % apart, larger band slower; the DAC spans -10 % to +8 % around mid code."""
    centre = 4.2e9 * 1.04 ** (8 - band)
    return centre * (1 - 0.10 * (512 - code) / 512) if code < 512 else centre * (1 + 0.08 * (code - 512) / 511)


# FREQUENCY AND CODES

def test_frequency_known_answer_and_too_short_a_window_fails():
    t, clock = square(4e9, 5e-9)
    assert characterise._frequency(t, clock, 0.35, 1e-9, 4e-9) == pytest.approx(4e9, rel=1e-3)
    assert characterise._frequency(t, clock, 0.35, 1e-9, 4e-9) != pytest.approx(2e9, rel=0.1)
    with pytest.raises(RuntimeError, match="six ring periods"):
        characterise._frequency(t, clock, 0.35, 1e-9, 2.2e-9)


def test_code_for_inverts_the_piecewise_ring():
    measured = {code: fake_ring(8, code) for code in characterise.PROBE_CODES}
    code = characterise.code_for(measured)
    assert fake_ring(8, code) == pytest.approx(4e9, rel=3e-4)
    slow = {code: fake_ring(9, code) for code in characterise.PROBE_CODES}
    assert characterise.code_for(slow) > code


class FakeRing:
    """Windows answered from a frequency function, each batch recorded."""

    def __init__(self, frequency):
        self.corner = spice.Corner("tt", "tt", 0.7, 75.0, None, None, None)
        self.frequency, self.runs = frequency, []

    def windows(self, windows, window=characterise.WINDOW, label="ring"):
        self.runs.append(list(windows))
        assert window >= 7.5 / min(self.frequency(other, code) for code, _, other in windows)
        return [self.frequency(other, code) for code, _, other in windows], None


@pytest.mark.parametrize("start", [3, 8, 14])
def test_band_search_picks_the_band_nearest_mid_scale(start):
    ring = FakeRing(fake_ring)
    band, measured = characterise.band_search(ring, lambda text: None, start=start)
    positions = {b: (4e9 - fake_ring(b, 0)) / (fake_ring(b, 1023) - fake_ring(b, 0)) for b in range(16)}
    best = min((b for b in positions if 0 <= positions[b] <= 1), key=lambda b: abs(positions[b] - 0.5))
    assert band == best
    assert set(measured[band]) == set(characterise.PROBE_CODES)
    assert all(512 in measured[other] for other in (band - 1, band + 1))
    assert len(ring.runs) <= 3


def test_band_search_without_coverage_fails():
    with pytest.raises(RuntimeError, match="no measured band"):
        characterise.band_search(FakeRing(lambda band, code: 2e9 * (1 + code / 1e5) * 1.01 ** (8 - band)),
                                 lambda text: None)


def test_band_table_keeps_measured_bands_and_extrapolates_the_others():
    measured = {8: {512: fake_ring(8, 512)}}
    neighbours = {7: {512: fake_ring(7, 512)}, 9: {512: fake_ring(9, 512)}}
    table, step = characterise.band_table(measured, neighbours)
    assert step == pytest.approx(1.04, rel=1e-9)
    assert table[8] == fake_ring(8, 512)
    assert table[0] == pytest.approx(fake_ring(0, 512), rel=1e-9)
    assert table[15] == pytest.approx(fake_ring(15, 512), rel=1e-9)
    with pytest.raises(RuntimeError):
        characterise.band_table(measured, {})


# RESET LANDING

def test_landing_table_bins_against_offset_and_fills_from_neighbours():
    offsets = np.array([0.01, 0.26, 0.51, 0.76])
    latencies = np.array([270e-12, 250e-12, 248e-12, 252e-12])
    median, table = characterise.landing_table({"offsets": offsets, "latencies": latencies})
    assert median == pytest.approx(251e-12)
    assert table[0] == pytest.approx(19e-12)       # a late landing just after ph0 stays late
    assert table[8] == pytest.approx(-3e-12)
    assert table[2] == pytest.approx(19e-12)        # nearest filled bin is 0
    # the same events in the other order give the same table
    _, reordered = characterise.landing_table({"offsets": offsets[::-1], "latencies": latencies[::-1]})
    assert reordered == table


# CONDITIONS

def corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return spice.Corner("ss", "ss", 0.665, 105.0, header, tmp_path / "cells.spice", tmp_path / "run")


def test_condition_header_sets_temperature_and_supply(tmp_path):
    base = corner(tmp_path, "* ss\n.temp 105\n.param vdd=0.665\n.param rscale=1.2\n")
    wake = characterise.at_condition(base, "wake")
    text = Path(wake.header).read_text()
    assert ".temp 105" in text and ".param vdd=0.6517" in text and ".param rscale=1.2" in text
    train = characterise.at_condition(base, "train")
    assert ".temp 75" in Path(train.header).read_text() and train.vdd == pytest.approx(0.665)
    assert wake.folder != train.folder


def test_condition_header_without_temperature_fails(tmp_path):
    with pytest.raises(RuntimeError, match=".temp"):
        characterise.at_condition(corner(tmp_path, "* ss\n.param vdd=0.665\n"), "train")


# DATA LINE

def test_line_table_known_answer_from_the_four_ends(monkeypatch):
    def line(corner, settings, step, codes):
        assert sorted(settings) == sorted(characterise.LINE_SETTINGS)
        return {(crs, dly): 182e-12 + 18e-12 * crs + 1.7e-12 * dly for crs, dly in settings}
    monkeypatch.setattr(characterise.sweeps, "line_delays", line)
    delays, tap, fine = characterise.line_table(spice.Corner("tt-train", "tt", 0.7, 75.0, None, None, None), {"band": 3, "dac": 568}, lambda text: None)
    assert tap == pytest.approx(18e-12, rel=1e-9)
    assert fine == pytest.approx(1.7e-12, rel=1e-9)
    assert delays[(0, 0)] == pytest.approx(182e-12)


def test_line_table_keeps_a_reversed_line_negative(monkeypatch):
    monkeypatch.setattr(characterise.sweeps, "line_delays",
                        lambda corner, settings, step, codes: {(crs, dly): 300e-12 - 18e-12 * crs - 1.7e-12 * dly
                                                               for crs, dly in settings})
    _, tap, fine = characterise.line_table(spice.Corner("tt-train", "tt", 0.7, 75.0, None, None, None), {"band": 3, "dac": 568}, lambda text: None)
    assert tap < 0 and fine < 0
