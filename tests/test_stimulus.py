import numpy as np
import pytest

from rxlane import channel, spice, stimulus

from rxlane.stimulus import UI
EDGE = 20e-12


def crossings(points, level=0.0):
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def test_levels_and_edges():
    points = stimulus.pwl_points([1, 0, 0, 1, 1, 0], UI, EDGE, 0.25, -0.25)
    values = {v for _, v in points[2:]}
    assert values == {0.25, -0.25}
    ramps = [(t1 - t0) for (t0, v0), (t1, v1) in zip(points[2:], points[3:]) if v0 != v1]
    assert ramps == pytest.approx([EDGE] * 3)


def test_first_bit_ramps_from_mid_level():
    points = stimulus.pwl_points([0, 1], UI, EDGE, 0.25, -0.25)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((UI - EDGE / 2, 0.0))
    assert points[2] == pytest.approx((UI + EDGE / 2, -0.25))


def test_crossings_on_ui_grid():
    bits = [0, 1, 0, 1, 1, 1, 0, 0, 1]
    points = stimulus.pwl_points(bits, UI, EDGE, 0.25, -0.25)
    times = crossings(points)
    expected = UI + UI * np.array([1, 2, 3, 6, 8])
    assert times == pytest.approx(expected, abs=1e-15)


def test_pwl_text_round_trip():
    points = stimulus.pwl_points([1, 0, 1] * 10, UI, EDGE)
    text = stimulus.pwl_text(points)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(x) for x in text[4:-1].replace("+", " ").split()]
    assert numbers == pytest.approx([x for point in points for x in point], rel=1e-9)


def test_garbled_input_raises():
    with pytest.raises(ValueError, match="0 or 1"):
        stimulus.pwl_points([1, 0, 2])
    with pytest.raises(ValueError, match="non-empty"):
        stimulus.pwl_points([])
    with pytest.raises(ValueError, match="shorter than the UI"):
        stimulus.pwl_points([1, 0], ui=20e-12, edge=20e-12)
    with pytest.raises(ValueError, match="first edge"):
        stimulus.pwl_points([1, 0], start=5e-12)


def test_driver_swing_into_matched_load(tmp_path):
    bits = [1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0]
    deck = "\n".join([
        "driver into 50 ohm",
        stimulus.driver_subcircuit(bits),
        "X1 p n 0 driver",
        "Rp p 0 50",
        "Rn n 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 800p",
        "wrdata tran.txt v(p) v(n)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, "deck", tmp_path, 300)
    data = channel.read_wrdata(tmp_path / "tran.txt")
    t = data[:, 0]
    differential = data[:, 1] - data[:, 2]
    middle_of_bit = UI + (np.array([1, 4]) + 0.5) * UI
    high, low = np.interp(middle_of_bit, t, differential)
    assert high == pytest.approx(0.25, abs=0.005)
    assert low == pytest.approx(-0.25, abs=0.005)


def test_default_edge_is_at_least_20_ps_from_20_to_80_percent():
    points = stimulus.pwl_points([0, 1], UI)
    (t0, v0), (t1, v1) = points[-3], points[-2]
    rise = 0.6 * 0.5 / ((v1 - v0) / (t1 - t0))
    assert 20e-12 <= rise <= 21e-12


def test_driver_corners_on_the_half_ps_grid():
    points = stimulus.pwl_points(np.arange(40) % 3 == 0, UI, start=4 * UI)
    steps = np.array([t for t, _ in points]) / 0.5e-12
    assert np.allclose(steps, np.round(steps), atol=1e-6)
