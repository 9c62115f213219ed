import json
import tempfile
from pathlib import Path

from rxlane.logic import BUILD, LogicBenchError, cocotb_outcomes, simulate


def train(params, half=False):
    """rx_logic in Icarus trained on the model lane at these parameters, from power-up to track.

    Returns the final band, dac and charge-pump gain, both modes' line codes with their crs and dly pins, and a
    trace of band, dac and pins against time. With half set, the lane then idles and wakes into half-speed mode.
    """
    BUILD.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD) as scratch:
        scratch = Path(scratch)
        parameters = scratch / "params.toml"
        parameters.write_text(params.to_toml(f"Parameters of corner {params.corner} for one training run"))
        result = scratch / "training.json"
        cocotb_results = simulate(["training_run"], {"LOGIC_PARAMS": str(parameters), "LOGIC_TRAINING": str(result),
                                                     "LOGIC_HALF": "1" if half else "0"},
                                  build_dir=scratch / "sim")
        if not cocotb_outcomes(cocotb_results).get("training_run"):
            raise LogicBenchError(f"training at corner {params.corner} failed; see the cocotb log above")
        if not result.is_file():
            raise LogicBenchError(f"training at corner {params.corner} wrote no result")
        trained = json.loads(result.read_text())
    full, half_speed = trained["code"], trained["code_half"]
    return {
        "band": trained["band"],
        "dac": trained["dac"],
        "half": trained["half"],
        "cp_gain": trained["cp_gain"],
        "code": full,
        "crs": full >> 4,
        "dly": full & 15,
        "code_half": half_speed,
        "crs_half": half_speed >> 4,
        "dly_half": half_speed & 15,
        "freq_hz": trained["freq_hz"],
        "time_s": trained["time_s"],
        "trace": trained["trace"],
    }
