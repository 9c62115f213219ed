import argparse
import concurrent.futures
import resource
import sys
import time

import numpy as np

from model import fit
from model.params import Params

from . import characterise, measure, prbs, spice, training
from .lane_deck import DAC, DATA, START_UI, TIMEOUT, compile_integral_path, frontend_conditions, lane_deck
from .stimulus import UI

BITRATE = 1 / UI
CONTOUR = 0.060               # V, eye contour at the CTLE output
ALIGN_UI = 48                 # resets on, about three resets of PRBS7
SKIP_UI = 64                  # after the last reset
COMPARE_UI = 144              # at least 127 bits compared
TAIL_UI = 32                  # the last two words, which lack a following clk1g edge
EYE_FROM_UI = 48              # CTLE output settled, for the eye
WORD_BITS = 16
RING_HZ = BITRATE / 4         # ring frequency locked to the data
# The logic's flops need d steady this long before and after clk1g rises: the largest setup
# and hold in the kit's slow-corner DFFHQNx1 tables (RVT, 1 ps unit).
LOGIC_SETUP = 56e-12          # s
LOGIC_HOLD = 17e-12           # s
IDLE_AT = 2e-9                # s, lane running before idle is asserted
IDLE_CORNER = "tt"
# The wake case starts from the idle operating point and holds the DAC at its trained code.
WAKE_CORNERS = ("ss",)
WAKE_AT = 1e-9                # s, idle falls
WAKE_RESETS_OFF = 14e-9       # s
WAKE_COMPARE = (17e-9, 30e-9) # s, thirteen words


def column(data, net):
    name = f"v({net})"
    if name not in data:
        raise RuntimeError(f"the lane run wrote no {name}")
    return data[name]


# PRBS RUN

def prbs_run(corner, codes, vdd):
    total_ui = START_UI + ALIGN_UI + SKIP_UI + COMPARE_UI + TAIL_UI
    bits = prbs.prbs7(total_ui)
    resets_off = (START_UI + ALIGN_UI) * UI
    stop = total_ui * UI
    conditions = frontend_conditions(corner, bits)
    compile_integral_path(corner.folder, codes["dac"])
    spice.run(lane_deck(corner, codes, bits, stop, conditions, resets_off_at=resets_off, integral=True), "lane",
              corner.folder, TIMEOUT, outputs=["lane.txt"])
    data = measure.read_wrdata(corner.folder / "lane.txt")
    t = data["time"]

    # deserialised words after the last reset and the skip
    compare_from = resets_off + SKIP_UI * UI
    words = word_check(t, data, vdd, compare_from, stop)
    ring_hz = measure.frequency(*window(t, column(data, "xdut.ck1"), resets_off, compare_from), vdd / 2)

    # phase resets, from the hold
    holds = measure.crossings(t, column(data, "xdut.hold"), vdd / 2, "rise")
    resets = {"resets_seen": int(np.count_nonzero(holds <= resets_off + UI)),
              "resets_late": int(np.count_nonzero(holds > resets_off + UI)),
              "reset_times_ns": [float(when * 1e9) for when in holds]}

    # integral path
    dac = {when: dac_code(t, data, moment, vdd) for when, moment in (("resets_off", resets_off), ("end", stop))}

    # eye, energy
    ctle = column(data, "xdut.cop") - column(data, "xdut.con")
    eye = measure.eye_width(t, ctle, UI, CONTOUR, (START_UI + EYE_FROM_UI) * UI)
    energy = measure.energy_per_bit(t, data["i(vdd)"], vdd, compare_from, stop, BITRATE)
    power = measure.power_mw(t, data["i(vdd)"], vdd, compare_from, stop)
    return {**words, "ctle_eye_width_ui": eye, "energy_pj_per_bit": energy, "active_mw": power,
            "start_freq_error_pct": 100 * (ring_hz / RING_HZ - 1), "dac_resets_off": dac["resets_off"],
            "dac_end": dac["end"], **resets}


def dac_code(t, data, moment, vdd):
    """The code on the lane's dac pins at a moment, from their voltages."""
    bits = [int(measure.sample(t, column(data, net), [min(moment, t[-1])], vdd / 2)[0]) for net in DAC]
    return int("".join(str(bit) for bit in bits), 2)


def window(t, v, t0, t1):
    keep = (t >= t0) & (t <= t1)
    return t[keep], v[keep]


def word_check(t, data, vdd, compare_from, stop):
    """Bit errors of the deserialised words that clk1g delivers between compare_from and stop.

    Each word is d at a clk1g rising edge. A bit that moves inside the logic's setup and hold
    window counts as an error whatever its value, and a word that never arrives counts as 16.
    """
    edges, setup, hold = measure.valid_margins(t, column(data, "clk1g"), [column(data, net) for net in DATA], vdd / 2)
    inside = (edges >= compare_from) & (edges <= stop - TAIL_UI * UI)
    edges, setup, hold = edges[inside], setup[inside], hold[inside]
    expected = int((stop - TAIL_UI * UI - compare_from) // (WORD_BITS * UI))
    if edges.size == 0:
        return {"bit_errors": WORD_BITS * expected, "bits_checked": 0, "missing_words": expected,
                "timing_errors": 0, "setup_margin_ps": float("nan"), "hold_margin_ps": float("nan"),
                "prbs_offset": -1, "prbs_inverted": 0}
    words = np.stack([measure.sample(t, column(data, net), edges, vdd / 2) for net in DATA], axis=1)
    stream = measure.words_to_stream(words)
    _, checked, offset, inverted = measure.compare_prbs7(stream)
    late = ((setup < LOGIC_SETUP) | (hold < LOGIC_HOLD)).reshape(-1)
    # an inverted lane gets every bit counted, so only the true polarity is compared
    wrong = measure.prbs7_errors(stream, offset, False) | late
    missing = max(expected - edges.size, 0)
    return {"bit_errors": int(wrong.sum()) + WORD_BITS * missing, "bits_checked": checked, "missing_words": missing,
            "timing_errors": int(late.sum()), "setup_margin_ps": float(setup.min() * 1e12),
            "hold_margin_ps": float(hold.min() * 1e12), "prbs_offset": offset, "prbs_inverted": int(inverted)}


def idle_conditions(corner):
    stop = IDLE_AT + 2e-9
    bits = prbs.prbs7(int(stop / UI))
    return bits, stop, frontend_conditions(corner, bits, name="frontend_op_idle")


def idle_run(corner, codes, vdd, prepared):
    """Idle power after the lane has run for IDLE_AT, so idle is entered from a running ring."""
    bits, stop, conditions = prepared
    spice.run(lane_deck(corner, codes, bits, stop, conditions, idle_at=IDLE_AT, output="idle.txt"), "idle",
              corner.folder, TIMEOUT, outputs=["idle.txt"])
    data = measure.read_wrdata(corner.folder / "idle.txt")
    t = data["time"]
    stopped = t > IDLE_AT + 0.5e-9
    if measure.crossings(t[stopped], column(data, "xdut.ck1")[stopped], vdd / 2, "rise").size:
        raise RuntimeError("the ring still runs 0.5 ns after idle; idle power would read the active lane")
    return measure.power_mw(t, data["i(vdd)"], vdd, stop - 1e-9, stop)


def wake_conditions(corner):
    stop = WAKE_COMPARE[1] + TAIL_UI * UI
    bits = prbs.prbs7(int(round(stop / UI)))
    return bits, stop, frontend_conditions(corner, bits, idle=True, name="frontend_op_wake")


def wake_run(corner, codes, vdd, prepared):
    """Words after a wake from the idle operating point, with resets from the wake and the DAC held."""
    bits, stop, conditions = prepared
    spice.run(lane_deck(corner, codes, bits, stop, conditions, wake_at=WAKE_AT, resets_off_at=WAKE_RESETS_OFF,
                        output="wake.txt", extra=["xdut.ddp", "xdut.ddn"]), "wake", corner.folder, TIMEOUT,
              outputs=["wake.txt"])
    data = measure.read_wrdata(corner.folder / "wake.txt")
    t = data["time"]
    words = word_check(t, data, vdd, WAKE_COMPARE[0], stop)
    delayed = column(data, "xdut.ddp") - column(data, "xdut.ddn")
    narrowest = min(measure.min_pulse(*window(t, delayed, WAKE_RESETS_OFF, stop - TAIL_UI * UI), 0.0))
    holds = measure.crossings(t, column(data, "xdut.hold"), vdd / 2, "rise")
    return {**words, "narrowest_pulse_ps": narrowest * 1e12,
            "resets_seen": int(np.count_nonzero(holds <= WAKE_RESETS_OFF + UI)),
            "resets_late": int(np.count_nonzero(holds > WAKE_RESETS_OFF + UI))}


# CODES

def log(text):
    print(text, flush=True)


def characterised(corner):
    """The model's parameters from the blocks characterised at the lane's own temperature and supply.

    The lane's codes are trained on these, since the ring, line and reset latency move by several percent
    between the model's train condition and the corner's own temperature.
    """
    started = time.time()
    characterisation = characterise.run(corner, log, lane=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"characterisation: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s, wall {time.time() - started:.0f} s")
    params = fit.params_from(characterisation, corner,
                             "transistor characterisation of the lane bench at the corner's own temperature and supply")
    (corner.folder / "params.toml").write_text(params.to_toml(
        f"Generated by python3 -m rxlane.lane at {corner.name} from the blocks characterised at the lane's own "
        "condition; the wake condition is not characterised here, so its ratios are 1 and restart_s is nan"))
    log(f"fit: band {characterisation['band']} centre {params.band_hz[characterisation['band']] / 1e9:.4f} GHz, "
        f"DAC {params.dac_low_pct:+.2f} to {params.dac_high_pct:+.2f} %, vote latency {params.vote_latency_s * 1e12:.0f} ps, "
        f"reset latency {params.reset_latency_s * 1e12:.1f} ps, hold {params.hold_ratio:.3f} of T/2, line "
        f"{params.line_s[0] * 1e12:.1f} to {params.line_s[-1] * 1e12:.1f} ps over its codes, half section "
        f"{params.half_section_s * 1e12:.1f} ps")
    return params


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.lane")
    parser.add_argument("--codes", help="band,dac,crs,dly for a design run; skips the model and the training")
    parser.add_argument("--params", help="a model parameter file for a design run; skips the characterisation")
    args = parser.parse_args(argv)
    started = time.time()
    corner = spice.Corner.from_environment()
    vdd = corner.vdd

    if args.codes:
        band, dac, crs, dly = (int(word) for word in args.codes.split(","))
        codes = {"band": band, "dac": dac, "crs": crs, "dly": dly}
        model_eye = None
        print("codes given on the command line, not trained by the logic; figures are not for sign-off")
    else:
        if args.params:
            params = Params.load(args.params)
            print(f"model parameters from {args.params}, not characterised in this run; figures are not for sign-off")
        else:
            params = characterised(corner)
        model_eye = params.eye_width_ui
        trained = training.train(params)
        codes = {name: trained[name] for name in ("band", "dac", "crs", "dly", "cp_gain")}
        print(f"codes from rx_logic trained in Icarus on the model at {corner.name} "
              f"({trained['time_s'] * 1e9:.0f} ns of training, ring at {trained['freq_hz'] / 1e9:.4f} GHz in the model)")
    print("codes:", " ".join(f"{name} {value}" for name, value in codes.items()))

    # The idle and wake decks run beside the lane's, off the bench's longest chain. No corner has both.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as beside:
        idle = (beside.submit(idle_run, corner, codes, vdd, idle_conditions(corner))
                if corner.name == IDLE_CORNER else None)
        wake = (beside.submit(wake_run, corner, codes, vdd, wake_conditions(corner))
                if corner.name in WAKE_CORNERS else None)
        lane = prbs_run(corner, codes, vdd)
        idle_mw = idle.result() if idle is not None else None
        woken = wake.result() if wake is not None else None

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s, wall {time.time() - started:.0f} s")
    print(f"active power {lane['active_mw']:.3f} mW with resets off, "
          + (f"idle power {idle_mw:.4f} mW" if idle_mw is not None else f"idle deck not run at {corner.name}"))
    print(f"phase resets: {lane['resets_seen']} with rst_en high, at "
          + (" ".join(f"{when:.3f}" for when in lane["reset_times_ns"]) or "none") + " ns (hold rising through vdd/2), "
          f"{lane['resets_late']} after it")
    print(f"PRBS7 aligned at offset {lane['prbs_offset']}, inverted {lane['prbs_inverted']}")
    print(f"dac {codes['dac']} trained, {lane['dac_resets_off']} when the resets end, {lane['dac_end']} at the end")
    print(f"words: {lane['missing_words']} missing, {lane['timing_errors']} bits inside the logic's setup and hold window, "
          f"worst setup margin {lane['setup_margin_ps']:.1f} ps, worst hold margin {lane['hold_margin_ps']:.1f} ps")
    figures = {
        "bit_errors": lane["bit_errors"],
        "bits_checked": lane["bits_checked"],
        "ctle_eye_width_ui": lane["ctle_eye_width_ui"],
        "energy_pj_per_bit": lane["energy_pj_per_bit"],
        "start_freq_error_pct": lane["start_freq_error_pct"],
        "resets_seen": lane["resets_seen"],
    }
    if idle_mw is not None:
        figures["idle_power_pct"] = 100 * idle_mw / lane["active_mw"]
    if woken is not None:
        print(f"wake: idle falls at {WAKE_AT * 1e9:g} ns from the idle operating point, {woken['resets_seen']} phase "
              f"resets until {WAKE_RESETS_OFF * 1e9:g} ns and {woken['resets_late']} after, DAC held at {codes['dac']}; "
              f"words from {WAKE_COMPARE[0] * 1e9:g} to {WAKE_COMPARE[1] * 1e9:g} ns: {woken['missing_words']} missing, "
              f"PRBS7 offset {woken['prbs_offset']}; narrowest pulse of ddp - ddn after the resets "
              f"{woken['narrowest_pulse_ps']:.1f} ps")
        figures["wake_bit_errors"] = woken["bit_errors"]
        figures["wake_bits_checked"] = woken["bits_checked"]
    if model_eye is not None:
        print(f"eye width {model_eye:.4f} UI from the model's statistical eye, {lane['ctle_eye_width_ui']:.4f} UI "
              f"on transistors, both at the {CONTOUR * 1e3:.0f} mVppd contour at the CTLE output")
        figures["eye_width_model_error_pct"] = 100 * abs(model_eye / lane["ctle_eye_width_ui"] - 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
