# tenon-wake receiver lane

tenon-wake is a 16 Gb/s reference-less NRZ receiver lane on the ASAP7 predictive FinFET PDK at 0.7 V ±5 % from 0 to 105 °C. It takes a differential pad pair and delivers deserialised data to logic that forms a 32-bit word, for a server SerDes whose links idle most of the time and must carry traffic again within 1 µs of wake. Clock recovery is a bang-bang CDR with phase reset: during pull-in a gated four-stage ring is forced low for half a period on every fourth (or eighth) rising data edge and released so that its edge phase lands on the delayed data edge, so one loop acquires frequency with no reference clock.

```
 rxp/rxn ─ rx_term ─ ctle ─ limiter ─┬─ dline ─────────────► sampler x8 ─► deser ─► d[15:0] e[15:0] clk1g
                         cal_pat ──► │                           ▲   │
                                     └─ edge_det ─ hold ─► ring ─ clkbuf x8
                                                            ▲      alexander ─► cp ─┐
                                                            └──────── ictl ◄────────┘◄─ idac ◄─ dac[9:0]
```

Every block is hand-written SPICE on ASAP7 BSIM-CMG devices in `circuits/`, one block a file. The lane top is `circuits/lane/rx_lane.sp`. Benches are plain ngspice decks in `benches/`, and the lane bench is `rxlane/lane.py`, which builds the transistor lane deck, runs it and measures it.

## Results

Every figure below is from the schematic: transistors with estimated wire loads, no layout. The lane bench (`rxlane/lane.py`; `make lane` runs it at tt) finds its own band, DAC and delay codes by transistor sweeps at the corner, because the logic does not exist yet.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | 0 | 43 | 0 | 0 |
| PRBS7 bits compared | 192 | 192 | 192 | at least 127 |
| Band and DAC code from the lane's ring sweep | 7, 434 | 3, 421 | 9, 304 | |
| Ring frequency error at that code, in the sweep | +0.013 % | -0.003 % | -0.011 % | |
| Ring frequency in the lane after the resets | 4.0027 GHz | 3.9892 GHz | 4.0037 GHz | |
| Coarse and fine delay codes, residual skew in the sweep | 6, 1, +0.07 ps | 3, 4, -0.18 ps | 7, 13, -0.65 ps | |
| CTLE eye width at the 60 mVppd contour | 0.870 UI | 0.858 UI | 0.838 UI | 0.4 UI at ss |
| Energy at 16 Gb/s, resets off | 0.106 pJ/bit | 0.082 pJ/bit | 0.144 pJ/bit | 1.2 pJ/bit at tt |
| Idle power as a share of active | 8.3 % | 6.5 % | 9.6 % | 10 % at tt |

All of these come from the whole `signoff run signoff/lane.toml` in .ci/run on a clean clone, through the lane bench at each corner (schematic). The slow corner misses: after the resets end the ring drifts late, because in the lane it runs 0.3 to 0.4 % below what the sweep measured and the charge pump alone cannot hold that with the DAC fixed (doc/design_notes.rst, and doc/plots/pull_in_ss.png).

At each corner 192 bits were compared after four phase resets and 64 UI with the resets off. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no random noise is in it. The lane costs about 35 CPU-minutes of ngspice at each corner, and the whole of .ci/run took 1952 s (33 minutes) of wall time on 8 cores.

![CTLE eye at tt](doc/plots/ctle_eye_tt.png)

![Pull-in at tt](doc/plots/pull_in_tt.png)

The pull-in trace shows ck1 against the data edge delayed by the measured reset latency (242.5 ps). Four resets bring it within 3 ps, after which the charge pump alone holds it about 10 ps early, which is where the edge sampler's own aperture puts the crossing.

The block figures are in doc/datasheet.rst, the channel in doc/plots/channel_loss.png, and the design failures met on the way in doc/design_notes.rst. doc/design_review.rst keeps the faults found in the plan and what covers each.

The verdict of record is the last line of `signoff run signoff/lane.toml`. Only SIGNOFF PASS is signed off. While any row is unmet it ends SIGNOFF OPEN, and signoff/pending lists what is open and why: the other corners of the lane, the model, the logic and its flow, the skew bench, the planted faults and the block rows that miss.

## Getting started

The project needs these tools on the machine, which .ci/run checks before it starts:

| Tool | Used for |
|---|---|
| `signoff` | The sign-off, which judges every bench against the specification's rows in `signoff/lane.limits.toml` |
| ngspice 45 with OSDI and XSPICE d_cosim | Every transistor bench; the lane runs rx_integ through d_cosim |
| Icarus Verilog 13 (with libvvp for d_cosim) | The logic bench and the lane's integral path |
| Yosys with read_slang | The synthesis check of the logic |
| The ASAP7 PDK under `$PDK_ROOT` | BSIM-CMG models (`asap7/models`) |
| Python 3.11 and `make` | Benches, model and tests; Python packages are in `requirements.txt` |

On a fresh machine these two commands do all the set-up:

```
make lane      # the lane at the typical corner, through signoff
make test      # the tests
```

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, sampler, deser, reset). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
