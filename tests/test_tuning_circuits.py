import tempfile
from pathlib import Path

import pytest

from test_circuits import elements

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    """Element lines of one subcircuit of a netlist file."""
    text = path.read_text()
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    with tempfile.TemporaryDirectory() as folder:
        body = Path(folder) / f"{name}.sp"
        body.write_text(text[start:end].split("\n", 1)[1])
        return elements(body)


def fins(line):
    return int(line.split("nfin=")[1].split()[0])


def unit_switches(lines):
    """Switches from each part of an idac unit to ictl, by part node: {part: {gate: fins}}."""
    switches = {}
    for line in lines:
        name, drain, gate, source = line.split()[:4]
        if name.startswith(("Nfull", "Nbit")):
            assert drain == "ictl", f"'{line}' does not drive ictl"
            switches.setdefault(source, {})[gate] = fins(line)
    return switches


def check_unit(lines):
    switches = unit_switches(lines)
    for part, gates in switches.items():
        if part == "partt":
            assert list(gates) == ["onb"], f"terminator switches {gates}"
            continue
        assert len(gates) == 2 and "onb" in gates, f"{part}: switches {gates}"
        full, bit = gates["onb"], [fins for gate, fins in gates.items() if gate != "onb"][0]
        assert full == bit, f"{part}: full switch {full} fins, bit switch {bit} fins"
    assert sorted(switches) == ["part0", "part1", "part2", "part3", "part4", "part5", "partt"]


# INTEGRAL DAC

def test_idac_unit_carries_through_matched_switches():
    # a part reaches ictl through its bit switch while the unit is selected and through its full
    # switch once the unit is below k, so at a carry the same source sees the same switch
    check_unit(subcircuit(ROOT / "circuits/idac.sp", "idac_unit"))


def test_idac_has_no_shared_bit_bus():
    for line in subcircuit(ROOT / "circuits/idac.sp", "idac"):
        assert "bus" not in line.split(), f"'{line}'"


def test_unit_check_catches_a_shared_bus():
    lines = subcircuit(ROOT / "circuits/idac.sp", "idac_unit")
    shared = [line.replace("Nbit5 ictl", "Nbit5 bus5") for line in lines]
    with pytest.raises(AssertionError, match="does not drive ictl"):
        check_unit(shared)


def test_unit_check_catches_unequal_switches():
    lines = subcircuit(ROOT / "circuits/idac.sp", "idac_unit")
    uneven = [line.replace("nfin=8", "nfin=4") if line.startswith("Nbit5") else line for line in lines]
    with pytest.raises(AssertionError, match="part5"):
        check_unit(uneven)


def test_unit_check_catches_a_missing_switch():
    lines = [line for line in subcircuit(ROOT / "circuits/idac.sp", "idac_unit") if not line.startswith("Nbit0")]
    with pytest.raises(AssertionError, match="part0"):
        check_unit(lines)


# DATA LINE

def test_dline_half_section_is_off_the_data_path_at_full_rate():
    # the held half section loads its two inputs unevenly, so its inputs must come from gates
    # that force them at full rate, never from the data buffers themselves: the p input low
    # through a NOR with halfb, the n input high through a NAND with half, the state the hold
    # sets, since the opposite state conducts through the stage
    lines = {line.split()[0]: line.split() for line in subcircuit(ROOT / "circuits/dline.sp", "dline")}
    section = lines["Xsection"]
    drivers = {line[3]: line for line in lines.values() if line[-1] in ("dline_nor", "dline_nand")}
    assert sorted(drivers) == sorted(section[1:3])
    p_input, n_input = drivers[section[1]], drivers[section[2]]
    assert (p_input[1], p_input[2], p_input[-1]) == ("bufp1", "halfb", "dline_nor")
    assert (n_input[1], n_input[2], n_input[-1]) == ("bufn1", "half", "dline_nand")
