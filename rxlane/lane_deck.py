import subprocess

from . import spice, stimulus
from .stimulus import UI

START_UI = 4                  # driver idle before the first bit
CP_GAIN_RESET = 3             # rx_regs' reset value, four units a switch
TIMEOUT = 4800                # CPU-s, one ngspice run; the PRBS run takes about 2400
DATA = [f"d{k}" for k in range(16)]
EDGES = [f"e{k}" for k in range(16)]
DAC = [f"dac{k}" for k in reversed(range(10))]
LANE_CODE_PINS = [*(f"band{k}" for k in (3, 2, 1, 0)), *DAC, "crs2", "crs1", "crs0", "dly3", "dly2", "dly1", "dly0"]
LANE_CONTROLS = ["half", "rst_en", "sel8", "cal", "idle", "cp_g1", "cp_g0"]
LANE_PORTS = ["rxp", "rxn", *LANE_CODE_PINS, *LANE_CONTROLS, *DATA, *EDGES, "clk1g", "vdd", "vss"]
INTEG_IMAGE = "lane_integ"
SHUNT = ".options rshunt=1e12"    # as every characterisation deck, for nodes held by leakage alone
# Half the reltol of the other decks. With 1e-3 the ff lane stopped on a time step too small at 6.7 ns,
# after singular-matrix warnings at MOS-capacitor nodes.
OPTIONS = ".options method=gear reltol=5e-4 klu"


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


def frontend_conditions(corner, bits, idle=False, name="frontend_op"):
    """Initial conditions of every node of the driver, channel and front end, from their operating point."""
    deck = "\n".join([
        f"front-end operating point at {corner.name}",
        f".include {corner.header}", f".include {corner.netlist}",
        frontend_only(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(idle=idle),
        ".options rshunt=1e12",
        ".control", "op", f"print all > {name}.txt", spice.CPU_LINE, ".endc", ".end", ""])
    spice.run(deck, name, corner.folder, TIMEOUT, outputs=[f"{name}.txt"])
    conditions = {}
    for line in (corner.folder / f"{name}.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            conditions[words[0]] = float(words[2])
    nets = [net for net in conditions if net.startswith(("xdut.", "xchannel.", "xdriver.", "rxp", "rxn", "txp", "txn"))]
    if "xdut.cop" not in nets or "xdut.xfe.xlim.ap" not in nets:
        raise RuntimeError("the front-end operating point lacks the CTLE or limiter nodes")
    return {net: conditions[net] for net in nets}


# LANE DECK

def bench_lines(codes=None, resets_off_at=None, idle=False, idle_at=None, wake_at=None, integral=False, vdd=None):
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
    if wake_at is not None:
        controls[3] = ("idle", f"pwl(0 {{vdd}} {wake_at:.6g} {{vdd}} {wake_at + 20e-12:.6g} 0)")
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


def lane_deck(corner, codes, bits, stop, conditions, idle_at=None, wake_at=None, resets_off_at=None, integral=False,
              output="lane.txt", extra=()):
    saved = ["clk1g", *DATA, "xdut.cop", "xdut.con", "xdut.ck1", "xdut.hold", "xdut.dp", *(DAC if integral else []),
             *extra]
    lines = [
        f"lane {'into idle' if idle_at is not None else 'after a wake' if wake_at is not None else 'prbs7'} at {corner.name}",
        *corner.preamble(),
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(bits, UI, start=START_UI * UI),
        *bench_lines(codes, resets_off_at=resets_off_at, idle_at=idle_at, wake_at=wake_at, integral=integral,
                     vdd=corner.vdd),
        "* FRONT END FROM ITS OPERATING POINT",
        *[f".ic v({net})={value:.9g}" for net, value in conditions.items()],
        SHUNT,
        *spice.transient(stop, "2p", [f"v({net})" for net in saved] + ["i(vdd)"], output, OPTIONS),
    ]
    return "\n".join(lines)
