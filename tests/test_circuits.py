import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "circuits/lane").glob("*.sp"))
LIMITS = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())


def elements(path):
    """Element lines of a netlist, continuation lines joined, comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line for line in lines if not line.startswith(".")]


# IP NETLISTS

def test_netlists_exist():
    names = {path.stem for path in NETLISTS}
    assert {"ring", "dline", "sampler", "rx_lane", "rx_clock"} <= names


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_no_ideal_element_in_the_ip(path):
    # transistors, passives and subcircuit instances only: no source, controlled source,
    # switch, behavioural or XSPICE element stands in the IP
    for line in elements(path):
        kind = line[0].upper()
        assert kind in "NRCX", f"{path.name}: '{line}' is not a transistor, passive or instance"


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_passives_follow_the_corner(path):
    for line in elements(path):
        if line[0].upper() == "R":
            assert "rscale" in line, f"{path.name}: resistor without rscale: '{line}'"
        if line[0].upper() == "C":
            assert re.search(r"cscale|cwire", line), f"{path.name}: capacitor without cscale or cwire: '{line}'"


def test_ideal_element_is_caught(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt bad a b vdd vss\nNm1 a b vss vss nmos_rvt l=20n nfin=1\nEgain a 0 b 0 10\n.ends bad\n")
    with pytest.raises(AssertionError, match="Egain"):
        test_no_ideal_element_in_the_ip(bad)


# CORNERS

def test_corners_reach_the_specified_range():
    corners = {corner["name"]: corner for corner in LIMITS["corner"]}
    assert set(corners) == {"tt", "ss", "ff"}
    temps = [corner["temp"] for corner in corners.values()]
    supplies = [corner["vdd"] for corner in corners.values()]
    assert min(temps) == 0 and max(temps) == 105
    assert min(supplies) == pytest.approx(0.665) and max(supplies) == pytest.approx(0.735)
    assert corners["ss"]["params"]["rscale"] == pytest.approx(1.2)
    assert corners["ff"]["params"]["rscale"] == pytest.approx(0.8)
    assert all(corner["params"]["cwire"] == pytest.approx(0.15e-15) for corner in corners.values())
