import re
import shutil
from pathlib import Path

import pytest

from rxlane import spice

ROOT = Path(__file__).resolve().parents[1]
SIGNALS = ["ck0", "ck1", "ck2", "ck3", "ck4", "ck5", "ck6", "ck7", "clk1g", "cal_pat"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def pulse_block(bench):
    """The narrowest-pulse measure of a bench deck, as the deck runs it."""
    text = (ROOT / "benches" / bench).read_text()
    start = text.index("* NARROWEST PULSES")
    end = text.index("let narrow_$signal = narrow", start)
    block = text[start:text.index("\n", end) + 1] + "end\n"
    return "".join(line for line in block.splitlines(keepends=True) if not line.strip().startswith("let tstart"))


def square(high, low, first, cycles):
    """PWL points of a 0 / 0.7 V clock with 5 ps edges: high for high[k], then low for low[k]."""
    points, t = ["0 0"], first
    for k in range(cycles):
        points += [f"{t:.4e} 0", f"{t + 5e-12:.4e} 0.7"]
        t += high[k]
        points += [f"{t:.4e} 0.7", f"{t + 5e-12:.4e} 0"]
        t += low[k]
    return " ".join(points)


def run_block(tmp_path, clk1g, bench="idle.sp"):
    """The bench's block on eight 250 ps clocks and the given clk1g; returns the echoed figures."""
    lines = ["pulse measure", "Vdd vdd 0 0.7"]
    for name in SIGNALS:
        wave = clk1g if name == "clk1g" else square([125e-12] * 24, [125e-12] * 24, 0.2e-9, 24)
        lines += [f"V{name} {name}_source 0 pwl({wave})", f"R{name} {name}_source {name} 100",
                  f"C{name} {name} 0 10f"]
    lines += [".tran 1p 6.5n", ".control", "run", "set failures = 0", "let vth = 0.35",
              "let count = length(v(ck0))", "let tstart = 0.1e-9", pulse_block(bench),
              "let out = narrow_clk1g * 1e12", "echo clk1g_ps = $&out",
              "let out = narrow_ck3 * 1e12", "echo ck3_ps = $&out", "echo failures = $failures",
              ".endc", ".end", ""]
    log = spice.run("\n".join(lines), "pulses", tmp_path, 120)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}


@pytest.mark.parametrize("bench", ["idle.sp", "reset.sp"])
def test_narrowest_high_pulse_first_and_last(tmp_path, bench):
    widths = [400e-12] * 5
    for place in (0, 4):
        high = list(widths)
        high[place] = 70e-12
        figures = run_block(tmp_path, square(high, [500e-12] * 5, 0.3e-9, 5), bench)
        assert figures["clk1g_ps"] == pytest.approx(70, abs=1.5)
        assert figures["ck3_ps"] == pytest.approx(125, abs=1.5)
        assert figures["failures"] == 0


def test_narrowest_low_pulse(tmp_path):
    low = [500e-12, 500e-12, 64e-12, 500e-12, 500e-12]
    figures = run_block(tmp_path, square([400e-12] * 5, low, 0.3e-9, 5))
    assert figures["clk1g_ps"] == pytest.approx(64, abs=1.5)


def test_pulse_cut_by_the_end_is_not_counted(tmp_path):
    # The last high pulse runs past the end of the run, so only the complete ones count.
    figures = run_block(tmp_path, square([300e-12] * 5 + [5e-9], [600e-12] * 6, 0.3e-9, 6))
    assert figures["clk1g_ps"] == pytest.approx(300, abs=1.5)


def test_quiet_signal_fails(tmp_path):
    figures = run_block(tmp_path, "0 0 1n 0")
    assert figures["failures"] == 1

