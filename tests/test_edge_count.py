import numpy as np

from rxlane import edge_count

VDD = 0.7
STEP = 1e-12


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = VDD
    return v


def record(edges, fired, sel8=False, hold_length=100e-12, latency=80e-12, end=6e-9):
    t = np.arange(0, end, STEP)
    rst_en = np.where(t >= 0.5e-9, VDD, 0.0)
    return {"time": t, "din": pulses(t, edges, 62.5e-12), "hold": pulses(t, [edge + latency for edge in fired],
                                                                          hold_length),
            "rst_en": rst_en, "sel8": np.full_like(t, VDD if sel8 else 0.0)}


def test_every_fourth_edge_resets():
    edges = [1e-9 + k * 250e-12 for k in range(16)]
    figures = edge_count.figures(record(edges, edges[3::4]))
    assert figures["miscounts"] == 0
    assert figures["resets_by4"] == 4


def test_a_missing_reset_is_a_miscount():
    edges = [1e-9 + k * 250e-12 for k in range(16)]
    figures = edge_count.figures(record(edges, edges[3:12:4]))
    assert figures["miscounts"] == 1


def test_a_reset_on_the_third_edge_is_a_miscount():
    edges = [1e-9 + k * 250e-12 for k in range(16)]
    figures = edge_count.figures(record(edges, edges[2::4]))
    assert figures["miscounts"] > 0


def test_edges_inside_the_hold_are_not_counted():
    # each reset is followed by an edge inside its hold, so the next reset comes five edges later
    edges, fired, time = [], [], 1e-9
    for _ in range(3):
        for _ in range(4):
            edges.append(time)
            time += 250e-12
        fired.append(edges[-1])
        edges.append(fired[-1] + 125e-12)
        time = fired[-1] + 400e-12
    figures = edge_count.figures(record(edges, fired, hold_length=200e-12))
    assert figures["miscounts"] == 0
    assert figures["resets_by4"] == 3


def test_count_by_eight():
    edges = [1e-9 + k * 250e-12 for k in range(16)]
    figures = edge_count.figures(record(edges, edges[7::8], sel8=True))
    assert figures["miscounts"] == 0
    assert figures["resets_by8"] == 2


def test_an_edge_at_the_end_of_a_hold_may_go_either_way():
    edges = [1e-9 + k * 250e-12 for k in range(4)]
    edges.append(edges[-1] + 80e-12 + 100e-12 + 10e-12)
    edges += [edges[-1] + k * 250e-12 for k in range(1, 4)]
    counted = edge_count.figures(record(edges, [edges[3], edges[7]]))
    skipped = edge_count.figures(record(edges + [edges[-1] + 250e-12], [edges[3], edges[-1] + 250e-12]))
    assert counted["miscounts"] == 0
    assert skipped["miscounts"] == 0


def test_a_reset_from_the_window_end_is_left_out():
    edges = [1e-9 + k * 250e-12 for k in range(4)]
    # the hold rises 80 ps after the fourth edge, inside the record's last 200 ps
    figures = edge_count.figures(record(edges, [edges[-1]], end=edges[-1] + 150e-12))
    assert figures["miscounts"] == 0
    assert figures["resets_by4"] == 0
