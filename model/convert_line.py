import argparse
import sys
import tomllib
from pathlib import Path

from .params import CORNERS, LINE_CODES, Params

OLD_FIELDS = ("line_base_s", "coarse_tap_s", "fine_step_s")


def line_table(line_base_s, coarse_tap_s):
    """Straight fit of the old line to the interpolating line, whose code step is a sixteenth of a tap."""
    return [line_base_s + code * coarse_tap_s / 16 for code in range(LINE_CODES)]


def convert(path):
    path = Path(path)
    text = path.read_text()
    first = text.splitlines()[0] if text else ""
    if not first.startswith("# "):
        raise ValueError(f"{path}: the first line does not say where the file comes from")
    table = tomllib.loads(text)
    missing = [name for name in OLD_FIELDS if name not in table]
    if missing:
        raise ValueError(f"{path}: no straight-fit line to convert ({', '.join(missing)} missing)")
    base, tap = table.pop("line_base_s"), table.pop("coarse_tap_s")
    table.pop("fine_step_s")
    table["line_s"] = line_table(base, tap)
    table["half_section_s"] = table["period_s"] / 8
    params = Params(**table)
    note = (f"{first[2:]}, with its line converted by python3 -m model.convert_line as "
            "line_s[code] = line_base_s + code * coarse_tap_s / 16 and half_section_s = period_s / 8")
    if path.resolve().parent == CORNERS:
        note += ", until the model bench writes it again from the interpolating line"
    path.write_text(params.to_toml(note))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.convert_line")
    parser.add_argument("files", nargs="+")
    for name in parser.parse_args(argv).files:
        convert(name)
        print(f"{name}: line table written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
