import argparse
import resource
import sys
import time

import numpy as np

from . import measure, prbs, spice, stimulus, sweeps

UI = 62.5e-12
BITRATE = 1 / UI
CONTOUR = 0.060               # V, eye contour at the CTLE output
ALIGN_UI = 192                # resets on
SKIP_UI = 64                  # after the last reset
COMPARE_UI = 160              # at least 127 bits compared
START_UI = 4                  # driver idle before the first bit
EYE_FROM_UI = 48              # CTLE output settled, for the eye
TIMEOUT = 1500                # s, one ngspice run
DATA = [f"d{k}" for k in range(16)]
EDGES = [f"e{k}" for k in range(16)]


# LANE DECK

def lane_deck(corner, codes, bits, stop, idle=False, resets_off_at=None):
    pins = spice.bus("band", codes["band"], 4) + spice.bus("dac", codes["dac"], 10)
    pins += spice.bus("crs", codes["crs"], 3) + spice.bus("dly", codes["dly"], 4)
    pins += [("half", "0"), ("sel8", "0"), ("cal", "0"), ("cp_g1", "0"), ("cp_g0", "{vdd}"),
             ("idle", "{vdd}" if idle else "0")]
    ports = " ".join(pin for pin, _ in pins if pin not in ("half", "sel8", "cal", "idle", "cp_g1", "cp_g0"))
    if resets_off_at is None:
        reset_source = "Vrst_en rst_en_src 0 0"
    else:
        reset_source = f"Vrst_en rst_en_src 0 pwl(0 {{vdd}} {resets_off_at:.6g} {{vdd}} {resets_off_at + 20e-12:.6g} 0)"
    saved = ["clk1g", *DATA, "xdut.cop", "xdut.con", "xdut.ck1", "xdut.hold", "xdut.dp"]
    lines = [
        f"lane {'idle' if idle else 'prbs7'} at {corner.name}",
        *corner.preamble(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        "* SUPPLY AND CHANNEL",
        "Vdd vdd 0 {vdd}",
        "xdriver txp txn 0 driver",
        "xchannel txp txn rxp rxn 0 channel",
        "* LANE",
        f"xdut rxp rxn {ports} half rst_en sel8 cal idle cp_g1 cp_g0",
        "+ " + " ".join(DATA), "+ " + " ".join(EDGES), "+ clk1g vdd 0 rx_lane",
        "* LOGIC LOADS",
        *[f"Cload_{net} {net} 0 0.5f" for net in DATA + EDGES + ["clk1g"]],
        "* CONTROLS",
        *spice.drive_lines(pins),
        reset_source,
        "Rrst_en rst_en_src rst_en 1k",
        ".options method=gear reltol=1e-3 chgtol=1e-16",
        f".tran 0.5p {stop:.6g}",
        ".save " + " ".join(f"v({net})" for net in saved) + " i(vdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata lane.txt " + " ".join(f"v({net})" for net in saved) + " i(vdd)",
        ".endc",
        ".end",
        "",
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
    spice.run(lane_deck(corner, codes, bits, stop, resets_off_at=resets_off), "lane", corner.folder, TIMEOUT,
              outputs=["lane.txt"])
    data = measure.read_wrdata(corner.folder / "lane.txt")
    t = data["time"]

    # deserialised words after the last reset and the skip
    compare_from = resets_off + SKIP_UI * UI
    words = measure.bits_at_clock(t, column(data, "clk1g"), [column(data, net) for net in DATA], vdd / 2, 0.0)
    edges = measure.crossings(t, column(data, "clk1g"), vdd / 2, "rise")
    edges = edges[edges + 0.0 <= t[-1]]
    keep = edges[:len(words)] >= compare_from
    stream = measure.words_to_stream(words[keep]) if keep.any() else np.zeros(0, dtype=np.uint8)
    if stream.size == 0:
        raise RuntimeError("no deserialised word after the skip; clk1g did not run")
    errors, checked, offset, inverted = measure.compare_prbs7(stream)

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
    spice.run(lane_deck(corner, codes, bits, stop, idle=True), "idle", corner.folder, TIMEOUT, outputs=["lane.txt"])
    data = measure.read_wrdata(corner.folder / "lane.txt")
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
        ring = {"start_freq_error_pct": float("nan")}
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
        "start_freq_error_pct": ring["start_freq_error_pct"],
        "ctle_eye_width_ui": lane["ctle_eye_width_ui"],
        "energy_pj_per_bit": lane["energy_pj_per_bit"],
        "idle_power_pct": 100 * idle_mw / lane["active_mw"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
