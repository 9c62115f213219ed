import numpy as np
import pytest

from rxlane import devtables

CASES = devtables.ROOT / "tests" / "cases"


def test_parse_measure_line():
    name, value = devtables.parse_measure(
        "fo4_n2_rise         =  1.077287e-11 targ=  3.423641e-10 trig=  3.315912e-10")
    assert name == "fo4_n2_rise"
    assert value == pytest.approx(10.77287e-12)


@pytest.mark.parametrize("line", [
    "fo1_n1_rise         =  failed",
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "",
])
def test_parse_measure_rejects_garbage(line):
    with pytest.raises(ValueError, match="not a measurement"):
        devtables.parse_measure(line)


def test_failed_measure_is_missing():
    log = (CASES / "inverter_log.txt").read_text()
    assert devtables.read_measures(log, ["fo1_n1_fall"]) == {"fo1_n1_fall": pytest.approx(5.924375e-12)}
    with pytest.raises(ValueError, match="fo1_n1_rise"):
        devtables.read_measures(log, ["fo1_n1_fall", "fo1_n1_rise"])


def test_read_sweep_checks_header_and_rows():
    text = " v-sweep  @nnr[ids]  @nnr[gm]\n 0.0 1e-9 2e-8\n 0.1 2e-9 3e-8\n"
    sweep = devtables.read_sweep(text, ["@nnr[ids]", "@nnr[gm]"])
    assert sweep["@nnr[gm]"] == pytest.approx([2e-8, 3e-8])
    with pytest.raises(ValueError, match="header"):
        devtables.read_sweep(text, ["@nnr[gm]", "@nnr[ids]"])
    with pytest.raises(ValueError, match="line 3"):
        devtables.read_sweep(text.replace("3e-8", "nan(ind) 4"), ["@nnr[ids]", "@nnr[gm]"])


def test_gmid_rows_square_law():
    # A weak-inversion exponential joined to a square law: gm/ID = 2 / (vgs - 0.2) above 0.25 V.
    vgs = np.linspace(0.0, 0.7, 701)
    ids = np.where(vgs > 0.25, 1e-4 * (vgs - 0.2) ** 2, 2.5e-7 * np.exp((vgs - 0.25) / 0.025))
    gm = np.gradient(ids, vgs)
    cgg = np.full_like(vgs, 1e-16)
    rows = devtables.gmid_rows(vgs, -ids, gm, cgg, vgs - 0.2, targets=(8, 10))
    assert rows[0]["vgs"] == pytest.approx(0.45, abs=2e-3)
    assert rows[0]["ids"] == pytest.approx(1e-4 * 0.25 ** 2, rel=0.02)
    assert rows[1]["vgs"] == pytest.approx(0.40, abs=2e-3)
    assert rows[0]["ft"] == pytest.approx(8 * 1e-4 * 0.0625 / (2 * np.pi * 1e-16), rel=0.03)
    with pytest.raises(ValueError, match="outside"):
        devtables.gmid_rows(vgs, ids, gm, cgg, vgs, targets=(1,))
    with pytest.raises(ValueError, match="outside"):
        devtables.gmid_rows(vgs, ids, gm, cgg, vgs, targets=(8, 50))


def test_corner_deck_rewrites_corner_lines():
    text = (devtables.BENCHES / "gmid.sp").read_text()
    deck = devtables.corner_deck(text, "ss")
    assert f".include {devtables.MODELS}/ngspice/7nm_SS.pm" in deck
    assert ".param vdd=0.665" in deck.splitlines()
    assert ".temp 105" in deck.splitlines()
    with pytest.raises(ValueError, match="expected 1"):
        devtables.corner_deck(text.replace(".temp 25", ""), "ff")
