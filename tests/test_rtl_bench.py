import dataclasses
import json

import pytest

from model.params import LINE_CODES, Params
from rxlane import logic
from rxlane.lane import UI
from rxlane.logic_cases import CaseFailure, band_step_codes, code_step_s, frequency_error_pct, residual_s


def record(name, oks, **figures):
    return {"case": name, "checks": [{"ok": ok, "message": f"{name} check {k}"} for k, ok in enumerate(oks)],
            "figures": figures}


def all_passing():
    records = {name: record(name, [True, True]) for name in logic.CASES}
    records["reset_outputs"]["figures"]["unknown_outputs"] = 0
    return records, {name: True for name in logic.CASES}


def test_judge_all_pass():
    records, outcomes = all_passing()
    failures, lines, unknown = logic.judge(records, outcomes)
    assert (failures, unknown) == (0, 0)
    assert len(lines) == len(logic.CASES)


def test_judge_counts_each_failed_check():
    records, outcomes = all_passing()
    records["train_ss"] = record("train_ss", [False, True, False])
    failures, lines, _ = logic.judge(records, outcomes)
    assert failures == 2
    assert sum(line.startswith("MISS train_ss") for line in lines) == 2


def test_judge_missing_case_fails():
    records, outcomes = all_passing()
    del records["idle_every_phase"]
    failures, lines, _ = logic.judge(records, outcomes)
    assert failures == 1
    assert any("idle_every_phase: no result" in line for line in lines)


def test_judge_case_without_checks_or_outcome_fails():
    records, outcomes = all_passing()
    records["calibration_fails"]["checks"] = []
    del outcomes["two_resets_a_cycle"]
    failures, _, _ = logic.judge(records, outcomes)
    assert failures == 2


def test_judge_cocotb_failure_without_failed_check_fails():
    records, outcomes = all_passing()
    outcomes["train_tt"] = False
    failures, _, _ = logic.judge(records, outcomes)
    assert failures == 1


def test_judge_needs_unknown_output_count():
    records, outcomes = all_passing()
    del records["reset_outputs"]["figures"]["unknown_outputs"]
    failures, _, unknown = logic.judge(records, outcomes)
    assert unknown is None and failures == 1


def test_read_records_rejects_garbled_line(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps(record("train_tt", [True])) + "\n{not json\n")
    with pytest.raises(logic.LogicBenchError, match=":2:"):
        logic.read_records(path)


def test_read_records_rejects_line_without_case(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps({"checks": []}) + "\n")
    with pytest.raises(logic.LogicBenchError):
        logic.read_records(path)


def test_residual_folds_whole_ui_both_signs():
    assert residual_s(0.9e-12) == pytest.approx(0.9e-12)
    assert residual_s(UI + 0.9e-12) == pytest.approx(0.9e-12)
    assert residual_s(-UI - 1.9e-12) == pytest.approx(1.9e-12)
    assert residual_s(-3.0e-12) == pytest.approx(3.0e-12)
    assert residual_s(UI / 2 - 1e-12) == pytest.approx(UI / 2 - 1e-12)


def test_code_step_is_the_larger_step_beside_the_code():
    # 1 ps steps but for a 3 ps step from code 40 to 41
    line = [100e-12 + code * 1e-12 + (2e-12 if code > 40 else 0.0) for code in range(LINE_CODES)]
    params = dataclasses.replace(Params.for_corner("tt"), line_s=line)
    assert code_step_s(params, 40) == pytest.approx(3e-12)
    assert code_step_s(params, 41) == pytest.approx(3e-12)
    assert code_step_s(params, 39) == pytest.approx(1e-12)
    assert code_step_s(params, 0) == pytest.approx(1e-12)
    assert code_step_s(params, LINE_CODES - 1) == pytest.approx(1e-12)


def test_band_step_codes_known_answer():
    # bands 3.6 % apart and the DAC spans -12 to +12 %, 0.02346 % a code
    params = Params.for_corner("tt")
    bands = [4e9 * 1.036 ** (8 - band) for band in range(16)]
    params = dataclasses.replace(params, band_hz=bands, dac_low_pct=-12.0, dac_high_pct=12.0)
    assert band_step_codes(params) == 153
    # an inner pair out of line, as bands 7 and 8 of the tt parameters, leaves the mean step alone
    bands[7] = bands[8]
    assert band_step_codes(dataclasses.replace(params, band_hz=bands)) == 153
    bands[0] = bands[0] * 1.036 ** 2
    assert band_step_codes(dataclasses.replace(params, band_hz=bands)) == 174


def test_band_step_codes_refuses_a_step_beyond_the_register():
    params = Params.for_corner("tt")
    narrow = dataclasses.replace(params, band_hz=[4e9 * 1.3 ** (8 - band) for band in range(16)],
                                 dac_low_pct=-5.0, dac_high_pct=5.0)
    with pytest.raises(CaseFailure):
        band_step_codes(narrow)


def test_frequency_error_is_the_mean_over_the_window():
    ring = 1 / (4 * UI)
    dither = [ring * 1.007, ring * 0.993] * 128
    assert frequency_error_pct(dither) == pytest.approx(0.0, abs=1e-9)
    assert frequency_error_pct([ring * 2] * 300) == pytest.approx(100.0)
    # only the last 256 cycles count, in either order of a slow and a fast stretch
    assert frequency_error_pct([ring * 0.9] * 100 + [ring * 1.01] * 256) == pytest.approx(1.0)
    assert frequency_error_pct([ring * 1.01] * 100 + [ring * 0.99] * 256) == pytest.approx(-1.0)


def test_frequency_error_needs_a_full_window():
    ring = 1 / (4 * UI)
    with pytest.raises(CaseFailure):
        frequency_error_pct([ring] * 255)
    with pytest.raises(CaseFailure):
        frequency_error_pct([0.0] * 256)


def test_reset_case_runs_in_icarus(tmp_path):
    results = tmp_path / "cases.jsonl"
    results.write_text("")
    cocotb_results = logic.simulate(["reset_outputs"], {"LOGIC_RESULTS": str(results)}, build_dir=tmp_path / "sim")
    records = logic.read_records(results)
    assert logic.cocotb_outcomes(cocotb_results) == {"reset_outputs": True}
    assert records["reset_outputs"]["figures"]["unknown_outputs"] == 0
    assert all(item["ok"] for item in records["reset_outputs"]["checks"])
