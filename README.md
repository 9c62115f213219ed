# tenon-wake receiver lane

tenon-wake is a 16 Gb/s reference-less NRZ receiver lane on the ASAP7 predictive FinFET PDK at 0.7 V ±5 % from 0 to 105 °C. It takes a differential pad pair and delivers deserialised data to logic that forms a 32-bit word, for a server SerDes whose links idle most of the time and must carry traffic again within 1 µs of wake. Clock recovery is a bang-bang CDR with phase reset: during pull-in a gated four-stage ring is held for five eighths of a period on every fourth (or eighth) rising data edge and released so that its edge phase lands on the delayed data edge, so one loop acquires frequency with no reference clock.

```
 rxp/rxn ─ rx_term ─ ctle ─ limiter ─┬─ dline ─────────────► sampler x8 ─► deser ─► d[15:0] e[15:0] clk1g
                         cal_pat ──► │                           ▲   │
                                     └─ edge_det ─ hold ─► ring ─ clkbuf x8
                                                            ▲      alexander ─► cp ─┐
                                                            └──────── ictl ◄────────┘◄─ idac ◄─ dac[9:0]
```

Every block is hand-written SPICE on ASAP7 BSIM-CMG devices in `circuits/`, one block a file. The lane top is `circuits/lane/rx_lane.sp`. Benches are plain ngspice decks in `benches/`, and the lane bench is `rxlane/lane.py`, which builds the transistor lane deck, runs it and measures it.

## Results

The whole lane is in place: every leaf block as transistors, the logic in SystemVerilog, and the model in NumPy with its parameters fitted to transistor runs of the same bench at the same corner. The lane bench characterises the blocks at its corner, fits the model, trains rx_logic on that model in Icarus for its band, DAC and delay codes, and then runs the transistor lane from the driver through the channel with rx_integ in the deck through d_cosim, so the integral path is closed on transistors.

Figures from the closing run of .ci/run (`signoff run signoff/lane.toml` on a clean clone of commit 78eec92 with an empty HOME, every bench at its corners). It ended SIGNOFF OPEN: every row that failed stands on signoff/pending. *n.m.* marks a row that the run could not measure.

| Row | Source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | schematic | 0 in 144 bits | 0 in 144 bits | 0 in 144 bits | 0, at least 127 bits |
| Trained codes (band, DAC, line code) | logic on the model | 7, 484, 69 | 8, 534, 53 | 9, 527, 117 | |
| Ring frequency at the start of the compare window | schematic | +0.11 % | +0.10 % | -0.06 % | |
| CTLE eye width, 60 mVppd contour | schematic | 0.874 UI | 0.860 UI | 0.845 UI | 0.4 UI at ss |
| Model against transistor eye width | model and schematic | 3.0 % | 1.0 % | 6.3 % | 20 % |
| Residual skew after calibration, both modes | schematic | n.m. | n.m. | n.m. | 4 ps |
| Reset hold against 5T/8 | schematic | 0.78 % | 2.26 % | 2.27 % | 3 % |
| ck1 landing spread after a reset | schematic | 0.43 ps | 0.89 ps | 0.49 ps | 2 ps |
| Lock range, resets every four edges | model | 8 % | 7 % | 5 % | 5 % |
| Wake to error-free words | model | 1270 ns | 985 ns | 1093 ns | 1000 ns |
| Wake, resets every eighth edge (stretch) | model | 1125 ns | 980 ns | 1166 ns | 1000 ns |
| Jitter tolerance at 20 MHz | model | 0.75 UIpp | 0.75 UIpp | 0.75 UIpp | 0.3 UIpp |
| Energy at 16 Gb/s, resets off | schematic | 0.109 pJ/bit | | | 1.2 pJ/bit |
| Idle power, share of active | schematic | 4.70 % | | | 10 % |
| Idle entries that did not stop, stop order | schematic | 0, 37.0 ps | 0, 43.0 ps | 0, 30.9 ps | 0 |
| Logic bench failed checks, cases, unknown outputs after reset | logic bench on the model | 5, 14, 0 | | | 0, at least 6, 0 |
| Routed logic slack and violations | flow | not built | | | |

What is still open:

- The edge detector's count by four never armed in the lane's transients. xdut.hold stayed under 0.26 V through the 52 UI reset window at every corner, because the count pulse reaches only 0.61 V and the ripple counter stops after one toggle (doc/design_notes.rst, Lane on the five-stage hold). The clean PRBS7 above therefore shows the trained codes and the bang-bang loop alone. The reset benches and the characterisation run the detector with cal set, which bypasses the counter.
- The ss lane trains one UI from the zero-skew code (code 53 against 19 at the lane's condition) and still compares its bits with no error. At ff the walk from mid-scale now starts again from the top code when every tap down to code 0 reads late, and finds code 117.
- The skew bench is out of CI for its CPU, so the skew rows have no figure here. The parameter files under model/corners predate this pass's circuits, and rx_logic does not train on the ff file.
- The wake row misses at tt (1270 ns) and ff (1093 ns), where the model recalibrates by single codes from the held code, and the logic bench has five failed checks, both on the Python sequencer and parameter files that this pass did not change.

The closing run took 5617 s of wall time on 8 cores (94 minutes) and 41,847 CPU-s of user time, against the plan's 45 minutes and a landing's limit of 120, so it is at risk. The lane bench ran its idle deck beside its transient. The ngspice CPU-s of each bench a corner, as its logs print it in that run, against the plan's budget a corner:

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| lane: characterisation, training, transient of 292 UI, idle deck at tt | 3998 | 3626 | 3814 | 1600 |
| of which the characterisation | 1478 | 1475 | 1539 | |
| model: characterisation at the train and wake conditions, model runs | 2526 | 2380 | 3007 | 700 |
| reset: timing deck and runt deck | 1289 + 1088 | 1248 + 1036 | 1356 + 1120 | 1000 |
| idle | 1112 | 1038 | 1110 | 600 |
| ring, tuning, carry | 1740 + 934 + 369 | 1697 + 900 + 397 | 1793 + 909 + 382 | 700 |
| deser, frontend, sampler | 123 + 24 + 2.2 | 120 + 24 + 2.6 | 126 + 22 + 2.0 | 400 with dline |
| dline | not printed (its deck has no CPU line yet) | | | |
| skew | not in CI | | | 1000 |

Every bench with a figure is over its budget except the small block benches, and a corner costs about 13,000 CPU-s against 6,000 (signoff/pending, ci_time).

![CTLE eye at ss](doc/plots/ctle_eye_ss.png)

The eye at ss and the lane's pull-in at tt, ss and ff (doc/plots/pull_in_tt.png, pull_in_ss.png, pull_in_ff.png) are from the lane bench in the closing run above. The pull-in plots show ck1 against the delayed data edge with no phase reset, for the reason in the first open item. doc/plots/ctle_eye_tt.png is from the first lane's closing run and has not been regenerated. The datasheet gives the block figures, the channel is in doc/plots/channel_loss.png, the design failures met on the way are in doc/design_notes.rst, and the review cases with their status are in doc/design_review.rst.

The verdict of record is the last line of `signoff run signoff/lane.toml`. Only SIGNOFF PASS is signed off. While any row is unmet it ends SIGNOFF OPEN, and signoff/pending lists what is open and why.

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

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, carry, sampler, deser, reset, reset_runt, idle, model); `make logic` runs the logic bench and `make skew CORNER=ss` the skew bench on nominal devices and one seed, which stays out of CI for its CPU; `make skew-seeds CORNER=ss` runs it over all five seeds. `make crossed` runs the block benches once, outside CI, at the crossings of devices against temperature and supply that the specification's ranges allow (ss at 0 °C, ff at 105 °C and 0.665 V); signoff refuses the passives' parameters on decks that use them only inside their cells, so the passives' crossings were run as edited decks (doc/design_notes.rst, Crossed corners). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
