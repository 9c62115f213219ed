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

Figures from the closing run of .ci/run (`signoff run signoff/lane.toml` on a clean clone of commit f4d84d6, every bench at its corners). *n.m.* marks a row that the run could not measure, for the reason below; each such row stands on signoff/pending.

| Row | Source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | schematic | 0 in 160 bits | 25 in 160 bits | n.m. | 0, at least 127 bits |
| Ring frequency at the start of the compare window | schematic | +0.05 % | -0.18 % | n.m. | |
| CTLE eye width, 60 mVppd contour | schematic | 0.874 UI | 0.860 UI | n.m. | 0.4 UI at ss |
| Model against transistor eye width | model and schematic | 3.0 % | 0.97 % | n.m. | 20 % |
| Residual skew after calibration, both modes | schematic | not in the closing run | | | 4 ps |
| Lock range, resets every four edges | model | 10 % | 9 % | 12 % | 5 % |
| Wake to error-free words | model | 632 ns | 1017 ns | 480 ns | 1000 ns |
| Wake, resets every eighth edge (stretch) | model | 744 ns | 1062 ns | 520 ns | 1000 ns |
| Jitter tolerance at 20 MHz | model | 0.75 UIpp | 0.80 UIpp | 0.80 UIpp | 0.3 UIpp |
| Energy at 16 Gb/s, resets off | schematic | 0.111 pJ/bit | | | 1.2 pJ/bit |
| Idle power, share of active | schematic | 4.67 % | | | 10 % |
| Logic bench failed checks, cases, unknown outputs after reset | logic bench on the model | 2, 14, 0 | | | 0, at least 6, 0 |
| Routed logic slack and violations | flow | not built | | | |

The lane bench now characterises the blocks at its corner's own temperature and supply, fits the model there, trains rx_logic on it for its codes, and runs the transistor lane on them. The tt lane compares 160 bits with no error, with the ring 0.05 % from 4 GHz when the resets end. What is still open:

- At ss the ring starts 0.18 % from 4 GHz and the words arrive in time, but 25 of 160 bits are wrong, each a single bit lost inside a run. The data line's two fine nodes carry up to 45 fins of switched gate load each behind 2-fin inverters, and at ss their edges are too slow for one 62.5 ps bit. A four-node fine section passed every isolated bit in a scratch deck of the line at tt, ss and ff, but the data line bench's transient stopped with the time step too small at tt and ff, so it was not kept (doc/design_notes.rst, Lane at its own condition).
- At ff the lane's transient stopped at 8.48 ns with the time step too small, after singular-matrix warnings at an internal node of one of the line's switched gate loads (a PMOS with drain and source on one net). The lane deck carries no node shunt, unlike the characterisation's decks.
- At ss the model's wake takes 1017 ns: the held codes sit 9.6 ps off at the wake condition, the code check calls for a recalibration, and the recalibration takes 745 ns.
- The logic bench's two_resets_a_cycle case misses (review case S3), and the reset path's hold and landing rows miss at tt and ss.

The closing run took 6027 s of wall time, 100 minutes, against the plan's 60. The CPU of each bench a corner, from the closing run's logs where they print it:

| Bench | CPU a corner | Source |
|---|---|---|
| lane characterisation at the lane's own condition | 1474 to 1538 CPU-s | closing run |
| model characterisation at the train and wake conditions, and the model runs | 2072 to 2563 CPU-s, of which 26 to 54 s are model runs | closing run |
| lane transient, 352 UI, and the idle deck | about 2300 CPU-s (6 CPU-s a UI) | closing run, lane total less its characterisation |
| logic (no corners) | about 5 CPU-min | closing run |
| ring | about 14 CPU-min, mostly the 47 ns drift run | the ring bench's runs |
| reset, idle | about 40 to 47 and 28 to 31 minutes of wall time on one thread | closing run |
| tuning, carry, deser, dline | about 12, 6, 2 and 17 CPU-min | the benches' own runs |
| skew, nominal devices alone | 930 CPU-s at ss; the tt session stopped at its 1500 CPU-s limit | design runs on commit 3e4c4d7 (doc/design_notes.rst, Skew bench) |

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

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, carry, sampler, deser, reset, reset_runt, idle, model); `make logic` runs the logic bench and `make skew CORNER=ss` the skew bench, which is in CI on nominal devices; `make skew-seeds CORNER=ss` runs it over all five seeds. `make crossed` runs the block benches once, outside CI, at the crossings of devices against temperature and supply that the specification's ranges allow (ss at 0 °C, ff at 105 °C and 0.665 V); signoff refuses the passives' parameters on decks that use them only inside their cells, so the passives' crossings were run as edited decks (doc/design_notes.rst, Crossed corners). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
