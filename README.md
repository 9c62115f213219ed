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

The whole lane is in place: every leaf block as transistors, the logic in SystemVerilog, and the model in NumPy with its parameters fitted to transistor runs of the same bench at the same corner. The lane bench characterises the blocks at its corner, fits the model, trains rx_logic on that model in Icarus for its band, DAC and delay codes, and then runs the transistor lane from the driver through the channel with rx_integ in the deck through d_cosim, so the integral path is closed on transistors.

Figures from the closing run of .ci/run (`signoff run signoff/lane.toml` on a clean clone, every bench at its corners). *n.m.* marks a row that the run could not measure, for the reason below; each such row stands on signoff/pending.

| Row | Source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | schematic | n.m. | n.m. | n.m. | 0, at least 127 bits |
| CTLE eye width, 60 mVppd contour | schematic | | n.m. | | 0.4 UI at ss |
| Model against transistor eye width | model and schematic | n.m. | n.m. | n.m. | 20 % |
| Residual skew after calibration, both modes | schematic | skew bench out of CI | | | 4 ps |
| Lock range, resets every four edges | model | n.m. | 5 % | 0 % | 5 % |
| Wake to error-free words | model | n.m. | 656 ns | 663 ns | 1000 ns |
| Wake, resets every eighth edge (stretch) | model | n.m. | 692 ns | 653 ns | 1000 ns |
| Jitter tolerance at 20 MHz | model | n.m. | 0.80 UIpp | 0 UIpp | 0.3 UIpp |
| Energy at 16 Gb/s, resets off | schematic | n.m. | | | 1.2 pJ/bit |
| Idle power, share of active | schematic | n.m. | | | 10 % |
| Logic bench failures, cases, unknown outputs after reset | logic bench on the model | 7, 12, 0 | | | 0, at least 6, 0 |
| Routed logic slack and violations | flow | not built | | | |

The closing run shows the pipeline working end to end and failing at its first real use, on the repaired clock core:

- At ss and ff the model bench characterises the blocks, fits the model and runs it. The lane bench at ff reaches rx_logic's training in Icarus, which ends in band_fail, and at ss it stops in the model's wake runs (the wake from code 256 finds no error-free words within its 1016 ns run). With the repaired ring, 4 GHz sits at band 0, code 394 at ss, the fastest band. The lane's transistor run never starts.
- At tt the characterisation stops because one fine data-line deck (coarse 4, the ring-timed stages running off the clock core) runs past its 600 s limit; alone it takes over 10 CPU-min where the same deck takes about 2 at ss and ff.
- The model's own training at ff leaves the delay codes at coarse 0, fine 0, so its lock range and jitter tolerance read 0 there.

The first lane, before the repairs, carried PRBS7 with no error in 192 bits at tt and ff and 43 errors at ss, with codes from its own transistor sweeps (README of that landing). Those figures no longer describe the circuits in the tree and are not claimed here.

The closing run (.ci/run on a clean clone, empty HOME, 8 cores) took 4482 s of wall time, 75 minutes, against the plan's 60. The CPU of each bench a corner, from the benches' own logs and runs:

| Bench | CPU a corner | Source |
|---|---|---|
| model characterisation (run by both `lane` and `model`) | 17 to 22 CPU-min | the model bench's runs at tt, ss and ff |
| lane transient, 356 UI | about 35 CPU-min (6 CPU-s a UI) | the first lane; KLU saves about 15 % |
| logic (no corners) | 1.5 to 2 CPU-min | the logic bench's runs |
| ring | 6 to 8 CPU-min, mostly the 47 ns drift run | the clock bench's runs |
| reset, idle | over 30 and about 18 minutes of wall time on a loaded machine | the closing run and the clock bench's runs |
| tuning, carry, deser | 7 to 9, 3 and 2 CPU-min | the tuning bench's runs |
| skew (make skew, not in CI) | about 40 CPU-min | a design run at tt |

![CTLE eye at tt](doc/plots/ctle_eye_tt.png)

The eye plot and doc/plots/pull_in_tt.png and pull_in_ss.png are from the first lane's closing run, before the clock core's repairs, and have not been regenerated. The datasheet's block table is still the first lane's (its new figures are in doc/design_notes.rst and signoff/pending), the channel in doc/plots/channel_loss.png, the design failures met on the way in doc/design_notes.rst, and the review cases with their status in doc/design_review.rst.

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

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, carry, sampler, deser, reset, idle, model); `make logic` runs the logic bench and `make skew CORNER=ss` the skew bench, which stays out of CI for its run time (about 40 CPU-min a corner). `make crossed` runs the block benches once, outside CI, at the crossings of the specification's ranges (ss at 0 °C, ff at 105 °C and 0.665 V, and each against the passives' opposite spread). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
