import numpy as np

UI = 62.5e-12
RISE = 20e-12                # 20-80 % edge of the bench driver, at least
# Linear ramp, rail to rail, 20.4 ps from 20 to 80 %. RISE / 0.6 put the PWL corners off the
# half-ps grid, and the ff lane stopped on a time step too small.
EDGE = 34e-12
SWING = 0.5                  # V peak to peak differential at a matched load
SOURCE_RESISTANCE = 50.0
COUPLING = 10e-9


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def pwl_points(bits, ui=UI, edge=EDGE, high=0.25, low=-0.25, start=None):
    """Corner points of an NRZ waveform with linear edges centred on the bit boundaries.

    The waveform sits at the mid level until start, then bit k spans
    start + k * ui to start + (k + 1) * ui.
    """
    bits = check_bits(bits)
    start = ui if start is None else start
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge:g} s must be positive and shorter than the UI {ui:g} s")
    if start < edge / 2:
        raise ValueError(f"start {start:g} s leaves no room for the first edge")
    levels = np.where(bits == 1, high, low)

    # Start from the mid level so that the AC-coupling capacitors charge to
    # zero at the operating point, not to the first bit.
    points = [(0.0, 0.0)]
    previous = 0.0
    for k, level in enumerate(levels):
        if level != previous:
            boundary = start + k * ui
            points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, level))
            previous = level
    points.append((start + len(levels) * ui, previous))
    return points


def pwl_text(points):
    """ngspice pwl(...) text, a few pairs a line."""
    pairs = [f"{t:.10g} {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def driver_subcircuit(bits, ui=UI, edge=EDGE, swing=SWING, start=None):
    """Bench driver: two PWL sources in antiphase, 50 ohm each side, AC-coupled."""
    amplitude = swing / 2        # open circuit, each side, halved again by a matched load
    positive = pwl_points(bits, ui, edge, amplitude, -amplitude, start)
    negative = [(t, -v) for t, v in positive]
    return "\n".join([
        ".subckt driver out_p out_n gnd",
        f"Vp src_p gnd {pwl_text(positive)}",
        f"Vn src_n gnd {pwl_text(negative)}",
        f"Rp src_p cap_p {SOURCE_RESISTANCE:g}",
        f"Rn src_n cap_n {SOURCE_RESISTANCE:g}",
        f"Cp cap_p out_p {COUPLING:g}",
        f"Cn cap_n out_n {COUPLING:g}",
        ".ends driver",
        "",
    ])
