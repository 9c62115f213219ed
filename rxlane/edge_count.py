import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .reset_idle import read_record

SIGNALS = ["din", "hold", "rst_en", "sel8"]
LATENCY = 0.2e-9     # s, longest data edge to hold rise that still belongs to the edge
GUARD = 30e-12       # s, an edge this close to a hold or rst_en boundary may or may not be counted


def windows(t, rst_en, sel8, level):
    """Count windows with their count, from rst_en rising to rst_en falling."""
    starts = measure.crossings(t, rst_en, level, "rise")
    ends = measure.crossings(t, rst_en, level, "fall")
    found = []
    for start in starts:
        later = ends[ends > start]
        end = later[0] if later.size else t[-1]
        mode = sel8[(t > start) & (t < end)]
        if mode.size == 0 or np.any(mode > level) != np.all(mode > level):
            raise ValueError(f"sel8 changes inside the window from {start * 1e9:.3f} ns")
        found.append((start, end, 8 if mode[0] > level else 4))
    return found


def predicted(edges, holds, start, count_to):
    """Edges that fire a reset by the counting rule, as every set of choices for the doubtful edges.

    An edge is counted when it comes with run high and the hold low; an edge that finds the count at
    count_to - 1 starts a reset instead. Edges within GUARD of a boundary branch both ways.
    """
    branches = {(0, ())}
    for edge in edges:
        doubtful = edge - start < GUARD or any(abs(edge - fall) < GUARD for _, fall in holds)
        inside = any(rise < edge < fall for rise, fall in holds)
        options = ("count", "skip") if doubtful else ("skip",) if inside else ("count",)
        next_branches = set()
        for count, fired in branches:
            for option in options:
                if option == "skip":
                    next_branches.add((count, fired))
                elif count == count_to - 1:
                    next_branches.add((0, fired + (edge,)))
                else:
                    next_branches.add((count + 1, fired))
        branches = next_branches
    return [fired for _, fired in branches]


def figures(record):
    t = record["time"]
    level = float(np.max(record["rst_en"])) / 2
    edges = measure.crossings(t, record["din"], level, "rise")
    rises = measure.crossings(t, record["hold"], level, "rise")
    falls = measure.crossings(t, record["hold"], level, "fall")
    holds = [(rise, (falls[falls > rise][0] if np.any(falls > rise) else t[-1])) for rise in rises]
    result = {"miscounts": 0, "resets_by4": 0, "resets_by8": 0, "edges_by4": 0, "edges_by8": 0}
    for start, end, count_to in windows(t, record["rst_en"], record["sel8"], level):
        # an edge in the window's last LATENCY may start a hold after the window, so it is left out
        within = edges[(edges > start) & (edges < end)]
        inside = within[within < end - LATENCY]
        window_holds = [(rise, fall) for rise, fall in holds if start < rise < end]
        seen = []
        for rise, _ in window_holds:
            before = within[(within < rise) & (within > rise - LATENCY)]
            if before.size == 0:
                raise ValueError(f"hold rise at {rise * 1e9:.3f} ns has no data edge within "
                                 f"{LATENCY * 1e12:.0f} ps before it")
            if before[-1] < end - LATENCY:
                seen.append(before[-1])
        best = min(len(set(fired) ^ set(seen)) for fired in predicted(inside, window_holds, start, count_to))
        result["miscounts"] += best
        result[f"resets_by{count_to}"] += len(seen)
        result[f"edges_by{count_to}"] += inside.size
        print(f"count by {count_to} from {start * 1e9:.3f} to {end * 1e9:.3f} ns: {inside.size} rising data edges, "
              f"{len(seen)} resets, at edges " + " ".join(f"{edge * 1e9:.3f}" for edge in seen) +
              f" ns; {best} against the counting rule")
    return result


# POST SCRIPT

def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        if "record_end" not in log:
            raise ValueError("the run did not reach its record")
        values = figures(read_record(folder / "edge_count.txt", SIGNALS))
    except (OSError, ValueError) as error:
        print(f"edge_count: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
