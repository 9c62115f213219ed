import json
import shutil
import threading

import pytest

from rxlane import characterise, spice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """Two benches at one corner: their own folders, header and netlist that differ only in comments."""
    root = tmp_path / "root"
    (root / "rxlane").mkdir(parents=True)
    (root / "rxlane/deck.py").write_text("STEP = '2p'\n")
    monkeypatch.setattr(spice, "ROOT", root)
    models = tmp_path / "models.pm"
    models.write_text(".model nch nmos level=1\n")
    corners, environs = [], []
    for bench in ("lane", "model"):
        folder = tmp_path / bench
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(f"* tt of bench {bench}\n.include {models}\n.temp 25\n.param vdd=0.7\n")
        netlist = folder / "cells.spice"
        netlist.write_text(f"* The cells of bench {bench}\n.subckt inv a y\nR1 a y 1k\n.ends inv\n")
        corners.append(spice.Corner("tt", "tt", 0.7, 25.0, header, netlist, folder))
        environs.append({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "0.7",
                         "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)})
    return corners, environs, root, models


# KEY

def test_benches_at_one_corner_share_a_key(setup):
    corners, environs, _, _ = setup
    assert characterise.dependency_key(corners[0], environs[0]) == characterise.dependency_key(corners[1], environs[1])


@pytest.mark.parametrize("change", ["temperature", "netlist", "source", "model file"])
def test_a_change_of_what_the_result_depends_on_moves_the_key(setup, change):
    corners, environs, root, models = setup
    before = characterise.dependency_key(corners[0], environs[0])
    if change == "temperature":
        environs[0]["SIGNOFF_TEMP"] = "105"
    elif change == "netlist":
        corners[0].netlist.write_text(corners[0].netlist.read_text().replace("1k", "2k"))
    elif change == "source":
        (root / "rxlane/deck.py").write_text("STEP = '1p'\n")
    else:
        models.write_text(".model nch nmos level=1 vto=0.3\n")
    assert characterise.dependency_key(corners[0], environs[0]) != before


def test_a_header_that_includes_a_missing_file_fails(setup, tmp_path):
    corners, environs, _, _ = setup
    corners[0].header.write_text(f".include {tmp_path / 'gone.pm'}\n")
    with pytest.raises(FileNotFoundError):
        characterise.dependency_key(corners[0], environs[0])


# RECORD

def test_second_bench_reads_what_the_first_computed(setup, tmp_path):
    corners, _, _, _ = setup
    calls = []

    def compute():
        calls.append(1)
        return {"band": 8, "delays": [1.5e-12, 2.25e-12]}

    first = characterise.shared(corners[0], "a" * 64, compute, print, tmp_path / "shared")
    second = characterise.shared(corners[1], "a" * 64, compute, print, tmp_path / "shared")
    assert first == ({"band": 8, "delays": [1.5e-12, 2.25e-12]}, True)
    assert second == ({"band": 8, "delays": [1.5e-12, 2.25e-12]}, False)
    assert len(calls) == 1


def test_a_bench_waits_for_the_one_computing(setup, tmp_path):
    corners, _, _, _ = setup
    calls, results, started = [], [], threading.Event()

    def compute():
        calls.append(1)
        started.set()
        return {"band": 9}

    def bench(corner):
        results.append(characterise.shared(corner, "b" * 64, compute, print, tmp_path / "shared")[0])

    first = threading.Thread(target=bench, args=(corners[0],))
    first.start()
    started.wait(10)
    second = threading.Thread(target=bench, args=(corners[1],))
    second.start()
    first.join(30)
    second.join(30)
    assert results == [{"band": 9}, {"band": 9}]
    assert len(calls) == 1


@pytest.mark.parametrize("damage", ["garbled", "value edited", "other key", "empty"])
def test_a_damaged_record_is_computed_again(setup, tmp_path, damage):
    corners, _, _, _ = setup
    folder, key = tmp_path / "shared", "c" * 64
    characterise.shared(corners[0], key, lambda: {"band": 3}, print, folder)
    record = next(folder.glob("*.json"))
    text = record.read_text()
    if damage == "garbled":
        record.write_text(text[: len(text) // 2])
    elif damage == "value edited":
        record.write_text(text.replace('"band": 3', '"band": 4'))
    elif damage == "other key":
        content = json.loads(text)
        content["key"] = "d" * 64
        record.write_text(json.dumps(content))
    else:
        record.write_text("")
    logged = []
    value, computed = characterise.shared(corners[1], key, lambda: {"band": 5}, logged.append, folder)
    assert (value, computed) == ({"band": 5}, True)
    assert logged and ("garbled" in logged[0] or "another key" in logged[0])


def test_a_failed_computation_leaves_no_record(setup, tmp_path):
    corners, _, _, _ = setup
    folder = tmp_path / "shared"

    def broken():
        raise RuntimeError("deck failed")
    with pytest.raises(RuntimeError, match="deck failed"):
        characterise.shared(corners[0], "e" * 64, broken, print, folder)
    assert not list(folder.glob("*.json"))
    assert characterise.shared(corners[1], "e" * 64, lambda: {"band": 1}, print, folder) == ({"band": 1}, True)


def test_records_stay_in_the_signoff_run_that_made_them(tmp_path):
    runs = tmp_path / "build/signoff/lane"
    lane = spice.Corner("tt", "tt", 0.7, 25.0, None, None, runs / "spec/lane/tt")
    model = spice.Corner("tt", "tt", 0.7, 25.0, None, None, runs / "spec/model/tt")
    assert characterise.shared_folder(lane) == characterise.shared_folder(model) == runs / "shared"
    alone = spice.Corner("tt", "tt", 0.7, 25.0, None, None, tmp_path / "dev/tt")
    assert characterise.shared_folder(alone) == tmp_path / "dev/tt/shared"
