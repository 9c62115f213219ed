import math

import numpy as np

from rxlane.prbs import PERIOD, prbs7

CONTOUR = 0.060               # V differential, the eye's vertical opening


def _check(pulse, per_ui):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 * per_ui or not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse response must be a finite 1-D record of at least two UIs")
    if int(per_ui) != per_ui or per_ui < 2:
        raise ValueError(f"samples per UI must be an integer of 2 or more, got {per_ui}")
    if pulse.max() <= 0:
        raise ValueError("the pulse response has no positive peak")
    return pulse, int(per_ui)


def cursors(pulse, per_ui, offset):
    """Main cursor and the other cursors for a sampling point offset samples from the pulse peak."""
    pulse, per_ui = _check(pulse, per_ui)
    main = int(np.argmax(pulse)) + offset
    if not 0 <= main < pulse.size:
        raise ValueError(f"offset {offset} falls outside the pulse record")
    others = np.concatenate([pulse[main % per_ui:main:per_ui], pulse[main + per_ui::per_ui]])
    return pulse[main], others


def isi_quantile(others, floor, resolution=0.25e-3):
    """Smallest q with P(ISI > q) <= floor for ISI = sum of a_k c_k, a_k = +-1 equally likely."""
    if floor <= 0:
        return float(np.sum(np.abs(others)))
    span = float(np.sum(np.abs(others)))
    bins = int(math.ceil(span / resolution)) + 1
    pmf = np.zeros(2 * bins + 1)
    pmf[bins] = 1.0
    for value in others:
        shift = int(round(value / resolution))
        pmf = 0.5 * (np.roll(pmf, shift) + np.roll(pmf, -shift))
    tail = np.cumsum(pmf[::-1])[::-1]         # P(ISI >= level)
    levels = (np.arange(pmf.size) - bins) * resolution
    above = np.nonzero(tail <= floor)[0]
    return float(levels[above[0]] - resolution) if above.size else span


def statistical_eye(pulse, per_ui, floor=0.0):
    """Vertical opening against phase, one point a sample across the UI around the pulse peak."""
    pulse, per_ui = _check(pulse, per_ui)
    offsets = np.arange(per_ui) - per_ui // 2
    opening = []
    for offset in offsets:
        main, others = cursors(pulse, per_ui, offset)
        opening.append(2 * (main - isi_quantile(others, floor)))
    return offsets / per_ui, np.array(opening)


def prbs7_eye(pulse, per_ui, periods=3):
    """Vertical opening against phase from PRBS7 built by superposition of the pulse, lowest one minus highest zero."""
    pulse, per_ui = _check(pulse, per_ui)
    bits = np.tile(prbs7(PERIOD), periods)
    symbols = 2.0 * bits - 1.0
    wave = np.zeros(bits.size * per_ui + pulse.size)
    for index, symbol in enumerate(symbols):
        wave[index * per_ui:index * per_ui + pulse.size] += symbol * pulse
    peak = int(np.argmax(pulse))
    settled = range(PERIOD, bits.size - math.ceil(pulse.size / per_ui) - 1)   # a full pulse of history behind
    offsets = np.arange(per_ui) - per_ui // 2
    opening = []
    for offset in offsets:
        values = np.array([wave[index * per_ui + peak + offset] for index in settled])
        ones = bits[list(settled)] == 1
        opening.append(values[ones].min() - values[~ones].max())
    return offsets / per_ui, np.array(opening)


def eye_width(phases, opening, contour=CONTOUR):
    """Width in UI of the span around the widest opening where it reaches contour, edges interpolated."""
    phases, opening = np.asarray(phases, dtype=float), np.asarray(opening, dtype=float)
    if phases.shape != opening.shape or phases.size < 3:
        raise ValueError("phases and opening must be matching records of three points or more")
    centre = int(np.argmax(opening))
    if opening[centre] < contour:
        return 0.0
    step = phases[1] - phases[0]

    def edge(direction):
        index = centre
        while 0 <= index + direction < opening.size and opening[index + direction] >= contour:
            index += direction
        if not 0 <= index + direction < opening.size:
            return phases[index] + direction * step / 2
        fraction = (opening[index] - contour) / (opening[index] - opening[index + direction])
        return phases[index] + direction * fraction * step

    return float(min(edge(1) - edge(-1), 1.0))


def crossings(pulse, per_ui, periods=3):
    """Zero crossings of PRBS7 built from the pulse, in UI from the nominal bit boundary (half a UI from the peak)."""
    pulse, per_ui = _check(pulse, per_ui)
    bits = np.tile(prbs7(PERIOD), periods)
    wave = np.zeros(bits.size * per_ui + pulse.size)
    for index, bit in enumerate(bits):
        wave[index * per_ui:index * per_ui + pulse.size] += (2.0 * bit - 1.0) * pulse
    peak = int(np.argmax(pulse))
    times = []
    for index in range(PERIOD, bits.size - math.ceil(pulse.size / per_ui) - 1):
        if bits[index] == bits[index - 1]:
            continue
        boundary = index * per_ui + peak - per_ui // 2
        window = wave[boundary - per_ui // 2:boundary + per_ui // 2 + 1]
        sign = np.sign(window)
        change = np.nonzero(sign[:-1] != sign[1:])[0]
        if change.size == 0:
            continue
        k = change[np.argmin(np.abs(change - per_ui // 2))]
        fraction = window[k] / (window[k] - window[k + 1])
        times.append((k + fraction - per_ui // 2) / per_ui)
    if not times:
        raise ValueError("PRBS7 built from this pulse never crosses zero near a bit boundary")
    return np.array(times)


def late_probability(phase, crossing_ui, rj_ui):
    """Alexander detector: chance that an edge sample at phase (UI from the boundary) already shows the new bit."""
    z = (np.asarray(phase, dtype=float)[..., None] - crossing_ui) / (rj_ui * math.sqrt(2))
    return np.mean(0.5 * (1 + np.vectorize(math.erf)(z)), axis=-1)


def error_probability(offset, crossing_ui, rj_ui):
    """Bit error rate of a data sample offset UI from mid-bit: the crossing into or out of the bit passes it.

    Half the bits start with a transition and half end with one.
    """
    offset = np.asarray(offset, dtype=float)
    into = (offset[..., None] + 0.5 - crossing_ui) / (rj_ui * math.sqrt(2))
    out = (0.5 + crossing_ui - offset[..., None]) / (rj_ui * math.sqrt(2))
    tail = np.vectorize(math.erfc)
    return 0.25 * np.mean(tail(into), axis=-1) + 0.25 * np.mean(tail(out), axis=-1)
