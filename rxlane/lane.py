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
WORD_STROBE = -28e-12         # s, middle of the d window around clk1g rising
TIMEOUT = 1500                # s, one ngspice run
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


def frontend_conditions(corner, bits, idle=False):
    """Initial conditions of every node of the driver, channel and front end, from their operating point."""
    deck = "\n".join([
        f"front-end operating point at {corner.name}",
        f".include {corner.header}", f".include {corner.netlist}",
        frontend_subcircuit(),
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
    # cal_pat is driven by the deserialiser, which this cut leaves out
    nets = [net for net in nets if net != "xdut.cal_pat"]
    if "xdut.cop" not in nets or "xdut.xlim.ap" not in nets:
        raise RuntimeError("the front-end operating point lacks the CTLE or limiter nodes")
    return {net: conditions[net] for net in nets}


# LANE DECK

def bench_lines(codes=None, idle=False, resets_off_at=None):
    """Supply, driver, channel, the lane instance, its logic loads and its control pins."""
    codes = codes or {"band": 8, "dac": 512, "crs": 4, "dly": 8}
    pins = spice.bus("band", codes["band"], 4) + spice.bus("dac", codes["dac"], 10)
    pins += spice.bus("crs", codes["crs"], 3) + spice.bus("dly", codes["dly"], 4)
    controls = [("half", "0"), ("sel8", "0"), ("cal", "0"), ("idle", "{vdd}" if idle else "0"), ("cp_g1", "0"),
                ("cp_g0", "{vdd}")]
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


def lane_deck(corner, codes, bits, stop, conditions, idle=False, resets_off_at=None, output="lane.txt"):
    saved = ["clk1g", *DATA, "xdut.cop", "xdut.con", "xdut.ck1", "xdut.hold", "xdut.dp"]
    lines = [
        f"lane {'idle' if idle else 'prbs7'} at {corner.name}",
        *corner.preamble(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(codes, idle, resets_off_at),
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

def true_polarity_errors(errors, checked, inverted):
    """Errors against the sequence as sent: a lane that inverts the data gets every matching bit counted."""
    return checked - errors if inverted else errors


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
    strobes = measure.crossings(t, column(data, "clk1g"), vdd / 2, "rise") + WORD_STROBE
    strobes = strobes[(strobes >= compare_from) & (strobes <= t[-1])]
    if strobes.size == 0:
        raise RuntimeError("no deserialised word after the skip; clk1g did not run")
    words = np.stack([measure.sample(t, column(data, net), strobes, vdd / 2) for net in DATA], axis=1)
    errors, checked, offset, inverted = measure.compare_prbs7(measure.words_to_stream(words))
    errors = true_polarity_errors(errors, checked, inverted)

    # eye, energy
    ctle = column(data, "xdut.cop") - column(data, "xdut.con")
    eye = measure.eye_width(t, ctle, UI, CONTOUR, (START_UI + EYE_FROM_UI) * UI)
    energy = measure.energy_per_bit(t, data["i(vdd)"], vdd, compare_from, stop, BITRATE)
    power = measure.power_mw(t, data["i(vdd)"], vdd, compare_from, stop)
    return {"bit_errors": errors, "bits_checked": checked, "prbs_offset": offset, "prbs_inverted": int(inverted),
            "ctle_eye_width_ui": eye, "energy_pj_per_bit": energy, "active_mw": power}


def idle_run(corner, codes, vdd):
    stop = 3e-9
    bits = prbs.prbs7(int(stop / UI))
    conditions = frontend_conditions(corner, bits, idle=True)
    spice.run(lane_deck(corner, codes, bits, stop, conditions, idle=True, output="idle.txt"), "idle", corner.folder,
              TIMEOUT, outputs=["idle.txt"])
    data = measure.read_wrdata(corner.folder / "idle.txt")
    return measure.power_mw(data["time"], data["i(vdd)"], vdd, stop - 1e-9, stop)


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
        ring = {}
        print("codes given on the command line, not found by the sweeps; figures are not for sign-off")
    else:
        ring = sweeps.ring_codes(corner)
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
    figures = {
        "bit_errors": lane["bit_errors"],
        "bits_checked": lane["bits_checked"],
        "ctle_eye_width_ui": lane["ctle_eye_width_ui"],
        "energy_pj_per_bit": lane["energy_pj_per_bit"],
        "idle_power_pct": 100 * idle_mw / lane["active_mw"],
    }
    if "start_freq_error_pct" in ring:
        figures["start_freq_error_pct"] = ring["start_freq_error_pct"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
