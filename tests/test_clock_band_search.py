import re
import shutil
from pathlib import Path

import pytest

from rxlane import spice

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def search_block():
    """The ring bench's band search and its printout, as the deck runs them."""
    text = (ROOT / "benches/ring.sp").read_text()
    return text[text.index("* BAND SEARCH"):text.index("* DRIFT AND RESTART")]


def run_search(tmp_path, code_at_4ghz, slope=0.0004, band_step=1.06, signal=None):
    """The search on a model ring whose 4 GHz code at band 8 is code_at_4ghz; returns the echoed figures.

    The model's frequency rises by slope a code and falls by band_step a band.
    """
    def frequency(band, code):
        return f"{{4e9 * (1 + {slope} * ({code} - {code_at_4ghz})) * pow({band_step}, 8 - {band})}}"

    clock = signal or ("v = {vdd / 2} * (1 + tanh(30 * sin(2 * 3.14159265359 * "
                       "(time < {tb} ? {fa} * time : {fb} * (time - {tb})))))")
    lines = ["band search", ".param vdd=0.7 ba=8 ka=256 bb=8 kb=768 tb=4.8n",
             f".param fa={frequency('ba', 'ka')}", f".param fb={frequency('bb', 'kb')}",
             "Vdd vdd 0 {vdd}", f"Bck0 ck0 0 {clock}", "Rck0 ck0 0 1meg",
             ".control", search_block(), ".endc", ".end", ""]
    log = spice.run("\n".join(lines), "search", tmp_path, 120)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}


def test_code_inside_band_8(tmp_path):
    figures = run_search(tmp_path, 400)
    assert figures["best_band"] == 8
    assert figures["best_code"] == pytest.approx(400, abs=1)
    assert figures["best_code_pos"] == pytest.approx(400 / 1023, abs=0.002)
    assert figures["freq_best_c256_ghz"] == pytest.approx(4 * (1 - 0.0004 * 144), rel=1e-3)


def test_slow_ring_steps_to_a_faster_band(tmp_path):
    # Band 8 needs code 900; three 6 % bands faster the code is 499.
    figures = run_search(tmp_path, 900)
    assert figures["best_band"] == 5
    assert figures["best_code"] == pytest.approx(499, abs=2)


def test_fast_ring_steps_to_a_slower_band(tmp_path):
    # Band 8 needs code 100; three bands slower the code is 577.
    figures = run_search(tmp_path, 100)
    assert figures["best_band"] == 11
    assert figures["best_code"] == pytest.approx(577.5, abs=2)


def test_no_band_in_reach_keeps_the_last_miss(tmp_path):
    # Bands 2 % apart: the three runs reach band 1, where the code is still 960.
    figures = run_search(tmp_path, 1600, slope=0.0002, band_step=1.02)
    assert figures["best_band"] == 1
    assert figures["best_code_pos"] == pytest.approx(960 / 1023, abs=0.01)


def test_window_past_the_code_change_fails(tmp_path):
    # 2.5 GHz at code 256 puts the ninth rise past the code change at 4.8 ns.
    figures = run_search(tmp_path, 522, slope=0.0015)
    assert figures["best_band"] == 8
    assert figures["best_code_pos"] == -1


def test_quiet_clock_fails(tmp_path):
    with pytest.raises(RuntimeError, match="reported 'Error'"):
        run_search(tmp_path, 400, signal="v = 0")
