import math
import shutil

import pytest

from rxlane import spice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b) > divider.txt
.endc
.end
"""

# About a million time points of an RC, far more than one CPU-second of work.
LONG = """long transient
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.tran 1f 1u
.control
run
wrdata long.txt v(b)
.endc
.end
"""


def test_a_finished_run_returns_its_log_and_records_its_cpu(tmp_path):
    text = spice.run(DIVIDER, "divider", tmp_path, 60, outputs=["divider.txt"])
    value = float((tmp_path / "divider.txt").read_text().split("=")[1])
    assert value == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == text
    assert 0 <= spice.SPENT[str(tmp_path / "divider.sp")] < 60


def test_a_run_past_its_cpu_limit_fails_and_names_the_deck(tmp_path):
    with pytest.raises(RuntimeError, match=r"long\.sp: ngspice used up its 1 CPU-s"):
        spice.run(LONG, "long", tmp_path, 1, outputs=["long.txt"])
    assert spice.SPENT[str(tmp_path / "long.sp")] > 0.9


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not on PATH"):
        spice.run(DIVIDER, "divider", tmp_path, 60)


def test_an_error_line_fails_even_with_exit_code_zero(tmp_path):
    deck = "bad parameter\nV1 a 0 {nosuch}\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice"):
        spice.run(deck, "bad", tmp_path, 60)


CELLS = """* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
.subckt inv a y vdd vss
Np  y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends inv
"""


def test_a_cell_repeated_alike_is_kept_once(tmp_path):
    source = tmp_path / "cells.sp"
    source.write_text(CELLS)
    text = spice.single_definitions(source, tmp_path / "once.sp").read_text()
    assert text.count(".subckt inv") == 1
    assert text.count(".subckt buf") == 1
    assert text.count("Np y a vdd vdd") == 1


def test_a_cell_repeated_differently_fails(tmp_path):
    source = tmp_path / "cells.sp"
    source.write_text(CELLS[:CELLS.rindex("nfin=1")] + "nfin=2\n.ends inv\n")
    with pytest.raises(RuntimeError, match="inv is defined twice, differently"):
        spice.single_definitions(source, tmp_path / "once.sp")


def test_a_cell_without_its_end_fails(tmp_path):
    source = tmp_path / "cells.sp"
    source.write_text(CELLS[:CELLS.rindex(".ends")])
    with pytest.raises(RuntimeError, match="no .ends"):
        spice.single_definitions(source, tmp_path / "once.sp")


# SESSIONS

STEPPED = """stepped source
Vin in_src 0 pwl(0 0)
R1 in_src in 1k
C1 in 0 1p
.options method=gear reltol=1e-3 klu
.end
"""


def test_a_session_stops_alters_and_resumes(tmp_path):
    session = spice.Session(STEPPED, "stepped", tmp_path, 60)
    reached = session.run_to(2e-9, "10p", 1e-6)
    assert 2e-9 < reached < 2.02e-9
    session.command(f"alter @vin[pwl] = [ 0 0 {reached:.12g} 0 {reached + 10e-12:.12g} 1 ]")
    session.run_to(12e-9, "10p", 1e-6)
    rows = session.write("stepped.txt", ["v(in)"]).read_text().split("\n")[1:]
    values = {float(row.split()[0]): float(row.split()[1]) for row in rows if row.strip()}
    assert max(value for time, value in values.items() if time <= 2e-9) == 0
    end = max(values)
    assert values[end] == pytest.approx(1 - math.exp(-(end - reached) / 1e-9), abs=0.02)
    session.close()
    assert "ngspice CPU" in (tmp_path / "stepped.log").read_text()
    assert str(tmp_path / "stepped.sp") in spice.SPENT


def test_a_session_past_its_bound_fails(tmp_path):
    session = spice.Session(STEPPED, "bound", tmp_path, 60)
    with pytest.raises(RuntimeError, match="ended at"):
        session.run_to(2e-9, "10p", 1e-9)
    session.close()


def test_a_session_with_an_error_line_fails_without_hanging(tmp_path):
    # ngspice asks on stdin whether to go on after this error
    with pytest.raises(RuntimeError, match="Undefined parameter"):
        spice.Session(STEPPED.replace("1k", "{nosuch}"), "undefined", tmp_path, 60).run_to(2e-9, "10p", 1e-6)


def test_a_session_past_the_cpu_allowed_for_a_stage_fails(tmp_path):
    session = spice.Session(LONG.split(".tran")[0] + ".end\n", "stages", tmp_path, 10, ceiling=30)
    session.run_to(1e-12, "1f", 1e-6)
    with pytest.raises(RuntimeError, match=r"used up its 2(\.\d+)? CPU-s"):
        session.allow(2)
        session.run_to(0.9e-6, "1f", 1e-6)
