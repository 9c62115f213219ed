import threading
import time

import numpy as np
import pytest

from rxlane import characterise, spice


class Counter:
    """Jobs running at once, and the most seen."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now = self.most = 0
        self.started = []

    def job(self, name, seconds, value=None):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
            self.started.append(name)
        time.sleep(seconds)
        with self.lock:
            self.now -= 1
        return name if value is None else value


# SCHEDULER

def test_jobs_keep_to_the_workers_and_the_needs():
    counter = Counter()
    jobs = characterise.Jobs(workers=2)
    jobs.add("first", lambda: counter.job("first", 0.05))
    jobs.add("second", lambda: counter.job("second", 0.02))
    jobs.add("third", lambda first: counter.job("third", 0.01, first + "+"), needs=["first"])
    jobs.add("fourth", lambda: counter.job("fourth", 0.01))
    try:
        assert jobs.result("third") == "first+"
        assert jobs.result("fourth") == "fourth"
    finally:
        jobs.close()
    assert counter.most == 2
    assert counter.started.index("third") > counter.started.index("first")
    # fourth waits for no one, so it starts before third
    assert counter.started.index("fourth") < counter.started.index("third")


def test_a_failed_job_fails_its_dependants():
    started = []
    jobs = characterise.Jobs(workers=2)

    def broken():
        raise RuntimeError("deck failed")
    jobs.add("broken", broken)
    jobs.add("after", lambda value: started.append(value), needs=["broken"])
    try:
        with pytest.raises(RuntimeError, match="deck failed"):
            jobs.result("after")
    finally:
        jobs.close()
    assert not started


def test_a_job_never_added_fails():
    jobs = characterise.Jobs(workers=2)
    try:
        with pytest.raises(RuntimeError, match="never added"):
            jobs.result("missing")
    finally:
        jobs.close()


# WHOLE CHARACTERISATION ON FAKE DECKS

class FakeRing:
    def __init__(self, corner, name):
        self.corner, self.name, self.session = corner, name, None

    def close(self):
        pass


def fake_decks(monkeypatch, counter):
    """Every deck of run replaced by a short sleep that returns a fixed figure; durations mix the finishing order."""
    measured = {8: {512: 3.85e9}, 7: {0: 2.6e9, 512: 4.08e9, 1023: 5.16e9}, 6: {512: 4.38e9}}
    landing = {"period": 249e-12, "offsets": np.linspace(0, 0.9, 8), "latencies": np.linspace(270e-12, 278e-12, 8),
               "hold": 120e-12}
    lines = ({(0, 0): 224e-12, (7, 0): 382e-12, (0, 15): 246e-12, (7, 15): 404e-12}, 22.6e-12, 1.46e-12)

    def search(ring, log, start):
        log("band search line")
        return counter.job("search", 0.06, (7, {band: dict(codes) for band, codes in measured.items()}))

    def condition(corner, name, nudge=0.0):
        return spice.Corner(f"tt-{name}", "tt", 0.7, 25.0, None, None, corner.folder / name)

    def landing_of(corner, band, dac, log, *args):
        log(f"landing note {corner.name}")
        return counter.job("landing", 0.03 if corner.name.endswith("wake") else 0.01, landing)

    def front(function, corner, condition, name, log):
        log(f"{name} note")
        return counter.job(name, 0.02, [1.0, 2.0] if name == "pulse" else 21e-9)

    monkeypatch.setattr(characterise, "Ring", FakeRing)
    monkeypatch.setattr(characterise, "at_condition", condition)
    monkeypatch.setattr(characterise, "band_search", search)
    monkeypatch.setattr(characterise, "cp_steps", lambda ring, band, dac, log: counter.job("cp", 0.04, [0.5, 1.0]))
    monkeypatch.setattr(characterise, "reset_landing_checked", landing_of)
    monkeypatch.setattr(characterise, "vote_latency", lambda corner, band, dac, log: counter.job("votes", 0.005, 165e-12))
    monkeypatch.setattr(characterise, "frontend_run", front)
    monkeypatch.setattr(characterise, "line_table", lambda corner, core, log: counter.job("lines", 0.015, lines))
    monkeypatch.setattr(characterise, "ring_restart",
                        lambda corner, band, dac: counter.job("ring_restart", 0.01, {"first_edge": 0.2e-9, "ring": 0.2e-9}))
    monkeypatch.setattr(characterise, "ring_codes", lambda ring, band, codes, label, window:
                        counter.job("wake_ring", 0.02, {0: 2.9e9, 512: 4.3e9, 1023: 5.2e9}))


@pytest.mark.parametrize("lane", [True, False])
def test_run_gives_the_same_figures_and_log_on_one_worker_and_two(monkeypatch, tmp_path, lane):
    outcomes = []
    for workers in (1, 2):
        counter = Counter()
        fake_decks(monkeypatch, counter)
        monkeypatch.setattr(characterise, "WORKERS", workers)
        lines = []
        corner = spice.Corner("tt", "tt", 0.7, 25.0, None, None, tmp_path / str(workers))
        result = characterise.run(corner, lines.append, lane=lane)
        assert counter.most == workers
        assert lines[1] == f"characterisation: {workers} workers"
        outcomes.append((repr({key: value for key, value in result.items() if key not in ("train", "wake")}),
                         [line for line in lines[2:] if "CPU" not in line]))
    assert outcomes[0] == outcomes[1]
    assert outcomes[0][1][0] == "band search line"
