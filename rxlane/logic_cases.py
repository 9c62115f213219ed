import dataclasses
import json
import os
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import plant
from model.params import LINE_CODES, Params
from model.plant import Lane
from rxlane.stimulus import UI

# REGISTERS
CTRL, WAKE_HOLD, CP_GAIN, STATUS, TUNING, CODES, ERRORS, BAND_STEP = range(8)
IDLE_REQ, HALF_REQ, PRBS_EN, GEN_EN = 1, 2, 4, 8

# SEQUENCER STATES
START, BAND, CALIBRATE, PULL, TRACK, FREEZE, IDLE, WAKE, FAIL, CENTRE, CHECK = range(11)
STATE_NAMES = ["start", "band", "calibrate", "pull", "track", "freeze", "idle", "wake", "fail", "centre", "check"]

CFG_HALF_PS = 5000                 # cfg_clk at 100 MHz
RESET_CYCLES = 8
TRAIN_LIMIT = 60000                # clk1g cycles from power-up to track; a search over eight bands takes about 30000
WAKE_LIMIT_S = 1e-6
LANE_PINS = ["band", "dac", "crs", "dly", "half", "rst_en", "sel8", "cal", "idle", "cp_gain"]
TOP_OUTPUTS = ["cfg_rdata", "band", "dac", "crs", "dly", "half", "rst_en", "sel8", "cal", "idle", "cp_gain",
               "word", "word_valid", "gen_word", "band_fail", "cal_fail"]
S3_PATTERN = [1, 0, 1, 0, 1, 1, 0, 1, 1, 0]   # rising edges 2, 2, 3 and 3 UI apart
TIMED_PERIOD_S = 0.67e-9           # clk1g period the logic is timed for


class CaseFailure(Exception):
    pass


def band_step_codes(params):
    """DAC codes that move the ring by one band step, from the mean band ratio over all sixteen bands."""
    ratio = (params.band_hz[0] / params.band_hz[-1]) ** (1 / (len(params.band_hz) - 1)) - 1
    codes = int(round(100 * ratio / params.dac_lsb_pct()))
    if not 0 < codes < 1024:
        raise CaseFailure(f"a band step of {100 * ratio:.2f} % is {codes} DAC codes, outside the 10-bit register")
    return codes


def params_from_environment():
    path = os.environ.get("LOGIC_PARAMS")
    if path:
        return Params.load(path)
    return Params.for_corner(os.environ.get("LOGIC_CORNER", "tt"))


# HARNESS

class Bench:
    """rx_logic in Icarus with its loops closed around the model lane, one clk1g cycle a step."""

    def __init__(self, dut, params, **lane_options):
        self.dut = dut
        self.params = params
        self.lane = Lane(params, **lane_options)
        self.cycles = 0
        self.writes = []
        self.watchers = []
        self.trace = []
        self.periods = []
        self.frequencies = []
        self.last_rise_ps = 0.0
        self.last_out = None
        self.cfg_task = None

    # CLOCKS AND REGISTERS

    async def cfg_clock(self):
        dut = self.dut
        while True:
            dut.cfg_clk.value = 0
            if self.writes:
                address, data = self.writes.pop(0)
                dut.cfg_we.value = 1
                dut.cfg_addr.value = address
                dut.cfg_wdata.value = data
            else:
                dut.cfg_we.value = 0
            await Timer(CFG_HALF_PS, "ps")
            dut.cfg_clk.value = 1
            await Timer(CFG_HALF_PS, "ps")

    def write(self, address, data):
        self.writes.append((address, data))

    async def phased_write(self, address, data, offset_ps):
        """One cfg_clk edge placed offset_ps after a clk1g rising edge, carrying a write."""
        dut = self.dut
        self.cfg_task.cancel()
        dut.cfg_clk.value = 0
        dut.cfg_we.value = 1
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = data
        await RisingEdge(dut.clk1g)
        rise = get_sim_time("ps")
        await Timer(max(int(offset_ps), 1), "ps")
        dut.cfg_clk.value = 1
        edge = get_sim_time("ps")
        await Timer(CFG_HALF_PS, "ps")
        dut.cfg_clk.value = 0
        dut.cfg_we.value = 0
        await Timer(CFG_HALF_PS, "ps")
        self.cfg_task = cocotb.start_soon(self.cfg_clock())
        return edge - rise

    async def reset(self, band_step=None):
        dut = self.dut
        dut.rst_n.value = 0
        dut.d.value = 0
        dut.e.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0
        dut.clk1g.value = 0
        self.cfg_task = cocotb.start_soon(self.cfg_clock())
        for _ in range(RESET_CYCLES):
            await Timer(500, "ps")
            dut.clk1g.value = 1
            await Timer(500, "ps")
            dut.clk1g.value = 0
        await Timer(3 * CFG_HALF_PS, "ps")
        dut.rst_n.value = 1
        # The cfg_clk reset synchroniser holds the registers for two edges after rst_n, and a write on
        # those edges is lost, so the band step is written after three.
        await Timer(6 * CFG_HALF_PS, "ps")
        self.write(BAND_STEP, band_step_codes(self.params) if band_step is None else band_step)
        await Timer(4 * CFG_HALF_PS, "ps")

    # LOOP

    def value(self, handle, name):
        value = handle.value
        if not value.is_resolvable:
            raise CaseFailure(f"{name} is {value} at cycle {self.cycles}")
        return int(value)

    def pins(self):
        return {name: self.value(getattr(self.dut, name), name) for name in LANE_PINS}

    def state(self):
        return self.value(self.dut.seq.state, "state")

    def tracking(self):
        """Words are valid: track after both modes were calibrated at lock."""
        return self.value(self.dut.seq.track, "track") == 1

    async def step(self):
        dut = self.dut
        pins = self.pins()
        self.snapshot = {"code_en": self.value(dut.seq.code_en, "code_en"), "state": self.state(),
                         "load": self.value(dut.integ.load, "load")}
        out = self.lane.step(pins)
        self.last_out = out
        period_ps = out["period_s"] * 1e12
        if out["clock"]:
            dut.d.value = out["d"]
            dut.e.value = out["e"]
            low = max(int(round(period_ps / 2)), 1)
            high = max(int(round(period_ps)) - low, 1)
            await Timer(low, "ps")
            dut.clk1g.value = 1
            self.last_rise_ps = get_sim_time("ps")
            self.periods.append(out["period_s"])
            self.frequencies.append(out["freq_hz"])
            await Timer(high, "ps")
            dut.clk1g.value = 0
        else:
            await Timer(max(int(round(period_ps)), 1), "ps")
        self.cycles += 1
        self.trace.append((self.lane.time_s, pins["band"], pins["dac"], pins["crs"], pins["dly"],
                           pins["half"], pins["rst_en"], self.snapshot["state"]))
        for watcher in self.watchers:
            watcher(self, pins, out)
        return out

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, condition, limit):
        """Steps until condition() holds; False after limit steps."""
        for _ in range(limit):
            if condition():
                return True
            await self.step()
        return condition()

    async def train(self, limit=TRAIN_LIMIT):
        if not await self.run_until(lambda: self.tracking() or self.state() == FAIL, limit):
            raise CaseFailure(f"no track after {limit} cycles, state {STATE_NAMES[self.state()]}")
        if self.state() == FAIL:
            raise CaseFailure(f"training failed: band_fail {self.value(self.dut.band_fail, 'band_fail')}, "
                              f"cal_fail {self.value(self.dut.cal_fail, 'cal_fail')}")

    def codes(self):
        """Line code of each mode, full rate (0) and half speed (1)."""
        seq = self.dut.seq
        return {0: self.value(seq.code_full, "code_full"), 1: self.value(seq.code_half, "code_half")}

    async def idle(self, limit=200):
        self.write(CTRL, self.ctrl | IDLE_REQ)
        if not await self.run_until(lambda: self.value(self.dut.idle, "idle") == 1, limit):
            raise CaseFailure("idle never asserted")

    async def wake(self, half=None):
        if half is not None:
            self.ctrl = (self.ctrl & ~HALF_REQ) | (HALF_REQ if half else 0)
        self.write(CTRL, self.ctrl)

    ctrl = 0


# CHECKS

class Checks:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}

    def check(self, ok, message):
        self.items.append({"ok": bool(ok), "message": message})
        return ok

    def write(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                figures = {name: value.item() if hasattr(value, "item") else value
                           for name, value in self.figures.items()}
                handle.write(json.dumps({"case": self.name, "checks": self.items, "figures": figures}) + "\n")
        failed = [item["message"] for item in self.items if not item["ok"]]
        assert self.items, f"{self.name}: no check ran"
        assert not failed, f"{self.name}: " + "; ".join(failed)


async def run_case(name, body):
    checks = Checks(name)
    try:
        await body(checks)
    except CaseFailure as failure:
        checks.check(False, str(failure))
    except Exception as error:                       # a crash is a failed check, never a skip
        checks.check(False, f"crashed: {error!r}")
    checks.write()


def residual_s(skew):
    """Skew folded into one UI: a whole UI moves the reset by one bit, not the sampling phase."""
    return abs(skew - UI * round(skew / UI))


def code_step_s(params, code):
    """Larger of the line's two steps beside a code."""
    line = params.line_s
    return max(line[min(code + 1, LINE_CODES - 1)] - line[code], line[code] - line[max(code - 1, 0)])


def code_checks(checks, bench, mode, label):
    """The mode's code against the best code at the ring's mean period in track."""
    params = bench.params
    period = 1 / mean_frequency_hz(bench.frequencies)
    code = bench.codes()[mode]
    skew = params.skew_s(code, mode, period)
    residual = residual_s(skew)
    best = min(residual_s(params.skew_s(other, mode, period)) for other in range(LINE_CODES))
    step = code_step_s(params, code)
    checks.figures[f"{label}_code"] = code
    checks.figures[f"{label}_skew_ps"] = residual * 1e12
    checks.figures[f"{label}_whole_ui"] = round(skew / UI)
    checks.check(residual <= best + step * 1.001,
                 f"{label}: code {code} leaves {residual * 1e12:.2f} ps against the best {best * 1e12:.2f} ps, "
                 f"more than one code step ({step * 1e12:.2f} ps)")


def mean_frequency_hz(frequencies, cycles=256):
    """Mean ring frequency over the last cycles; the charge pump dithers each cycle by its step."""
    if len(frequencies) < cycles:
        raise CaseFailure(f"{len(frequencies)} clk1g cycles recorded, {cycles} needed for the ring frequency")
    mean = float(np.mean(frequencies[-cycles:]))
    if not mean > 0:
        raise CaseFailure(f"mean ring frequency {mean} Hz")
    return mean


def frequency_error_pct(frequencies, cycles=256):
    """Mean ring frequency over the last cycles against 4 GHz."""
    return (mean_frequency_hz(frequencies, cycles) * 4 * UI - 1) * 100


def frequency_check(checks, bench, tolerance_pct=0.3):
    error = frequency_error_pct(bench.frequencies)
    checks.figures["frequency_error_pct"] = error
    checks.check(abs(error) <= tolerance_pct,
                 f"ring frequency {error:+.3f} % off 4 GHz in track over 256 clk1g cycles, more than {tolerance_pct} %")


async def prbs_check(checks, bench, words=64, label="track"):
    """Enables the checker for a number of words and expects no error and no slip."""
    bench.ctrl |= PRBS_EN
    bench.write(CTRL, bench.ctrl)
    await bench.run(words * 2 * (2 if bench.lane.half else 1) + 40)
    errors = bench.value(bench.dut.prbs.errors, "errors")
    bench.ctrl &= ~PRBS_EN
    bench.write(CTRL, bench.ctrl)
    await bench.run(20)
    checks.figures[f"{label}_prbs_errors"] = errors
    checks.check(errors == 0, f"{label}: {errors} PRBS7 errors in {words} words")
    checks.check(bench.tracking(), f"{label}: left track during the PRBS check")


# TRAINING

async def training(dut, params, half=False, seed=1):
    """Power-up to track, then an idle and a wake into the half-speed mode if asked."""
    bench = Bench(dut, params, seed=seed)
    await bench.reset()
    await bench.train()
    if half:
        await bench.idle()
        await bench.wake(half=True)
        await bench.run(40)
        await bench.train()
    return bench


def training_result(bench):
    codes = bench.codes()
    return {"band": bench.value(bench.dut.band, "band"), "dac": bench.value(bench.dut.dac, "dac"),
            "half": bench.value(bench.dut.half, "half"), "cp_gain": bench.value(bench.dut.cp_gain, "cp_gain"),
            "code": codes[0], "code_half": codes[1],
            "freq_hz": bench.last_out["freq_hz"], "time_s": bench.lane.time_s,
            "trace": {"time_s": [row[0] for row in bench.trace], "band": [row[1] for row in bench.trace],
                      "dac": [row[2] for row in bench.trace], "crs": [row[3] for row in bench.trace],
                      "dly": [row[4] for row in bench.trace], "half": [row[5] for row in bench.trace],
                      "state": [STATE_NAMES[row[7]] for row in bench.trace]}}


@cocotb.test()
async def training_run(dut):
    """Used by rxlane.training alone: trains at the parameters in LOGIC_PARAMS and writes the codes."""
    params = params_from_environment()
    bench = await training(dut, params, half=os.environ.get("LOGIC_HALF") == "1")
    with open(os.environ["LOGIC_TRAINING"], "w") as handle:
        json.dump(training_result(bench), handle)


# RESET

@cocotb.test()
async def reset_outputs(dut):
    async def body(checks):
        bench = Bench(dut, Params.for_corner("tt"))
        await bench.reset()
        await bench.run(4)
        unknown = []
        for name in TOP_OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.append(name)
        checks.figures["unknown_outputs"] = len(unknown)
        checks.check(not unknown, f"outputs unknown after reset: {', '.join(unknown)}")
        expected = {"band": 8, "dac": 512, "crs": 4, "dly": 0, "half": 0, "rst_en": 1, "idle": 0, "cal": 0,
                    "word_valid": 0, "band_fail": 0, "cal_fail": 0}
        for name, value in expected.items():
            if getattr(dut, name).value.is_resolvable:
                actual = int(getattr(dut, name).value)
                checks.check(actual == value, f"{name} is {actual} after reset, expected {value}")
    await run_case("reset_outputs", body)


# POWER-UP TRAINING

SHIFTED_CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


def train_case(name, load):
    async def case(dut):
        async def body(checks):
            bench = Bench(dut, load(), seed=1)
            await bench.reset()
            await bench.train()
            checks.figures["train_time_ns"] = bench.lane.time_s * 1e9
            checks.figures["band"] = bench.value(dut.band, "band")
            checks.figures["dac"] = bench.value(dut.dac, "dac")
            checks.check(256 <= checks.figures["dac"] < 768,
                         f"trained dac {checks.figures['dac']} outside the middle half of the DAC")
            trained = bench.value(dut.seq.trained, "trained")
            checks.check(trained == 3, f"both modes must be trained at lock, trained = {trained:02b}")
            await bench.run(300)
            code_checks(checks, bench, 0, "full rate")
            code_checks(checks, bench, 1, "half speed")
            frequency_check(checks, bench)
            await prbs_check(checks, bench)
        await run_case(name, body)
    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test()(case)


train_tt = train_case("train_tt", lambda: Params.for_corner("tt"))
train_ss = train_case("train_ss", lambda: Params.for_corner("ss"))
train_ff = train_case("train_ff", lambda: Params.for_corner("ff"))

# the tt parameters with every band moved, so 4 GHz sits near either end of the band plan
train_low_band = train_case("train_low_band", lambda: Params.load(SHIFTED_CASES / "logic_tt_4ghz_low_band.toml"))
train_high_band = train_case("train_high_band", lambda: Params.load(SHIFTED_CASES / "logic_tt_4ghz_high_band.toml"))


# WAKE

async def drift_to_code(bench, target, limit):
    """Moves the ring slowly in track until the integral path holds dac at target."""
    sign = -1 if target > bench.value(bench.dut.dac, "dac") else 1     # a slower ring needs a larger code
    for _ in range(limit // 50):
        if (target - bench.value(bench.dut.dac, "dac")) * sign >= 0:
            return True
        bench.lane.offset += sign * 0.0005
        await bench.run(50)
    return False


def wake_case(name, corner, edge):
    async def case(dut):
        async def body(checks):
            params = Params.for_corner(corner)
            if edge == "lower":
                # a held code at the lower edge meets a faster ring at wake, the bad way for it, so
                # the die is taken the other way: ring and delay line both faster by the same ratios
                params = dataclasses.replace(params, wake_ratio=1 / params.wake_ratio,
                                             wake_line_ratio=1 / params.wake_line_ratio,
                                             wake_detector_ratio=1 / params.wake_detector_ratio)
            bench = Bench(dut, params, seed=2)
            await bench.reset()
            await bench.train()
            target = 767 if edge == "upper" else 256
            reached = await drift_to_code(bench, target, 40000)
            held = bench.value(dut.dac, "dac")
            checks.figures["held_dac"] = held
            checks.check(reached and abs(held - target) <= 24,
                         f"the held code did not reach the {edge} edge of the middle half (dac {held})")
            band = bench.value(dut.band, "band")
            await bench.idle()
            await bench.run(100)
            bench.lane.set_condition("wake")
            await bench.wake()
            wake_start = bench.lane.time_s
            ok = await bench.run_until(lambda: bench.tracking() or bench.state() == FAIL, 5000)
            wake_ns = (bench.lane.time_s - wake_start) * 1e9
            checks.figures["wake_ns"] = wake_ns
            checks.figures["band_steps"] = bench.value(dut.band, "band") - band
            checks.check(ok and bench.tracking(), f"no track after wake, state {STATE_NAMES[bench.state()]}")
            checks.check(wake_ns <= WAKE_LIMIT_S * 1e9, f"track {wake_ns:.0f} ns after wake, over 1000 ns")
            await bench.run(300)
            await prbs_check(checks, bench, label="after wake")
        await run_case(name, body)
    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test()(case)


wake_upper_edge_ss = wake_case("wake_upper_edge_ss", "ss", "upper")
wake_lower_edge_ff = wake_case("wake_lower_edge_ff", "ff", "lower")


# MODE CHANGE

@cocotb.test()
async def mode_change_to_half(dut):
    async def body(checks):
        bench = Bench(dut, Params.for_corner("tt"), seed=3)
        await bench.reset()
        await bench.train()
        codes = bench.codes()
        trained = bench.value(dut.seq.trained, "trained")
        checks.check(trained == 3, f"half-speed code not trained at lock (trained = {trained:02b})")
        starts = []
        bench.watchers.append(lambda bench, pins, out: bench.value(dut.seq.cal_start, "cal_start") and starts.append(
            bench.value(dut.seq.cal_from_held, "cal_from_held")))
        await bench.idle()
        await bench.run(50)
        await bench.wake(half=True)
        ok = await bench.run_until(lambda: bench.tracking() or bench.state() == FAIL, 5000)
        checks.check(ok and bench.tracking(), f"no track in half-speed mode, state {STATE_NAMES[bench.state()]}")
        checks.check(bench.value(dut.half, "half") == 1, "half pin low after the mode change")
        checks.figures["wake_calibrations"] = len(starts)
        checks.check(all(starts), "the trained half-speed code was calibrated from mid-scale again on the mode change")
        moved = abs(bench.codes()[1] - codes[1])
        checks.figures["half_code_moved"] = moved
        checks.check(moved <= 2, f"half-speed code moved from {codes[1]} to {bench.codes()[1]} on the mode change")
        checks.check(bench.value(dut.crs, "crs") * 16 + bench.value(dut.dly, "dly") == bench.codes()[1],
                     "the lane does not get the half-speed code")
        await bench.run(300)
        code_checks(checks, bench, 1, "half speed")
        await prbs_check(checks, bench, label="half speed")
    await run_case("mode_change_to_half", body)


# IDLE

IDLE_PHASES = 16


@cocotb.test()
async def idle_every_phase(dut):
    async def body(checks):
        bench = Bench(dut, Params.for_corner("tt"), seed=4)
        await bench.reset()
        await bench.train()
        records = []
        bench.watchers.append(lambda bench, pins, out: records.append(
            (bench.snapshot["code_en"], pins["idle"], pins["band"], pins["dac"], pins["crs"],
             pins["dly"], out["clock"])))
        phases = set()
        for attempt in range(IDLE_PHASES):
            records.clear()
            period_ps = bench.periods[-1] * 1e12
            offset = (attempt + 0.5) * period_ps / IDLE_PHASES
            writer = cocotb.start_soon(bench.phased_write(CTRL, bench.ctrl | IDLE_REQ, offset))
            ok = await bench.run_until(lambda: bench.value(dut.idle, "idle") == 1, 200)
            measured = await writer
            phases.add(int(measured / period_ps * IDLE_PHASES) % IDLE_PHASES)
            await bench.run(20)
            await bench.wake()
            back = await bench.run_until(bench.tracking, 6000)
            label = f"idle at {offset:.0f} ps"
            if not checks.check(ok, f"{label}: idle never asserted"):
                continue
            first_idle = next(k for k, row in enumerate(records) if row[1])
            frozen = [k for k, row in enumerate(records[:first_idle]) if not row[0]]
            checks.check(bool(frozen), f"{label}: idle rose with the code enables still high")
            if frozen:
                start = frozen[0]
                codes = {row[2:6] for row in records[start:first_idle + 1]}
                checks.check(all(not row[0] for row in records[start:first_idle + 1]),
                             f"{label}: code enables rose again before idle")
                checks.check(len(codes) == 1, f"{label}: codes moved after the enables fell: {sorted(codes)}")
            checks.check(back, f"{label}: no track after wake")
        checks.figures["phases_hit"] = len(phases)
        checks.check(len(phases) == IDLE_PHASES, f"idle requests landed in {len(phases)} of {IDLE_PHASES} clk1g phases")
    await run_case("idle_every_phase", body)


# FAILED CALIBRATION

@cocotb.test()
async def calibration_fails(dut):
    async def body(checks):
        params = Params.for_corner("tt")
        # a stuck delay line, its edge 20 ps late at every code
        stuck = params.line_s[0] + 20e-12 - params.skew_s(0, 0, params.period_s)
        params = dataclasses.replace(params, line_s=[stuck] * LINE_CODES)
        bench = Bench(dut, params, seed=5)
        await bench.reset()
        ok = await bench.run_until(lambda: bench.tracking() or bench.state() == FAIL, TRAIN_LIMIT)
        checks.check(ok and bench.state() == FAIL, f"training ended in {STATE_NAMES[bench.state()]}, not fail")
        checks.check(bench.value(dut.cal_fail, "cal_fail") == 1, "cal_fail not raised")
        checks.check(bench.value(dut.band_fail, "band_fail") == 0, "band_fail raised for a calibration fault")
        checks.check(bench.value(dut.word_valid, "word_valid") == 0, "words valid after a failed calibration")
        checks.figures["fail_time_ns"] = bench.lane.time_s * 1e9
    await run_case("calibration_fails", body)


# TRACK

@cocotb.test()
async def saturation_in_track(dut):
    async def body(checks):
        bench = Bench(dut, Params.for_corner("tt"), seed=6)
        await bench.reset()
        await bench.train()
        band = bench.value(dut.band, "band")
        states = []
        bench.watchers.append(lambda bench, pins, out: states.append(bench.state()))
        # the die warms in traffic: the ring slows over 6 us by 4 % more than the DAC's range above its centre
        drift = (bench.params.dac_high_pct + 4) / 100
        for _ in range(120):
            bench.lane.offset -= drift / 120
            await bench.run(50)
        left = PULL in states
        ok = await bench.run_until(bench.tracking, 10000)
        checks.check(left, f"track never returned to pull-in while the ring drifted {100 * drift:.0f} %")
        checks.check(ok, f"no track after the drift, state {STATE_NAMES[bench.state()]}")
        new_band = bench.value(dut.band, "band")
        checks.figures["band_steps"] = band - new_band
        checks.check(new_band < band, f"band did not step to a faster one ({band} to {new_band})")
        dac = bench.value(dut.dac, "dac")
        checks.check(0 < dac < 1023, f"dac at an end after recovery ({dac})")
    await run_case("saturation_in_track", body)


@cocotb.test()
async def random_payload_track(dut):
    async def body(checks):
        bench = Bench(dut, Params.for_corner("tt"), seed=7, payload="random")
        await bench.reset()
        await bench.train()
        await bench.run(300)
        lost = []
        bench.watchers.append(lambda bench, pins, out: lost.append(not bench.tracking()))
        bench.ctrl |= PRBS_EN
        bench.write(CTRL, bench.ctrl)
        await bench.run(10000)
        errors = bench.value(dut.prbs.errors, "errors")
        checks.figures["track_cycles_lost"] = sum(lost)
        checks.figures["prbs_errors_counted"] = errors
        checks.check(not any(lost), f"left track {sum(lost)} cycles of 10000 on a non-PRBS payload")
        checks.check(errors > 0, "the enabled checker counted no error on random data")
    await run_case("random_payload_track", body)


# TWO RESETS IN ONE CLK1G CYCLE

@cocotb.test()
async def two_resets_a_cycle(dut):
    async def body(checks):
        params = Params.for_corner("ff")
        saved = plant.PERIOD
        try:
            # the model repeats its pattern with plant.PERIOD, so a 10-bit pattern needs it at 10
            plant.PERIOD = len(S3_PATTERN)
            bench = Bench(dut, params, seed=8)
            bench.lane.pattern = np.array(S3_PATTERN, dtype=np.uint8)
            await bench.reset()
            rates = []
            history = []

            def gear(bench, pins, out):
                history.append((bench.lane.time_s, pins["dac"], pins["rst_en"] and not bench.snapshot["load"]))
                if len(history) > 8 and all(row[2] for row in history[-8:]):
                    span = history[-1][0] - history[-8][0]
                    rates.append(abs(history[-1][1] - history[-8][1]) / (span * 1e9))

            resets = [0]
            per_cycle = []
            ring_cycle = bench.lane._cycle

            def counted():
                before = bench.lane.resets
                result = ring_cycle()
                resets[0] += bench.lane.resets - before
                return result

            bench.lane._cycle = counted

            def count(bench, pins, out):
                per_cycle.append(resets[0])
                resets[0] = 0

            bench.watchers.append(gear)
            bench.watchers.append(count)
            ok = await bench.run_until(lambda: bench.state() in (CALIBRATE, FAIL), TRAIN_LIMIT)
            await bench.run_until(lambda: bench.tracking() or bench.state() == FAIL, TRAIN_LIMIT)
        finally:
            plant.PERIOD = saved
        shortest = min(bench.periods)
        checks.figures["shortest_period_ns"] = shortest * 1e9
        checks.figures["fastest_dac_lsb_per_ns"] = max(rates) if rates else 0.0
        two = sum(1 for count in per_cycle if count >= 2)
        checks.figures["cycles_with_two_resets"] = two
        checks.figures["most_resets_in_a_cycle"] = max(per_cycle)
        checks.check(ok, "pull-in never finished the band search on the 2-2-3-3 pattern")
        checks.check(two > 0, "no clk1g cycle held two resets")
        checks.check(shortest >= TIMED_PERIOD_S, f"clk1g cycle of {shortest * 1e9:.3f} ns, under the timed 0.67 ns")
        checks.check(rates and max(rates) <= 8.0, f"the integral path moved {max(rates or [0]):.2f} LSB a ns, over 8")
    await run_case("two_resets_a_cycle", body)

