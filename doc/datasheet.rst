Receiver lane datasheet
=======================

The lane receives 16 Gb/s NRZ (8 Gb/s in half-speed mode) from a pad pair and delivers 16 data and 16 edge samples every 1 ns with a 1 GHz clock. A four-stage differential gated ring at 4 GHz gives eight phases 31.25 ps apart. Four StrongARM samplers take data at ck0, ck2, ck4 and ck6 and four take edges at ck1, ck3, ck5 and ck7. During pull-in the edge detector counts rising data edges, and on every fourth (or eighth) it holds the ring's gate stage low for five eighths of a ring period, timed by five replica stages, so that ck1 lands on the delayed data edge. The data delay line (an inverter chain with nine taps for eight coarse intervals and a two-tap interpolator weighted by the 4-bit fine code, one monotonic code crs·16 + dly) matches that latency. After lock the resets end, and the Alexander detector drives the charge pump into ictl while the logic's integral path drives a 10-bit current DAC into the same node.

Every figure here is from the schematic: transistors on ASAP7 BSIM-CMG, every internal net with 0.15 fF of wire load, ideal R and C spread by ±20 % with the corner. No block is drawn.

Ports
-----

================================  =====  ==========================================================
Port                              Dir    Function
================================  =====  ==========================================================
rxp, rxn                          in     pads, after the channel's pad and ESD capacitance
band[3:0]                         in     ring band, larger code is slower
dac[9:0]                          in     integral DAC code, larger code is faster
crs[2:0], dly[3:0]                in     data line code crs·16 + dly, delay rising with the code
half                              in     8 Gb/s mode, switches the data line's half section in
rst_en, sel8, cal                 in     phase resets on, every eighth edge, calibration
idle                              in     stops the ring on its gate stage's low phase, then the samplers, CTLE tail, charge pump and DAC
cp_g1, cp_g0                      in     charge-pump gain, one to four units
d[15:0], e[15:0]                  out    data and edge samples, oldest bit in bit 0
clk1g                             out    ring divided by four, from ck2
vdd, vss                          power  0.70 V ±5 %
================================  =====  ==========================================================

d and e are valid from 148 ps before to 91 ps after clk1g rises at every corner (bench ``deser``). A data bit n reaches d at the clk1g edge (21 - n) UI plus about 60 ps after it is sampled.

Block figures
-------------

Each figure is printed by the named bench in the closing run (``signoff run signoff/lane.toml`` on a clean clone of commit 9efefac) at tt, ss and ff on the schematic, with every node carrying its wire load. The ring's frequency at band 8 comes from design runs of the ring bench's netlist at code 512.

=====================================  ==========  =======  =======  =======  ==============
Figure                                 Bench       tt       ss       ff       Target
=====================================  ==========  =======  =======  =======  ==============
CTLE peaking at 8 GHz (dB)             frontend    3.44     2.74     3.17
CTLE output swing (mVppd)              frontend    360      386      309
limiter data-dependent jitter (ps)     frontend    1.65     2.42     1.63     3
ring band 8, code 512 (GHz)            ring        3.88     4.01     4.25
best band for 4 GHz                    ring        8        8        8
best code position for 4 GHz           ring        0.59     0.55     0.44     0.25 to 0.75
phase spacing error (ps)               ring        0.07     0.08     0.16     3
clock duty error (%)                   ring        1.10     1.11     2.33     3
drift from 2 to 40 ns (%)              ring        0.003    0.006    0.011    0.05
source headroom (V)                    ring        0.117    0.108    0.121    0.1
DAC LSB (% of frequency)               tuning      0.061    0.054    0.061    0.025
DAC range below centre (%)             tuning      -36.2    -33.1    -36.1    -12
DAC range above centre (%)             tuning      +26.7    +21.7    +26.8    +12
smallest upper-bit carry (LSB)         carry       0.56     0.65     0.55     0
charge-pump step, one unit (%)         tuning      0.122    0.105    0.125    0.07 to 0.13
charge-pump response (ps)              tuning      116      244      193      250
line delay, code 0 to 127 (ps)         dline       236-414  327-569  181-322
fine step, largest (ps)                dline       2.09     2.87     1.67     3 at ss
fine step, smallest (ps)               dline       0.54     0.52     0.36     above 0
narrowest swing inside the line (%)    dline       98.7     92.2     99.6     80
sampler clock to q, full swing (ps)    sampler     22.9     31.2     17.9     40
Alexander sample to vote (ps)          deser       172      189      161      250
narrowest clk1g pulse (ps)             deser       428      427      422      60
narrowest clk1g pulse, resets (ps)     reset_runt  490      487      490      60
hold against 5T/8 (%)                  reset       0.53     2.42     2.17     3
ck1 landing spread (ps)                reset       0.32     0.71     0.21     2
resets against the count, cal low      edge_count  0        0        0        0
idle entries that did not stop         idle        0        0        0        0
idle stop order margin (ps)            idle        37.0     43.0     30.9     0
=====================================  ==========  =======  =======  =======  ==============

The DAC is twice as wide as planned, so its LSB is about twice the plan's 0.025 %, and the logic's gears and band-step preset are taken from the corner file. 

The phase nets' wire load slows the ring by 4.3 % at a given code (3.83 GHz against 4.00 GHz at band 7, code 259, tt, before and after the load was added), so it is carried by the clock slice rx_clock in the lane and by every clock bench.

Current
-------

Supply current at tt from the first lane's block benches, before the ring's stage current was doubled (245 µA for the ring and clock buffers at 4 GHz now, ring bench), on the schematic: CTLE 1.49 mA, limiter 22 µA, bias 83 µA, ring and clock buffers 197 µA, DAC about 290 µA into ictl and its legs, edge detector 108 µA with a reset every 500 ps, data delay line 134 µA, samplers 6.4 µA each, Alexander detector 43 µA, deserialiser 69 µA. The CTLE dominates.

In the closing run of commit 78eec92 (bench ``lane``, schematic) the lane drew 1.739 mW at tt with the resets off (0.109 pJ/bit) and 0.0818 mW in idle (4.70 %), 1.396 mW at ss and 2.377 mW at ff. Most of the idle current left is the stopped ring's gate stage, which conducts 92.8 µA at tt between its hold devices (operating point of one ring stage).

Logic
-----

rx_logic (rtl/, SystemVerilog) runs on clk1g and cfg_clk. rx_seq sequences power-up, band search, calibration, pull-in, recalibration of both modes at lock, track, track recovery, idle, wake and mode change, with a time-out on every wait. rx_cal moves the one line code once per 16 reset-aligned samples by majority, in taps of 16 codes from mid-scale and then by one code. When every tap down to code 0 reads late it starts the taps once more from code 127. rx_integ forms the Alexander votes, integrates them into dac with a pull-in gear of 4, 2 and 0.5 LSB a clk1g cycle stepped down with the reset interval, detects lock, saturation, lost lock (a vote imbalance over more than 25 ns) and slips once the resets end. rx_gear forms 32-bit words, rx_prbs checks and generates PRBS7, and rx_regs holds the registers and the synchronisers into clk1g.

Yosys (read_slang, ``synth -top rx_logic``) maps it to 4524 generic cells with no latch (tests/test_rtl_synth.py). It has not been through the OpenROAD flow yet.

The logic bench (``signoff sim signoff/lane.toml logic``) closes rx_logic's loops around the model lane at the tt, ss and ff parameter sets. In the closing run of commit 9efefac it ran 14 cases with 5 failed checks (signoff/pending):

=====================================  ==================================================
Case                                   Result (model)
=====================================  ==================================================
training at tt                         band 9, DAC 485, code 61 in both modes, residual skew 0.09 ps, no PRBS error in track
training at ss                         band 7, DAC 574, codes 55 (one UI off) and 88 (two UI off), no PRBS error in track
training at ff                         miss: cal_fail
training with the bands shifted        band 0 and band 11, code 76, residual skew 0.05 and 0.08 ps
wake, held code at the upper edge, ss  miss: track 1313 ns after wake, no PRBS error after it
wake, held code at the lower edge, ff  miss: training ends in cal_fail
mode change to half speed              half-speed residual 0.02 ps, one calibration at wake, no PRBS error
idle at every clk1g phase              16 of 16 phases, code enables fall first
failed calibration                     cal_fail at 8.7 µs
DAC saturating in track                two band steps, back in track
10 µs of random payload                no cycle out of track
two resets in one clk1g cycle          miss: shortest cycle 0.520 ns, no cycle with two resets
reset                                  no unknown output after reset (Icarus)
=====================================  ==================================================

The cases read the corner files in model/corners, which the model bench's generator wrote at 75 °C on the circuits of commit fa65a10.
