import math
import os
import re
import resource
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SLICES = ["rx_frontend.sp", "rx_clock.sp", "rx_lane.sp"]   # the levels above the leaf cells
SPENT = {}                    # CPU seconds of each deck run, by deck path

# Lines that make a run worthless, as ngspice words them.
_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"mismatched xspice/co-simulator", re.I | re.M)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"run this through signoff: {', '.join(missing)} not set")
        environ = os.environ
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environ[name]).is_file():
                raise RuntimeError(f"{name} names a missing file: {environ[name]}")
        folder = Path(environ["SIGNOFF_DIR"])
        netlist = single_definitions(Path(environ["SIGNOFF_NETLIST"]), folder / "cells.spice")
        return cls(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                   float(environ["SIGNOFF_TEMP"]), Path(environ["SIGNOFF_HEADER"]), netlist, folder)

    def preamble(self):
        """The deck lines that load the corner, the leaf cells and the levels above them."""
        return [f".include {self.header}", f".include {self.netlist}",
                *[f".include {ROOT / 'circuits/lane' / slice_}" for slice_ in SLICES]]


def single_definitions(source, target):
    """A copy of a cell netlist with every subcircuit defined once.

    The sign-off netlist repeats a cell under each parent that uses it, and ngspice keeps the first
    definition and ignores the rest. A repeat that differs from the first fails, because the deck
    would then run a cell other than the one its parent was written for.
    """
    kept, seen, block = [], {}, None
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if block is None and words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise RuntimeError(f"{source}: a .subckt line without a name")
            block = [line]
            continue
        if block is None:
            kept.append(line)
            continue
        block.append(line)
        if words and words[0].lower() == ".ends":
            name = block[0].split()[1].lower()
            text = [" ".join(item.split()) for item in block if item.strip()]
            if name not in seen:
                seen[name] = text
                kept.extend(block)
            elif seen[name] != text:
                raise RuntimeError(f"{source}: subcircuit {name} is defined twice, differently")
            block = None
    if block is not None:
        raise RuntimeError(f"{source}: subcircuit {block[0].split()[1]} has no .ends")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(kept) + "\n")
    return target


def run(deck_text, name, folder, timeout, outputs=()):
    """Write deck_text to folder/name.sp, run ngspice in batch and return the log text.

    timeout is the CPU time in seconds that the ngspice process may use, so the outcome does not depend
    on the machine's load. Fails on an error line, a missing end of the analysis or a missing output
    file, because an aborted ASAP7 run can still exit with code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # Outside signoff no start-up file sets the thread count, so one is written beside the deck.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    with log.open("w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise RuntimeError("ngspice is not on PATH") from None
        limit_cpu(process.pid, timeout)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    SPENT[str(deck)] = seconds
    text = log.read_text()
    if process.returncode == -signal.SIGXCPU or (process.returncode == -signal.SIGKILL and seconds >= 0.95 * timeout):
        raise RuntimeError(f"{deck}: ngspice used up its {timeout:g} CPU-s; see {log}")
    if process.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited with {process.returncode}; see {log}")
    if match := _FATAL.search(text):
        raise RuntimeError(f"{deck}: ngspice reported '{match.group(0).strip()}'; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise RuntimeError(f"{deck}: ngspice wrote no {output}; see {log}")
    return text


def limit_cpu(pid, seconds):
    """CPU limit of a child that has just started: SIGXCPU at seconds, SIGKILL a few seconds later.

    The limit is set from outside after the start, because run is called from several threads and a
    preexec_fn is not safe there. The child cannot have used much CPU before it takes effect.
    """
    soft = max(int(math.ceil(seconds)), 1)
    try:
        resource.prlimit(pid, resource.RLIMIT_CORE, (0, 0))
        resource.prlimit(pid, resource.RLIMIT_CPU, (soft, soft + 5))
    except ProcessLookupError:
        pass


def bus(prefix, value, width):
    """Pin voltages of a code, most significant bit first, as 0 / vdd expressions."""
    return [(f"{prefix}{bit}", "{vdd}" if (value >> bit) & 1 else "0") for bit in reversed(range(width))]


def drive_lines(pins):
    """Static control pins, each from a source behind 1 kohm like a logic output."""
    lines = []
    for pin, level in pins:
        lines.append(f"V{pin} {pin}_src 0 {level}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
    return lines


def transient(stop, step, signals, output):
    """Deck lines that run a power-up transient and write the signals to output with wrdata."""
    names = " ".join(signals)
    return [".options method=gear reltol=1e-3 klu", f".tran {step} {stop:.6g} uic", f".save {names}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {output} {names}", ".endc", ".end", ""]
