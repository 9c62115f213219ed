import concurrent.futures
import os
import pathlib
import re
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "char"
OUTPUT = ROOT / "doc" / "device_tables.rst"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models"

CORNERS = {                      # model file, supply (V), temperature (C)
    "tt": ("7nm_TT.pm", 0.70, 25),
    "ss": ("7nm_SS.pm", 0.665, 105),
    "ff": ("7nm_FF.pm", 0.735, 0),
}
DEVICES = {                      # instance in gmid.sp at vdd/2, and at vdd
    "nmos_rvt": ("nnr", "nnrf"),
    "pmos_rvt": ("npr", "nprf"),
    "nmos_lvt": ("nnl", "nnlf"),
    "pmos_lvt": ("npl", "nplf"),
}
GMID_TARGETS = (5, 8, 11, 14, 17)
FINS = (1, 2, 4)
FANOUTS = (1, 4)
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {MODELS}/osdi/bsimcmg.osdi
"""


# DECKS
def corner_deck(text, corner):
    """Deck text with the model file, supply and temperature of a corner."""
    model, vdd, temperature = CORNERS[corner]
    replacements = [
        (r"^\.include .*7nm_\w+\.pm$", f".include {MODELS}/ngspice/{model}"),
        (r"^\.param vdd=.*$", f".param vdd={vdd}"),
        (r"^\.temp .*$", f".temp {temperature}"),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"deck has {count} lines matching {pattern!r}, expected 1")
    return text


def run_deck(name, corner, folder, timeout=600):
    folder = pathlib.Path(folder) / f"{pathlib.Path(name).stem}_{corner}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(corner_deck((BENCHES / name).read_text(), corner))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice {name} at {corner} failed (exit {result.returncode}):\n{log[-2000:]}")

    # An aborted ASAP7 run can still exit with 0.
    if "No. of Data Rows" not in log:
        raise RuntimeError(f"ngspice {name} at {corner} finished no analysis:\n{log[-2000:]}")
    return folder, log


# PARSERS
def read_sweep(text, names):
    """Columns of a wrdata file as a dict; the header must list exactly names after the sweep."""
    rows = text.splitlines()
    if not rows:
        raise ValueError("sweep file is empty")
    header = rows[0].split()
    if header[1:] != list(names):
        raise ValueError(f"sweep header {header[1:4]}... does not match {list(names)[:3]}...")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in row.split()]
        except ValueError:
            raise ValueError(f"sweep line {number} is not numeric: {row[:60]!r}") from None
        if len(values) != len(header):
            raise ValueError(f"sweep line {number} has {len(values)} columns, expected {len(header)}")
        data.append(values)
    if len(data) < 2:
        raise ValueError("sweep has fewer than two points")
    data = np.array(data)
    return {name: data[:, k] for k, name in enumerate(header)}


MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s+targ=", re.IGNORECASE)


def parse_measure(line):
    """Name and value from an ngspice .meas result line."""
    match = MEASURE.match(line.strip())
    if match is None:
        raise ValueError(f"not a measurement line: {line.strip()[:80]!r}")
    return match.group(1).lower(), float(match.group(2))


def read_measures(log, names):
    results = {}
    for line in log.splitlines():
        if MEASURE.match(line.strip()):
            name, value = parse_measure(line)
            results[name] = value
    missing = [name for name in names if name not in results]
    if missing:
        raise ValueError(f"measurements failed or missing: {', '.join(missing)}")
    return results


# GM/ID
def gmid_rows(vgs, ids, gm, cgg, vdsat, targets=GMID_TARGETS):
    """Bias points at the given gm/ID values, strong-inversion side of the peak.

    Magnitudes are used, so pmos columns may come in with their native signs.
    """
    ids, gm, cgg, vdsat, vgs = (np.abs(np.asarray(x, dtype=float)) for x in (ids, gm, cgg, vdsat, vgs))
    with np.errstate(divide="ignore", invalid="ignore"):
        efficiency = gm / ids
    peak = int(np.nanargmax(efficiency))
    if not (efficiency[-1] <= min(targets) and max(targets) <= efficiency[peak]):
        raise ValueError(f"gm/ID {min(targets)} to {max(targets)} /V is outside the swept "
                         f"{efficiency[-1]:.1f} to {efficiency[peak]:.1f} /V")

    # Weak inversion is nearly flat and noisy, so only the part below the
    # highest target is interpolated.
    start = peak + int(np.nonzero(efficiency[peak:] > max(targets))[0][-1])
    side = slice(start, None)
    x = efficiency[side][::-1]
    if np.any(np.diff(x) <= 0):
        raise ValueError("gm/ID is not monotonic in strong inversion")
    rows = []
    for target in targets:
        at = {name: float(np.interp(target, x, column[side][::-1]))
              for name, column in (("vgs", vgs), ("ids", ids), ("gm", gm), ("cgg", cgg),
                                   ("vdsat", vdsat))}
        rows.append({"gmid": target, "vgs": at["vgs"], "ids": at["ids"],
                     "ft": at["gm"] / (2 * np.pi * at["cgg"]), "vdsat": at["vdsat"]})
    return rows


def gmid_names():
    names = []
    for half, _ in DEVICES.values():
        names += [f"@{half}[{quantity}]" for quantity in ("ids", "gm", "cgg", "vdssat", "vth")]
    names += [f"@{full}[ids]" for _, full in DEVICES.values()]
    return names


def device_figures(sweep):
    vgs = sweep["v-sweep"]
    figures = {}
    for device, (half, full) in DEVICES.items():
        column = {q: sweep[f"@{half}[{q}]"] for q in ("ids", "gm", "cgg", "vdssat", "vth")}
        figures[device] = {
            "rows": gmid_rows(vgs, column["ids"], column["gm"], column["cgg"], column["vdssat"]),
            "vth": abs(float(column["vth"][-1])),
            "ion": abs(float(sweep[f"@{full}[ids]"][-1])),
        }
    return figures


# DELAY
def delay_names():
    return [f"fo{fanout}_n{fins}_{edge}" for fanout in FANOUTS for fins in FINS
            for edge in ("rise", "fall")]


# CHARACTERISATION
def characterise(corner, folder):
    sweep_folder, _ = run_deck("gmid.sp", corner, folder)
    sweep = read_sweep((sweep_folder / "gmid.txt").read_text(), gmid_names())
    _, log = run_deck("inverter.sp", corner, folder)
    return {"devices": device_figures(sweep), "delays": read_measures(log, delay_names())}


def characterise_all():
    with tempfile.TemporaryDirectory() as folder:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {corner: pool.submit(characterise, corner, folder) for corner in CORNERS}
            return {corner: job.result() for corner, job in jobs.items()}


# REPORT
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def corner_label(corner):
    _, vdd, temperature = CORNERS[corner]
    return f"{corner} ({vdd:.3g} V, {temperature} C)"


def report(results):
    lines = [
        ".. Generated by rxlane/devtables.py; do not edit",
        "",
        "Device tables",
        "=============",
        "",
        "These tables size the lane's transistors. They come from benches/char/gmid.sp and",
        "benches/char/inverter.sp, run in ngspice with the ASAP7 BSIM-CMG models at l=20n.",
        "The corners are tt, ss and ff with the supply and temperature given below.",
        "",
        "Threshold and drive",
        "-------------------",
        "",
        "The threshold is the model's value at \\|Vds\\| = vdd/2. The drive current is taken at",
        "\\|Vgs\\| = \\|Vds\\| = vdd for one fin.",
        "",
    ]
    rows = []
    for device in DEVICES:
        for corner, result in results.items():
            figures = result["devices"][device]
            rows.append([device, corner_label(corner), f"{figures['vth'] * 1e3:.0f}",
                         f"{figures['ion'] * 1e6:.1f}"])
    lines += table(["Device", "Corner", "Vth (mV)", "ID per fin (uA)"], rows)

    lines += [
        "gm/ID",
        "-----",
        "",
        "Each row is a bias point at \\|Vds\\| = vdd/2 on the strong-inversion side of the gm/ID peak.",
        "The transit figure is gm/(2 pi Cgg), with Cgg including the model's gate overlap.",
        "",
    ]
    for device in DEVICES:
        rows = []
        for corner, result in results.items():
            for row in result["devices"][device]["rows"]:
                rows.append([corner, f"{row['gmid']}", f"{row['vgs'] * 1e3:.0f}",
                             f"{row['ids'] * 1e6:.2f}", f"{row['ft'] / 1e9:.0f}",
                             f"{row['vdsat'] * 1e3:.0f}"])
        lines += [f"``{device}``", ""]
        lines += table(["Corner", "gm/ID (/V)", "\\|Vgs\\| (mV)", "ID per fin (uA)", "fT (GHz)",
                        "Vdsat (mV)"], rows)

    lines += [
        "Inverter delay",
        "--------------",
        "",
        "The inverters use equal nmos_rvt and pmos_rvt fin counts. Each net carries 0.15 fF of wire.",
        "The measured stage is driven by a like stage with the same fanout, so its input edge is",
        "realistic. Delays run from the input to the output crossing of vdd/2, named by the output edge.",
        "",
    ]
    rows = []
    for corner, result in results.items():
        delays = result["delays"]
        for fins in FINS:
            rows.append([corner, str(fins)] + [
                f"{delays[f'fo{fanout}_n{fins}_{edge}'] * 1e12:.1f}"
                for fanout in FANOUTS for edge in ("rise", "fall")])
    lines += table(["Corner", "Fins", "FO1 rise (ps)", "FO1 fall (ps)", "FO4 rise (ps)",
                    "FO4 fall (ps)"], rows)
    return "\n".join(lines).rstrip() + "\n"


def main():
    OUTPUT.write_text(report(characterise_all()))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
