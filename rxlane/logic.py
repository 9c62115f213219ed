import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = ["rx_integ", "rx_cal", "rx_seq", "rx_gear", "rx_prbs", "rx_regs", "rx_logic"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
BUILD = ROOT / "build" / "logic"
TEST_MODULE = "rxlane.logic_cases"

# CASES
# Every case the bench runs, in order; one missing from the results counts as failed.
CASES = [
    "reset_outputs",
    "train_tt",
    "train_ss",
    "train_ff",
    "train_low_band",
    "train_high_band",
    "wake_upper_edge_ss",
    "wake_lower_edge_ff",
    "mode_change_to_half",
    "idle_every_phase",
    "calibration_fails",
    "saturation_in_track",
    "random_payload_track",
    "two_resets_a_cycle",
]


class LogicBenchError(RuntimeError):
    pass


def simulate(testcases, environment, build_dir=BUILD):
    """Builds rx_logic for Icarus and runs the named cocotb cases; returns the results file of cocotb."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicBenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb is not installed: {error}") from error

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="rx_logic", build_dir=build_dir, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    results = Path(build_dir) / f"results_{os.getpid()}.xml"
    # cocotb hands the simulator sys.path as PYTHONPATH, so the project must be on it by its full path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    extra = dict(environment)
    runner.test(hdl_toplevel="rx_logic", test_module=TEST_MODULE, testcase=testcases, build_dir=build_dir,
                test_dir=build_dir, extra_env=extra, results_xml=str(results), seed=1)
    if not results.is_file():
        raise LogicBenchError("cocotb wrote no results file")
    return results


def cocotb_outcomes(results):
    outcomes = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    return outcomes


def read_records(path):
    records = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            records[record["case"]] = record
        except (json.JSONDecodeError, KeyError) as error:
            raise LogicBenchError(f"{path}:{number}: unreadable result line: {error}") from error
    return records


def judge(records, outcomes, cases=CASES):
    """Failures, case count and unknown outputs from the case records; a missing case fails."""
    failures = 0
    lines = []
    unknown = None
    for name in cases:
        record = records.get(name)
        if record is None:
            failures += 1
            lines.append(f"MISS {name}: no result (the case did not run to its end)")
            continue
        checks = record.get("checks", [])
        bad = [item["message"] for item in checks if not item["ok"]]
        if not checks:
            bad = ["no check ran"]
        if outcomes.get(name) is None:
            bad.append("cocotb has no outcome for the case")
        elif not outcomes[name] and not bad:
            bad.append("cocotb reports the case failed")
        failures += len(bad)
        if bad:
            lines.extend(f"MISS {name}: {message}" for message in bad)
        else:
            lines.append(f"pass {name}: {len(checks)} checks")
        if name == "reset_outputs":
            unknown = record.get("figures", {}).get("unknown_outputs")
    if unknown is None:
        failures += 1
        lines.append("MISS reset_outputs: no count of unknown outputs")
    return failures, lines, unknown


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD) as scratch:
        results_path = Path(scratch) / "cases.jsonl"
        results_path.write_text("")
        cocotb_results = simulate(CASES, {"LOGIC_RESULTS": str(results_path)})
        records = read_records(results_path)
        outcomes = cocotb_outcomes(cocotb_results)
    failures, lines, unknown = judge(records, outcomes)
    for line in lines:
        print(line)
    for name in CASES:
        for figure, value in sorted(records.get(name, {}).get("figures", {}).items()):
            print(f"# {name} {figure}: {value:.4g}" if isinstance(value, float) else f"# {name} {figure}: {value}")
    print(f"failures = {failures}")
    print(f"cases = {len([name for name in CASES if name in records])}")
    if unknown is None:
        print("reset unknown outputs not counted", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
