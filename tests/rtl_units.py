import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_units(module, test_module, build_dir):
    """Builds one rtl module in Icarus, runs the cocotb cases of test_module on it, and returns pass by case."""
    from cocotb_tools.runner import get_runner

    for folder in (str(Path(__file__).parent), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{module}.sv"], hdl_toplevel=module, build_dir=build_dir,
                 timescale=("1ps", "1ps"), build_args=["-g2012"])
    results = build_dir / "results.xml"
    runner.test(hdl_toplevel=module, test_module=test_module, build_dir=build_dir, test_dir=build_dir,
                results_xml=str(results))
    return {case.get("name"): case.find("failure") is None and case.find("error") is None
            for case in ElementTree.parse(results).getroot().iter("testcase")}
