import pathlib
import tempfile

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

from . import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

LIGHT_SPEED = 299792458.0

# TRACE
LENGTH = 25e-3                  # m
IMPEDANCE = 50.0                # ohm, at the loss reference frequency
PERMITTIVITY = 3.4              # build-up film, at the reference frequency
LOSS_TANGENT = 0.015
SKIN_CORNER = 10e6              # Hz, internal impedance corner (about 12 um copper)
LOSS_FREQUENCY = 8e9
LOSS_TARGET_DB = 6.0
PAD_CAPACITANCE = 150e-15       # each end of each side

# Djordjevic-Sarkar dielectric pole span
DIELECTRIC_LOW = 1e3            # Hz
DIELECTRIC_HIGH = 1e12

# LADDER
CELLS = 60                      # LC cells, about 2.6 ps each
CELLS_PER_SECTION = 5           # one loss network per section
SKIN_POLES = np.logspace(8.75, 10.75, 3)      # Hz, 0.56 to 56 GHz
DEBYE_POLES = np.logspace(7.5, 9.75, 4)       # Hz, 32 MHz to 5.6 GHz
FIT_FREQUENCIES = np.logspace(7, np.log10(25e9), 200)

SYSTEM_IMPEDANCE = 50.0


# LINE MODEL
def permittivity(f):
    """Complex relative permittivity, wideband Debye (Djordjevic-Sarkar) form."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    w_low = 2 * np.pi * DIELECTRIC_LOW
    w_high = 2 * np.pi * DIELECTRIC_HIGH
    w_ref = 2 * np.pi * LOSS_FREQUENCY
    shape = np.log((w_high + 1j * w_ref) / (w_low + 1j * w_ref))
    spread = -PERMITTIVITY * LOSS_TANGENT / shape.imag
    high = PERMITTIVITY - spread * shape.real
    return high + spread * np.log((w_high + 1j * w) / (w_low + 1j * w))


def capacitance_per_metre():
    return np.sqrt(PERMITTIVITY) / (LIGHT_SPEED * IMPEDANCE)


def inductance_per_metre():
    return IMPEDANCE * np.sqrt(PERMITTIVITY) / LIGHT_SPEED


def internal_impedance(f, r_dc):
    """Conductor impedance per metre, DC resistance rising to the skin-effect sqrt(f) law."""
    return r_dc * np.sqrt(1 + 1j * np.asarray(f, dtype=float) / SKIN_CORNER)


def shunt_capacitance(f):
    """Complex capacitance per metre, Y = jwC."""
    return capacitance_per_metre() * permittivity(f) / PERMITTIVITY


def rlgc(f, r_dc):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    series = internal_impedance(f, r_dc)
    shunt = shunt_capacitance(f)
    return (series.real, inductance_per_metre() + series.imag / w,
            -w * shunt.imag, shunt.real)


def trace_network(f, r_dc):
    """scikit-rf model of one side of the trace between 50 ohm ports."""
    resistance, inductance, conductance, capacitance = rlgc(f, r_dc)
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")
    media = skrf.media.DistributedCircuit(
        frequency, z0_port=SYSTEM_IMPEDANCE,
        R=resistance, L=inductance, G=conductance, C=capacitance)
    return media.line(LENGTH, "m")


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def tune_dc_resistance():
    """DC resistance per metre that gives the target loss at the reference frequency."""
    def excess(r_dc):
        s21 = trace_network([LOSS_FREQUENCY], r_dc).s[0, 1, 0]
        return insertion_loss_db(s21) - LOSS_TARGET_DB
    return brentq(excess, 1.0, 2000.0, xtol=1e-6)


def line_pulse_response(r_dc, step, samples, start, width, edge):
    f = np.fft.rfftfreq(samples, step)

    # The RLGC form divides by frequency, so the DC bin is taken at 1 Hz.
    f[0] = 1.0
    s21 = trace_network(f, r_dc).s[:, 1, 0]
    return pulse_response(s21, step, samples, start, width, edge)


def delay():
    return LENGTH * np.sqrt(PERMITTIVITY) / LIGHT_SPEED


# LADDER FIT
def fit_skin(r_dc):
    """Resistance at DC plus parallel R-L pairs (ohm per metre) for the internal impedance."""
    s = 2j * np.pi * FIT_FREQUENCIES
    poles = 2 * np.pi * SKIN_POLES
    basis = np.column_stack([np.ones_like(s)] + [s / (s + p) for p in poles])
    target = internal_impedance(FIT_FREQUENCIES, r_dc)
    weights, _ = nnls(np.vstack([basis.real, basis.imag]),
                      np.concatenate([target.real, target.imag]))
    return weights[0], weights[1:]


def fit_dielectric():
    """High-frequency capacitance plus Debye capacitances (F per metre) for the shunt."""
    w = 2 * np.pi * FIT_FREQUENCIES
    taus = 1 / (2 * np.pi * DEBYE_POLES)
    basis = np.column_stack([np.ones_like(w)] + [1 / (1 + 1j * w * tau) for tau in taus])
    target = shunt_capacitance(FIT_FREQUENCIES)

    # Weight the loss part up because it sets the attenuation, while the
    # real part is fitted well by the plain capacitance anyway.
    loss_weight = 10.0
    weights, _ = nnls(np.vstack([basis.real, loss_weight * basis.imag]),
                      np.concatenate([target.real, loss_weight * target.imag]))
    return weights[0], weights[1:]


def ladder_elements(r_dc):
    """Element values of one side, grouped per cell."""
    cell = LENGTH / CELLS
    section = cell * CELLS_PER_SECTION
    sections = CELLS // CELLS_PER_SECTION
    r0, skin = fit_skin(r_dc)
    c_high, debye = fit_dielectric()
    if min(skin) <= 0 or min(debye) <= 0:
        raise ValueError("a ladder pole fitted to zero weight; move SKIN_POLES or DEBYE_POLES")
    if sections % len(debye):
        raise ValueError("the section count must be a multiple of the Debye pole count")
    debye_count = sections // len(debye)

    cells = []
    for index in range(CELLS):
        entry = {"L": inductance_per_metre() * cell, "C": c_high * cell, "skin": [], "debye": []}
        if index % CELLS_PER_SECTION == CELLS_PER_SECTION // 2:
            number = index // CELLS_PER_SECTION
            entry["R"] = r0 * section
            for resistance, pole in zip(skin, SKIN_POLES):
                r_pair = resistance * section
                entry["skin"].append((r_pair, r_pair / (2 * np.pi * pole)))

            # One Debye branch per section, cycling through the poles.
            pole = number % len(debye)
            c_branch = debye[pole] * LENGTH / debye_count
            entry["debye"].append((1 / (2 * np.pi * DEBYE_POLES[pole] * c_branch), c_branch))
        cells.append(entry)
    return cells


# NETLIST
def value(number):
    return f"{number:.6g}"


def line_subcircuit(cells):
    count = len(cells)
    lines = [".subckt channel_line in out gnd", f"C0 in gnd {value(cells[0]['C'] / 2)}"]
    for index, cell in enumerate(cells, start=1):
        start = "in" if index == 1 else f"n{index - 1}"
        end = "out" if index == count else f"n{index}"

        # series branch
        if "R" in cell:
            chain = [f"n{index}l", f"n{index}r"]
            chain += [f"n{index}s{k}" for k in range(1, len(cell["skin"]))] + [end]
            lines.append(f"L{index} {start} {chain[0]} {value(cell['L'])}")
            lines.append(f"R{index} {chain[0]} {chain[1]} {value(cell['R'])}")
            for k, (resistance, inductance) in enumerate(cell["skin"]):
                lines.append(f"R{index}s{k} {chain[k + 1]} {chain[k + 2]} {value(resistance)}")
                lines.append(f"L{index}s{k} {chain[k + 1]} {chain[k + 2]} {value(inductance)}")
        else:
            lines.append(f"L{index} {start} {end} {value(cell['L'])}")

        # shunt branch
        following = cells[index]["C"] if index < count else 0.0
        lines.append(f"C{index} {end} gnd {value((cell['C'] + following) / 2)}")
        for k, (resistance, capacitance) in enumerate(cell["debye"]):
            lines.append(f"R{index}d{k} {end} n{index}d{k} {value(resistance)}")
            lines.append(f"C{index}d{k} n{index}d{k} gnd {value(capacitance)}")
    lines.append(".ends channel_line")
    return lines


def count_nodes(subcircuit_lines):
    """Internal nodes of a subcircuit, ports excluded."""
    header = subcircuit_lines[0].split()
    ports = set(header[2:])
    nodes = set()
    for line in subcircuit_lines[1:-1]:
        nodes.update(line.split()[1:3])
    return len(nodes - ports)


def netlist(r_dc):
    line = line_subcircuit(ladder_elements(r_dc))
    pad = value(PAD_CAPACITANCE)
    loss = insertion_loss_db(trace_network(
        [4e9, LOSS_FREQUENCY, 16e9], r_dc).s[:, 1, 0])
    text = [
        "* Generated by rxlane/channel.py (python3 -m rxlane.channel); do not edit",
        f"* Trace {LENGTH * 1e3:g} mm, {IMPEDANCE:g} ohm, delay {delay() * 1e12:.1f} ps, "
        f"loss {loss[0]:.2f}/{loss[1]:.2f}/{loss[2]:.2f} dB at 4/8/16 GHz",
        f"* {CELLS} LC cells, skin and Debye branches once every {CELLS_PER_SECTION} cells, "
        f"{count_nodes(line)} internal nodes per side",
        "",
        *line,
        "",
        ".subckt channel in_p in_n out_p out_n gnd",
        "Xp in_p out_p gnd channel_line",
        "Xn in_n out_n gnd channel_line",
        f"Cpad_in_p in_p gnd {pad}",
        f"Cpad_in_n in_n gnd {pad}",
        f"Cpad_out_p out_p gnd {pad}",
        f"Cpad_out_n out_n gnd {pad}",
        ".ends channel",
    ]
    return "\n".join(text) + "\n"


# NGSPICE
def read_wrdata(path):
    """Numeric columns of an ngspice wrdata file written with wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise ValueError(f"{path.name} holds no data")
    width = len(rows[1].split())
    data = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numeric: {row!r}") from None
        if len(values) != width:
            raise ValueError(f"{path.name} line {number} has {len(values)} columns, expected {width}")
        data.append(values)
    return np.array(data)


def terminated_deck(title, source, analysis, output):
    """channel_line between 50 ohm source and load, writing the load voltage to output."""
    return f"""{title}
.include channel.sp
Vs src 0 {source}
Rs src in 50
X1 in out 0 channel_line
Rl out 0 50
.control
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {output} v(out)
.endc
.end
"""


def ladder_s21(netlist_text, f, folder):
    """S21 of channel_line between 50 ohm source and load, from an ngspice AC run."""
    f = np.asarray(f, dtype=float)

    # ngspice returns a single point for "ac lin 2", so short grids are refused.
    if len(f) < 3 or not np.allclose(np.diff(f), f[1] - f[0], rtol=1e-6):
        raise ValueError("AC grid must be linear with at least 3 points")

    folder = pathlib.Path(folder)
    (folder / "channel.sp").write_text(netlist_text)
    deck = terminated_deck("channel ac", "dc 0 ac 1", f"ac lin {len(f)} {value(f[0])} {value(f[-1])}", "ac.txt")
    spice.run(deck, "deck", folder, 300)
    data = read_wrdata(folder / "ac.txt")
    if len(data) != len(f) or not np.allclose(data[:, 0], f, rtol=1e-6):
        raise ValueError("ngspice AC grid differs from the one asked for")
    return 2 * (data[:, 1] + 1j * data[:, 2])


# PULSE RESPONSE
def trapezoid(t, start, width, edge):
    """Single bit of unit height; width is between the 50 % points."""
    rise = np.clip((t - start + edge / 2) / edge, 0, 1)
    fall = np.clip((t - start - width + edge / 2) / edge, 0, 1)
    return rise - fall


def pulse_response(s21, step, samples, start, width, edge):
    """Load voltage for a 1 V source bit through 50 ohm, by FFT of S21.

    s21 is sampled at k / (samples * step) for k = 0 .. samples // 2.
    """
    s21 = np.asarray(s21)
    if len(s21) != samples // 2 + 1:
        raise ValueError(f"S21 needs {samples // 2 + 1} points, got {len(s21)}")
    t = np.arange(samples) * step
    source = np.fft.rfft(trapezoid(t, start, width, edge))
    return t, np.fft.irfft(source * s21 / 2, n=samples)


def aligned_error(reference, trial, step):
    """Peak error of trial against reference after the best time shift, as a fraction of the reference peak.

    Both are sampled on the same grid. The shift is returned in seconds, positive when trial lags.
    """
    reference = np.asarray(reference, dtype=float)
    trial = np.asarray(trial, dtype=float)
    if reference.shape != trial.shape or reference.size < 2:
        raise ValueError("pulse responses must be non-empty and of equal length")
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ValueError("reference pulse response is zero")
    correlation = np.fft.irfft(np.fft.rfft(trial) * np.conj(np.fft.rfft(reference)), n=trial.size)
    shift = int(np.argmax(correlation))
    error = np.max(np.abs(np.roll(trial, -shift) - reference)) / peak
    if shift > trial.size // 2:
        shift -= trial.size
    return error, shift * step


def ladder_pulse(netlist_text, folder, step, stop, start, width, edge):
    """Load voltage of channel_line for a 1 V source bit through 50 ohm, from an ngspice transient."""
    folder = pathlib.Path(folder)
    (folder / "channel.sp").write_text(netlist_text)
    times = [0.0, start - edge / 2, start + edge / 2, start + width - edge / 2,
             start + width + edge / 2]
    levels = [0, 0, 1, 1, 0]
    pwl = " ".join(f"{value(t)} {v}" for t, v in zip(times, levels))
    deck = terminated_deck("channel pulse", f"pwl({pwl})", f"tran {value(step)} {value(stop)} 0 {value(step)}",
                           "tran.txt")
    spice.run(deck, "deck", folder, 300)
    data = read_wrdata(folder / "tran.txt")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise RuntimeError(f"ngspice transient stopped at {data[-1, 0]:.3g} s")
    return data[:, 0], data[:, 1]


# REPORT
def plot(f, reference, ladder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(f / 1e9, -insertion_loss_db(reference), label="scikit-rf RLGC line")
    axes.plot(f / 1e9, -insertion_loss_db(ladder), "--", label="SPICE ladder (ngspice AC)")
    axes.plot([LOSS_FREQUENCY / 1e9], [-LOSS_TARGET_DB], "o", color="black")
    axes.annotate(f"{LOSS_TARGET_DB:g} dB at {LOSS_FREQUENCY / 1e9:g} GHz",
                  (LOSS_FREQUENCY / 1e9, -LOSS_TARGET_DB), xytext=(10, 10),
                  textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(f"Package trace, one side, {LENGTH * 1e3:g} mm, 50 ohm ports")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    r_dc = tune_dc_resistance()
    text = netlist(r_dc)
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text(text)

    f = np.linspace(50e6, 20e9, 400)
    reference = trace_network(f, r_dc).s[:, 1, 0]
    with tempfile.TemporaryDirectory() as folder:
        ladder = ladder_s21(text, f, folder)
    plot(f, reference, ladder, PLOT)

    spread = np.max(np.abs(insertion_loss_db(ladder) - insertion_loss_db(reference))[f <= 16e9])
    print(f"wrote {NETLIST.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    print(f"DC resistance {r_dc * LENGTH:.2f} ohm, delay {delay() * 1e12:.1f} ps, "
          f"ladder within {spread:.2f} dB of the line to 16 GHz")


if __name__ == "__main__":
    main()
