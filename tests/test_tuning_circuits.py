import re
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


def dline_cells():
    """Ports and element lines of every subcircuit that the data line uses."""
    cells = {}
    for path in (ROOT / "circuits/dline.sp", ROOT / "circuits/ring_stage.sp"):
        text = path.read_text()
        for name in re.findall(r"^\.subckt (\S+)", text, re.M):
            header = re.search(rf"^\.subckt {name} (.*(?:\n\+.*)*)", text, re.M).group(1)
            ports = [word for word in header.replace("\n+", " ").split() if "=" not in word]
            cells[name] = (ports, [line.split() for line in subcircuit(path, name)])
    return cells


def flatten(cells, name, nets, path=""):
    """Devices of a subcircuit as (name, drain, gate, source), with their nets named at the top."""
    ports, lines = cells[name]
    local = dict(zip(ports, nets))
    devices = []
    for words in lines:
        words = [word for word in words if "=" not in word]
        mapped = [local.get(net, f"{path}{net}" if net not in ("vdd", "vss") else net) for net in words[1:-1]]
        if words[0][0] == "N":
            devices.append((path + words[0], *mapped[:3]))
        elif words[0][0] == "X":
            devices += flatten(cells, words[-1], mapped, f"{path}{words[0]}.")
    return devices


DLINE_PORTS = "inp inn crs2 crs1 crs0 dly3 dly2 dly1 dly0 half ictl vbp band3 band2 band1 band0 outp outn vdd vss".split()
CODE_NETS = re.compile(r"^(crs|dly)\d+b?$|^(odd|even)\d+b?$|^unit(odd|even)\d+$")


def code_spans(devices):
    return [device for device in devices if CODE_NETS.match(device[1]) and CODE_NETS.match(device[3])]


def test_dline_port_list_is_kept():
    assert dline_cells()["dline"][0] == DLINE_PORTS


def test_dline_has_no_device_between_code_nets():
    # a device whose drain and source both sit on code nets stopped the ff lane with
    # singular-matrix warnings, and slowed every edge whether on or off
    devices = flatten(dline_cells(), "dline", DLINE_PORTS)
    assert len(devices) > 700
    assert code_spans(devices) == []


def test_code_span_check_catches_a_switched_load():
    assert code_spans([("Nln", "dly0b", "tap3", "dly0b")]) == [("Nln", "dly0b", "tap3", "dly0b")]


def test_dline_units_are_alike():
    units = [words for words in dline_cells()["dline_side"][1] if words[0].startswith("Xunit")]
    assert len(units) == 16
    assert {" ".join(words[1:3] + words[5:]) for words in units} == {"evenunits oddunits interp vdd vss dline_mux nf=1"}
    enables = {}
    for words in units:
        enables[(words[3], words[4])] = enables.get((words[3], words[4]), 0) + 1
    assert enables == {("unitodd0", "uniteven0"): 1, ("unitodd1", "uniteven1"): 2, ("unitodd2", "uniteven2"): 4,
                       ("unitodd3", "uniteven3"): 8, ("crs0", "crs0b"): 1}


def test_dline_taps_see_the_same_load():
    lines = dline_cells()["dline_side"][1]
    for node in [f"tap{k}" for k in range(9)] + [f"mid{k}" for k in range(9)]:
        loads = sorted(" ".join([words[-2] if "=" in words[-1] else words[-1]] + [w for w in words if "=" in w])
                       for words in lines if words[0][0] == "X" and words[1] == node)
        expected = ["dline_inv nf=1", "dline_tristate nf=2"] if node.startswith("tap") else ["dline_cap nf=4", "dline_inv nf=1"]
        if node == "mid8":
            expected = ["dline_cap nf=4"]
        assert loads == expected, f"{node}: {loads}"


GATES = {"dline_inv": lambda a: not a, "dline_nor2": lambda a, b: not (a or b), "dline_nand2": lambda a, b: not (a and b),
         "dline_aoi22": lambda a, b, c, d: not (a and b or c and d)}


def decode(code):
    """Tap index and weight of every unit of one side, from the line's own gates at one code."""
    cells = dline_cells()
    nets = {f"crs{bit}": bool(code >> (4 + bit) & 1) for bit in range(3)}
    nets.update({f"dly{bit}": bool(code >> bit & 1) for bit in range(4)})
    gates = [words for words in cells["dline"][1] if words[-1] in GATES or (len(words) > 1 and words[-2] in GATES)]
    for _ in gates:
        for words in gates:
            kind = words[-1] if words[-1] in GATES else words[-2]
            count = GATES[kind].__code__.co_argcount
            inputs, output = words[1:1 + count], words[1 + count]
            if all(net in nets for net in inputs):
                nets[output] = GATES[kind](*[nets[net] for net in inputs])
    side = next(words for words in cells["dline"][1] if words[0] == "Xp")
    ports = dict(zip(cells["dline_side"][0], [word for word in side[1:-1]]))
    level = {port: nets.get(net) for port, net in ports.items()}
    taps = {}
    for words in cells["dline_side"][1]:
        if words[-2] == "dline_tristate" and words[4] in ("evenmux", "oddmux") and words[1] != "vss":
            en, enb = level[words[2]], level[words[3]]
            assert en is not None and en != enb, f"{words[0]} enable pair at code {code}"
            if en:
                assert words[4] not in taps, f"two taps on {words[4]} at code {code}"
                taps[words[4]] = int(words[1][3:])
    units = []
    for words in cells["dline_side"][1]:
        if words[0].startswith("Xunit"):
            select, selectb = level[words[3]], level[words[4]]
            assert select != selectb, f"{words[0]} enable pair at code {code}"
            units.append(taps["oddmux"] if select else taps["evenmux"])
    return units


@pytest.mark.parametrize("code", range(128))
def test_dline_decode_weights_neighbouring_taps(code):
    units = decode(code)
    lower, weight = code // 16, code % 16
    assert sorted(set(units) | {lower}) == sorted({lower, lower + 1} if weight else {lower})
    assert units.count(lower + 1) == weight
    assert units.count(lower) == 16 - weight


def test_dline_internal_nets_carry_wire_load():
    cells = dline_cells()
    for name in ("dline", "dline_side", "dline_tristate", "dline_aoi22", "dline_nor2", "dline_nand2"):
        ports, lines = cells[name]
        nets = {net for words in lines if words[0][0] in "NX" for net in words[1:] if "=" not in net}
        nets -= set(ports) | {words[-1] for words in lines if words[0][0] == "X"} | \
            {words[-2] for words in lines if words[0][0] == "X"} | {"vdd", "vss"}
        nets = {net for net in nets if not net.endswith(("_rvt", "_lvt", "_slvt"))}
        loaded = {words[1] for words in lines if words[0].startswith("Cw_")}
        assert nets <= loaded, f"{name}: {sorted(nets - loaded)}"


def test_dline_bench_records_every_data_node():
    # the bench judges swings and edges on the nodes it records, so every net of a side and
    # every data net above the sides must be in the record; the held half section is not
    deck = (ROOT / "benches/dline.sp").read_text()
    recorded = set(re.findall(r"v\(xdut\.([a-z0-9]+)\)", deck))
    side_nodes = set()
    for line in deck.splitlines():
        if line.strip().startswith("foreach node"):
            side_nodes |= set(line.split()[2:])
    ports, lines = dline_cells()["dline_side"]
    nets = {net for words in lines if words[0][0] in "NX" for net in words[1:] if "=" not in net}
    nets -= set(ports) | {words[-1] for words in lines} | {words[-2] for words in lines} | {"vdd", "vss"}
    assert nets and nets <= side_nodes, sorted(nets - side_nodes)
    top = {"headp", "headn", "bufp1", "bufn1", "bufp2", "bufn2", "bypassp", "bypassn", "matchp1", "matchn1",
           "matchp", "matchn", "startp", "startn", "drivep", "driven"}
    assert top <= recorded, sorted(top - recorded)
    assert "v(xdut.{$side}.{$node})" in deck and "foreach side xp xn" in deck
