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

Figures from the closing run of .ci/run (`signoff run signoff/lane.toml` on a clean clone of commit 99e8474, every bench at its corners). *n.m.* marks a row that the run could not measure, for the reason below; each such row stands on signoff/pending.

| Row | Source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | schematic | 89 in 144 bits | 73 in 176 bits | n.m. | 0, at least 127 bits |
| Ring frequency at the start of the compare window | schematic | -10.9 % | +8.2 % | n.m. | |
| CTLE eye width, 60 mVppd contour | schematic | 0.874 UI | 0.860 UI | n.m. | 0.4 UI at ss |
| Model against transistor eye width | model and schematic | 4.6 % | 0.33 % | n.m. | 20 % |
| Residual skew after calibration, both modes | schematic | skew bench out of CI | | | 4 ps |
| Lock range, resets every four edges | model | 6 % | 9 % | n.m. | 5 % |
| Wake to error-free words | model | 967 ns | 622 ns | n.m. | 1000 ns |
| Wake, resets every eighth edge (stretch) | model | 968 ns | 983 ns | n.m. | 1000 ns |
| Jitter tolerance at 20 MHz | model | 0.75 UIpp | 0.80 UIpp | n.m. | 0.3 UIpp |
| Energy at 16 Gb/s, resets off | schematic | 0.116 pJ/bit | | | 1.2 pJ/bit |
| Idle power, share of active | schematic | 12.4 % | | | 10 % |
| Logic bench failed checks, cases, unknown outputs after reset | logic bench on the model | 9, 14, 0 | | | 0, at least 6, 0 |
| Routed logic slack and violations | flow | not built | | | |

The closing run is the first in which the lane reaches its transistor run with codes that rx_logic trained on the fitted model, and the first in which every block row except the reset path's is met at every corner (the ring's band plan, the DAC carry and the clock benches were rebuilt for it). The lane does not yet carry PRBS7 without error:

- The model is characterised at its training condition (75 °C, nominal supply), because the wake case starts there and warms to 105 °C. The lane runs at its corner's own temperature, so at tt (25 °C) the trained codes leave the ring 10.9 % slow and at ss (105 °C) 8.2 % fast. The integral path cannot pull that in within the 22 ns run. The lane needs codes trained on a ring table taken at its own condition.
- At ff the line's best codes sit about 0.58 UI above the mid codes from which calibration starts, so the reset-aligned calibration takes the neighbouring edge. rx_logic's training ends in cal_fail and the model's own training finds no lock, and its pull-in then steps the band below 0 and stops the model and lane benches.
- The reset bench stops at ff with the time step too small at 16.4 ns. At tt and ss it meets every pulse row, but the hold misses T/2 by 5.5 % and 14.6 % and ck1 lands within 5.6 and 12.0 ps against 2 ps.

The closing run took 5672 s of wall time, 95 minutes, against the plan's 60. The CPU of each bench a corner, from the closing run's logs where they print it:

| Bench | CPU a corner | Source |
|---|---|---|
| model characterisation (run by both `lane` and `model`) | 1749 to 2179 CPU-s | closing run |
| lane transient, 356 UI, and the idle deck | about 2100 CPU-s (6 CPU-s a UI) | closing run, lane total less its characterisation |
| logic (no corners) | about 4 CPU-min | the logic bench's runs |
| ring | about 14 CPU-min, mostly the 47 ns drift run | the ring bench's runs |
| reset, idle | about 15 to 32 and 20 to 27 minutes of wall time on one thread | closing run and the benches' own runs |
| tuning, carry, deser, dline | about 12, 6, 2 and 17 CPU-min | the tuning bench's runs |
| skew (make skew, not in CI) | about 40 CPU-min | a design run at tt |

![CTLE eye at tt](doc/plots/ctle_eye_tt.png)

The eye plot and doc/plots/pull_in_tt.png and pull_in_ss.png are from the first lane's closing run, before the clock core's repairs, and have not been regenerated. The datasheet's block table gives the closing run's block figures, the channel in doc/plots/channel_loss.png, the design failures met on the way in doc/design_notes.rst, and the review cases with their status in doc/design_review.rst.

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

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, carry, sampler, deser, reset, idle, model); `make logic` runs the logic bench and `make skew CORNER=ss` the skew bench, which stays out of CI (about 60 CPU-min a corner with its characterisation, and it does not yet retune the DAC for each mismatch draw). `make crossed` runs the block benches once, outside CI, at the crossings of devices against temperature and supply that the specification's ranges allow (ss at 0 °C, ff at 105 °C and 0.665 V); signoff refuses the passives' parameters on decks that use them only inside their cells, so the passives' crossings were run as edited decks (doc/design_notes.rst, Crossed corners). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
