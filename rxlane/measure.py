from pathlib import Path

import numpy as np

from . import prbs

PRBS7_PERIOD = prbs.PERIOD


# INPUT CHECKS

def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _trace(t, v, v_name="v"):
    t = _vector("t", t)
    v = _vector(v_name, v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {v_name} has {v.size}")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    return t, v


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _bits(name, bits, ndim):
    array = np.asarray(bits)
    if array.ndim != ndim:
        raise ValueError(f"{name} must be {ndim}-D, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


# WRDATA FILES

def _numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name, spelt as in the header, to its column.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: file is empty")

    # header
    header_line, names = numbered[0]
    if names[0] != "time":
        raise ValueError(f"{path}:{header_line}: header must start with 'time', got {names[0]!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{header_line}: repeated vector names in header")

    # rows
    rows = numbered[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number = next(number for number, fields in rows if not _numeric(fields))
        raise ValueError(f"{path}:{number}: non-numeric field") from None
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise ValueError(f"{path}:{rows[int(np.argmin(finite))][0]}: non-finite value")

    # Time must not fall, because a second plot in the file restarts it. Repeated times come from
    # breakpoint steps shorter than the printed digits; the last row of each is kept.
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        number = rows[int(np.argmax(steps < 0)) + 1][0]
        raise ValueError(f"{path}:{number}: time does not increase")
    data = data[np.append(steps > 0, True)]
    return {name: data[:, column] for column, name in enumerate(names)}


# EDGES AND FREQUENCY

def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated; edge is "rise" or "fall"."""
    t, v = _trace(t, v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = v >= level
    change = np.diff(above.astype(np.int8))
    index = np.flatnonzero(change == (1 if edge == "rise" else -1))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(t, v, level):
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError(f"need two rising crossings of {level} V, found {rises.size}")
    return np.diff(rises)


def frequency(t, v, level):
    """Mean frequency in Hz over the complete periods between rising crossings."""
    return float(1 / np.mean(periods(t, v, level)))


def period_jitter(t, v, level):
    """RMS period jitter in seconds (standard deviation of the periods)."""
    return float(np.std(periods(t, v, level)))


def min_pulse(t, v, level):
    """Narrowest complete high pulse and narrowest complete low pulse, in seconds."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")

    # rises and falls alternate, so each gap between edges is one pulse
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times)
    widths = np.diff(times[order])
    high = widths[rising[order][:-1]]
    low = widths[~rising[order][:-1]]
    if high.size == 0 or low.size == 0:
        raise ValueError(f"record holds no complete high and low pulse at {level} V")
    return float(np.min(high)), float(np.min(low))


# SAMPLING

def sample(t, v, times, threshold):
    """Bits (0 or 1) of v at the given times; a value above threshold is a 1."""
    t, v = _trace(t, v)
    times = _vector("times", times)
    threshold = _scalar("threshold", threshold)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times fall outside the record")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def words_to_stream(words):
    """Flatten words (one per row, bit 0 the oldest) into a bit stream in time order."""
    return _bits("words", words, 2).reshape(-1)


# PRBS7 CHECK

def prbs7_reference():
    """One period of PRBS7 from the project's generator."""
    return prbs.prbs7(PRBS7_PERIOD)


def compare_prbs7(bits):
    """Best match of a bit stream against PRBS7 over all offsets and both polarities.

    Received bit k is compared with reference bit (k + offset) mod 127, inverted
    when inverted is True. Returns (errors, checked, offset, inverted); ties go to
    the lowest offset, true polarity first.
    """
    bits = _bits("bits", bits, 1)
    reference = prbs7_reference()

    # ones and bit count at every position modulo the period
    phase = np.arange(bits.size) % PRBS7_PERIOD
    ones = np.bincount(phase, weights=bits, minlength=PRBS7_PERIOD)
    zeros = np.bincount(phase, minlength=PRBS7_PERIOD) - ones

    # errors for every offset, true polarity
    shifted = reference[(np.arange(PRBS7_PERIOD)[:, None] + np.arange(PRBS7_PERIOD)) % PRBS7_PERIOD]
    errors = shifted @ zeros + (1 - shifted) @ ones
    candidates = np.concatenate([errors, bits.size - errors])
    best = int(np.argmin(candidates))
    return int(round(candidates[best])), int(bits.size), best % PRBS7_PERIOD, best >= PRBS7_PERIOD


def prbs7_errors(bits, offset, inverted):
    """Per-bit error flags of a stream against PRBS7 at a given offset and polarity."""
    bits = _bits("bits", bits, 1)
    if not 0 <= int(offset) < PRBS7_PERIOD:
        raise ValueError(f"offset must be 0 to {PRBS7_PERIOD - 1}, got {offset}")
    expected = prbs7_reference()[(np.arange(bits.size) + int(offset)) % PRBS7_PERIOD]
    return (bits != expected) != bool(inverted)


# DATA VALID WINDOW

def valid_margins(t, clock, signals, level):
    """Setup and hold margin of each signal around each rising clock edge.

    Row k holds edge k. The setup margin is the time since the signal's last crossing
    of level after the previous edge, and the hold margin the time to its first
    crossing before the next edge; a signal that stays put on a side gets the whole
    clock period on that side. The first and last edges, which lack a neighbour,
    are dropped. Returns (edges, setup, hold), setup and hold of shape (edges, signals).
    """
    t, clock = _trace(t, clock, "clock")
    if len(signals) == 0:
        raise ValueError("no signals to time")
    edges = crossings(t, clock, level, "rise")
    if edges.size < 3:
        raise ValueError(f"need three rising clock edges, found {edges.size}")
    inner = edges[1:-1]
    setup = np.empty((inner.size, len(signals)))
    hold = np.empty((inner.size, len(signals)))
    for column, signal in enumerate(signals):
        _, signal = _trace(t, signal, f"signal {column}")
        moves = np.sort(np.concatenate([crossings(t, signal, level, "rise"), crossings(t, signal, level, "fall")]))
        if moves.size == 0:
            setup[:, column] = inner - edges[:-2]
            hold[:, column] = edges[2:] - inner
            continue
        before = np.searchsorted(moves, inner, side="right") - 1
        after = np.searchsorted(moves, inner, side="left")
        last = np.where(before >= 0, moves[np.clip(before, 0, None)], -np.inf)
        first = np.where(after < moves.size, moves[np.clip(after, None, moves.size - 1)], np.inf)
        setup[:, column] = inner - np.maximum(last, edges[:-2])
        hold[:, column] = np.minimum(first, edges[2:]) - inner
    return inner, setup, hold


# EYE

def eye_centre(t, v, ui):
    """Eye centre time modulo ui, half a UI from the mean phase of the zero crossings."""
    times = np.concatenate([crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")])
    if times.size == 0:
        raise ValueError("no zero crossings, so the eye phase is unknown")
    mean = np.angle(np.mean(np.exp(2j * np.pi * times / ui)))
    return (mean / (2 * np.pi) * ui + ui / 2) % ui


def eye_width(t, v, ui, contour, t_start, centre=None, step=0.5e-12):
    """Eye width in UI of a differential waveform at a vertical opening of contour volts.

    Each bit is decided by the sign of v at the eye centre. The opening at each
    phase is the lowest one minus the highest zero, and the width is the span
    around the centre where the opening reaches contour. centre is an absolute
    time taken modulo ui; without it the crossings set the phase.
    """
    t, v = _trace(t, v)
    ui = _scalar("ui", ui, positive=True)
    contour = _scalar("contour", contour)
    t_start = _scalar("t_start", t_start)
    step = _scalar("step", step, positive=True)
    if contour < 0:
        raise ValueError(f"contour must not be negative, got {contour}")
    keep = t >= t_start
    if keep.sum() < 2:
        raise ValueError(f"record holds no samples after t_start {t_start} s")
    t, v = t[keep], v[keep]

    # whole UIs after t_start
    centre = eye_centre(t, v, ui) if centre is None else _scalar("centre", centre)
    first = np.ceil((t[0] + ui / 2 - centre) / ui)
    last = np.floor((t[-1] - ui / 2 - centre) / ui)
    if last - first < 1:
        raise ValueError("record after t_start holds fewer than two whole UIs")
    centres = centre + ui * np.arange(first, last + 1)
    ones = np.interp(centres, t, v) > 0
    if ones.all() or not ones.any():
        raise ValueError("eye needs both ones and zeros")

    # opening on a grid of phases across one UI
    half = int(np.ceil(ui / 2 / step))
    phases = np.linspace(-ui / 2, ui / 2, 2 * half + 1)
    opening = np.empty(phases.size)
    for index, phase in enumerate(phases):
        values = np.interp(centres + phase, t, v)
        opening[index] = values[ones].min() - values[~ones].max()
    if opening[half] < contour:
        return 0.0

    # span around the centre, edges interpolated between grid points
    def edge(direction):
        index = half
        while 0 <= index + direction < phases.size and opening[index + direction] >= contour:
            index += direction
        if not 0 <= index + direction < phases.size:
            return phases[index]
        fraction = (opening[index] - contour) / (opening[index] - opening[index + direction])
        return phases[index] + direction * fraction * (phases[1] - phases[0])

    return float(min(edge(1) - edge(-1), ui) / ui)


# SUPPLY POWER

def _window_mean(t, y, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0}..{t1} s must lie inside the record {t[0]}..{t[-1]} s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.interp(times, t, y)
    return np.trapezoid(values, times) / (t1 - t0)


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power in mW that a supply delivers between t0 and t1.

    i_supply is the ngspice source current, negative while the source delivers
    power. vdd is a number or a trace on the same time points.
    """
    t, current = _trace(t, i_supply, "i_supply")
    if np.ndim(vdd) == 0:
        vdd = np.full(t.size, _scalar("vdd", vdd))
    else:
        _, vdd = _trace(t, vdd, "vdd")
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)

    power = _window_mean(t, -vdd * current, t0, t1)
    if power <= 0:
        raise ValueError(f"supply absorbs {-power:.3e} W on average; check the current sign")
    return float(power * 1e3)


def energy_per_bit(t, i_supply, vdd, t0, t1, bitrate):
    """Energy in pJ/bit: mean supply power between t0 and t1 over bitrate in bit/s."""
    bitrate = _scalar("bitrate", bitrate, positive=True)
    return power_mw(t, i_supply, vdd, t0, t1) * 1e-3 / bitrate * 1e12


# WORST CASE

def worst(values, key=abs):
    """Index and value of the entry with the largest key(value); the first one wins a tie.

    The default key picks the largest magnitude, as for skew. Pass
    key=lambda width: -width where the smallest value is the worst.
    """
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    scores = [float(key(value)) for value in values]
    if not np.all(np.isfinite(scores)):
        raise ValueError("values hold a non-finite entry")
    index = int(np.argmax(scores))
    return index, values[index]
