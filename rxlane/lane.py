import argparse
import resource
import subprocess
import sys
import time

import numpy as np

from . import measure, prbs, spice, stimulus
from .stimulus import UI

BITRATE = 1 / UI
CONTOUR = 0.060               # V, eye contour at the CTLE output
ALIGN_UI = 96                 # resets on, about six resets of PRBS7
SKIP_UI = 64                  # after the last reset
COMPARE_UI = 144              # at least 127 bits compared
START_UI = 4                  # driver idle before the first bit
EYE_FROM_UI = 48              # CTLE output settled, for the eye
WORD_BITS = 16
RING_HZ = BITRATE / 4         # ring frequency locked to the data
CP_GAIN_RESET = 3             # rx_regs' reset value, four units a switch
# The logic's flops need d steady this long before and after clk1g rises: the largest setup
# and hold in the kit's slow-corner DFFHQNx1 tables (RVT, 1 ps unit).
LOGIC_SETUP = 56e-12          # s
LOGIC_HOLD = 17e-12           # s
TIMEOUT = 1500                # s, one ngspice run
IDLE_AT = 2e-9                # s, lane running before idle is asserted
DATA = [f"d{k}" for k in range(16)]
EDGES = [f"e{k}" for k in range(16)]
DAC = [f"dac{k}" for k in reversed(range(10))]
LANE_CODE_PINS = [*(f"band{k}" for k in (3, 2, 1, 0)), *DAC, "crs2", "crs1", "crs0", "dly3", "dly2", "dly1", "dly0"]
LANE_CONTROLS = ["half", "rst_en", "sel8", "cal", "idle", "cp_g1", "cp_g0"]
LANE_PORTS = ["rxp", "rxn", *LANE_CODE_PINS, *LANE_CONTROLS, *DATA, *EDGES, "clk1g", "vdd", "vss"]
INTEG_IMAGE = "lane_integ"


# FRONT-END OPERATING POINT
# The clocked blocks' latches and dynamic nodes stop a DC operating point of the whole lane from
# converging, so the lane starts from power-up. The AC-coupled parts (driver coupling, channel,
# limiter input coupling) would then take microseconds to charge, so their operating point is
# found first with the front end alone and set as initial conditions.

def frontend_only():
    """rx_lane with its front-end slice alone, so the operating point names every node as the lane does."""
    return "\n".join([
        f".include {spice.ROOT / 'circuits/lane/rx_frontend.sp'}",
        ".subckt rx_lane " + " ".join(LANE_PORTS),
        "xfe rxp rxn idle vss cal vss cop con dp dn i_cp i_idac vdd vss rx_frontend",
        ".ends rx_lane"])


def frontend_conditions(corner, bits, idle=False):
    """Initial conditions of every node of the driver, channel and front end, from their operating point."""
    deck = "\n".join([
        f"front-end operating point at {corner.name}",
        f".include {corner.header}", f".include {corner.netlist}",
        frontend_only(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(idle=idle),
        ".options rshunt=1e12",
        ".control", "op", "print all > frontend_op.txt", ".endc", ".end", ""])
    spice.run(deck, "frontend_op", corner.folder, TIMEOUT, outputs=["frontend_op.txt"])
    conditions = {}
    for line in (corner.folder / "frontend_op.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            conditions[words[0]] = float(words[2])
    nets = [net for net in conditions if net.startswith(("xdut.", "xchannel.", "xdriver.", "rxp", "rxn", "txp", "txn"))]
    if "xdut.cop" not in nets or "xdut.xfe.xlim.ap" not in nets:
        raise RuntimeError("the front-end operating point lacks the CTLE or limiter nodes")
    return {net: conditions[net] for net in nets}


# LANE DECK

def bench_lines(codes=None, resets_off_at=None, idle=False, idle_at=None, integral=False, vdd=None):
    """Supply, driver, channel, the lane instance, its logic loads and its control pins.

    With integral the dac pins come from rx_integ through d_cosim, whose bridges switch at vdd / 2,
    otherwise from fixed sources.
    """
    if integral and vdd is None:
        raise ValueError("the integral path's bridges need the supply")
    codes = codes or {"band": 8, "dac": 512, "crs": 4, "dly": 8}
    gain = codes.get("cp_gain", CP_GAIN_RESET)
    pins = spice.bus("band", codes["band"], 4) + ([] if integral else spice.bus("dac", codes["dac"], 10))
    pins += spice.bus("crs", codes["crs"], 3) + spice.bus("dly", codes["dly"], 4)
    controls = [("half", "0"), ("sel8", "0"), ("cal", "0"), ("idle", "{vdd}" if idle else "0"),
                *spice.bus("cp_g", gain, 2)]
    if idle_at is not None:
        controls[3] = ("idle", f"pwl(0 0 {idle_at:.6g} 0 {idle_at + 20e-12:.6g} {{vdd}})")
    if resets_off_at is None:
        reset_source = "Vrst_en rst_en_src 0 0"
    else:
        reset_source = f"Vrst_en rst_en_src 0 pwl(0 {{vdd}} {resets_off_at:.6g} {{vdd}} {resets_off_at + 20e-12:.6g} 0)"
    return [
        "* SUPPLY AND CHANNEL",
        "Vdd vdd 0 {vdd}",
        "xdriver txp txn 0 driver",
        "xchannel txp txn rxp rxn 0 channel",
        "* LANE",
        "xdut " + " ".join(LANE_PORTS[:-1]) + " 0 rx_lane",
        "* LOGIC LOADS",
        *[f"Cload_{net} {net} 0 0.5f" for net in DATA + EDGES + ["clk1g"]],
        "* CONTROLS",
        *spice.drive_lines(pins + controls),
        reset_source,
        "Rrst_en rst_en_src rst_en 1k",
        *(integral_path_lines(vdd) if integral else []),
    ]


def integral_path_lines(vdd):
    """rx_integ in Icarus between the deserialiser and the DAC pins.

    The bridges stand for the logic's input flops and output drivers; each dac pin is driven
    behind 1 kohm like the other logic outputs.
    """
    inputs = " ".join(["clk1g", "rst_en", *reversed(DATA), *reversed(EDGES)])
    taken = " ".join(f"{net}_q" for net in inputs.split())
    codes = " ".join(f"{net}_q" for net in DAC)
    return [
        "* INTEGRAL PATH",
        f"Awords [{inputs}] [{taken}] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"Ainteg [{taken}] [{codes}] integ",
        f'.model integ d_cosim(simulation="ivlng" sim_args=["{INTEG_IMAGE}"])',
        f"Adac [{codes}] [{' '.join(f'{net}_src' for net in DAC)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=10p t_fall=10p)",
        *[f"R{net} {net}_src {net} 1k" for net in DAC],
    ]


def compile_integral_path(folder, dac):
    """Icarus image of rx_integ in its lane wrapper, with the trained code as the preset."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", f"-Plane_integ.DAC_PRESET={dac}", "-o", INTEG_IMAGE,
               str(spice.ROOT / "benches/lane_integ.sv"), str(spice.ROOT / "rtl/rx_integ.sv")]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise RuntimeError("iverilog is not on PATH") from None
    if result.returncode != 0 or not (folder / INTEG_IMAGE).is_file():
        raise RuntimeError(f"iverilog failed on rx_integ: {result.stderr.strip()}")


def lane_deck(corner, codes, bits, stop, conditions, idle_at=None, resets_off_at=None, integral=False,
              output="lane.txt"):
    saved = ["clk1g", *DATA, "xdut.cop", "xdut.con", "xdut.ck1", "xdut.hold", "xdut.dp", *(DAC if integral else [])]
    lines = [
        f"lane {'prbs7' if idle_at is None else 'into idle'} at {corner.name}",
        *corner.preamble(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(codes, resets_off_at=resets_off_at, idle_at=idle_at, integral=integral, vdd=corner.vdd),
        "* FRONT END FROM ITS OPERATING POINT",
        *[f".ic v({net})={value:.9g}" for net, value in conditions.items()],
        *spice.transient(stop, "2p", [f"v({net})" for net in saved] + ["i(vdd)"], output),
    ]
    return "\n".join(lines)


def column(data, net):
    name = f"v({net})"
    if name not in data:
        raise RuntimeError(f"the lane run wrote no {name}")
    return data[name]


# PRBS RUN

def prbs_run(corner, codes, vdd):
    total_ui = START_UI + ALIGN_UI + SKIP_UI + COMPARE_UI + 48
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

    # integral path
    dac = {when: dac_code(t, data, moment, vdd) for when, moment in (("resets_off", resets_off), ("end", stop))}

    # eye, energy
    ctle = column(data, "xdut.cop") - column(data, "xdut.con")
    eye = measure.eye_width(t, ctle, UI, CONTOUR, (START_UI + EYE_FROM_UI) * UI)
    energy = measure.energy_per_bit(t, data["i(vdd)"], vdd, compare_from, stop, BITRATE)
    power = measure.power_mw(t, data["i(vdd)"], vdd, compare_from, stop)
    return {**words, "ctle_eye_width_ui": eye, "energy_pj_per_bit": energy, "active_mw": power,
            "start_freq_error_pct": 100 * (ring_hz / RING_HZ - 1), "dac_resets_off": dac["resets_off"],
            "dac_end": dac["end"]}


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
    inside = (edges >= compare_from) & (edges <= stop - 2 * WORD_BITS * UI)
    edges, setup, hold = edges[inside], setup[inside], hold[inside]
    expected = int((stop - 2 * WORD_BITS * UI - compare_from) // (WORD_BITS * UI))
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


def idle_run(corner, codes, vdd):
    """Idle power after the lane has run for IDLE_AT, so idle is entered from a running ring."""
    stop = IDLE_AT + 2e-9
    bits = prbs.prbs7(int(stop / UI))
    conditions = frontend_conditions(corner, bits)
    spice.run(lane_deck(corner, codes, bits, stop, conditions, idle_at=IDLE_AT, output="idle.txt"), "idle",
              corner.folder, TIMEOUT, outputs=["idle.txt"])
    data = measure.read_wrdata(corner.folder / "idle.txt")
    t = data["time"]
    stopped = t > IDLE_AT + 0.5e-9
    if measure.crossings(t[stopped], column(data, "xdut.ck1")[stopped], vdd / 2, "rise").size:
        raise RuntimeError("the ring still runs 0.5 ns after idle; idle power would read the active lane")
    return measure.power_mw(t, data["i(vdd)"], vdd, stop - 1e-9, stop)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.lane")
    parser.add_argument("--codes", help="band,dac,crs,dly for a design run; skips the model and the training")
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
        # the model's characterisation builds on this module's front-end deck
        from . import model_bench, training
        params, model_figures = model_bench.run(corner)
        model_eye = model_figures["eye_width_model_ui"]
        trained = training.train(params)
        codes = {name: trained[name] for name in ("band", "dac", "crs", "dly", "cp_gain")}
        print(f"codes from rx_logic trained in Icarus on the model at {corner.name} "
              f"({trained['time_s'] * 1e9:.0f} ns of training, ring at {trained['freq_hz'] / 1e9:.4f} GHz in the model)")
    print("codes:", " ".join(f"{name} {value}" for name, value in codes.items()))

    lane = prbs_run(corner, codes, vdd)
    idle_mw = idle_run(corner, codes, vdd)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s, wall {time.time() - started:.0f} s")
    print(f"active power {lane['active_mw']:.3f} mW with resets off, idle power {idle_mw:.4f} mW")
    print(f"PRBS7 aligned at offset {lane['prbs_offset']}, inverted {lane['prbs_inverted']}")
    print(f"dac {codes['dac']} trained, {lane['dac_resets_off']} when the resets end, {lane['dac_end']} at the end")
    print(f"words: {lane['missing_words']} missing, {lane['timing_errors']} bits inside the logic's setup and hold window, "
          f"worst setup margin {lane['setup_margin_ps']:.1f} ps, worst hold margin {lane['hold_margin_ps']:.1f} ps")
    figures = {
        "bit_errors": lane["bit_errors"],
        "bits_checked": lane["bits_checked"],
        "ctle_eye_width_ui": lane["ctle_eye_width_ui"],
        "energy_pj_per_bit": lane["energy_pj_per_bit"],
        "idle_power_pct": 100 * idle_mw / lane["active_mw"],
        "start_freq_error_pct": lane["start_freq_error_pct"],
    }
    if model_eye is not None:
        print(f"eye width {model_eye:.4f} UI from the model's statistical eye, {lane['ctle_eye_width_ui']:.4f} UI "
              f"on transistors, both at the {CONTOUR * 1e3:.0f} mVppd contour at the CTLE output")
        figures["eye_width_model_error_pct"] = 100 * abs(model_eye / lane["ctle_eye_width_ui"] - 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
