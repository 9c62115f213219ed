import argparse
import dataclasses
import resource
import sys
import time

import numpy as np

from model import eye, fit, loop
from model.loop import Codes, Controller
from model.plant import Lane

from . import characterise, spice
from .stimulus import UI

SEED = 1
LOCK_GRID_PCT = np.arange(1, 13)           # offsets tried either side of zero
LOCK_LIMIT_NS = 2500
TAIL_NS = 200                              # error-free words needed at the end of a run
TRACK_NS = 1500                            # track after lock in the lock-range runs
IDLE_NS = 100
WAKE_LIMIT_NS = 1500
TRAIN_CP_GAIN = 3                          # four units
JTOL_HZ = 20e6
JTOL_GRID_UIPP = np.round(np.arange(0.05, 1.51, 0.05), 2)
JTOL_PERIODS = 3
JTOL_SETTLE_NS = 100                       # after the resets end, before the rate is counted
BER_TARGET = 1e-12


def log(text):
    print(text, flush=True)


# TRAINING

def plan_order(params, log):
    """Band search on the mid delay codes, as the plan orders training; prints where the DAC settles."""
    lane = Lane(params, seed=SEED, condition="train")
    control = Controller(lane, Codes(), cp_gain=TRAIN_CP_GAIN)
    locked = control.pull_in(600, band_steps=1)
    period = 1 / params.ring_hz(control.codes.band, control.codes.dac)
    log(f"model training in the plan's order: pull-in from band 8, mid code, on the mid delay codes "
        f"{'locks' if locked else 'does not lock'} in 600 ns at band {control.codes.band} code {control.codes.dac}; "
        f"ring {params.ring_hz(control.codes.band, control.codes.dac) / 1e9:.4f} GHz, skew of the mid codes "
        f"{params.skew_s(Codes().code, 0, period) * 1e12:+.1f} ps")
    return control.codes


def train(params, log):
    """Band search with calibration at each band, calibration, pull-in, calibration again at lock, pull-in and
    track, at 75 C.

    Each band is calibrated before its pull-in because the search on the mid delay codes can settle far
    off frequency.
    """
    lane = Lane(params, seed=SEED, condition="train")
    control = Controller(lane, Codes(), cp_gain=TRAIN_CP_GAIN)
    settled = control.band_search()
    failed = False
    log("model training: band search settled codes " + ", ".join(f"band {band} code {code}" for band, code in settled.items()))
    failed |= control.calibrate()
    locked = control.pull_in(LOCK_LIMIT_NS)
    failed |= control.calibrate()
    locked = control.pull_in(LOCK_LIMIT_NS) and locked
    records = control.track(TAIL_NS + 100)
    clean = loop.error_free_from(records, TAIL_NS) is not None
    for at, event in control.events:
        log(f"model training: {at:8.1f} ns  {event}")
    if failed:
        log("model training: a calibration found no reversal within the line's range")
    if not (locked and clean):
        log("model training: no error-free track at the train condition; the runs below start from the codes it reached")
    return lane, control


# WAKE

def wake(params, control, sel8, log):
    """Idle from track, then wake at 105 C and 2 % low supply on the held codes; ns to error-free words."""
    lane = Lane(params, seed=SEED + 1, condition="train")
    codes = Codes(**vars(control.codes))
    control = Controller(lane, codes, cp_gain=TRAIN_CP_GAIN, sel8_only=sel8)
    if not control.pull_in(LOCK_LIMIT_NS):
        log("model wake: no lock at the train condition before idle; the wake below starts from there")
    control.track(50)
    for _ in range(IDLE_NS):
        control.step("track", idle=1, hold=True)
    lane.set_condition("wake")
    woken = lane.time_s * 1e9
    phases = {"restart": params.restart_s * 1e9}

    # a short check of the held codes: 16 reset-aligned samples all one way call for calibration first
    started = lane.time_s * 1e9
    share = control.cal_share()
    phases["code check"] = lane.time_s * 1e9 - started
    if abs(share - 0.5) >= CHECK_LIMIT:
        started = lane.time_s * 1e9
        control.calibrate(from_held=True)
        phases["recalibration"] = lane.time_s * 1e9 - started
    started = lane.time_s * 1e9
    locked = control.pull_in(PULL_LIMIT_NS, hold_ns=max(params.restart_s * 1e9 - (started - woken), 0.0))
    phases["pull-in"] = lane.time_s * 1e9 - started
    if not locked and "recalibration" not in phases:
        started = lane.time_s * 1e9
        control.calibrate(from_held=True)
        phases["recalibration"] = lane.time_s * 1e9 - started
        started = lane.time_s * 1e9
        locked = control.pull_in(WAKE_LIMIT_NS)
        phases["pull-in again"] = lane.time_s * 1e9 - started
    records = [record for record in control.trace if record["time_ns"] > woken]
    records += control.track(TAIL_NS + 50)
    clean = loop.error_free_from(records, TAIL_NS)
    interval = "eighth" if sel8 else "fourth"
    for at, event in control.events:
        if at > woken:
            log(f"model wake, resets every {interval} edge: {at - woken:8.1f} ns after wake  {event}")
    log(f"model wake, resets every {interval} edge: " + ", ".join(f"{name} {value:.1f} ns" for name, value in phases.items())
        + f"; locked {locked}")
    if clean is None:
        total = lane.time_s * 1e9 - woken
        log(f"model wake, resets every {interval} edge: no error-free words within the {total:.0f} ns run; "
            "that length is printed")
        return total, phases
    return clean - woken, phases


PULL_LIMIT_NS = 400
CHECK_LIMIT = 0.4                          # |early share - 0.5| of the wake check that calls for calibration
EDGE_CODES = (256, 768)                    # either edge of the DAC's middle half


def wake_at_code(params, control, code, log):
    """The wake case with the ring moved so that the trained code sits at code instead."""
    codes = control.codes
    ratio = params.ring_hz(codes.band, codes.dac) / params.ring_hz(codes.band, code)
    moved = dataclasses.replace(params, band_hz=[value * ratio for value in params.band_hz])
    shifted = Controller(control.lane, Codes(**{**vars(codes), "dac": code}))
    log(f"model wake from code {code}: band centres scaled by {ratio:.4f}")
    return wake(moved, shifted, sel8=False, log=log)[0]


# LOCK RANGE

def locks_from(params, codes, offset, seed):
    lane = Lane(params, seed=seed, start_offset_pct=offset, condition="train")
    control = Controller(lane, Codes(**vars(codes)), cp_gain=TRAIN_CP_GAIN)
    locked = control.pull_in(LOCK_LIMIT_NS)
    records = control.track(TRACK_NS)
    return locked and loop.error_free_from(records, TAIL_NS) is not None


def lock_range(params, codes, log):
    """Largest R of the grid with lock from every offset of the grid within +-R, resets every four edges."""
    reached = 0.0
    if not locks_from(params, codes, 0.0, SEED):
        log("model lock range: no lock from zero offset")
        return 0.0
    for step, offset in enumerate(LOCK_GRID_PCT):
        results = [locks_from(params, codes, sign * offset, SEED + 2 * step + (sign > 0)) for sign in (-1, 1)]
        log(f"model lock range: from -{offset:g} % {'locks' if results[0] else 'fails'}, "
            f"from +{offset:g} % {'locks' if results[1] else 'fails'}")
        if not all(results):
            break
        reached = float(offset)
    return reached


# JITTER TOLERANCE

def jitter_tolerance(params, codes, log):
    """Largest sinusoidal jitter at 20 MHz whose estimated bit error rate stays under 1e-12."""
    step, pulse = params.pulse_step_s, np.asarray(params.pulse_v)
    crossing = eye.crossings(pulse, int(round(UI / step)))
    crossing = crossing - np.median(crossing)
    log(f"model jitter tolerance: {params.rj_ui:g} UI rms random jitter on every edge, data-dependent crossings "
        f"from the pulse response ({np.ptp(crossing):.3f} UI spread), cp_gain {TRAIN_CP_GAIN}, "
        f"{JTOL_PERIODS} periods from {JTOL_SETTLE_NS} ns after lock, Gaussian tails for the rate")

    def estimate(amplitude):
        lane = Lane(params, seed=SEED + 50, condition="train", sj_uipp=amplitude, sj_hz=JTOL_HZ)
        control = Controller(lane, Codes(**vars(codes)), cp_gain=TRAIN_CP_GAIN)
        if not control.pull_in(LOCK_LIMIT_NS):
            return 1.0, None
        control.track(JTOL_SETTLE_NS)
        records = control.track(JTOL_PERIODS / JTOL_HZ * 1e9)
        if any(record["slipped"] for record in records):
            return 1.0, None
        phases = np.array([record["phase_ui"] for record in records])
        return float(np.mean(eye.error_probability(phases - centre, crossing, params.rj_ui))), phases

    grid = np.linspace(-0.2, 0.2, 401)
    late = eye.late_probability(grid, crossing, params.rj_ui)
    log(f"model phase detector: late votes 10 % at {grid[np.argmax(late >= 0.1)]:+.3f} UI and 90 % at "
        f"{grid[np.argmax(late >= 0.9)]:+.3f} UI from the median crossing")

    lane = Lane(params, seed=SEED + 49, condition="train")
    control = Controller(lane, Codes(**vars(codes)), cp_gain=TRAIN_CP_GAIN)
    control.pull_in(LOCK_LIMIT_NS)
    quiet = np.array([record["phase_ui"] for record in control.track(200)])
    centre = float(np.mean(quiet))
    log(f"model jitter tolerance: locked edge clock at {centre:+.4f} UI, limit cycle {np.ptp(quiet) * UI * 1e12:.2f} ps "
        f"peak to peak over 200 ns")

    passed = 0.0
    for amplitude in JTOL_GRID_UIPP:
        rate, phases = estimate(amplitude)
        lag = "" if phases is None else f", phase error {np.ptp(phases):.3f} UIpp"
        log(f"model jitter tolerance: {amplitude:.2f} UIpp, estimated error rate {rate:.2e}{lag}")
        if rate > BER_TARGET:
            break
        passed = float(amplitude)
    return passed


# MAIN

def compute(corner, log):
    """Characterise the blocks at the corner, fit the model and run it; returns (params, figures)."""
    started = time.time()
    characterisation = characterise.run(corner, log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"characterisation: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s, wall {time.time() - started:.0f} s")
    params = fit.params_from(characterisation, corner, "transistor characterisation of the model bench")
    keep(params, corner)
    log(f"fit: band {characterisation['band']} centre {params.band_hz[characterisation['band']] / 1e9:.4f} GHz, "
        f"DAC {params.dac_low_pct:+.2f} to {params.dac_high_pct:+.2f} %, wake ratio {params.wake_ratio:.4f}, "
        f"vote latency {params.vote_latency_s * 1e12:.0f} ps, restart {params.restart_s * 1e9:.2f} ns, "
        f"hold {params.hold_ratio:.3f} of T/2, line {params.line_s[0] * 1e12:.1f} to "
        f"{params.line_s[-1] * 1e12:.1f} ps over its codes, half section {params.half_section_s * 1e12:.1f} ps, wake line ratio {params.wake_line_ratio:.4f}, wake detector ratio "
        f"{params.wake_detector_ratio:.4f}, crossing spread {params.edge_spread_s * 1e12:.2f} ps")

    model_started = time.process_time()
    plan_order(params, log)
    _, control = train(params, log)
    codes = control.codes
    period = 1 / params.ring_hz(codes.band, codes.dac)

    # held codes at the wake condition, on transistors
    held = {"crs": codes.crs, "dly": codes.dly, "band": codes.band}
    line_train = characterise.held_line(characterisation["train"], {**held, "dac": codes.dac})
    line_wake = characterise.held_line(characterisation["wake"], {**held, "dac": characterisation["wake_dac"]})
    skew_wake = line_wake - characterisation["wake_latency"]
    skew_train = line_train - characterisation["latency"]
    log(f"held codes coarse {codes.crs} fine {codes.dly}: line {line_train * 1e12:.2f} ps at train, "
        f"{line_wake * 1e12:.2f} ps at wake (transistors); reset-to-data skew {skew_train * 1e12:+.2f} ps at train, "
        f"{skew_wake * 1e12:+.2f} ps at wake against the measured reset latencies")

    # the wake runs take the line's drift from the held codes themselves
    fitted = params.skew_s(codes.code, 0, period, "wake")
    params = dataclasses.replace(params, wake_line_ratio=line_wake / line_train)
    log(f"wake line ratio {params.wake_line_ratio:.4f} from the held codes; the model's skew at wake "
        f"{params.skew_s(codes.code, 0, period, 'wake') * 1e12:+.2f} ps ({fitted * 1e12:+.2f} ps with the "
        f"ratio of the line's end codes)")

    wake_ns, _ = wake(params, control, sel8=False, log=log)
    wake8_ns, _ = wake(params, control, sel8=True, log=log)
    edges = {code: wake_at_code(params, control, code, log) for code in EDGE_CODES}
    lock_pct = lock_range(params, codes, log)
    if lock_pct < LOCK_GRID_PCT[-1]:
        ideal = dataclasses.replace(params, landing_s=[0.0] * len(params.landing_s))
        log("model lock range with the landing error set to zero, same codes (a diagnosis, not a figure):")
        lock_range(ideal, codes, lambda text: log("  " + text))
    jtol = jitter_tolerance(params, codes, log)
    log(f"model runs: CPU {time.process_time() - model_started:.0f} s")

    figures = {
        "lock_range_pct": lock_pct,
        "wake_ns": wake_ns,
        "wake_reset8_ns": wake8_ns,
        "jtol_20mhz_uipp": jtol,
        "trained_band": codes.band,
        "trained_dac": codes.dac,
        "trained_crs": codes.crs,
        "trained_dly": codes.dly,
        "held_skew_wake_ps": skew_wake * 1e12,
        **{f"wake_code{code}_ns": value for code, value in edges.items()},
        "eye_width_model_ui": params.eye_width_ui,
    }
    return params, figures


def run(corner):
    """Characterisation, fit and model runs at the corner."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, figures = compute(corner, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"characterisation and model runs: ngspice CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s")
    keep(params, corner)
    return params, figures


def keep(params, corner):
    """The fitted parameters beside the run, for the generator; written again once the held codes refine them."""
    (corner.folder / "params.toml").write_text(params.to_toml(
        f"Generated by python3 -m model.generate {corner.name} from the model bench's transistor characterisation"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.model_bench")
    parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    _, figures = run(corner)
    log("every figure below is from the model (NumPy) with parameters from the transistor runs logged above")
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
