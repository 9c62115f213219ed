import argparse
import resource
import sys
import time

import numpy as np

from . import measure, prbs, spice, stimulus, sweeps

UI = 62.5e-12
BITRATE = 1 / UI
CONTOUR = 0.060               # V, eye contour at the CTLE output
ALIGN_UI = 96                 # resets on, about six resets of PRBS7
SKIP_UI = 64                  # after the last reset
COMPARE_UI = 144              # at least 127 bits compared
START_UI = 4                  # driver idle before the first bit
EYE_FROM_UI = 48              # CTLE output settled, for the eye
WORD_BITS = 16
RING_HZ = BITRATE / 4         # ring frequency locked to the data
# The logic's flops need d steady this long before and after clk1g rises: the largest setup
# and hold in the kit's slow-corner DFFHQNx1 tables (RVT, 1 ps unit).
LOGIC_SETUP = 56e-12          # s
LOGIC_HOLD = 17e-12           # s
TIMEOUT = 1500                # s, one ngspice run
IDLE_AT = 2e-9                # s, lane running before idle is asserted
DATA = [f"d{k}" for k in range(16)]
EDGES = [f"e{k}" for k in range(16)]


# FRONT-END OPERATING POINT
# The clocked blocks' latches and dynamic nodes stop a DC operating point of the whole lane from
# converging, so the lane starts from power-up. The AC-coupled parts (driver coupling, channel,
# limiter input coupling) would then take microseconds to charge, so their operating point is
# found first with the front end alone and set as initial conditions.

def frontend_subcircuit():
    lines = (spice.ROOT / "circuits/lane/rx_lane.sp").read_text().splitlines()
    top = next(k for k, line in enumerate(lines) if line.startswith(".subckt rx_lane "))
    header_end = next(k for k in range(top + 1, len(lines)) if not lines[k].startswith("+"))
    start = lines.index("* FRONT END")
    stop = next(k for k in range(start + 1, len(lines)) if lines[k].startswith("* "))
    return "\n".join(lines[top:header_end] + lines[start:stop] + [".ends rx_lane"])


def frontend_conditions(corner, bits):
    """Initial conditions of every node of the driver, channel and front end, from their operating point."""
    deck = "\n".join([
        f"front-end operating point at {corner.name}",
        f".include {corner.header}", f".include {corner.netlist}",
        frontend_subcircuit(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(),
        ".options rshunt=1e12",
        ".control", "op", "print all > frontend_op.txt", ".endc", ".end", ""])
    spice.run(deck, "frontend_op", corner.folder, TIMEOUT, outputs=["frontend_op.txt"])
    conditions = {}
    for line in (corner.folder / "frontend_op.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            conditions[words[0]] = float(words[2])
    nets = [net for net in conditions if net.startswith(("xdut.", "xchannel.", "xdriver.", "rxp", "rxn", "txp", "txn"))]
    # cal_pat is driven by the deserialiser, which this cut leaves out
    nets = [net for net in nets if net != "xdut.cal_pat"]
    if "xdut.cop" not in nets or "xdut.xlim.ap" not in nets:
        raise RuntimeError("the front-end operating point lacks the CTLE or limiter nodes")
    return {net: conditions[net] for net in nets}


# LANE DECK

def bench_lines(codes=None, resets_off_at=None, idle_at=None):
    """Supply, driver, channel, the lane instance, its logic loads and its control pins."""
    codes = codes or {"band": 8, "dac": 512, "crs": 4, "dly": 8}
    pins = spice.bus("band", codes["band"], 4) + spice.bus("dac", codes["dac"], 10)
    pins += spice.bus("crs", codes["crs"], 3) + spice.bus("dly", codes["dly"], 4)
    controls = [("half", "0"), ("sel8", "0"), ("cal", "0"), ("idle", "0"), ("cp_g1", "0"),
                ("cp_g0", "{vdd}")]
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
        "xdut rxp rxn " + " ".join(pin for pin, _ in pins) + " " + " ".join(pin for pin, _ in controls[:1]),
        "+ rst_en " + " ".join(pin for pin, _ in controls[1:]),
        "+ " + " ".join(DATA), "+ " + " ".join(EDGES), "+ clk1g vdd 0 rx_lane",
        "* LOGIC LOADS",
        *[f"Cload_{net} {net} 0 0.5f" for net in DATA + EDGES + ["clk1g"]],
        "* CONTROLS",
        *spice.drive_lines(pins + controls),
        reset_source,
        "Rrst_en rst_en_src rst_en 1k",
    ]


def lane_deck(corner, codes, bits, stop, conditions, idle_at=None, resets_off_at=None, output="lane.txt"):
    saved = ["clk1g", *DATA, "xdut.cop", "xdut.con", "xdut.ck1", "xdut.hold", "xdut.dp"]
    lines = [
        f"lane {'prbs7' if idle_at is None else 'into idle'} at {corner.name}",
        *corner.preamble(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(codes, resets_off_at=resets_off_at, idle_at=idle_at),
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
    spice.run(lane_deck(corner, codes, bits, stop, conditions, resets_off_at=resets_off), "lane", corner.folder, TIMEOUT,
              outputs=["lane.txt"])
    data = measure.read_wrdata(corner.folder / "lane.txt")
    t = data["time"]

    # deserialised words after the last reset and the skip
    compare_from = resets_off + SKIP_UI * UI
    words = word_check(t, data, vdd, compare_from, stop)
    ring_hz = measure.frequency(*window(t, column(data, "xdut.ck1"), resets_off, compare_from), vdd / 2)

    # eye, energy
    ctle = column(data, "xdut.cop") - column(data, "xdut.con")
    eye = measure.eye_width(t, ctle, UI, CONTOUR, (START_UI + EYE_FROM_UI) * UI)
    energy = measure.energy_per_bit(t, data["i(vdd)"], vdd, compare_from, stop, BITRATE)
    power = measure.power_mw(t, data["i(vdd)"], vdd, compare_from, stop)
    return {**words, "ctle_eye_width_ui": eye, "energy_pj_per_bit": energy, "active_mw": power,
            "start_freq_error_pct": 100 * (ring_hz / RING_HZ - 1)}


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
    parser.add_argument("--codes", help="band,dac,crs,dly for a design run; skips the code sweeps")
    args = parser.parse_args(argv)
    started = time.time()
    corner = spice.Corner.from_environment()
    vdd = corner.vdd

    if args.codes:
        band, dac, crs, dly = (int(word) for word in args.codes.split(","))
        codes = {"band": band, "dac": dac, "crs": crs, "dly": dly}
        print("codes given on the command line, not found by the sweeps; figures are not for sign-off")
    else:
        ring = sweeps.ring_codes(corner)
        print(f"ring sweep residual {ring['start_freq_error_pct']:+.4f} % at its own code")
        codes = {"band": ring["band"], "dac": ring["dac"]}
        codes.update(sweeps.delay_codes(corner, codes))
        print("codes from this run's own transistor sweeps at the corner (the logic's training is not built yet)")
    print("codes:", " ".join(f"{name} {value}" for name, value in codes.items()))

    lane = prbs_run(corner, codes, vdd)
    idle_mw = idle_run(corner, codes, vdd)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s, wall {time.time() - started:.0f} s")
    print(f"active power {lane['active_mw']:.3f} mW with resets off, idle power {idle_mw:.4f} mW")
    print(f"PRBS7 aligned at offset {lane['prbs_offset']}, inverted {lane['prbs_inverted']}")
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
