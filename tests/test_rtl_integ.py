import cocotb
from cocotb.triggers import Timer

ALTERNATING = 0xAAAA          # d[k] = k % 2, a transition at every bit
LATE = 0x5555                 # every edge sample already shows the next bit
EARLY = 0xAAAA                # every edge sample still shows the bit before


async def cycles(dut, count):
    for _ in range(count):
        dut.clk1g.value = 0
        await Timer(500, "ps")
        dut.clk1g.value = 1
        await Timer(500, "ps")


async def start(dut, preset=512):
    for name, value in (("rst_n", 0), ("d", ALTERNATING), ("e", LATE), ("half", 0), ("rst_en", 1), ("hold", 0),
                        ("restart", 0), ("advance", 0), ("load", 0), ("dac_preset", preset)):
        getattr(dut, name).value = value
    await cycles(dut, 3)
    dut.rst_n.value = 1
    await cycles(dut, 6)


async def rate(dut, count):
    before = int(dut.dac.value)
    await cycles(dut, count)
    return int(dut.dac.value) - before


@cocotb.test()
async def integ_gears_and_sign(dut):
    await start(dut)
    assert await rate(dut, 10) == 40, "late votes with resets on must add 4 LSB a cycle"
    dut.e.value = EARLY
    await cycles(dut, 6)
    assert await rate(dut, 10) == -40, "early votes with resets on must take 4 LSB a cycle"
    dut.rst_en.value = 0
    await cycles(dut, 6)
    assert await rate(dut, 20) == -10, "with the resets off the integral path moves 0.5 LSB a cycle"
    dut.hold.value = 1
    await cycles(dut, 4)
    assert await rate(dut, 10) == 0, "a held integral path must not move"


@cocotb.test()
async def integ_saturates_high(dut):
    await start(dut, preset=900)
    await cycles(dut, 30)
    assert int(dut.dac.value) >= 984 and not int(dut.sat_hi.value), "sat_hi before its dwell"
    await cycles(dut, 60)
    assert int(dut.sat_hi.value) == 1 and int(dut.sat_lo.value) == 0, "no sat_hi at the top of the DAC"


@cocotb.test()
async def integ_half_speed_votes(dut):
    await start(dut)
    dut.half.value = 1
    # data at d[even] alternate 0101 and the edge bits at d[odd] show the next data bit: late
    dut.d.value = sum(((k // 2) % 2 if k % 2 == 0 else ((k // 2) + 1) % 2) << k for k in range(16))
    await cycles(dut, 6)
    assert await rate(dut, 10) == 40, "late half-speed votes must add 4 LSB a cycle"


DENSITY_CYCLES = 1024


def pattern(bits):
    """16 samples, oldest in bit 0."""
    return sum(bit << k for k, bit in enumerate(bits))


async def density_window(dut, d, e):
    dut.d.value = d
    dut.e.value = e
    dut.restart.value = 1
    await cycles(dut, 1)
    dut.restart.value = 0
    await cycles(dut, DENSITY_CYCLES + 4)
    return int(dut.fast.value), int(dut.slow.value), int(dut.dense.value)


@cocotb.test()
async def integ_density_flags(dut):
    await start(dut)
    dut.rst_en.value = 0
    dut.hold.value = 1
    # half of the samples change: the data rate
    assert await density_window(dut, ALTERNATING, EARLY) == (0, 0, 1), "a transition every sample read as off rate"
    # 0000 1111 repeated: 2 transitions in 16 samples, a ring sampling each bit several times
    runs = pattern([0] * 4 + [1] * 4 + [0] * 4 + [1] * 4)
    assert await density_window(dut, runs, runs) == (1, 0, 0), "an eighth of the samples changing not read as fast"
    # a repeated word changes an even number of times: 6 of 16 is under 0.48, 8 of 16 is not
    six = pattern([1, 0, 1, 0, 1, 0, 1] + [1] * 9)
    eight = pattern([0, 1, 0, 1, 0, 1, 0, 1] + [0] * 8)
    assert (await density_window(dut, six, six))[0] == 1, "6 transitions in 16 samples not read as fast"
    assert (await density_window(dut, eight, eight))[0] == 0, "8 transitions in 16 samples read as fast"
    # steady data with every edge sample flipped: a skipped bit at every sample
    assert await density_window(dut, 0x0000, 0xFFFF) == (1, 1, 0), "edge samples unlike their data bits not read as slow"
    # e[k] lies between d[k] and d[k + 1]; one equal pair with its edge sample flipped is 1 in 16
    data = [0, 0] + [1, 0] * 7
    clean = pattern(data)
    assert (await density_window(dut, clean, clean))[1] == 0, "edge samples equal to their data read as slow"
    assert (await density_window(dut, clean, clean ^ 0x1))[1] == 1, "one odd edge sample a cycle not read as slow"


def test_rx_integ_unit_cases(tmp_path):
    from rtl_units import run_units

    cases = run_units("rx_integ", "test_rtl_integ", tmp_path)
    assert cases == {"integ_gears_and_sign": True, "integ_saturates_high": True, "integ_half_speed_votes": True,
                     "integ_density_flags": True}, cases
