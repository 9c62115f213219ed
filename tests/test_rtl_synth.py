import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODULES = ["rx_integ", "rx_cal", "rx_seq", "rx_gear", "rx_prbs", "rx_regs", "rx_logic"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]


def synthesise(top, sources):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    files = " ".join(str(path) for path in sources)
    script = f"read_slang {files}; synth -top {top}; check -assert; stat"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def latch_cells(log):
    return re.findall(r"\$_?DLATCH\w*", log.split("Printing statistics")[-1])


def test_every_module_has_a_file():
    for path in SOURCES:
        assert path.is_file(), f"{path.name} missing"
        text = path.read_text()
        assert f"module {path.stem}" in text, f"{path.name} does not hold module {path.stem}"
        assert "`timescale" in text, f"{path.name} has no timescale"


def test_rx_logic_synthesises_without_latches():
    code, log = synthesise("rx_logic", SOURCES)
    assert code == 0, f"yosys failed:\n{log[-3000:]}"
    assert "Printing statistics" in log, "yosys printed no statistics"
    assert re.search(r"\d+ +\$_DFF", log), "no flip-flops in the netlist"
    assert not latch_cells(log), f"latches inferred: {sorted(set(latch_cells(log)))}"


def test_rx_integ_synthesises_alone():
    code, log = synthesise("rx_integ", [ROOT / "rtl" / "rx_integ.sv"])
    assert code == 0, f"yosys failed:\n{log[-3000:]}"
    assert not latch_cells(log)


def test_latch_is_caught(tmp_path):
    source = tmp_path / "latched.sv"
    source.write_text(
        "module latched(input logic enable, input logic value, output logic held);\n"
        "    always_latch if (enable) held = value;\n"
        "endmodule\n")
    code, log = synthesise("latched", [source])
    assert code == 0, log[-2000:]
    assert latch_cells(log), "a latch went unnoticed"


def test_syntax_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input logic a, output logic b);\n    assign b = a +;\nendmodule\n")
    code, _ = synthesise("broken", [source])
    assert code != 0
