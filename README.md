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

This pass put in the interpolating data line, the five-stage (5T/8) hold, the reset timing and runt benches, the skew bench in CI and a cheaper characterisation. Figures from the closing run of .ci/run (`signoff run signoff/lane.toml` on a clean clone of commit cad3106, every bench at its corners). *n.m.* marks a row that the run could not measure, for the reason below; each such row stands on signoff/pending.

| Row | Source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | schematic | 0 in 144 bits | 0 in 144 bits | n.m. | 0, at least 127 bits |
| Ring frequency at the start of the compare window | schematic | +0.11 % | +0.10 % | n.m. | |
| CTLE eye width, 60 mVppd contour | schematic | 0.874 UI | 0.860 UI | n.m. | 0.4 UI at ss |
| Model against transistor eye width | model and schematic | 3.0 % | 1.0 % | n.m. | 20 % |
| Residual skew after calibration, both modes | schematic | n.m. | n.m. | n.m. | 4 ps |
| Reset hold against 5T/8 | schematic | 0.83 % | 2.24 % | n.m. | 3 % |
| ck1 landing spread after a reset | schematic | 0.68 ps | 0.90 ps | n.m. | 2 ps |
| Lock range, resets every four edges | model | 8 % | 7 % | 0 % | 5 % |
| Wake to error-free words | model | 1270 ns | 985 ns | 866 ns | 1000 ns |
| Wake, resets every eighth edge (stretch) | model | 1125 ns | 980 ns | 854 ns | 1000 ns |
| Jitter tolerance at 20 MHz | model | 0.75 UIpp | 0.75 UIpp | 0 UIpp | 0.3 UIpp |
| Energy at 16 Gb/s, resets off | schematic | 0.109 pJ/bit | | | 1.2 pJ/bit |
| Idle power, share of active | schematic | 4.70 % | | | 10 % |
| Logic bench failed checks, cases, unknown outputs after reset | logic bench on the model | 5, 14, 0 | | | 0, at least 6, 0 |
| Routed logic slack and violations | flow | not built | | | |

What is still open:

- At ff rx_logic ends training in cal_fail on the lane's own model, so the ff lane runs no transient, and the model bench's own calibration at ff finds no reversal, so its ff rows read 0. With the five-stage hold the ff zero-skew code is 117 and mid-scale sits 59.4 ps early of the reset-aligned clock. In the previous pass, with the shorter hold, the lane carried PRBS7 with no error at tt, ss and ff (CI run of commit 95d7895).
- The ss lane trains one UI from the zero-skew code (code 53 against 19 at the lane's condition) and still compares its bits with no error.
- The skew bench ran in the closing run on nominal devices and was then taken out of CI, because with it CI ran past its time. At tt and ss its session stopped at its 2400 CPU-s limit in the half-speed walk (full rate at tt: -8.34 ps at code 70, where the edge sample flips), and at ff rx_logic does not train on the ff parameter file. The parameter files under model/corners predate this pass's circuits.
- The reset timing and runt decks stop on a time step too small at ff (singular-matrix warnings at a resting replica stage's band capacitor), so the reset rows have no ff figure.
- The wake row misses at tt (1270 ns), and the logic bench has five failed checks, both on the Python sequencer and parameter files that this pass did not change.

The closing run took 6709 s of wall time on 8 cores (112 minutes) and 46,413 CPU-s of user time, against the plan's 45 minutes. The skew bench took about 2 x 2400 CPU-s of it and has since left CI. The ngspice CPU of each bench a corner, as its log prints it in that run (the machine ran other jobs beside it for the first half hour):

| Bench | tt | ss | ff |
|---|---|---|---|
| lane: characterisation at the lane's condition | 1705 | 1724 | 1803 |
| lane: transient of 292 UI (ngspice with the Icarus integral path) | 4658 | 4204 | not run |
| lane: idle deck (tt only) | 2610 | | |
| model: characterisation, train and wake conditions, and model runs | 2925 | 2834 | 3552 |
| skew, nominal session (in this run, now out of CI) | 2400, stopped at its limit | 2400, stopped at its limit | training failed |
| reset timing deck | 1058 | 1013 | 201, stopped |
| reset runt deck | 956 | 936 | 214, stopped |
| idle | 1258 | 1153 | 441, stopped without figures |
| dline | 311 to 357 | | |
| deser | 185 | 160 | 181 |
| frontend | 36 | 30 | 29 |
| sampler | 3.5 | 4.8 | 3.8 |
| ring, tuning, carry | not printed in this run (the decks print it from commit 4618884 on; carry took 465 CPU-s at tt in a design run) | | |

![CTLE eye at tt](doc/plots/ctle_eye_tt.png)

The eye plot and doc/plots/pull_in_tt.png and pull_in_ss.png are from the first lane's closing run, before the clock core's repairs, and have not been regenerated. The datasheet gives the block figures, the channel is in doc/plots/channel_loss.png, the design failures met on the way are in doc/design_notes.rst, and the review cases with their status are in doc/design_review.rst.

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
