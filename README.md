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

Figures from the closing run of .ci/run (`signoff run signoff/lane.toml` on a clean clone of commit 9efefac with an empty HOME, every bench at its corners). It ended SIGNOFF OPEN: every row that failed stands on signoff/pending. *n.m.* marks a row that the run could not measure.

| Row | Source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | schematic | 0 in 144 bits | 0 in 144 bits | 0 in 144 bits | 0, at least 127 bits |
| Phase resets in the lane's 52 UI reset window | schematic | 2 | 2 | 2 | |
| Trained codes (band, DAC, line code) | logic on the model | 7, 483, 69 | 8, 532, 52 | 9, 527, 117 | |
| Ring frequency at the start of the compare window | schematic | +0.008 % | +0.25 % | +0.019 % | |
| CTLE eye width, 60 mVppd contour | schematic | 0.874 UI | 0.860 UI | 0.845 UI | 0.4 UI at ss |
| Model against transistor eye width | model and schematic | 3.0 % | 1.0 % | 6.3 % | 20 % |
| Residual skew after calibration, full rate | schematic | 4.82 ps | 8.48 ps | n.m. | 4 ps |
| Residual skew after calibration, half speed | schematic | 7.21 ps | 7.10 ps | n.m. | 4 ps |
| Reset hold against 5T/8 | schematic | 0.53 % | 2.42 % | 2.17 % | 3 % |
| ck1 landing spread after a reset | schematic | 0.32 ps | 0.71 ps | 0.21 ps | 2 ps |
| Resets against the count by four and eight, cal low | schematic | 0 | 0 | 0 | 0 |
| Lock range, resets every four edges | model | 8 % | 7 % | 0 % | 5 % |
| Wake to error-free words | model | 1096 ns | none in 2497 ns | none in 1400 ns | 1000 ns |
| Wake, resets every eighth edge (stretch) | model | 1063 ns | none in 2545 ns | none in 1192 ns | 1000 ns |
| Jitter tolerance at 20 MHz | model | 0.75 UIpp | 0.8 UIpp | 0 UIpp | 0.3 UIpp |
| Energy at 16 Gb/s, resets off | schematic | 0.109 pJ/bit | | | 1.2 pJ/bit |
| Idle power, share of active | schematic | 4.71 % | | | 10 % |
| Idle entries that did not stop, stop order | schematic | 0, 37.0 ps | 0, 43.0 ps | 0, 30.9 ps | 0 |
| Logic bench failed checks, cases, unknown outputs after reset | logic bench on the model | 5, 14, 0 | | | 0, at least 6, 0 |
| Routed logic slack and violations | flow | not built | | | |

What is still open:

- The skew rows miss at tt and ss, and at ff the skew bench stops because rx_logic ends training in cal_fail on the ff parameter file. The kept code is where the reset-aligned edge sample changes sign, and that sits about one sampler lag (5 to 10 ps by crossing times) past the crossing-time zero, because the sampler decides after ck1 crosses vdd/2.
- The model's rows come from its Python sequencer. Its training at the ff train condition ends with no error-free track, so lock range, jitter tolerance and wake read nothing at ff. At ss training keeps a code one UI from the zero-skew code, and the wake never reaches error-free words. The wake walk and the model rows on rx_logic are the next pieces of work.
- The ss lane also trains one UI from the zero-skew code (code 52 against about 19 at the lane's condition) and still compares its bits with no error.
- The logic bench has five failed checks (signoff/pending).

The edge detector's count by four now arms in the lane. Its count gate took dinb at the top of a four-high PMOS stack, and the pulse peaked at 0.61 V, so no reset fired in the lane's window before this pass (doc/design_notes.rst, Lane on the five-stage hold). Bench ``edge_count`` checks every reset against the counting rule with cal low, counting by four and by eight.

The closing run took 4606 s of wall time on 8 cores (77 minutes) and 34,962 CPU-s of user time, with the skew bench in it, against the plan's 45 minutes and a landing's limit of 120. The ngspice CPU-s of each bench a corner, as its logs print it in that run, against the plan's budget a corner:

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| lane: characterisation, training, transient of 292 UI, idle deck at tt | 3471 | 3165 | 3415 | 1600 |
| of which the characterisation | 1508 | 1481 | 1580 | |
| model: characterisation at the train and wake conditions | 2179 | 2122 | 2552 | 700 |
| skew: nominal devices and seed 1 | 1394 | 1292 | stopped before ngspice | 1000 |
| reset: timing deck and runt deck | 751 + 817 | 769 + 774 | 869 + 946 | 1000 |
| idle | 931 | 866 | 990 | 600 |
| ring, tuning, carry | 697 + 421 + 221 | 668 + 395 + 291 | 731 + 466 + 221 | 700 |
| deser, frontend, sampler, dline | 144 + 38 + 2 + 255 | 118 + 37 + 2 + 259 | 156 + 27 + 3 + 266 | 400 |
| edge_count | 210 | 192 | 207 | |

The tuning bench runs once more at ss and 0.652 V (420 CPU-s). Most benches are still over their budget, and a corner costs about 11,000 CPU-s against 6,000 (signoff/pending, ci_time).

![CTLE eye at ss](doc/plots/ctle_eye_ss.png)

The eye at ss is from the lane bench in the closing run of commit 78eec92, whose lane deck and codes at ss are those of this run (same eye width, 0.860 UI). The CTLE eye at tt and the lane's pull-in at tt, ss and ff (doc/plots/ctle_eye_tt.png, pull_in_tt.png, pull_in_ss.png, pull_in_ff.png) are from the lane bench on commit fa65a10, which read the same figures as the closing run. The pull-in plots show ck1 against the delayed data edge, with the two phase resets of the reset window in red. The datasheet gives the block figures, the channel is in doc/plots/channel_loss.png, the design failures met on the way are in doc/design_notes.rst, and the review cases with their status are in doc/design_review.rst.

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

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, carry, sampler, deser, reset, reset_runt, edge_count, idle, model); `make logic` runs the logic bench and `make skew CORNER=ss` the skew bench on nominal devices and one seed, as CI runs it; `make skew-seeds CORNER=ss` runs it over all five seeds. `make crossed` runs the block benches once, outside CI, at the crossings of devices against temperature and supply that the specification's ranges allow (ss at 0 °C, ff at 105 °C and 0.665 V); signoff refuses the passives' parameters on decks that use them only inside their cells, so the passives' crossings were run as edited decks (doc/design_notes.rst, Crossed corners). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
