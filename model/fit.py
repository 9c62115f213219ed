import numpy as np

from rxlane.characterise import band_table
from rxlane.stimulus import UI

from . import eye
from .params import LINE_CODES, Params


def params_from(characterisation, corner, source):
    """Model parameters at one corner from the transistor characterisation of the same corner."""
    measured, band = characterisation["measured"], characterisation["band"]
    table, _ = band_table({band: measured[band]}, {key: value for key, value in measured.items() if key != band})
    centre = measured[band][512]
    wake_ring = characterisation["wake_ring"]

    # reset path: the ring-timed part follows the hold and gate stage, the rest is inverters
    landing = characterisation["landing"]
    period = landing["period"]
    hold_ratio = landing["hold"] / (period / 2)
    ring_part = period * (hold_ratio / 2 + 1 / 8)
    detector = characterisation["latency"] - ring_part
    wake_landing = characterisation["wake_landing"]
    wake_part = wake_landing["period"] * (hold_ratio / 2 + 1 / 8)
    wake_detector = characterisation["wake_latency"] - wake_part

    coarse, wake_coarse = characterisation["coarse"], characterisation["wake_coarse"]
    line_ratio = float(np.mean([wake_coarse[key] / coarse[key] for key in coarse]))

    step, pulse = characterisation["pulse"]
    per_ui = int(round(UI / step))
    crossing = eye.crossings(pulse, per_ui)
    phases, opening = eye.statistical_eye(pulse, per_ui)
    steps, response = characterisation["cp"]
    # NaN where the restart after idle was not characterised, so a wake on these parameters cannot pass unseen
    restart = characterisation["restart"]
    restart_s = float("nan") if restart is None else max(restart["ring"], restart["limiter"])

    return Params(
        corner=corner.name, process=corner.process, vdd=corner.vdd, source=source,
        band_hz=table,
        dac_low_pct=100 * (measured[band][0] / centre - 1),
        dac_high_pct=100 * (measured[band][1023] / centre - 1),
        wake_ratio=wake_ring[512] / centre,
        cp_step_pct=list(steps),
        vote_latency_s=characterisation["votes"] + response,
        restart_s=restart_s,
        reset_latency_s=characterisation["latency"],
        period_s=period,
        hold_ratio=hold_ratio,
        landing_s=list(characterisation["landing_table"]),
        line_s=[coarse[(0, 0)] + code * characterisation["tap"] / 16 for code in range(LINE_CODES)],
        half_section_s=period / 8,
        wake_line_ratio=line_ratio,
        wake_detector_ratio=wake_detector / detector,
        edge_spread_s=float(np.ptp(crossing) * UI),
        eye_width_ui=eye.eye_width(phases, opening),
        pulse_step_s=step,
        pulse_v=[float(value) for value in pulse],
    )
