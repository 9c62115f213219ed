import cocotb
from cocotb.triggers import Timer

from model import loop

UI_PS = 62.5
RISING = 0xFF00               # one cal_pat rising edge a word, between d[7] and d[8], read by e[7]


def reads_early(skew_ps):
    """Edge sample of a reset-aligned clock: early within half a UI before a bit boundary, late inside the hold."""
    if -105 < skew_ps < -32:
        return 0
    return int((skew_ps % UI_PS) > UI_PS / 2)


async def run(dut, skew, fine_only=0, crs_init=0, dly_init=0, limit=3000):
    """Clocks rx_cal with the edge sample that skew(crs, dly) gives until done or fail."""
    for name, value in (("rst_n", 0), ("start", 0), ("fine_only", fine_only), ("half", 0), ("d", RISING),
                        ("e", 0), ("crs_init", crs_init), ("dly_init", dly_init)):
        getattr(dut, name).value = value
    for cycle in range(limit + 8):
        if cycle == 3:
            dut.rst_n.value = 1
        dut.start.value = int(cycle == 5)
        dut.clk1g.value = 0
        await Timer(500, "ps")
        dut.clk1g.value = 1
        await Timer(1, "ps")
        dut.e.value = reads_early(skew(int(dut.crs.value), int(dut.dly.value))) << 7
        await Timer(499, "ps")
        if cycle > 6 and (int(dut.done.value) or int(dut.fail.value)):
            break
    return int(dut.crs.value), int(dut.dly.value), int(dut.done.value), int(dut.fail.value)


def ff_like(crs, dly):
    # mid codes 38 ps early, taps of 14.5 and 2.1 ps
    return -38 + (crs - 4) * 14.5 + (dly - 8) * 2.1


@cocotb.test()
async def cal_scan_then_carry_up(dut):
    # scan LLLLLEEL starts the walk at coarse 6; early up to fine 12, so it carries to coarse 7 and walks down
    scan = [reads_early(ff_like(tap, 8)) for tap in range(8)]
    assert loop.coarse_start(scan) == 6
    assert await run(dut, ff_like) == (7, 5, 1, 0)


@cocotb.test()
async def cal_fine_only_walks_up_from_the_held_code(dut):
    assert await run(dut, lambda crs, dly: (crs - 5) * 14.5 + (dly - 6) * 2.1 - 1, 1, 5, 3) == (5, 6, 1, 0)


@cocotb.test()
async def cal_fine_only_carries_down(dut):
    assert await run(dut, lambda crs, dly: (crs - 5) * 14.5 + (dly - 1) * 2.1 + 1, 1, 5, 3) == (4, 7, 1, 0)


@cocotb.test()
async def cal_keeps_the_carry_code_when_the_crossing_falls_between_taps(dut):
    # a 26 ps tap over 2 ps fine steps: the crossing sits at coarse 1 fine 12.5, past fine 0 of coarse 2
    assert await run(dut, lambda crs, dly: (crs - 1) * 26 + (dly - 12.5) * 2, 1, 1, 8) == (1, 12, 1, 0)


@cocotb.test()
async def cal_fails_on_a_line_that_is_early_at_every_code(dut):
    assert await run(dut, lambda crs, dly: -16 + 0.1 * (crs + dly)) == (7, 15, 0, 1)


@cocotb.test()
async def cal_fails_on_a_line_inside_the_hold(dut):
    assert await run(dut, lambda crs, dly: -70 + 0.1 * (crs + dly)) == (0, 0, 0, 1)


@cocotb.test()
async def cal_start_tap_matches_the_model(dut):
    """Every scan pattern, from rx_cal's own start-tap logic against the model's coarse_start."""
    dut.rst_n.value = 1
    for pattern in range(256):
        dut.scan.value = pattern & 0x7F
        dut.early_count.value = 16 if pattern >> 7 else 0
        await Timer(10, "ps")
        expected = loop.coarse_start([(pattern >> tap) & 1 for tap in range(8)])
        assert int(dut.start_tap.value) == expected, f"scan {pattern:08b}"


def test_rx_cal_unit_cases(tmp_path):
    from rtl_units import run_units

    cases = run_units("rx_cal", "test_rtl_cal", tmp_path)
    assert cases == {name: True for name in ("cal_scan_then_carry_up", "cal_fine_only_walks_up_from_the_held_code",
                                             "cal_fine_only_carries_down", "cal_keeps_the_carry_code_when_the_crossing_falls_between_taps",
                                             "cal_fails_on_a_line_that_is_early_at_every_code",
                                             "cal_fails_on_a_line_inside_the_hold", "cal_start_tap_matches_the_model")}, cases
