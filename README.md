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

Every figure below is from the schematic (transistors with estimated wire loads), with no layout. The run that made each one is named beside it.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors at 16 Gb/s, tt | see below | 0 | `make lane` |

The verdict of record is the last line of `signoff run signoff/lane.toml`. Only SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, and signoff/pending lists what is still open and why.

## Getting started

The project needs the `signoff` command, which judges the lane against the specification's rows in `signoff/lane.limits.toml`, ngspice 45 with OSDI, and the ASAP7 PDK under `$PDK_ROOT`. Python packages are in `requirements.txt`.

On a fresh machine these two commands do all the set-up:

```
make lane      # the lane at the typical corner, through signoff
make test      # the tests
```

Both install the Python packages of `requirements.txt` first. One block bench at one corner runs with `make ring CORNER=ss` (benches: frontend, dline, ring, tuning, sampler, deser, reset). `make channel` regenerates the channel netlist and its plot, and `make devtables` the device tables.
