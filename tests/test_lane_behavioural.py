import numpy as np

from rxlane import measure, prbs, spice, stimulus

from rxlane.stimulus import UI
BITS = 300


def behavioural_lane(folder, invert=False):
    """Driver, channel and pads into an ideal termination and slicer, sampled on an ideal clock."""
    sign = "-" if invert else ""
    deck = "\n".join([
        "behavioural lane",
        f".include {spice.ROOT / 'benches/channel.sp'}",
        stimulus.driver_subcircuit(prbs.prbs7(BITS), UI, start=4 * UI),
        "xdriver txp txn 0 driver",
        "xchannel txp txn rxp rxn 0 channel",
        "Rtp rxp vcm 50",
        "Rtn rxn vcm 50",
        "Vcm vcm 0 0.45",
        f"Bslice slice 0 v={sign}tanh((v(rxp)-v(rxn))/0.05)",
        "Rslice slice 0 1k",
        f".tran 1p {(BITS + 4) * UI:.6g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata lane.txt v(slice) v(rxp) v(rxn)", ".endc",
        ".end", ""])
    spice.run(deck, "lane", folder, 300, outputs=["lane.txt"])
    data = measure.read_wrdata(folder / "lane.txt")
    t = data["time"]
    pads = data["v(rxp)"] - data["v(rxn)"]
    centre = measure.eye_centre(t, pads, UI)
    times = np.arange(40, BITS) * UI + centre
    received = measure.sample(t, data["v(slice)"], times[times < t[-1]], 0.0)
    return measure.compare_prbs7(received), measure.eye_width(t, pads, UI, 0.060, 40 * UI)


def test_prbs7_through_channel_is_error_free(tmp_path):
    (errors, checked, _, inverted), eye = behavioural_lane(tmp_path)
    assert errors == 0
    assert checked >= 127
    assert not inverted
    assert 0.5 < eye < 0.9


def test_inverted_slicer_is_seen_as_inverted(tmp_path):
    (errors, _, _, inverted), _ = behavioural_lane(tmp_path, invert=True)
    assert errors == 0
    assert inverted
