import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from .params import CORNERS, Params

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lane.toml"
RUNS = ROOT / "build/signoff/lane.sim.model/spec/model"
LOGS = ROOT / "build/model_generate"


def generate(name):
    """Run the model bench at one corner through signoff and keep the parameters that it fitted."""
    written = RUNS / name / "params.toml"
    written.unlink(missing_ok=True)
    # signoff sim exits non-zero when a row misses, so the fresh parameter file is the test of a run
    subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name], cwd=ROOT)
    # each signoff sim empties the runs of the one before, so the bench's log is kept here
    LOGS.mkdir(parents=True, exist_ok=True)
    log = RUNS / name / "command.log"
    if log.is_file():
        shutil.copyfile(log, LOGS / f"{name}.log")
    if not written.is_file():
        raise RuntimeError(f"the model bench at {name} wrote no parameters; see {LOGS / name}.log")
    Params.load(written)
    shutil.copyfile(written, CORNERS / f"{name}.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.generate")
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    failed = []
    for name in parser.parse_args(argv).corners:
        try:
            generate(name)
        except RuntimeError as error:
            print(error)
            failed.append(name)
            continue
        print(f"model/corners/{name}.toml written from the model bench at {name}")
    if failed:
        print(f"no parameters written for {', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
