Receiver lane datasheet
=======================

The lane receives 16 Gb/s NRZ (8 Gb/s in half-speed mode) from a pad pair and delivers 16 data and 16 edge samples every 1 ns with a 1 GHz clock. A four-stage differential gated ring at 4 GHz gives eight phases 31.25 ps apart. Four StrongARM samplers take data at ck0, ck2, ck4 and ck6 and four take edges at ck1, ck3, ck5 and ck7. During pull-in the edge detector counts rising data edges, and on every fourth (or eighth) it holds the ring's gate stage low for half a ring period, timed by four replica stages, so that ck1 lands on the delayed data edge. The data delay line (an inverter chain with eight coarse taps and a 4-bit fine section of switched FinFET gate load) matches that latency. After lock the resets end, and the Alexander detector drives the charge pump into ictl while the logic's integral path drives a 10-bit current DAC into the same node.

Every figure here is from the schematic: transistors on ASAP7 BSIM-CMG, every internal net with 0.15 fF of wire load, ideal R and C spread by ±20 % with the corner. No block is drawn.

Ports
-----

================================  =====  ==========================================================
Port                              Dir    Function
================================  =====  ==========================================================
rxp, rxn                          in     pads, after the channel's pad and ESD capacitance
band[3:0]                         in     ring band, larger code is slower
dac[9:0]                          in     integral DAC code, larger code is faster
crs[2:0], dly[3:0]                in     coarse tap and fine code of the data delay line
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

Each figure is printed by the named bench through ``signoff sim`` at tt, ss and ff, with the phase nets carrying their wire load. n/r marks a figure whose log was not kept. This table is from the first lane's closing run, before the clock core, DAC, charge pump, Alexander detector and delay line were repaired; the repaired blocks' figures are in doc/design_notes.rst and, where a row misses, in signoff/pending.

=====================================  ========  =======  =======  =======  ==============
Figure                                 Bench     tt       ss       ff       Target
=====================================  ========  =======  =======  =======  ==============
CTLE peaking at 8 GHz (dB)             frontend  3.4      2.7      3.2
CTLE output swing (mVppd)              frontend  360      386      309
limiter data-dependent jitter (ps)     frontend  1.7      2.5      1.6      3
ring band 8, code 512 (GHz)            ring      3.76     n/r      4.34
best band for 4 GHz                    ring      7        3        10
best code position for 4 GHz          ring      0.45     0.43     0.46     0.25 to 0.75
band step, mean (%)                    ring      3.6      n/r      4.0      6
phase spacing error (ps)               ring      0.6      0.5      0.1      3
clock duty error (%)                   ring      1.0      1.2      0.6      3
DAC LSB (% of frequency)               tuning    0.021    0.015    0.024    0.025
DAC range below centre (%)             tuning    -12.6    -9.3     -13.7    -12
DAC range above centre (%)             tuning    +9.2     +6.2     +10.6    +12
charge-pump step, gain 01 (%)          tuning    0.079    0.060    0.108    0.1
charge-pump response (ps)              tuning    99       135      38       250
coarse tap (ps)                        dline     17.3     23.7     13.5     about 17
fine step, largest (ps)                dline     2.33     2.82     2.13     3 at ss
fine step, smallest (ps)               dline     1.85     2.17     1.73     1.5 at ff
fine range beyond one tap (codes)      dline     6.4      5.2      7.8      3
sampler clock to q, full swing (ps)    sampler   23.0     31.3     17.9     40
sampler, 10 mV input (ps)              sampler   42.9     57.0     32.4
Alexander sample to vote, worst (ps)   deser     324      340      315      250
narrowest clk1g pulse (ps)             deser     430      424      424      60
=====================================  ========  =======  =======  =======  ==============

The phase nets' wire load slows the ring by 4.3 % at a given code (3.83 GHz against 4.00 GHz at band 7, code 259, tt, before and after the load was added), so it is carried by the clock slice rx_clock in the lane and by every clock bench.

Reset path (bench ``reset``, band 8, code 641, resets on every edge, phase nets with their wire load): the edge detector raises hold 47 ps after the data edge at tt. The hold misses half a ring period by 4.3 % at tt, 1.4 % at ss and 5.8 % at ff, because the replica was tuned before the ring's phase nets carried their wire load, which slowed the ring by 4.3 %. The narrowest clk1g pulse is 441 ps (tt), 522 ps (ss) and 399 ps (ff). Where ck1 lands after a reset spreads by 19.7 ps (tt), 38.1 ps (ss) and 15.4 ps (ff) over offsets across a ring period, against 2 ps. The spread comes from resets that arrive just after ph0 rises and cut its high phase short.

Current
-------

Supply current at tt, each from its block bench (``frontend``, ``ring``, ``tuning``, ``reset``, ``dline``, ``sampler``, ``deser``) on the schematic: CTLE 1.49 mA, limiter 22 µA, bias 83 µA, ring and clock buffers 197 µA, DAC about 290 µA into ictl and its legs, edge detector 108 µA with a reset every 500 ps, data delay line 134 µA, samplers 6.4 µA each, Alexander detector 43 µA, deserialiser 69 µA. The CTLE dominates.

Logic
-----

rx_logic (rtl/, SystemVerilog) runs on clk1g and cfg_clk. rx_seq sequences power-up, band search, calibration, pull-in, recalibration of both modes at lock, track, track recovery, idle, wake and mode change, with a time-out on every wait. rx_cal moves the delay codes once per 16 reset-aligned samples by majority, coarse first. rx_integ forms the Alexander votes, integrates them into dac with a pull-in gear of 4, 2 and 0.5 LSB a clk1g cycle stepped down with the reset interval, detects lock, saturation, lost lock (a vote imbalance over more than 25 ns) and slips once the resets end. rx_gear forms 32-bit words, rx_prbs checks and generates PRBS7, and rx_regs holds the registers and the synchronisers into clk1g.

Yosys (read_slang, ``synth -top rx_logic``) maps it to 4524 generic cells with no latch (tests/test_rtl_synth.py). It has not been through the OpenROAD flow yet.

The logic bench (``signoff sim signoff/lane.toml logic``) closes rx_logic's loops around the model lane at the tt, ss and ff parameter sets. In its last run on the logic's own branch it ran 12 cases with one listed miss:

=====================================  ==================================================
Case                                   Result (model)
=====================================  ==================================================
training at tt, ss, ff                 band 8/4/10, residual skew 0.38/0.20/1.82 ps, no PRBS error in 64 words
wake, held code at the upper edge, ss  656 ns to valid words, one band step
wake, held code at the lower edge, ff  520 ns to valid words
mode change to half speed              half-speed residual 0.063 ps, no PRBS error
idle at every clk1g phase              16 of 16 phases, code enables fall first
failed calibration                     cal_fail at 5.3 µs
DAC saturating in track                12 % drift over 6 µs, band stepped twice, back in track
10 µs of random payload                no cycle out of track
two resets in one clk1g cycle          miss: shortest cycle 0.639 ns at ff, under 0.67 ns
reset                                  no unknown output after reset (Icarus)
=====================================  ==================================================

The training figures use the corner files in model/corners as they stood on that branch; the closing run's logic figures are in README.
