import math

import numpy as np
import pytest

from model import eye

PER_UI = 32


def triangle(amplitude=1.0, half_width_ui=1.0, record_ui=8):
    """Pulse rising linearly to amplitude and back over 2 * half_width_ui, peak at 3 UI."""
    t = np.arange(record_ui * PER_UI) / PER_UI - 3.0
    return amplitude * np.clip(1 - np.abs(t) / half_width_ui, 0, None)


def channel_pulse():
    """A lossy pulse with a precursor, a long tail and an undershoot, no longer than PRBS7's patterns reach."""
    t = np.arange(8 * PER_UI) / PER_UI - 2.0
    return 0.15 * np.exp(-((t - 0.1) / 0.55) ** 2) + 0.03 * np.exp(-((t - 1.2) / 0.9) ** 2) - 0.01 * np.exp(-((t - 3.0) / 0.8) ** 2)


# KNOWN ANSWERS

def test_triangle_pulse_eye_width_known_answer():
    # opening 2 (1 - 2|tau|) for a 2 UI triangle, so the width at contour c is 1 - c / 2
    phases, opening = eye.statistical_eye(triangle(), PER_UI)
    assert eye.eye_width(phases, opening, 0.5) == pytest.approx(0.75, abs=1 / PER_UI)
    assert eye.eye_width(phases, opening, 1.0) == pytest.approx(0.5, abs=1 / PER_UI)


def test_eye_width_scales_with_contour_and_amplitude():
    phases, opening = eye.statistical_eye(triangle(amplitude=0.5), PER_UI)
    assert eye.eye_width(phases, opening, 0.5) == pytest.approx(0.5, abs=1 / PER_UI)
    assert eye.eye_width(phases, opening, 1.1) == 0.0


def test_statistical_eye_matches_brute_force_prbs7():
    pulse = channel_pulse()
    phases, statistical = eye.statistical_eye(pulse, PER_UI)
    _, brute = eye.prbs7_eye(pulse, PER_UI)
    assert np.allclose(statistical, brute, atol=1e-5)       # the Gaussian tails beyond seven UIs
    assert eye.eye_width(phases, statistical, 0.06) == pytest.approx(eye.eye_width(phases, brute, 0.06), abs=1e-3)


def test_statistical_eye_at_a_floor_opens_against_the_worst_case():
    pulse = channel_pulse()
    phases, worst = eye.statistical_eye(pulse, PER_UI)
    _, floored = eye.statistical_eye(pulse, PER_UI, floor=1e-2)
    assert np.all(floored >= worst - 1e-3)
    assert eye.eye_width(phases, floored, 0.06) >= eye.eye_width(phases, worst, 0.06)


def test_crossings_of_a_symmetric_pulse_sit_on_the_boundary():
    crossing = eye.crossings(triangle(half_width_ui=1.0), PER_UI)
    assert np.allclose(crossing, 0.0, atol=1 / PER_UI)


def test_late_probability_sign_and_gaussian_value():
    crossing = np.zeros(5)
    assert eye.late_probability(0.01, crossing, 0.01) == pytest.approx(0.5 * (1 + math.erf(1 / math.sqrt(2))), rel=1e-9)
    assert eye.late_probability(-0.01, crossing, 0.01) == pytest.approx(1 - 0.5 * (1 + math.erf(1 / math.sqrt(2))))
    assert eye.late_probability(0.0, crossing, 0.01) == pytest.approx(0.5)


def test_error_probability_known_answer_and_worst_in_both_directions():
    crossing = np.zeros(3)
    # at 0.45 UI from mid-bit the nearer crossing is 0.05 UI away: 5 sigma of 0.01 UI, on a quarter of the bits
    expected = 0.25 * math.erfc(5 / math.sqrt(2))
    assert eye.error_probability(0.45, crossing, 0.01) == pytest.approx(expected, rel=1e-6)
    assert eye.error_probability(-0.45, crossing, 0.01) == pytest.approx(expected, rel=1e-6)
    assert eye.error_probability(0.0, crossing, 0.01) < 1e-100


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("pulse", [[], [0.1], [np.nan] * 64, [-0.1] * 64])
def test_bad_pulse_fails(pulse):
    with pytest.raises(ValueError):
        eye.statistical_eye(pulse, PER_UI)


def test_eye_width_needs_matching_records():
    with pytest.raises(ValueError):
        eye.eye_width([0.0, 0.1], [0.1, 0.2, 0.3])
