import math

import pytest

from rxlane import lane_deck, spice, sweeps


def ring_model(band, code):
    """Bands 6 % apart, larger band slower; the DAC spans 0.88 to 1.12 of the band centre."""
    return 3.9e9 * 1.06 ** (8 - band) * (0.88 + 0.24 * code / 1023)


@pytest.fixture
def fake_ring(monkeypatch):
    calls = []

    def frequency(corner, band, code):
        calls.append((band, code))
        return ring_model(band, code)
    monkeypatch.setattr(sweeps, "ring_frequency", frequency)
    return calls


def test_ring_codes_pick_band_nearest_mid_scale(fake_ring):
    codes = sweeps.ring_codes(None)
    positions = {band: (4e9 / (3.9e9 * 1.06 ** (8 - band)) - 0.88) / 0.24 for band in range(16)}
    best = min(positions, key=lambda band: abs(positions[band] - 0.5))
    assert codes["band"] == best
    assert 0.25 <= positions[best] <= 0.75
    exact = positions[best] * 1023
    assert abs(codes["dac"] - exact) <= 1
    assert abs(codes["start_freq_error_pct"]) < 0.03


def test_ring_codes_fail_without_coverage(monkeypatch):
    monkeypatch.setattr(sweeps, "ring_frequency", lambda corner, band, code: 2e9 * (1 + code / 1023 * 0.01))
    with pytest.raises(RuntimeError, match="middle half"):
        sweeps.ring_codes(None)


def line_model(settings):
    return {(crs, dly): 137e-12 + 17e-12 * crs + 2e-12 * dly for crs, dly in settings}


@pytest.mark.parametrize("latency, expected", [(243.2e-12, (6, 2)), (244.8e-12, (6, 3)), (190.9e-12, (3, 1))])
def test_delay_codes_nearest_the_latency(monkeypatch, latency, expected):
    monkeypatch.setattr(sweeps, "reset_latency", lambda corner, codes: (latency, 0.0))
    monkeypatch.setattr(sweeps, "line_delays", lambda corner, settings: line_model(settings))
    codes = sweeps.delay_codes(None, {"band": 7, "dac": 434})
    assert (codes["crs"], codes["dly"]) == expected
    assert abs(codes["skew_ps"]) <= 1.0


def test_line_delays_take_one_to_eight_settings():
    with pytest.raises(ValueError):
        sweeps.line_delays(None, [(0, dly) for dly in range(9)])


def test_bus_is_most_significant_bit_first():
    assert spice.bus("dac", 0b1000000011, 10) == [("dac9", "{vdd}")] + [(f"dac{bit}", "0") for bit in range(8, 1, -1)] \
        + [("dac1", "{vdd}"), ("dac0", "{vdd}")]


def test_front_end_deck_keeps_the_lane_ports_and_front_end_only():
    text = lane_deck.frontend_only().splitlines()
    assert text[1] == ".subckt rx_lane " + " ".join(lane_deck.LANE_PORTS)
    assert text[-1] == ".ends rx_lane"
    instances = [line.split()[-1] for line in text if line.startswith("x")]
    assert instances == ["rx_frontend"]


def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice"):
        spice.run("broken deck\nR1 a 0 1k\nXbad a nosuchcell\n.tran 1p 10p\n.end\n", "broken", tmp_path, 60)


def test_missing_output_fails_the_run(tmp_path):
    deck = "quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="wrote no"):
        spice.run(deck, "quiet", tmp_path, 60, outputs=["missing.txt"])


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        spice.Corner.from_environment()
