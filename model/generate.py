import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from .params import CORNERS, Params

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lane.toml"
RUNS = ROOT / "build/signoff/lane.sim.model/spec/model"


def generate(name):
    """Run the model bench at one corner through signoff and keep the parameters that it fitted."""
    written = RUNS / name / "params.toml"
    written.unlink(missing_ok=True)
    process = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name], cwd=ROOT)
    if process.returncode != 0 or not written.is_file():
        raise RuntimeError(f"the model bench at {name} wrote no parameters; see {RUNS / name / 'command.log'}")
    Params.load(written)
    shutil.copyfile(written, CORNERS / f"{name}.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.generate")
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    for name in parser.parse_args(argv).corners:
        generate(name)
        print(f"model/corners/{name}.toml written from the model bench at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
