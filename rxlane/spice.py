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
SPENT = {}                    # CPU seconds of the deck runs, by deck path, added up over reruns
OPTIONS = ".options method=gear reltol=1e-3 klu"
CPU_LINE = f"shell sh {ROOT / 'benches/ngspice_cpu.sh'}"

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
    SPENT[str(deck)] = SPENT.get(str(deck), 0.0) + seconds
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


class Session:
    """One ngspice process in pipe mode, driven a command at a time: a transient that stops, is altered and resumes.

    The deck holds the circuit and its options but no analysis. Every command's output goes to folder/name.log
    and is checked like a batch run's log. The CPU limit is timeout until allow moves it, and never past ceiling.
    """

    def __init__(self, deck_text, name, folder, timeout, ceiling=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.deck, self.folder, self.timeout = folder / f"{name}.sp", folder, timeout
        self.deck.write_text(deck_text)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            (folder / ".spiceinit").write_text("set num_threads=1\n")
        self.log = (folder / f"{name}.log").open("w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            self.log.close()
            raise RuntimeError("ngspice is not on PATH") from None
        limit_cpu(self.process.pid, timeout, ceiling)
        self.marks = 0
        self.started = False
        self.time = 0.0
        self.command("set wr_singlescale\nset wr_vecnames")

    def command(self, text):
        """Send text and return its output, up to an echoed mark that ends it."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        # A fatal line ends the session at once, because ngspice can go on to ask a question on stdin.
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return "".join(lines)
            lines.append(line)
            if match := _FATAL.search(line):
                self.process.kill()
                try:
                    self._ended()
                except RuntimeError:
                    pass
                raise RuntimeError(f"{self.deck}: ngspice reported '{match.group(0).strip()}'; see {self.log.name}")
        self._ended()
        raise RuntimeError(f"{self.deck}: ngspice stopped in the middle of a session; see {self.log.name}")

    def run_to(self, stop, step, bound):
        """Run the transient on to the first time point past stop; the first call starts it from power-up.

        bound is the transient's own end, past every stop the session will ask for. Returns the time reached.
        """
        verb = "resume" if self.started else f"tran {step} {bound:.6g} uic"
        self.command(f"delete all\nstop when time > {stop:.12g}\n{verb}")
        self.started = True
        text = self.command("print time[length(time)-1]")
        found = re.search(r"=\s*(\S+)", text)
        if not found:
            raise RuntimeError(f"{self.deck}: no time after the run to {stop:.4g} s; see {self.log.name}")
        self.time = float(found.group(1))
        if self.time < stop:
            raise RuntimeError(f"{self.deck}: the transient ended at {self.time:.4g} s, before {stop:.4g} s")
        return self.time

    def write(self, output, signals):
        """Every point so far of signals, written to folder/output with wrdata."""
        (self.folder / output).unlink(missing_ok=True)
        self.command(f"wrdata {output} {' '.join(signals)}")
        if not (self.folder / output).is_file():
            raise RuntimeError(f"{self.deck}: ngspice wrote no {output}; see {self.log.name}")
        return self.folder / output

    def allow(self, seconds):
        """Move the CPU limit to seconds past what the process has used so far, up to the session's ceiling.

        Only the soft limit moves, because raising a hard limit needs a privilege the process may not have.
        """
        _, hard = resource.prlimit(self.process.pid, resource.RLIMIT_CPU)
        self.timeout = min(self.cpu() + seconds, hard - 5)
        resource.prlimit(self.process.pid, resource.RLIMIT_CPU, (max(int(math.ceil(self.timeout)), 1), hard))

    def cpu(self):
        """CPU seconds the ngspice process has used so far."""
        return process_cpu(self.process.pid)

    def close(self):
        """End the session with its CPU line; records the CPU in SPENT and fails as run does."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write(f"{CPU_LINE}\nquit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self._ended()

    def _ended(self):
        if self.log.closed:
            return
        for line in self.process.stdout:
            self.log.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.log.close()
        seconds = usage.ru_utime + usage.ru_stime
        SPENT[str(self.deck)] = SPENT.get(str(self.deck), 0.0) + seconds
        code = os.waitstatus_to_exitcode(status)
        if code == -signal.SIGXCPU or (code == -signal.SIGKILL and seconds >= 0.95 * self.timeout):
            raise RuntimeError(f"{self.deck}: ngspice used up its {self.timeout:g} CPU-s; see {self.log.name}")
        if code != 0:
            raise RuntimeError(f"{self.deck}: ngspice exited with {code}; see {self.log.name}")


def process_cpu(pid):
    """CPU seconds a running process has used so far, from its own counters."""
    fields = (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def limit_cpu(pid, seconds, ceiling=None):
    """CPU limit of a child that has just started: SIGXCPU at seconds, SIGKILL a few seconds later or at ceiling.

    The limit is set from outside after the start, because run is called from several threads and a
    preexec_fn is not safe there. The child cannot have used much CPU before it takes effect.
    """
    soft = max(int(math.ceil(seconds)), 1)
    hard = max(soft + 5, int(math.ceil(ceiling or 0)))
    try:
        resource.prlimit(pid, resource.RLIMIT_CORE, (0, 0))
        resource.prlimit(pid, resource.RLIMIT_CPU, (soft, hard))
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


def transient(stop, step, signals, output, options=OPTIONS):
    """Deck lines that run a power-up transient and write the signals to output with wrdata."""
    names = " ".join(signals)
    return [options, f".tran {step} {stop:.6g} uic", f".save {names}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {output} {names}", CPU_LINE, ".endc",
            ".end", ""]
