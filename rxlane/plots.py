import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402

from .stimulus import UI


def eye(folder, output, label):
    """Eye of the CTLE output folded on two UI, from a lane run's waveforms."""
    data = measure.read_wrdata(Path(folder) / "lane.txt")
    t = data["time"]
    v = data["v(xdut.cop)"] - data["v(xdut.con)"]
    settled = t > 52 * UI
    t, v = t[settled], v[settled]
    centre = measure.eye_centre(t, v, UI)
    width = measure.eye_width(t, v, UI, 0.060, t[0])

    grid = np.arange(t[0], t[-1], 0.5e-12)
    trace = np.interp(grid, t, v)
    phase = (grid - centre + UI) % (2 * UI)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for segment_t, segment_v in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(segment_t * 1e12, segment_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axhline(30, color="tab:red", linewidth=0.8)
    axes.axhline(-30, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"{label}: eye width {width:.3f} UI at 60 mVppd")
    axes.set_xlim(0, 2 * UI * 1e12)
    figure.tight_layout()
    figure.savefig(output)
    return width


def pull_in(folder, output, label, latency):
    """Where ck1 rises against the delayed data edge, through the resets and after them."""
    data = measure.read_wrdata(Path(folder) / "lane.txt")
    t, level = data["time"], 0.35
    clocks = measure.crossings(t, data["v(xdut.ck1)"], level, "rise")
    resets = measure.crossings(t, data["v(xdut.hold)"], level, "rise")
    edges = np.sort(np.concatenate([measure.crossings(t, data["v(xdut.dp)"], level, edge) for edge in ("rise", "fall")]))
    edges = edges + latency
    nearest = edges[np.abs(edges[None, :] - clocks[:, None]).argmin(axis=1)]
    offset = clocks - nearest
    near = np.abs(offset) < UI / 2

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(clocks[near] / UI, offset[near] * 1e12, ".", markersize=3)
    for reset in resets:
        axes.axvline(reset / UI, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time (UI); red lines are phase resets")
    axes.set_ylabel("ck1 minus delayed data edge (ps)")
    axes.set_title(label)
    figure.tight_layout()
    figure.savefig(output)


def wake(folders, output, labels):
    """Width of every pulse of the delayed data after the wake case's wake, one series a run."""
    from .lane import WAKE_AT, WAKE_COMPARE, WAKE_RESETS_OFF

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for folder, label in zip(folders, labels):
        data = measure.read_wrdata(Path(folder) / "wake.txt")
        t = data["time"]
        v = data["v(xdut.ddp)"] - data["v(xdut.ddn)"]
        edges = np.sort(np.concatenate([measure.crossings(t, v, 0.0, edge) for edge in ("rise", "fall")]))
        edges = edges[edges > WAKE_AT]
        axes.plot(edges[1:] * 1e9, np.diff(edges) * 1e12, ".", markersize=3, label=label)
    axes.axvspan(WAKE_COMPARE[0] * 1e9, WAKE_COMPARE[1] * 1e9, color="tab:green", alpha=0.1)
    axes.axvline(WAKE_RESETS_OFF * 1e9, color="tab:red", linewidth=0.6)
    axes.axhline(UI * 1e12, color="grey", linewidth=0.6)
    axes.set_ylim(0, 4.5 * UI * 1e12)
    axes.set_xlabel("time (ns); idle falls at 1 ns, resets end at the red line, words compared in green")
    axes.set_ylabel("pulse of ddp - ddn (ps)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.plots")
    parser.add_argument("folder", nargs="+", help="run folder of a lane bench, holding lane.txt (wake.txt with --wake)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, action="append", help="the run named in the title, one a folder")
    parser.add_argument("--pull-in", type=float, metavar="LATENCY_PS",
                        help="plot ck1 against the data edge delayed by the reset latency instead of the eye")
    parser.add_argument("--wake", action="store_true", help="plot the pulses of the wake case, one series a folder")
    args = parser.parse_args(argv)
    if len(args.label) != len(args.folder) or (not args.wake and len(args.folder) != 1):
        parser.error("give one --label a folder, and one folder unless --wake is set")
    if args.wake:
        wake(args.folder, args.output, args.label)
        return 0
    args.folder, args.label = args.folder[0], args.label[0]
    if args.pull_in is None:
        print(f"eye width {eye(args.folder, args.output, args.label):.4f} UI")
    else:
        pull_in(args.folder, args.output, args.label, args.pull_in * 1e-12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
