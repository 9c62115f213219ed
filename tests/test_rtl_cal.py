import cocotb
from cocotb.triggers import Timer

from model import loop

UI_PS = 62.5
RISING = 0xFF00               # one cal_pat rising edge a word, between d[7] and d[8], read by e[7]
HOLD_PS = (-105, -32)         # a data edge inside the reset's hold reads late


def reads_early(skew_ps):
    """Edge sample of a reset-aligned clock: early within half a UI before a bit boundary, late inside the hold."""
    if HOLD_PS[0] < skew_ps < HOLD_PS[1]:
        return 0
    return int((skew_ps % UI_PS) > UI_PS / 2)


def line(crossing, step_ps=1.1):
    """Edge-sample map of a monotonic line whose skew crosses zero at a fractional code."""
    return lambda code, sample: reads_early((code - crossing) * step_ps)


def reference(early, start, step, limit=loop.CAL_DECISIONS):
    """Final code and the codes voted on, from the model's walk and long count on the same map."""
    voted = []

    def vote(code):
        voted.append(code)
        return sum(early(code, sample) for sample in range(loop.CAL_MAJORITY)) * 2 > loop.CAL_MAJORITY

    reversal = loop.walk(vote, start, step, limit)
    if reversal is None:
        return voted[-1], voted, 0, 1

    def score(code):
        return abs(2 * sum(early(code, sample) for sample in range(loop.CAL_LONG)) - loop.CAL_LONG)

    last, back = reversal
    kept = last if (score(last), last) < (score(back), back) else back
    return kept, voted, 1, 0


async def run(dut, early, from_held=0, held_code=0, limit=3000):
    """Clocks rx_cal with the edge sample that early(code, sample) gives until done or fail; returns the final
    code, every code the walk went through, done and fail."""
    for name, value in (("rst_n", 0), ("start", 0), ("from_held", from_held), ("half", 0), ("d", RISING),
                        ("e", 0), ("held_code", held_code)):
        getattr(dut, name).value = value
    codes = []
    for cycle in range(limit + 8):
        if cycle == 3:
            dut.rst_n.value = 1
        dut.start.value = int(cycle == 5)
        dut.clk1g.value = 0
        await Timer(500, "ps")
        dut.clk1g.value = 1
        await Timer(1, "ps")
        code = int(dut.code.value)
        if cycle > 5 and (not codes or codes[-1] != code):
            codes.append(code)
        dut.e.value = early(code, cycle) << 7
        await Timer(499, "ps")
        if cycle > 6 and (int(dut.done.value) or int(dut.fail.value)):
            break
    return int(dut.code.value), codes, int(dut.done.value), int(dut.fail.value)


def moves(voted):
    return [code for k, code in enumerate(voted) if k == 0 or code != voted[k - 1]]


async def check(dut, early, expected, path=None, from_held=0, held_code=0):
    start, step = (held_code, 1) if from_held else (loop.LINE_MID, loop.COARSE_STEP)
    kept, voted, done, fail = reference(early, start, step)
    code, codes, rtl_done, rtl_fail = await run(dut, early, from_held, held_code)
    assert (kept, done, fail) == expected, f"the model's rule gives {kept}, done {done}, fail {fail}"
    assert (code, rtl_done, rtl_fail) == expected, f"rx_cal ends at {code}, done {rtl_done}, fail {rtl_fail}"
    assert codes[:len(moves(voted))] == moves(voted), f"rx_cal went {codes}, the model {moves(voted)}"
    if path is not None:
        assert moves(voted)[:len(path)] == path, moves(voted)


@cocotb.test()
async def cal_taps_up_then_codes_down(dut):
    # 64 and 80 early, 96 late; then single codes down to the crossing between 90 and 91
    await check(dut, line(90.3), (90, 1, 0), [64, 80, 96, 95, 94, 93, 92, 91, 90])


@cocotb.test()
async def cal_taps_down_then_codes_up(dut):
    await check(dut, line(40.7), (40, 1, 0), [64, 48, 32, 33, 34])


@cocotb.test()
async def cal_tap_saturates_at_the_top_code(dut):
    # a 0.45 ps step keeps mid-scale out of the hold; 112 + 16 stops at 127
    await check(dut, line(125.6, 0.45), (125, 1, 0), [64, 80, 96, 112, 127, 126, 125])


@cocotb.test()
async def cal_keeps_the_code_nearer_the_crossing(dut):
    # code 91 reads early one sample in three, so a long count there is 16 of 48 against 48 of 48 at 90
    def early(code, sample):
        if code == 91:
            return int(sample % 3 == 0)
        return int(code <= 90)
    await check(dut, early, (91, 1, 0))


@cocotb.test()
async def cal_fails_at_the_top_when_every_code_reads_early(dut):
    await check(dut, line(300.0, 0.1), (127, 0, 1), [64, 80, 96, 112, 127])


@cocotb.test()
async def cal_fails_at_the_bottom_when_every_code_falls_in_the_hold(dut):
    await check(dut, lambda code, sample: reads_early(-70 + 0.1 * code), (0, 0, 1), [64, 48, 32, 16, 0])


@cocotb.test()
async def cal_taps_start_again_from_the_top_when_the_crossing_is_far_above_mid(dut):
    # a 0.9 ps step puts codes 0 to 74 inside the hold, so every tap down from mid-scale reads late; from the
    # top code the taps walk down to 95, which reads early, and single codes go up to the crossing at 110.3
    await check(dut, line(110.3, 0.9), (110, 1, 0),
                [64, 48, 32, 16, 0, 127, 111, 95, 96, 97, 98, 99, 100, 101, 102, 103, 104, 105, 106, 107, 108, 109,
                 110, 111])


@cocotb.test()
async def cal_from_held_walks_by_one_code(dut):
    await check(dut, line(90.3), (90, 1, 0), [84, 85, 86, 87, 88, 89, 90, 91], from_held=1, held_code=84)
    await check(dut, line(40.7), (40, 1, 0), [45, 44, 43, 42, 41, 40], from_held=1, held_code=45)


CASES = ("cal_taps_up_then_codes_down", "cal_taps_down_then_codes_up", "cal_tap_saturates_at_the_top_code",
         "cal_keeps_the_code_nearer_the_crossing", "cal_fails_at_the_top_when_every_code_reads_early",
         "cal_fails_at_the_bottom_when_every_code_falls_in_the_hold",
         "cal_taps_start_again_from_the_top_when_the_crossing_is_far_above_mid", "cal_from_held_walks_by_one_code")


def test_rx_cal_unit_cases(tmp_path):
    from rtl_units import run_units

    cases = run_units("rx_cal", "test_rtl_cal", tmp_path)
    assert cases == {name: True for name in CASES}, cases


def test_walk_reference_known_answers():
    # taps from mid-scale, a reversal, single codes to the next reversal
    voted = []
    assert loop.walk(lambda code: voted.append(code) or code < 90, 64, 16) == (89, 90)
    assert voted == [64, 80, 96, 95, 94, 93, 92, 91, 90, 89]
    assert loop.walk(lambda code: True, 64, 16) is None
    assert loop.walk(lambda code: code < 3, 64, 16) == (3, 2)
    # every step down to 0 late, then once more from the top code
    voted = []
    assert loop.walk(lambda code: voted.append(code) or 75 <= code <= 110, 64, 16) == (111, 110)
    assert voted[:9] == [64, 48, 32, 16, 0, 127, 111, 95, 96]
