import math

import numpy as np

from . import measure, spice

TARGET_HZ = 4e9
BAND_STEP = 0.06              # nominal frequency step of one band
CODES = 1024
TIMEOUT = 600                 # CPU-s, one ngspice run
RING_STOP = 3e-9              # s, frequency from 1 ns on
EDGE_PERIOD = 1e-9            # s, square wave for the reset latency
SETTLE = 1.5e-9               # s, bias start-up from power-up
LINE_WINDOW = 0.7e-9          # s, the slow corner's longest tap at the wake condition
# Every node of a characterisation deck gets 1 Tohm to ground. Without it eight data lines on one clock
# core at tt needed 12 to 20 Newton iterations a time point (against 4.5) on nodes held by leakage alone.
# The shunt's 0.7 pA is far below the leakage that sets those nodes.
SHUNT = ".options rshunt=1e12"


def schedule_lines(pin, schedule):
    """A control pin stepped through (time, level) pairs, 10 ps edges, behind 1 kohm."""
    points = []
    for time, level in schedule:
        if points:
            points.append(f"{time:.6g} {points[-1].split()[1]}")
        points.append(f"{time + 10e-12 if points else 0:.6g} {level}")
    return [f"V{pin} {pin}_src 0 pwl({' '.join(points)})", f"R{pin} {pin}_src {pin} 1k"]


def _clock_core(corner, band, dac, hold_source, samplers, controls=None):
    """Bias, DAC, idle charge pump, ring and clock buffers.

    With samplers each clock drives a sampler clock input as in the lane. Without, a 1 fF load
    stands in, which leaves the ring's frequency alone and halves the run time. dac may be a list
    of (time, code) steps; controls maps a pin (c0..c9, g0, g1, up0.., dn0.., idle, en) to
    (time, level) steps that replace its static level.
    """
    controls = dict(controls or {})
    if not isinstance(dac, int):
        for bit in range(10):
            controls[f"c{bit}"] = [(time, "{vdd}" if (code >> bit) & 1 else "0") for time, code in dac]
        dac = 0
    pins = spice.bus("band", band, 4) + spice.bus("c", dac, 10)
    pins += [("idle", "0"), ("en", "{vdd}"), ("g1", "0"), ("g0", "{vdd}")]
    pins += [(f"{name}{k}", "0") for name in ("up", "dn") for k in range(4)]
    stepped = [line for pin in controls for line in schedule_lines(pin, controls[pin])]
    lines = [
        "Vdd vdd 0 {vdd}",
        *spice.drive_lines([(pin, level) for pin, level in pins if pin not in controls]),
        *stepped,
        hold_source,
        "xbias stopped i_ctle i_cp i_idac vdd 0 bias",
        "Rctle_load i_ctle 0 10k",
        "xidac " + " ".join(f"c{bit}" for bit in reversed(range(10))) + " en i_idac ictl vdd 0 idac",
        "xcp up0 up1 up2 up3 dn0 dn1 dn2 dn3 g1 g0 en i_cp ictl vdd 0 cp",
        "xclock ictl vbp hold idle band3 band2 band1 band0 " + " ".join(f"ck{k}" for k in range(8)) + " stopped vdd 0 rx_clock",
        "Cw_ictl ictl 0 {cwire}",
        "Cw_stopped stopped 0 {cwire}",
    ]
    for k in range(8):
        lines.append(f"xload{k} ck{k} vdd 0 vdd s{k} sb{k} vdd 0 sampler" if samplers else f"Cload{k} ck{k} 0 1f")
    return lines


# RING BAND AND CODE

def ring_frequency(corner, band, dac):
    """Free-running frequency at a band and DAC code; a short hold pulse starts the ring from a known state."""
    name = f"ring_b{band}_c{dac}"
    hold = "Vhold hold_src 0 pwl(0 {vdd} 100p {vdd} 110p 0)\nRhold hold_src hold 1k"
    deck = "\n".join([
        f"ring frequency, band {band}, code {dac}", *corner.preamble(),
        *_clock_core(corner, band, dac, hold, samplers=False),
        *spice.transient(RING_STOP, "1p", ["v(ck0)"], f"{name}.txt")])
    spice.run(deck, name, corner.folder / "sweeps", TIMEOUT, outputs=[f"{name}.txt"])
    data = measure.read_wrdata(corner.folder / "sweeps" / f"{name}.txt")
    t, clock = data["time"], data["v(ck0)"]
    settled = t > SETTLE
    return measure.frequency(t[settled], clock[settled], corner.vdd / 2)


def ring_codes(corner):
    """Band whose 4 GHz code lies nearest mid-scale, inside the middle half if any band has it there."""
    ends, band = {}, 8
    for _ in range(8):
        if band not in ends:
            ends[band] = (ring_frequency(corner, band, 0), ring_frequency(corner, band, CODES - 1))
        low, high = ends[band]
        position = (TARGET_HZ - low) / (high - low)
        print(f"ring sweep: band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, 4 GHz at {position:.3f} of the DAC")
        if 0.25 <= position <= 0.75:
            break
        # larger band code = lower frequency
        centre = (low + high) / 2
        shift = math.log(centre / TARGET_HZ) / math.log(1 + BAND_STEP)
        step = int(np.clip(round(shift), -4, 4)) or (1 if position < 0.5 else -1)
        band = int(np.clip(band + step, 0, 15))
    else:
        raise RuntimeError("no band puts 4 GHz inside the middle half of the DAC range")

    # the neighbour toward mid-scale may hold 4 GHz nearer the middle
    neighbour = int(np.clip(band + (-1 if position > 0.5 else 1), 0, 15))
    if neighbour not in ends:
        ends[neighbour] = (ring_frequency(corner, neighbour, 0), ring_frequency(corner, neighbour, CODES - 1))
    other = (TARGET_HZ - ends[neighbour][0]) / (ends[neighbour][1] - ends[neighbour][0])
    print(f"ring sweep: band {neighbour} puts 4 GHz at {other:.3f} of the DAC")
    if abs(other - 0.5) < abs(position - 0.5):
        band, position = neighbour, other
    low, high = ends[band]

    # secant on the DAC code
    points = [(0, low), (CODES - 1, high)]
    code = int(round(np.clip(position, 0, 1) * (CODES - 1)))
    for _ in range(4):
        frequency = ring_frequency(corner, band, code)
        points.append((code, frequency))
        if abs(frequency / TARGET_HZ - 1) < 2e-4:
            break
        (code_a, f_a), (code_b, f_b) = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f_a == f_b:
            break
        better = int(round(np.clip(code_a + (TARGET_HZ - f_a) * (code_b - code_a) / (f_b - f_a), 0, CODES - 1)))
        if better == code:
            break
        code = better
    code, frequency = min(points[2:], key=lambda point: abs(point[1] - TARGET_HZ))
    error = 100 * (frequency / TARGET_HZ - 1)
    print(f"ring sweep: band {band} code {code} runs at {frequency / 1e9:.5f} GHz ({error:+.4f} %)")
    return {"band": band, "dac": code, "start_freq_error_pct": error}


# DELAY CODES

def _edge_drive(delay=200e-12, source=None, copies=None):
    """A square wave behind 1 kohm through two inverters, as the limiter's output stage would deliver it.

    source replaces the square wave by another waveform, as the text of a source value. With copies, each
    copy k gets its own 1 kohm and inverters from the one source, with outputs dp{k} and dn{k}.
    """
    if source is None:
        source = f"pulse(0 {{vdd}} {delay:.6g} 15p 15p {EDGE_PERIOD / 2 - 15e-12:.6g} {EDGE_PERIOD:.6g})"
    lines = [f"Vdin din_src 0 {source}"]
    for suffix in ([""] if copies is None else [str(copy) for copy in range(copies)]):
        lines += [
            f"Rdin{suffix} din_src din_r{suffix} 1k",
            f"Ndp1{suffix} din_b{suffix} din_r{suffix} vdd vdd pmos_rvt l=20n nfin=2",
            f"Ndn1{suffix} din_b{suffix} din_r{suffix} 0 0 nmos_rvt l=20n nfin=2",
            f"Ndp2{suffix} dp{suffix} din_b{suffix} vdd vdd pmos_rvt l=20n nfin=4",
            f"Ndn2{suffix} dp{suffix} din_b{suffix} 0 0 nmos_rvt l=20n nfin=4",
            f"Ndp3{suffix} dn{suffix} dp{suffix} vdd vdd pmos_rvt l=20n nfin=4",
            f"Ndn3{suffix} dn{suffix} dp{suffix} 0 0 nmos_rvt l=20n nfin=4",
        ]
    return lines


def reset_latency(corner, codes):
    """Delay from a rising data edge at the limiter output to ck1 rising, with a reset on every edge."""
    stop = SETTLE + 2 * EDGE_PERIOD + 400e-12
    hold = ("xed dp cal sel8 rst_en idle ictl vbp band3 band2 band1 band0 hold vdd 0 edge_det\n"
            + "\n".join(spice.drive_lines([("cal", "{vdd}"), ("sel8", "0"), ("rst_en", "{vdd}")])))
    deck = "\n".join([
        "reset latency", *corner.preamble(),
        *_clock_core(corner, codes["band"], codes["dac"], hold, samplers=True),
        *_edge_drive(),
        *spice.transient(stop, "1p", ["v(dp)", "v(ck1)"], "latency.txt")])
    spice.run(deck, "latency", corner.folder / "sweeps", TIMEOUT, outputs=["latency.txt"])
    data = measure.read_wrdata(corner.folder / "sweeps" / "latency.txt")
    t, level = data["time"], corner.vdd / 2
    edges = measure.crossings(t, data["v(dp)"], level, "rise")
    clocks = measure.crossings(t, data["v(ck1)"], level, "rise")
    latencies = []
    for edge in edges[edges > SETTLE]:
        later = clocks[clocks > edge + 60e-12]
        if later.size:
            latencies.append(later[0] - edge)
    if len(latencies) < 2:
        raise RuntimeError("ck1 did not follow the data edges; the reset path does not work")
    return float(np.median(latencies)), float(np.ptp(latencies))


def line_delays(corner, settings, step="1p", codes=None):
    """Delay of the data line from its input rising to its outp rising, for each (crs, dly), all copies in one run.

    Each copy has its own input driver, so its edge does not depend on how many copies the run holds, and each
    output carries the input pair gates of eight samplers, as off lvt devices of the same fins. The line's
    ring-timed stages take ictl and the band bits from a clock core running at codes' band and DAC code (band 8,
    mid code without codes), so the edge comes once the bias has settled.
    """
    codes = codes or {"band": 8, "dac": CODES // 2}
    if not 0 < len(settings) <= 8:
        raise ValueError("one to eight settings a run")
    settings = list(settings)
    delays, settle = {}, SETTLE
    stop = settle + 0.1e-9 + LINE_WINDOW
    name = "line_" + "_".join(f"{crs}{dly}" for crs, dly in settings)
    hold = "Vhold hold_src 0 pwl(0 {vdd} 100p {vdd} 110p 0)\nRhold hold_src hold 1k"
    lines = ["data line delays", *corner.preamble(),
             *_clock_core(corner, codes["band"], codes["dac"], hold, samplers=False),
             *_edge_drive(settle + 0.1e-9, copies=len(settings))]
    for copy, (crs, dly) in enumerate(settings):
        pins = [f"k{copy}_{bit}" for bit in range(7)]
        lines += spice.drive_lines(zip(pins, [level for _, level in spice.bus("c", crs, 3) + spice.bus("d", dly, 4)]))
        lines += [f"xdl{copy} dp{copy} dn{copy} {' '.join(pins)} 0 ictl vbp band3 band2 band1 band0 ddp{copy} ddn{copy} vdd 0 dline",
                  f"Cw_ddp{copy} ddp{copy} 0 {{cwire}}", f"Cw_ddn{copy} ddn{copy} 0 {{cwire}}",
                  f"Nloadp{copy} vdd ddp{copy} vdd 0 nmos_lvt l=20n nfin=24",
                  f"Nloadn{copy} vdd ddn{copy} vdd 0 nmos_lvt l=20n nfin=24"]
    saved = [f"v({node}{copy})" for copy in range(len(settings)) for node in ("dp", "ddp")]
    lines += [SHUNT, *spice.transient(stop, step, saved, f"{name}.txt")]
    spice.run("\n".join(lines), name, corner.folder / "sweeps", TIMEOUT, outputs=[f"{name}.txt"])
    data = measure.read_wrdata(corner.folder / "sweeps" / f"{name}.txt")
    t, level = data["time"], corner.vdd / 2
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"the data line run ends at {t[-1]:.4g} s, before its {stop:.4g} s")
    for copy, setting in enumerate(settings):
        starts = measure.crossings(t, data[f"v(dp{copy})"], level, "rise")
        starts = starts[starts > settle]
        if starts.size == 0:
            raise RuntimeError("no data edge after start-up in the data line run")
        arrivals = measure.crossings(t, data[f"v(ddp{copy})"], level, "rise")
        arrivals = arrivals[arrivals > starts[0]]
        if arrivals.size == 0:
            raise RuntimeError(f"the data line passed no edge at coarse {setting[0]}, fine {setting[1]}")
        delays[setting] = float(arrivals[0] - starts[0])
    return delays


def delay_codes(corner, codes):
    """Coarse tap, then fine code, whose line delay is nearest the reset latency."""
    latency, spread = reset_latency(corner, codes)
    print(f"reset sweep: data edge to ck1 {latency * 1e12:.2f} ps (spread {spread * 1e12:.2f} ps over the edges)")
    coarse = line_delays(corner, [(crs, 0) for crs in range(8)])
    crs = max((setting for setting in coarse if coarse[setting] <= latency), key=coarse.get, default=(0, 0))[0]

    # even fine codes, then the odd neighbours of the best
    fine = line_delays(corner, [(crs, dly) for dly in range(0, 16, 2)])
    best = min(fine, key=lambda setting: abs(fine[setting] - latency))[1]
    fine.update(line_delays(corner, [(crs, dly) for dly in (best - 1, best + 1) if 0 <= dly <= 15]))
    (crs, dly), delay = min(fine.items(), key=lambda item: abs(item[1] - latency))
    measured = sorted(fine)
    steps = np.diff([fine[setting] for setting in measured]) / np.diff([setting[1] for setting in measured])
    print("reset sweep: coarse taps " + " ".join(f"{coarse[(k, 0)] * 1e12:.1f}" for k in range(8)) + " ps")
    print(f"reset sweep: fine step {steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps at coarse {crs}")
    print(f"reset sweep: coarse {crs} fine {dly} gives {delay * 1e12:.2f} ps, skew {(delay - latency) * 1e12:+.2f} ps")
    if dly in (0, 15):
        print("reset sweep: the fine code sits at an end of its range")
    return {"crs": crs, "dly": dly, "skew_ps": (delay - latency) * 1e12}
