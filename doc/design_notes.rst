Design notes
============

Each failure met while building the lane, with its cause and the fix. Figures name the run that gave them.

Bench and measurement
---------------------

- **Repeated time points in wrdata files.** The first behavioural lane run stopped in the wrdata reader on a repeated time stamp. ngspice takes steps far shorter than the printed digits at the PWL breakpoints, so a time can print twice. The reader now keeps the last row of each repeated time and still rejects a time that falls, which is how a second plot shows up.
- **Behavioural lane first.** Before any transistor block, the driver, channel and pads were closed into an ideal 100 ohm termination and a tanh slicer sampled on an ideal clock at the eye centre. It checked 260 bits with no error and a 0.73 UI eye at the 60 mV contour at the pads (tests/test_lane_behavioural.py, ngspice, no device models). The same test flips the slicer and expects the comparison to report inverted data, which proves the alignment search.

Channel
-------

- **Ladder length.** A 40 mm line needed about 100 LC cells before the ladder's dispersion kept the pulse error under 5 % (5.6 % at 60 cells). The trace is now 25 mm with the loss network on every fifth cell, 119 nodes a side.
- **Loss fit near 12 GHz.** Fitting the skin and dielectric branches element by element missed the line by 0.33 dB. The fit frequencies are now chosen on the ladder's own S21 error, which leaves 0.18 dB.
- **AC coupling at start.** A driver that starts on its first bit charges the coupling capacitors to that level at the operating point. The PWL now rests at its mid level until the first bit.

Front end
---------

- **Baseline wander.** With a 10 ns limiter input coupling the duty cycle drifted ±4 ps over PRBS7 and the jitter reached 7 ps. A 250 ns coupling (500 kΩ, 500 fF) brought the jitter to 1.7 ps.
- **Idle current.** Cross-coupled keepers on the limiter's second stage fought each other once idle parked both sides high, drawing 52 µA. They were removed with no loss of skew.
- **Slow wake of the limiter.** With 250 ns of coupling the limiter missed edges for 80 ns after idle. A 20 ns pulse after wake now shorts the feedback resistors, and the limiter is correct within 25 ns at tt and 35 ns at ss.
- **Calibration skew.** cal_pat reached outn through one more inverter than outp, 8 ps of skew. A pass gate took the place of the second inverter, leaving 1.3 ps.

Clock core
----------

- **Operating point at 25 °C.** The ring's DC operating point fails with gmin and source stepping at exactly 25 °C and converges at 26 °C. The clock benches and the lane start from power-up instead (next section).
- **Band span.** Band loads switched at their source and drain kept their gate fringe capacitance when off, which left too little span. The loads now float their channel through a series switch when off.
- **Weak tuning.** Series devices in every stage and large band loads gave only 16 % more frequency for twice the current. The series devices were removed, the drivers grew to 8 fins and the current sources became slvt, which also keeps ictl at 0.39 V with headroom for the DAC and charge pump.
- **Common-mode lock-up.** With slvt drivers and a 1-fin cross-coupled pair the ring latched with ph0 and ph4 both low. rvt drivers with a pair at a quarter of their size fixed it.
- **Stall before the idle stop.** The DAC current vanished within 50 ps of idle and the ring stalled mid-cycle before the synchronised stop. The DAC's turn-off is now delayed by an RC of about 1 ns.

Data capture
------------

- **Slow SR latch.** A NAND latch put two gates in one output edge, 50 ps at tt. Each output is now driven directly (PMOS set, inverter and NMOS clear, weak keeper), 23 ps at tt and 31 ps at ss.
- **Heavy deserialiser.** The first deserialiser had 78 flops and cost about 60 CPU-s a simulated ns. Four groups of 8 flops clocked by ck5 gated with the divider state replaced the shift register, 46 flops, and shortened the latency by two ring cycles.
- **Late and glitching votes.** Votes formed after the retiming flops came too late and could glitch. They are now formed ahead of the flops and retimed on ck2.

Reset path
----------

- **Uneven fine step.** With the third fine bit all on one node the step was 4.4 ps at ss and 1.1 ps at ff. Every bit is now split across both driver nodes, giving 2.8 ps at ss and 1.7 ps at ff.
- **Slow hold latch.** The latch could not set within the 20 ps edge pulse while driving 16 fins of replica input. Separate 4-fin drivers fixed it.
- **Hold 11 % long.** The first output gate added about 14 ps that does not scale with the ring. The hold now falls straight from the fourth replica stage through a NAND, and the replica's PMOS mirror runs at 4/3 of the ring's current density.
- **Counter restored after clear.** The ripple flops' master fed back through the clearing NOR and restored the old count. The master now clears through a NAND.
- **Time step too small.** PWL corners at quarter-ps times stopped the transient. Bench times are now whole ps.

Lane
----

- **Whole-lane operating point.** The lane's DC operating point does not converge, because of the ring at 25 °C and the latches and dynamic nodes of the samplers and deserialiser. The lane deck starts from power-up with ``uic``. The driver coupling, channel and limiter input coupling would then take microseconds to charge, so their operating point is found first with the front end alone (rxlane/lane.py, ``frontend_conditions``) and set as initial conditions.
- **Ring 4.3 % slow in the lane.** The first lane run at tt checked 176 bits with 65 errors. The ring ran at 3.83 GHz in the lane against 4.00 GHz in the code sweep at the same band, code and ictl. The sweep's deck had no wire load on the ring's phase nets, which are ports of the ring and so carry their wire load in the level above. The ring and its clock buffers now sit in a slice, rx_clock, that carries those wire loads and is used by both the lane and the sweeps.
- **Idle run overwrote the PRBS waveforms.** Both runs wrote lane.txt, so the PRBS record was lost after the first run. The idle run now writes idle.txt.
- **Errors at ss, first run of every corner.** In the first CI trial of the whole lane (signoff run, all corners) tt and ff compared 192 bits with no error, but ss had 43 errors in 192. The pull-in trace (doc/plots/pull_in_ss.png) shows the resets bringing ck1 within 5 ps, then ck1 drifting late by about 30 ps over 190 UI once the resets end. The ring ran at 3.989 GHz with the charge pump pushing it up all the time, so the free-running ring in the lane sat 0.3 to 0.4 % below the 4.000 GHz that the lane's own sweep measured at the same band and code. At ss the charge pump's unit is 0.073 % (bench ``tuning``), so four units at a transition density near one half cannot hold that offset. At tt and ff the lane's ring came within 0.1 % of its sweep. Two causes are open: the sweep measures the ring 1.5 to 3 ns after power-up while its bias is still settling (at tt the frequency still moved by 0.15 % between 1 and 8 ns), and the lane holds the DAC at the sweep's code, where the architecture closes the integral path through rx_integ. This stands as the first recorded attempt at prbs_errors.
- **Hold short once the phase nets carried their wire load.** The edge detector's replica was tuned against the ring bench while the ring's phase nets had no wire load. With the load in the clock slice the ring is 4.3 % slower and the hold now misses half a period by 4.3 % at tt and 5.8 % at ff (bench ``reset``). The lane still calibrates the difference out through the delay codes, but the hold no longer tracks half a period within 3 %. The replica's PMOS mirror needs retuning against the loaded ring.
