import argparse
import subprocess
import sys
from pathlib import Path

from .params import CORNERS, Params

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lane.toml"
RUNS = ROOT / "build/model_generate"


def generate(name):
    """Run the model bench at one corner through signoff and keep the parameters that it fitted."""
    # a folder a corner, so that corners can run side by side
    out = RUNS / name
    written = out / "spec/model" / name / "params.toml"
    written.unlink(missing_ok=True)
    # signoff sim exits non-zero when a row misses, so the fresh parameter file is the test of a run
    subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name, "--out", str(out)], cwd=ROOT)
    if not written.is_file():
        raise RuntimeError(f"the model bench at {name} wrote no parameters; see {written.parent / 'command.log'}")
    Params.load(written)
    circuits = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip() or "uncommitted"
    lines = written.read_text().split("\n")
    lines[0] += f" on the circuits of commit {circuits}"
    (CORNERS / f"{name}.toml").write_text("\n".join(lines))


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
