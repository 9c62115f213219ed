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
- **Integral path in the deck.** rx_integ runs in Icarus through d_cosim between the deserialiser and the dac pins (benches/lane_integ.sv, rxlane/lane.py ``integral_path_lines``). In a first 2 ns lane run at tt the dac pins read code 0 until the third clk1g edge, because rx_integ takes its preset on clk1g edges and its accumulator is unknown before them, so the ring started far from its code. The wrapper now drives the trained code onto the pins until its reset ends. The wrapper first tied rx_integ's rst_en low, which would let its slip detector read every reset's phase jump as a slip and move the DAC by 16 LSB; it now takes the deck's rst_en.
- **Solver.** The same 2 ns lane run took 104 CPU-s with Sparse 1.3 and 89 CPU-s with KLU, with every ck1 and clk1g crossing equal to 1e-5 ps, so every transient now runs on KLU.
- **Words read at a fixed strobe.** The lane read d 28 ps before each clk1g edge, so a word that moved 10 ps before the edge still read clean, and a word that never arrived was not counted. Each word is now d at the clk1g edge, every bit that moves inside the logic's setup and hold window (56 ps and 17 ps, the largest of the kit's slow-corner DFFHQNx1 tables) counts as an error, and a missing word counts as 16 (``word_check``, tests/test_lane_words.py).
- **Cell files must stand alone.** signoff netlists every listed cell from its own file, so an edge detector or delay line that instances the ring's stage from ring.sp is refused ("the schematic of edge_det has no .subckt ring_stage"). ring_stage is now a leaf cell of its own, and the replica hold, the delay line's half section and the ring all instance it.
- **Ring windows too short at the slow end.** The model's characterisation measured each band at codes 0, 512 and 1023 in 3.4 ns windows. With the new DAC, band 8 at code 0 runs at 2.31 GHz at tt (433 ps periods), so a window held 7.8 periods and the characterisation stopped. The windows are now 4.4 ns, eight periods down to 1.85 GHz.
- **Hold short once the phase nets carried their wire load.** The edge detector's replica was tuned against the ring bench while the ring's phase nets had no wire load. With the load in the clock slice the ring is 4.3 % slower and the hold now misses half a period by 4.3 % at tt and 5.8 % at ff (bench ``reset``). The lane still calibrates the difference out through the delay codes, but the hold no longer tracks half a period within 3 %. The replica's PMOS mirror needs retuning against the loaded ring.

Logic
-----

Figures in this section are from the logic bench (``signoff sim signoff/lane.toml logic``, rx_logic in Icarus against the model lane at the tt, ss and ff parameter sets).

- **Resets hide a fast ring.** With a reset every fourth rising edge, a ring up to about 12 % fast is held by the resets themselves and its votes balance. At ff, band 8 runs 10 % fast and looked settled, and training ended in track at +16.5 % with 1173 PRBS errors in 64 words. The band search now walks to slower bands while they settle, enters each band from code 256 with codes calibrated at its own frequency, centres the code by whole band steps, and steps again after the first track at the true rate. ff then trains to -0.096 % with no error.
- **Resets leave about 1 % of frequency error.** Codes calibrated during pull-in lock the reset loop where they give zero skew, so at tt the loop converged to 4.08 GHz and the ring was 1 % off when the resets ended. The charge pump holds only 0.158 % at gain 3, and track slipped (92 PRBS errors). rx_integ now has a slip detector on the Alexander samples (a run of late votes, an edge sample unlike both data bits around it, then a run of early votes), and each slip moves the DAC 16 LSB. It runs only with the resets off. Both code pairs are calibrated again once the lane tracks at the true rate, then pull-in and track run again. tt then trains to +0.025 % with no error.
- **A coarse tie lost the optimum.** Both codes around the coarse reversal read fully one way, the lower tap was kept and the fine range from mid-scale fell short, so tt stopped at coarse 4, fine 15 with 3.52 ps of skew. The coarse walk now runs at fine 8 and keeps the later tap, the fine walk starts from 0, a coarse end hands over to the fine walk and a fine end carries once into the coarse tap. The residual at tt is 0.38 ps.
- **Balanced votes are not lock.** A ring 5 to 7 % off slips between resets and still votes both ways, and the band search settled at 4.34 GHz. A lock window now also needs a steady DAC mean, no visit to the DAC's end zone, and at most three quarters of its cycles with mixed votes.
- **Wake with held codes stalled.** At ss, with the held code at the upper edge of the middle half, pull-in with resets did not lock within 5 µs. The fine code is walked again at wake and the DAC's end zone is its last 40 codes, so a DAC dithering near the top steps the band. Wake then takes 656 ns at ss and 520 ns at ff in the logic bench.
- **Two resets in one clk1g cycle.** On the 2-2-3-3 UI edge pattern at ff the model's shortest clk1g cycle was 0.811 ns with the first plant, 0.597 ns once the plant released the ring without the forced-stop delay (with a DAC step of 9.6 LSB a ns), and 0.639 ns after the pull-in gear came down to 4 LSB a cycle (5.15 LSB a ns). The cycle is still under the 0.67 ns the logic is to be timed for, which stands as a listed miss of the logic bench; the flow's clk1g period must come down to 0.63 ns, or the plant's release be checked on transistors.

Clock core, second pass
-----------------------

Figures in this section are from the block benches on the schematic (``signoff sim signoff/lane.toml BENCH --corner C``) while the blocks were being repaired; the closing run's figures are in the datasheet.

- **Ring drift from floating band loads.** An off band load left its channel node floating, and gate leakage from the swinging phase charged it, so the frequency at a fixed code kept moving (-0.12 % in 16 ns at ss on the old ring, -0.46 % over 30 ns in the first lane's review). Tying the channel to a rail stopped the drift but left 60 % of the load in place, and the band span fell from 2.4 to 1.3 times. Each load is now a pair of MOS capacitors behind a pass gate, with the capacitor tied to vss when off. The drift from 2 to 40 ns is 0.0005 % (tt), 0.00025 % (ss) and 0.0016 % (ff), bench ``ring``.
- **Non-monotonic bands.** With pass gates of 4, 2, 1 and 1 fins, band 7 ran slower than band 8 at tt. They are now 8, 4, 2 and 1 fins, binary with their capacitors. Band order was not measured band by band afterwards, and the model's characterisation found band 7 0.16 % slower than band 8 at ff.
- **Source headroom at ss.** With rvt drivers the NMOS sources kept 45 to 50 mV at ss. The drivers are now slvt with 12 NMOS fins, a 2-fin NMOS source sets the stage current at ictl/8, and the PMOS source has 3 fins. At ss and 0.652 V at the top code the sources keep 0.135 V (NMOS) and 0.118 V (PMOS).
- **Clock duty cycle.** The new ring swings nearly rail to rail, and the 2:2 clock buffer gave 54 % high at tt while 4:2 gave 46.5 % at ss. A 3:2 buffer gives 1.46, 1.52 and 1.99 % of duty error at tt, ss and ff.
- **Replica hold 18 % long.** With the replica stages instancing ring_stage and loaded as the ring's, the hold was 146 ps against 124 ps at tt. The stages were not the cause: the driven input lagged by 14 ps and the NAND took 30 ps to see the slow r4n edge. Keepers at the rest level moved it by less than a point. A faster drive, a wide PMOS on r4n and a two-inverter lag on the hold rise bring tt to -1.1 %, but at ss the hold is 7 % short (8.6 % worst), because the inverter lag does not scale with T. This is the third recorded attempt at reset_hold.
- **Landing after a reset.** Stopping the gate stage alone, by its sources and a parallel device, brought the spread of ck1's landing from 19.7 to 5.3 ps at tt and from 38.1 to 15.4 ps at ss. Resets at offsets 3 to 7 of 16 still land 3 to 13 ps late. First attempt at reset_landing after the review.
- **Time step too small after a data edge.** The reset deck stopped about 3 ps after the second data edge's PWL corner. A 10 µV node tolerance alone only moved the stop later; an RC-shaped data edge with that tolerance runs.
- **Idle order.** The ring's stopped output is its stop latch AND ph3 low, and the bias shuts the charge-pump and DAC references on it. At tt no entry of 16 failed to stop and clk1g's narrowest pulse was 490 ps.
- **A runt fooled the reset bench's pulse count.** The bench counted pulses on samples while ngspice's crossing count interpolates, and a 5 ps ck0 runt made the two disagree at ss, so a measure found nothing and the ss run judged nothing.

Tuning
------

- **DAC reference drain held at ictl.** An amplifier that regulated the reference drain to ictl latched with its input near vdd (755 µA, ictl at 0.68 V in a DC run), and a cascode whose gate followed ictl gave a negative output conductance that multiplied the charge-pump step to 0.38 % a unit at tt. Both gave way to a diode reference.
- **Monotonic carries by construction.** Each 64-LSB unit is split into binary parts and a one-fin terminator part, and the low bits steer the selected unit's own parts, so every upper-bit carry adds that unit's terminator whatever the mismatch. With one 10 mV draw (seed 1) the smallest carry step is +1.01 LSB at tt and +1.20 LSB at ff.
- **Slow vbp after a code step.** The sources' drains swing between ictl and vdd and kick vbp, which took about 1 ns to recover with a one-unit reference. The carry step at tt was -16.0 LSB with a 64-fin reference and 150 ps windows, -5.6 LSB with 256 fins and 350 ps, +1.01 LSB with 512 fins and 500 ps. At ss vbp still settles 0.48 ns after a step and the smallest carry step is -0.27 LSB, the first recorded attempt at the carry row.
- **Frequency windows ran into the next setting.** Eight periods did not fit in 2.3 ns windows, and a charge-pump window read -3.9 % where a clean run gave -0.69 %. The windows are longer, and the bench prints no figure when a window overruns.
- **DAC range and LSB.** With the repaired ring the DAC spans -35.6/+25.6 % at tt and -31.5/+20.0 % at ss and 0.652 V, and its LSB is 0.048 to 0.060 %, twice the planned 0.025 %, because the range was sized for margin at ss and the ring compresses at high current.

Data delay line
---------------

- **A replica ring stage cannot carry 16 Gb/s data.** A replica stage in both modes moved the window but its slow edges shrank single bits, 22.9 ps of delay spread over 13 PRBS7 edges at tt. Full-rate data now pass inverters only, and one replica stage, held at full rate, is switched in at half speed: half-speed jitter 1.46 ps and the half section +1.74 ps against T/8 at tt (+1.36 ps at ff), design runs of bench ``skew``. The full-rate spread is still 12.5 ps at tt (4.1 ps at ff), from the rest of the line, cause not found.
- **The dline bench changed codes too early.** At ss the longer line had not passed the slowest edge before the next code, so coarse 3 read out of order and a fine step came out at -1.15 ps. Every step is 1.6 times longer now.
- **The held half section loads the two sides unevenly.** Held, it sets yp low and yn high, so the off mux inputs sit at opposite levels on the two sides and the fine steps at ss alternate 1.6 and 3.3 ps between outp and outn (3.39 ps worst against 3 ps).
- **A fixed DAC code does not hold 4 GHz under mismatch.** Over five 10 mV draws at tt the ring's period ran from 221.1 to 270.1 ps at the same code, and the skew bench, which holds the DAC, saw residuals of -35.7 to +20.8 ps. The loop would retune the DAC for each draw; the bench does not yet.
- **Window at ff.** With eight inverters ahead of tap 0 both modes' codes sit at the top of the line at ff (coarse 7, fine 15), and half speed is 5.77 ps short; at tt the margins are 24.4 and 21.2 codes. Second recorded attempt at the code-margin rows.

Model
-----

- **The ring runs faster at the wake condition, not slower.** At 105 °C and 0.98 of the supply the repaired ring is 1.9 to 3.1 % faster at the same code. With the held codes' +5 ps of skew the reset-mode votes drove the DAC the wrong way until it saturated. The model's wake now takes 16 reset-aligned samples and calibrates first when all 16 agree; ff wakes in 633 ns.
- **Band search on the mid delay codes settles off frequency (R5).** At tt band 8 runs 10 % slow, early and late votes balance at code 499 and pull-in never reaches the band. Each band is now calibrated at its own frequency and counts only where its lock holds in track, and the search covers all sixteen bands.
- **Calibration sees the skew only within ±T/8.** The edge bit between the data bits of a cal_pat edge reads the wrong way beyond 31 ps, and starting coarse from fine 0 ran to the bottom tap at tt from -36.6 ps. The model searches coarse at the mid fine code.
- **Vote balance alone accepts false lock.** With resets every four edges votes balance where the phase drifts about a UI between resets. The model's lock detect adds an anomaly count, a settled DAC and a 64 ns check in track.
- **Landing error limits pull-in.** On the first ring a landing spread of -6.6 to +23.4 ps gave a 3 % lock range at tt, and the same model with no landing error locked from ±6 %. Three recorded attempts at lock_range gave 3, 4 and 4 %.

Band plan and third pass
------------------------

Figures in this section are from the block benches on the schematic (``signoff sim signoff/lane.toml BENCH --corner C``) and the logic bench on the model, run while the blocks were repaired; the closing run's figures are in README.

- **4 GHz at the fast end of the band range.** After the ring's second pass 4 GHz sat at band 1 (tt) and band 0 (ss), because the stage current was an eighth of ictl and band 8 ran at 2.68 GHz at tt, code 512. The stage current is now a quarter of ictl (sources of 4 and 5 fins) with drivers of 14 and 10 fins, so the sources keep 0.108 V at ss and 0.652 V. The ring bench finds 4 GHz on band 8 at every corner, at codes 580 (tt), 536 (ss) and 435 (ff).
- **Band 8 faster than band 7.** Each band load carries a wire, tie and pass-gate part that does not scale with its binary weight. At tt a bit added about 18.1·2^k + 11.2 ps to the period, so bits 0 to 2 together outweighed bit 3 and band 7 ran at 2.645 GHz against 2.682 GHz for band 8. The pass gates were halved and the MOS capacitors sized below binary (2, 13, 28 and 60 fins). Band 7 now runs above band 8 at every corner (tt 4.117 against 3.882 GHz, ss 4.207 against 4.005, ff 4.557 against 4.246, design runs at code 512). Near band 8 the steps are 6.1 to 7.4 % at tt, 5.0 to 8.0 % at ss and 6.2 to 7.3 % at ff. One recorded attempt at evening them out (bit 0 without its PMOS capacitor) moved the widest step to ff at 8.3 % and was not kept.
- **Ring bench band search.** The search started at band 4 and its windows from 1.5 ns ran past the code change at 4.2 ns below about 3 GHz, so it printed -1. It now starts at band 8 as the logic does, steps by the measured frequency and keeps eight periods a window.
- **Integral DAC carry at ss.** At ss and 105 °C the carry from code 63 to 64 stepped back by 0.27 LSB, and still by 0.16 LSB with 2.5 ns windows, so the circuit was at fault rather than the bench's settling. The off bit switches of the fifteen unselected units leaked about 2 LSB into the shared low-bit bus, and that leakage reached ictl only while a low bit was on. Each unit now gates its own low-bit parts onto ictl through NAND gates sized like its full switches. The carry bench reads 0.563 (tt), 0.648 (ss) and 0.545 LSB (ff).
- **Held half section unbalanced the data line.** The held ring stage rests with yp low and yn high, so its input devices loaded the two data buffers unevenly by about 1 ps at ss and the fine steps alternated 1.6 and 3.3 ps. Changing the mux's off inputs (restore NANDs, dummy of 8 fins) gave 3.39 ps again. The section is now driven from NOR gates with halfb that rest low at full rate: 3.13 ps at ss (still over 3 ps) and 1.52 ps at ff. What remains at ss is the binary step from code 7 to 8, where bit 3 carries 45 load fins against 38 for bits 0 to 2.
- **Clock benches as one transient.** The reset bench ran three band-search runs and two long trains from power-up and did not finish within 30 minutes. Reset and idle now run as one transient each that stops after every window, sets the next band, codes and edges from what it measured, and resumes, with the figures taken afterwards by rxlane/reset_idle.py. The reset bench still takes about 32 minutes at ss and idle about 27 at ff on one thread, because almost all of each step is device evaluation of about 2000 BSIM-CMG devices.
- **Time step too small in the idle bench.** At ff the idle deck stopped at 0.716 ns with a 2 ps cap whatever the method, tolerances or solver; band3, which the log names, is only the first node it checks. With a 1 ps cap it finishes. The reset deck runs at 1.5 ps.
- **Edge detector needs 1.3 T between counted edges.** A data edge 1.25 T after the previous one gave an 81 % hold error and landed ck1 50 ps early (tt design run). The reset bench spaces its edges by 1.4 T or more; in operation resets are at least two ring periods apart.
- **Late landing after a mid-cycle hold.** A hold that rises 30 to 110 ps after ph0 rises pulls ph0 low while stage 3 is still settling, so ck1 landed up to 10.5 ps late at tt and about 23 ps at ss (reset bench at ss: spread 28.6 ps). In the model this landing error alone stopped the loop locking at tt with the rebuilt ring: with the tt parameters of the lane's characterisation the model's training found no error-free track, and with the landing table set to zero it did. The hold devices of ring_stage went from 2 to 6 fins, which brought the landing deck at tt from 11.5 to 3.1 ps (second recorded attempt at reset_landing).
- **Characterisation stalled at tt.** The tt fine data-line deck with eight lines took over 10 CPU-min where ss and ff took about 2, at 12 to 20 Newton iterations a time point on nodes held by leakage alone. Every characterisation deck now carries a 1 Tohm shunt on every node, the lines are measured at their four ends with a driver each, and the ring runs at the chosen band on a 2.4 ns window.
- **Limits by wall clock.** ngspice runs were stopped after 600 s of wall time, so a loaded machine could fail a deck. They are now bounded by CPU time (RLIMIT_CPU on the child), and the CPU of each deck is logged.
- **Model's training at ff ended at coarse 0, fine 0.** A band far from 4 GHz left delay codes that the next band's calibration aliased onto the wrong edge clock. The model's band search now calibrates every band from the mid codes.
- **Model locked fast of the data.** With the rebuilt ring the model's band search at tt settled band 8 at code 530, 4.47 GHz, because a ring 12 % fast of the data samples one bit in nine twice and can still balance its votes with resets off. Its training then found no error-free track and the lock range read 0. The model's lock check now also asks that the data samples change as often as random data does (at least 0.48 transitions a sample), as rx_seq's check state does; with the lane's tt parameters its training then ends on band 9, code 487 with error-free track (Python run on the parameters of the lane bench's tt characterisation).
- **Lane held a fixed charge-pump gain.** The lane deck drove cp_gain 1 while rx_logic leaves cp_gain at its reset value of 3 after training and the model ran at 3. The lane now drives the gain that the trained logic holds.
- **Lane codes trained at the wrong temperature.** In the closing run the tt lane compared 144 bits with 89 errors and the ss lane 176 bits with 73. The ring started 10.9 % slow at tt and 8.2 % fast at ss (start_freq_error_pct), and rx_integ moved dac from 485 to 582 at tt within the 22 ns run without reaching lock. The model's ring table is characterised at its training condition (75 °C, nominal supply), where the wake case starts, and rx_logic trains the lane's codes on it, but the lane runs at its corner's temperature (25 °C at tt, 105 °C at ss) and the PTAT bias moves the ring by that much. The lane needs its codes trained on a ring table taken at its own condition. This is the first recorded attempt at prbs_errors on the rebuilt ring.
- **Line window at ff.** At ff the line's best codes sit about 0.58 UI above the mid codes from which every calibration starts, so the reset-aligned calibration takes the neighbouring edge. rx_logic's training ends in cal_fail there, and the model's training finds no lock. The line's full-rate base is an inverter chain, while the reset latency is partly timed by the ring's replica stages and so tracks T; the window moves by about three coarse taps from ss to ff.
- **Model band step past band 0.** When the model's DAC saturates at the fastest band its pull-in steps the band to -1, and the plant stops with a ValueError. This stopped the model and lane benches at ff in the closing run. The step needs a clamp at the ends of the band range.
- **Reset bench at ff.** The reset transient stops with the time step too small at 16.4 ns at ff (band3 is only the first node that ngspice names, as in the idle bench before its cap went to 1 ps). The reset deck runs at 1.5 ps.

Logic, second pass
------------------

Figures in this section are from the logic bench (``signoff sim signoff/lane.toml logic``) on the corner files of the second-pass ring unless they say otherwise.

- **Band search settled 14.6 % fast at tt.** Each band was calibrated only at its entry code. The skew this left held the vote loop 1 to 3 % off the rate, so the right band timed out and the search went on to faster bands, and band 3 at +14 % calibrated a whole UI off, which flips the vote's sign. A band that stalls inside the DAC is now calibrated again where it stalled, and a settled band must pass one 1024-cycle window with resets off and the DAC held: fewer than 0.48 transitions a sample marks the ring fast, and more than 3 odd edge samples in 100 marks it slow or at half rate. train_tt then ended on band 5, dac 404, 0.021 % from 4 GHz.
- **Band-step preset from one pair of bands.** The preset used bands 7 and 8, which the corner file had out of order, giving -18 codes. It is now the mean band ratio over all sixteen bands.
- **Training check read the charge pump's step.** The check used one cycle's frequency, which carries up to 0.71 % of charge-pump step at tt. It now uses the mean over 256 cycles.
- **Wake walked the fine code before pulling in.** The walk ran at 3 % off frequency and built 5.5 ps of skew into the code. Wake now pulls in on the held codes first. wake_lower_edge_ff went from 1938 to 752 ns.
- **Calibrations started from a code at the line's end.** The edge sample repeats every UI, so a walk from coarse 0 settled on a neighbouring UI. Search calibrations start from coarse 4.
- **Saturation case inside the DAC.** The case drifted the ring by a fixed 12 %, beyond the planned DAC's range but inside the rebuilt DAC's +23 %, so in the closing run track never left for pull-in. It now drifts 4 % past the DAC's range above its centre, taken from the corner file, and passed in a cocotb run of that case alone.

Lane at its own condition
-------------------------

Figures in this section are from design runs of the lane bench on the schematic (``signoff sim signoff/lane.toml lane --corner C``, or ``python3 -m rxlane.lane --params FILE`` with the corner's signoff environment), the logic bench on the model, and scratch decks named where they are used. The closing run's figures are in README.

- **Lane codes trained at the lane's own condition.** The lane bench now characterises the blocks at its corner's own temperature and supply, fits the model there and trains rx_logic on it; the wake condition is left to the model bench. The ring's frequency at the end of the resets went from -10.9 % (tt) and +8.2 % (ss) in the closing run before to -0.13 % at tt, -0.02 % at ss and +0.23 % at ff. The tt and ff lanes then compared 160 bits with no error.
- **Lane at ff stopped in the closing run.** In the closing run (commit f4d84d6, after the edge detector's set-stack change and the line's idle repairs) rx_logic trained the ff lane to coarse 0 fine 8 instead of coarse 7 fine 12, and the lane's transient stopped at 8.48 ns with the time step too small, after singular-matrix warnings at an internal node of one of the line's switched gate loads (a PMOS with drain and source on one net). The lane deck carries no node shunt, unlike the characterisation's decks. Open.
- **Band-step register lost its write.** The logic bench wrote BAND_STEP while the cfg reset synchroniser still held the registers, so every case and the lane's training ran with the reset value of 240 codes instead of 102 to 116. The search started each band 12 % below its centre, and at tt on the lane's own characterisation rx_logic ended its training on band 7 at 4.45 GHz. The bench now writes the register three cfg edges after reset; the same training ends on band 7, code 486, 4.020 GHz in the model.
- **Calibration walked into the hold.** A data edge that arrives inside the reset's hold reads late, so the edge sample repeats every UI only above -UI/2 of skew. At ff the mid codes sat at -38 ps and the walk went down to -107 ps or to an end of the line. rx_cal and the model now vote every coarse tap at fine 8 and walk the fine code from the early-to-late reversal nearest mid-scale, carrying into the next tap once past fine 3 or 12, and keep the code they carried from where the walk after a carry reaches the far end. train_ff passes with 1.29 ps of skew in the model.
- **Model band step past band 0.** The model's saturation step is clamped to bands 0 to 15; at an end it fails the pull-in.
- **Model lane time ran backwards.** Data edges queued while the resets were off started a reset in the past once they returned, and the model's time ran back by up to 1 µs after every density check. Those edges are now dropped.
- **A centred lock failed the mixed-vote limit.** At ff a calibrated phase votes both ways in 27.6 of 32 cycles, over the limit of 24, so the pull-in after the recalibration at lock timed out. The limit now applies in the band search only.
- **A stalled band went the wrong way.** At ff band 10 stalls 7.5 % fast and was sent faster, while ss band 8, 12 % slow with 2.1 odd samples in 100, passed the density check. A band that stalls twice now goes faster unless the density check finds it fast.
- **Isolated bits lost in the data line at ss (open).** The ss lane on trained codes compared 160 bits with 24 errors, at the same bit positions for codes one UI apart (coarse 5 fine 8, then coarse 2 fine 12 after the logic's repairs), with the ring within 0.03 % of 4 GHz. Every error was a single bit lost inside a run. A scratch deck of the line alone at ss, with isolated bits at its input and the codes at coarse 2 fine 12, passed them through the first fine node and lost them at the second: the two fine nodes carry up to 45 fins of switched gate load each behind 2-fin inverters, and their edges are too slow at ss for one 62.5 ps bit. One attempt spread the loads over four nodes behind inverters with a 3-fin PMOS and a 2-fin NMOS (equal fins still lost an isolated bit on the n side at fine 15). The scratch deck then passed every bit at coarse 0 fine 0 and coarse 7 fine 15 at tt, ss and ff, but the data line bench's transient stopped with the time step too small at tt (16.0 ns) and ff (10.9 ns, and 9.0 ns before its drive nodes carried their wire loads), so the line went back to its two fine nodes. This is the first recorded attempt at prbs_errors at ss on this cause.
- **Idle current in the data line.** Idle parked both limiter outputs high, so every cross-coupled pair of the line fought its driver (about 100 µA at tt), and the held half section had both inputs low at full rate, so its drivers and loads conducted from its held-high to its held-low output (113 µA, in active and idle alike). Idle now takes the limiter's mux to the stopped calibration pattern, so the line's inputs rest complementary, and the half section's n input comes from a NAND with half and rests high. The lane's idle deck at tt went from 0.231 to 0.0827 mW (4.7 % of a 6 ns active deck), 4.7 % at ss and 4.9 % at ff.
- **Stopped ring's gate stage (open).** The stopped ring leaves its gate stage's inputs opposite to its forced outputs, and the stage then conducts 92.8 µA at tt between its hold devices (operating point of one ring stage), most of the remaining idle current. An odd ring always has one such stage; it needs a change in the ring stage.
- **Reset bench stopped at ff.** The bench's dummy line-input inverter drove a node with only its own drain capacitance, which swung 0.6 V in one 1.5 ps step at every data edge and overshot the supply; at one edge Newton failed down to the minimum step (band3 was only the first node ngspice names). The node now carries its wire load, and the ff run finishes with every row measured.
- **First reset after a quiet stretch landed late.** dinb drove the PMOS at the top of the edge detector's set NOR stack, whose inner nodes kept what the last edge left: data edge to hold 71.6 ps at the first reset against 66.4 ps later at tt. dinb now drives the PMOS next to the output, and the latency is 60.1 to 60.4 ps at every reset. The reset bench's landing spread went to 2.78 ps at tt and 7.57 ps at ss; this is the third recorded attempt at reset_landing.
- **Hold width against reset spacing (open).** At ss the replica hold is 12.2 % short at a 1.4 T gap and recovers to 7.8 % over about six resets, the largest part of the ss landing spread. The suspect is the replica's own vbp, which each replica edge kicks.
- **Data line bench's drive without load.** The bench's input buffers, detector load and dummy had output nodes with only their drain capacitance, the structure that stopped the reset bench at ff. They and the line's input and output nodes now carry their wire loads.
- **Skew bench on trained codes.** The first skew run on rx_logic's codes at tt (out of CI) left -12.9 ps of residual at full rate and -19.1 ps at half speed on nominal devices, read a half section of 44.0 ps against 31.1 ps for T/8, and then stopped: the bench holds the DAC while each mismatch draw moves the ring's frequency, so the draws read -7.2, -64.0 and +21.8 ps and one draw gave no clock edge after its reset. The bench must bring the ring back to 4 GHz for each draw, as the loop would, and the model's line and latency must be taken the way the skew deck takes them; both are open.

Crossed corners
---------------

After the closing run the block benches frontend, sampler, deser, carry, tuning and ring were run once on the schematic at two crossings of the specification's ranges: ss devices at 0 °C (``signoff sim signoff/lane.toml ... --corner ss --at temp=0``) and ff devices at 105 °C and 0.665 V (``--corner ff --at temp=105 --at vdd=0.665``). The data line, reset and idle benches and the passives' crossings were not run. The ring's headroom run had not finished when these figures were read from the run logs.

==========================================  ===============  ====================
Figure                                      ss, 0 °C         ff, 105 °C, 0.665 V
==========================================  ===============  ====================
CTLE peaking at 8 GHz (dB)                  3.81             1.65
CTLE output swing (mVppd)                   411              309
sampler clock to q, full swing (ps)         29.1             22.2
Alexander sample to vote (ps)               184              170
deserialiser order errors                   0                0
narrowest clk1g pulse, deser bench (ps)     6.0              424
smallest upper-bit carry (LSB)              0.50             0.64
DAC range (%)                               -38.2/+28.9      -31.2/+19.9
charge-pump step, one unit (%)              0.126            0.098
ring code position for 4 GHz, band search   0.43             0.49
ring drift 2 to 40 ns (%)                   0.0011           0.0009
clock duty error (%)                        2.34             0.33
==========================================  ===============  ====================

- **clk1g runt at ss and 0 °C.** The deserialiser bench reads a 6.0 ps clk1g pulse at ss and 0 °C, against 427 ps at the ss corner, while its word order is still right. The divider's cause has not been looked at; the case is listed in signoff/pending.
- **CTLE peaking at ff, 105 °C and 0.665 V** falls to 1.65 dB from 3.17 dB at the ff corner. There is no row on peaking; the lane's eye at this crossing has not been run.

In a later pass the data line bench ran at both crossings, and the front end and tuning benches with the passives against the devices, all on the circuits of the previous closing run (commit 99e8474, before this session's edge detector, limiter and data line changes): ss devices with resistors and capacitors at 0.8 of nominal, ff devices with both at 1.2. signoff refuses ``--at rscale`` or ``--at cscale`` on a deck that uses the parameter only inside its cells, so the passives' runs are the signoff-built decks of the closing run with their two ``.param`` lines changed, run by ngspice alone. The reset and idle benches and the ring bench with the passives moved were not run.

==========================================  ===============  ====================
Figure                                      ss, 0 °C         ff, 105 °C, 0.665 V
==========================================  ===============  ====================
data line, largest fine step (ps)           2.66             2.90
data line, smallest fine step (ps)          1.53             1.78
data line, fine range over one tap (codes)  4.5              7.4
==========================================  ===============  ====================

==========================================  ========================  ========================
Figure                                      ss, passives at 0.8       ff, passives at 1.2
==========================================  ========================  ========================
CTLE peaking at 8 GHz (dB)                  1.18                      6.53
CTLE output swing (mVppd)                   246                       547
limiter data-dependent jitter (ps)          9.68                      1.36
DAC range (%)                               -31.0/+16.8               -37.3/+29.2
charge-pump step, one unit (%)              0.083                     0.139
charge-pump response (ps)                   122                       233
==========================================  ========================  ========================

- **Front end with low passives at ss.** The CTLE's load resistors at 0.8 take its gain and peaking down (1.18 dB, 246 mVppd), and the limiter then adds 9.68 ps of data-dependent jitter against the specification's 3 ps. The front end needs gain that holds with the resistors' spread; the case is listed in signoff/pending.
- **Charge-pump step with high passives at ff.** The bias resistor at 1.2 moves the ring to band 6, where one charge-pump unit steps the ring by 0.139 %, over the specification's 0.13 %. Listed in signoff/pending.

This pass ran the data line bench at both crossings on the interpolating line (commit 95d7895), the reset timing deck at ss and 0 °C on the five-stage hold (commit ad37e8d), and the ring bench with the passives against the devices (the ring decks that ``signoff sim`` built at ss and ff on commit 95d7895, with their rscale and cscale lines changed, run by ngspice alone in the deck's folder). The reset decks and the idle bench at ff, 105 °C and 0.665 V were not run.

==========================================  ===============  ====================
Figure                                      ss, 0 °C         ff, 105 °C, 0.665 V
==========================================  ===============  ====================
data line, edges lost of 24                 0                0
data line, narrowest swing (% of vdd)       96.8             98.4
data line, slowest edge (ps)                18.9             17.8
data line, largest step (ps)                2.55             1.99
data line, smallest step (ps)               0.60             0.43
reset, hold against 5T/8, worst (%)         1.09             not run
reset, ck1 landing spread (ps)              0.79             not run
reset, edges taken of three 1.4 T apart     2 of 3           not run
==========================================  ===============  ====================

==========================================  ========================  ========================
Ring bench                                  ss, passives at 0.8       ff, passives at 1.2
==========================================  ========================  ========================
band for 4 GHz                              10 (8 at the corner)      5 (8 at the corner)
code position for 4 GHz                     0.49                      0.42
source headroom at the top code (V)         0.097 (0.108)             0.121 (0.121)
clock duty error (%)                        2.06 (1.02)               3.68 (2.32)
phase spacing error (ps)                    0.09                      0.14
drift from 2 to 40 ns (%)                   0.0003                    0.0004
==========================================  ========================  ========================

- **Ring headroom with low passives at ss.** The bias resistor at 0.8 raises the ring's current, so the ring runs in band 10 and its NMOS sources keep 0.097 V at the top code, under the 0.1 V of ring_source_headroom. Listed in signoff/pending.
- **Ring duty with high passives at ff.** With the bias resistor at 1.2 the ring runs in band 5, with its largest band load, and the duty error reaches 3.68 % against 3 %. Listed in signoff/pending.
- **Idle bench at ss and 0 °C.** It took 43 CPU-min to reach 3.55 ns of its 29 ns, against about 20 CPU-min for the whole run at the ss corner, and was stopped. No warning was printed. A rerun on the new windows, whose stop times are the same, shows that the run had not stalled. At ss and 0 °C the ring at code 768 needs a fourth quarter nanosecond in the second window, so the deck asks ngspice to stop at 3.8 ns. A stop on time fires only at a time point within 3 ULPs of the stop time, and the time point that ngspice placed for it lay about 6 ULPs below 3.8 ns, on a breakpoint of the limiter's input pulse. The stop never fires, and the transient runs on at its normal rate towards its 200 ns end with no more windows or entries (run ``i_ss0`` on the deck of commit 26918a6, under 5 CPU-min to 3.55 ns, stopped after 14 CPU-min). The pulse is not the whole cause. A deck of two sources and a resistor each, given the same stops, misses 3.8 ns with the pulses, and with DC sources it misses 4.352 ns of a later sequence, where the nearest time point lay 70 ULPs below the stop, as the sum of the steps drifts. A copy of the ss, 0 °C deck with a settling time of 0.301 ns (run ``i_ss0_settle`` by ngspice alone) stopped at 3.801 ns and then missed 5.403 ns, and at tt the same copy (run ``i_tt_settle``) kept code 595 and 4.03646 GHz and moved no idle figure by more than 0.4 ps. Every stop of the deck (and of every deck that stops on time the same way) can be missed at any corner, and the stops at tt, ss and ff happened to fire. A stop that can't be missed is not built yet.

With the reset and idle decks' window stops firing at or after their time, the crossings were run again on commit fdf1f2c (``signoff sim signoff/lane.toml BENCH --corner ff --at temp=105 --at vdd=0.665`` and ``--corner ss --at temp=0``, schematic, runs in build/s18_crossed). At ff, 105 °C and 0.665 V every row of the reset timing deck (hold 0.85 %, landing 0.59 ps), the runt deck (clk1g pulse 489 ps), the idle bench (no unstopped entry, stop order 33.9 ps, idle current 114 µA) and the edge count bench held. At ss and 0 °C the idle deck now runs to its end, but in 3 of its 17 entries (idle rising at 10.38, 11.52 and 13.86 ns) the ring's stopped flag never rose, though ck0 had stopped. The bias therefore kept the charge pump and DAC references on through those entries, and the idle reader stops at the first of them. The cause has not been looked at. The edge count bench met its row there.


Line code calibration
---------------------

Figures in this section are from the logic bench (``signoff sim signoff/lane.toml logic``) and the model's unit tests, on parameter files whose line was converted from the straight fit (a code step of a sixteenth of the fitted tap, the half section taken as T/8), and from design runs named where they are used.

The data line now has one monotonic code, crs·16 + dly, and rx_cal and the model calibrate it by one rule. From code 64 the code moves by one tap (16 codes) for each majority of 16 reset-aligned samples until the first reversal, then by one code, and the better of the two codes around the next reversal is kept by a 48-sample count. Four decisions at either end raise cal_fail. The coarse scan, the carries and their overlap rule are gone. We see train_tt end on code 90 with 0.15 ps of residual skew and train_ss on code 50 with 1.24 ps, each within one code step of the best code (1.13 and 1.45 ps).

- **Trained code judged on one cycle's frequency.** The logic bench's code check took the period of the last clk1g cycle, which carries the charge pump's step (up to 1.8 % at gain 3 in the tt file), and read 1.52 ps for train_tt's code 90 against a best of 0.08 ps. The check now takes the mean frequency over 256 cycles in track and reads 0.15 ps.
- **Mid-scale inside the hold at ff (open).** In the converted ff file code 64 sits 55 ps early of the reset-aligned clock at 4 GHz, inside the reset's hold, where the edge sample reads late. The walk goes down to code 7 (-106.9 ps, the edge of the hold) while the best code is 124, and train_ff and wake_lower_edge_ff end in band_fail. The scan that the walk replaced found the reversal near the top of the line. The rule needs the line's window to put code 64 within half a UI of the crossing at every corner, and the interpolating line's window is to place it there. In a design run of train_ff with the ff line 55.1 ps longer at every code, rx_logic trained to code 63 (0.88 ps) at full rate and 64 (0.03 ps) at half speed with no PRBS error. The model's calibration test at ff is kept as a listed miss.
- **Wake walk by one code at ss (open).** wake_upper_edge_ss went from 913 ns with no error on commit 54ffa89 to 1136 ns with 167 PRBS errors in 64 words. The held code is 7.1 ps late at wake, and after the 160-cycle pull-in timeout the walk by single 1.45 ps codes took 11 moves on a ring 6.7 % fast, where the old walk carried once and took 3. Track then began 4.7 % fast. In a design run of the same case with its trace, the slip path brought the ring's mean frequency within 0.5 % only about 700 clk1g cycles after track began, while the case's PRBS check starts after 300. The transition count ahead of the walk and the walk by two codes a move are the planned fix.

Interpolating data line
-----------------------

The line's fine section is now a two-tap interpolator. Each side takes its data through twenty single-fin stages to tap0 and on through eight taps of two stages each, so nine taps bound eight coarse intervals of about 22 ps at tt. An even-tap mux (taps 0, 2, 4, 6 and 8) and an odd-tap mux (taps 1, 3, 5 and 7) each pass one tap through a single tristate stage, and a bank of sixteen alike unit tristates on one node takes every unit from one mux or the other. Bit k of dly moves 2^k units to the upper tap of the interval that crs selects, and crs0 decides which mux carries the lower tap, so the delay rises with the one code crs·16 + dly over all 128 codes. At a tap boundary only the unit that follows crs0 moves, from tap k to tap k+1, so no mismatch can reverse a boundary step. Every tap, mux and unit node keeps its drive and load at every code, no load is switched, and no device has drain and source on code nets. The decode is static CMOS shared by both sides. The half section, its NOR and NAND drive and the cross-coupling are as before.

The data line bench powers up once and holds one 10 mV threshold draw on every device of the line (seed 1). It sends bits 12 to 27 of PRBS7 at codes 0, 64 and 127 from a line resting low, so the first bit is a single one after the longest run, then gives every tap boundary and codes 64 to 72 a rising and a falling edge each. Steps are taken on rising and falling edges apart. Figures from ``signoff sim signoff/lane.toml dline --corner C`` on the schematic:

==============================================  ========  ========  ========
Figure                                          tt        ss        ff
==============================================  ========  ========  ========
edges lost of 24 sent                           0         0         0
narrowest swing at any node (% of vdd)          98.8      94.3      99.5
slowest 20-80 % edge at any node (ps)           16.8      24.2      13.6
largest step (ps)                               2.04      2.75      1.64
smallest step, at a tap boundary (ps)           0.50      0.51      0.39
delay at code 0 (ps)                            223.9     310.2     172.1
delay at code 64 (ps)                           313.3     431.7     242.9
delay at code 127 (ps)                          401.2     551.3     312.5
mean tap (ps)                                   22.3      30.4      17.7
line current with the inputs still (µA)         0.18      0.65      0.14
ngspice CPU (s)                                 320       324       373
==============================================  ========  ========  ========

Window
~~~~~~

We placed the window against the reset latency that the 5T/8 hold will give. The model's corner files at the train condition (75 °C) read 282, 308 and 263 ps with the old hold, and the new hold adds T/8 and the old hold's 5 % shortfall, about 37 ps. Of the result, 187.5 ps is ring-timed and stays fixed. We scaled the rest, the inverters of the edge detector and clock buffer, with the line's own delay at code 0 from 75 °C to each condition. Full rate aims at ck1, so its code is (latency − delay at code 0)/step. Half speed aims at ck2, T/8 later, through the half section, which added 32.8 ps (tt), 31.5 ps (ss) and 33.3 ps (ff) at codes 0 and 64 with the clock slice running at periods of 249.6, 248.9 and 249.2 ps (design runs at band 8). Its code is therefore 1 to 2 codes below the full-rate one. The margins count from the lower of the two codes to code 0 and from the higher to code 127, after 13 ps of hold mismatch either way. Line delays are from design runs of the line alone on nominal devices at the corner's supply, or 0.98 of it at the wake condition, which is 105 °C.

==========  ============  ===========  =========  ==============  ===============  ==================  ===================
Condition   Latency (ps)  Code 0 (ps)  Step (ps)  Full-rate code  Half-speed code  Low margin (codes)  High margin (codes)
==========  ============  ===========  =========  ==============  ===============  ==================  ===================
tt, 25 °C   314.4         224.3        1.40       64.3            63.1             53.9                53.4
tt, 75 °C   320.0         234.3        1.46       58.6            57.5             48.6                59.5
tt, wake    326.6         246.0        1.53       52.6            51.5             43.0                66.0
ss, 105 °C  349.9         312.3        1.91       19.7            19.5             12.7                100.5
ss, 75 °C   347.0         306.8        1.87       21.5            21.3             14.3                98.6
ss, wake    355.2         322.6        1.96       16.6            16.4             9.8                 103.8
ff, 0 °C    292.2         172.0        1.11       108.4           106.4            94.7                6.9
ff, 75 °C   300.0         184.8        1.19       96.7            94.9             84.0                19.3
ff, wake    305.4         193.7        1.25       89.7            87.9             77.5                26.9
==========  ============  ===========  =========  ==============  ===============  ==================  ===================

The two ends that bind are ss at the wake condition, 9.8 codes above code 0, and ff at 0 °C, 6.9 codes below code 127. Both keep at least three codes with room to spare.

Failures
~~~~~~~~

- **Isolated bits and singular matrices in the switched-load fine section.** Each fine node carried up to 45 fins of switched gate load behind a 2-fin inverter, so at ss an isolated bit died at the second fine node, and the loads' drains and sources on code nets stopped the ff lane with singular-matrix warnings. The interpolator has no switched load, and a netlist test holds that no device has drain and source on code nets. The bench loses none of its 24 edges at any corner, and the narrowest swing is 94.3 % of vdd at ss.
- **Taps of 17 ps leave no window.** The ring-timed part of the latency stays fixed while the line scales with process and temperature, so the code for zero skew moves from near the bottom of the line at ss and the wake condition to near its top at ff and 0 °C. With the first interpolator's 17.1 ps taps at tt (13.4 ps at ff, 0 °C) no delay ahead of tap0 fits both ends: ff at 0 °C needed at least 78 ps more of it, counted at tt, and ss at the wake condition allowed at most 42 ps more (design runs of the line at each condition). Four-fin gate loads on the mid nodes give 22.4 ps taps at tt, and twelve more stages ahead of tap0 place the window.
- **Uneven interpolator steps.** While the late units still pull the other way, the bank's node sits near its rail, so the first units moved to the upper tap count for more than the last. At tt the steps run from 0.5 ps at a tap boundary to 2.0 ps at weights 4 to 6. Slower inputs to the bank even them out: with 4-fin buffers (14 ps edges at ss) the largest rising step from code 56 to 72 at ss was 2.90 ps, with 3 fins 2.77 ps and with 2 fins (24 ps edges) 2.59 ps (design runs at a 1 ps cap). Four or eight fins of extra load on the bank's node changed it by 0.05 ps at most. Taps of four stages instead of two read 27.2 ps at tt, which would have raised every step by a fifth.
- **Half speed trained lower than full rate.** The half section added 45.4 ps (tt), 49.1 ps (ss) and 42.9 ps (ff), 12 to 18 ps over T/8 (design runs with the clock slice, as above), which would have cost half speed about ten codes of window. Two match stages in the full-rate path make up the difference (32.8, 31.5 and 33.3 ps above).
- **Bench segments cut short.** The first bench judged each PRBS segment up to the time its last edge reached the output, but the taps beyond the selected pair still carried that edge. At tt a mid node read one edge lost and a swing of 67.9 %. A later version set the next code once the last edge had left the unit bank, and at ss the odd mux changed taps while an edge ran between them, so its node glitched (a swing of 65 %, two extra crossings). Every segment now waits 500 ps, until the last edge has reached tap8 at ss.
- **Overshoot read as a swing.** Turning points that stood 5 % of vdd apart counted a node's overshoot as a swing of about 5 %. Turning points must now stand a fifth of vdd apart, which still shows a bit that dies between crossings.
- **Step cap.** At 3 ps the steps moved by up to 1.3 ps and one went negative. At 2 ps they stayed within 0.14 ps of a 1 ps run at tt and 0.11 ps at ss, but moved by up to 0.29 ps at ff, where the smallest step is 0.41 ps. The bench runs at 1.5 ps. Its steps stay within 0.09 ps of a run at half that cap, 0.75 ps, at ff (smallest step 0.41 against 0.39 ps, largest 1.63 against 1.64 ps), and within 0.03 ps of the 1 ps run at ss. Its delays read 0.75 to 0.95 ps longer than at 0.75 ps.
- **Bench cost.** The old deck biased the half section from a running clock slice and took 1378 CPU-s at tt. The half section is held at full rate, so a diode pair like the ring's own now sets ictl and vbp. The line itself grew from 426 to 796 devices, and each time point takes 3.2 to 3.6 Newton iterations, so the deck still costs 23 to 31 CPU-s a simulated ns at the 1.5 ps cap. The same deck took 387, 404 and 393 CPU-s at tt, ss and ff on a busier machine. Node and current tolerances of 10 µV and 0.1 nA, or gear integration, saved less than 7 %.

Rows
~~~~

dline_fine_step_fast (smallest fine step at least 1.5 ps at ff) guarded the binary switched loads, whose smallest step shrank at ff. The interpolator's steps are smallest at the tap boundaries by design, and whether they stay positive is now the row dline_monotonic. dline_fine_overlap (fine range at least three codes beyond one coarse tap) guarded the carry from fine into coarse codes. With one code crs·16 + dly the fine range is exactly one tap, and nothing carries. Both rows went with the section they guarded. dline_fine_step_slow stays, and dline_edges, dline_swing and dline_edge_slow hold the PRBS figures.

With its inputs still at code 64 the line draws 0.162 µA at tt against 0.100 µA for the old line, and 0.636 against 0.513 µA at ss (design runs of both lines with the same drive), from its larger device count. The held half section's drive is unchanged. The lane deck grows by 370 devices.

Characterisation CPU
--------------------

Figures in this section are from two runs of the lane bench's characterisation, fit and training at tt on the schematic (lane condition, 25 °C and 0.7 V), one on commit 95d7895 and one on the code of commit da16334 (before the front end's operating-point deck printed its CPU), and from scratch runs of single characterisation decks at other step caps on the same header and cells. The lane's transient was not run in either.

- **Restart decks in the lane bench.** The lane bench ran the ring and limiter restart after idle (107 and 43 CPU-s at tt), which only the model's wake uses. The lane bench now leaves them out and writes restart_s as nan in its parameter file.
- **One power-up for the ring's windows.** The band search, the charge pump and the neighbour bands each powered up the clock core for 2 ns in a deck of their own. They now run in one ngspice session in pipe mode. Each batch of windows steps the band, DAC and gain pins by alter, with 10 ps edges, at the stop that ended the last window, and then resumes. At tt the three decks took 1150 CPU-s and the session 861 CPU-s. Some of that difference is load, because the old run had 28 CPU-s a simulated ns against 23.5 in the session. Every ring figure came out within 0.05 % of the old decks' and the trained codes were the same (band 7, dac 485, crs 5, dly 0, cp_gain 3).
- **Total.** The lane's characterisation at tt went from 2004 to 1589 CPU-s. The log now prints the CPU of each deck, with the session's batches, and their total.
- **Model bench.** One run of the model bench at tt on commit da16334 (``signoff sim signoff/lane.toml model --corner tt``) took 2787 CPU-s to characterise, of which 1036 went to the train condition's ring session (band search 602, charge pump 434) and 386 to the wake ring, and 2997 CPU-s of ngspice with the held lines. The model bench was not run on the code before the change, so there is no figure to set against it from the same machine.

The step cap was checked deck by deck against a run at half of it. Larger caps were not taken, so every characterisation deck stays at the lane's 2 ps.

==========================  ===========================  ===========================  ===========================
Deck (tt, lane condition)   1 ps                         2 ps (used)                  4 ps
==========================  ===========================  ===========================  ===========================
landing                     latency 273.8 ps,            latency 274.3 ps,            latency 275.5 ps,
                            period 249.08 ps             period 249.27 ps             period 250.05 ps
line, coarse 0 fine 0       221.8 ps                     224.5 ps                     229.9 ps
line, mean tap              22.47 ps                     22.58 ps                     22.92 ps
votes                       164.9 ps                     165.3 ps                     stopped, time step too small
==========================  ===========================  ===========================  ===========================

- **Votes at 4 ps.** The vote deck stopped at 2.32 ns with the time step too small, after singular-matrix warnings in the samplers. A 1 ps run agrees with 2 ps within 0.22 %.
- **Landing at 4 ps.** The latency moved by 0.43 %, within 1 %, but the ring inside the deck ran 0.31 % slow, which is five DAC codes at tt, and the +1.2 ps of latency would move the trained line code by about one fine step. The deck stays at 2 ps, where 1 ps agrees within 0.2 %.
- **Line at 2 ps (open).** The line's delay at 2 ps is 1.2 % longer than at 1 ps at coarse 0 fine 0 (0.9 % at coarse 7), so 1 ps does not confirm the 2 ps cap within 1 %. The lane's transient shares that cap, so the characterisation keeps it. A smaller cap for both the line's characterisation and the lane would cost about twice the CPU.

Two workers
~~~~~~~~~~~

The characterisation runs its decks on two workers, so at most two ngspice processes run at once, each on one thread. The band search sets the band and DAC code of every deck that holds the clock core: the charge pump and the neighbour bands, which continue the search's own session, the landing, the votes, the data line and, in the model bench, the ring restart and the wake ring. The wake's landing and line take their DAC code from the wake ring. The pulse response and the limiter restart need no result. A deck now starts as soon as the results it takes are in, longest first, and the log prints ``characterisation: 2 workers``. The code before this change already ran the decks after the band search two at a time. It left the second worker idle during the band search, and it held the wake's landing and line until every other deck had finished.

The figures below are from runs at tt on the schematic (``signoff sim signoff/lane.toml BENCH --corner tt``), each stopped once it had written its parameter file and its ``fit:`` line. Before is commit 703ccfd and after is commit 706b841. Other jobs shared the 8 cores throughout (load average 5 to 8), and that load accounts for most of the spread in wall time.

=====  ======  ==========  ==========  ==================
Bench  Code    ngspice     Wall (s)    Run folder
               CPU (s)
=====  ======  ==========  ==========  ==================
lane   before  1796        1429        build/c_main_tt
lane   after   1742        1267        build/c_char2_tt
model  before  2332        1591        build/m_main_tt
model  after   2167        1330        build/m_char2_tt
=====  ======  ==========  ==========  ==================

- **Same figures.** In each bench the two runs wrote byte-identical parameter files and printed the same figures, and every deck's waveform file (the ring sessions, landing, votes, line, pulse and, in the model bench, the restart decks) came out byte-identical. Only the CPU lines, the workers line and the order of the CPU list (now by deck path) differ.
- **Lane bench.** The lane's characterisation is bound by its ring session. No clock-core deck can start before the band search ends (ring_band8 and ring_search0, 624 CPU-s in the after run), and the charge pump then continues in the same session (385 CPU-s) while the other worker takes the landing, the votes and the line (728 CPU-s). The order before this change already gave the best split of those decks over two workers, so the new schedule gains only the pulse response's 5 s. The 162 s between the two runs is load. The band search took 738 s against 672 s of wall for 615 and 624 CPU-s, and the decks after it 691 s against 595 s on the same order. On an idle machine the lane needs the band search plus the longer of charge pump and line (592 CPU-s) or landing and votes (521 CPU-s), about 1220 s on these decks.
- **Closing run.** The closing run took 2015 s of wall for 1705 CPU-s of characterisation. Its code already ran two decks at a time, and signoff gives the lane bench one slot for its two ngspice processes on a machine that every other bench fills, so we put that wall time down to load.
- **Model bench.** Its band search (544 and 459 CPU-s in the two runs) now has the limiter restart and the pulse response beside it, and the wake ring starts with the charge pump, so that the wake's landing and line no longer wait for the train condition's decks. Each run's own deck CPU put through both schedules gives 1580 s against 1441 s for the before run's decks and 1435 s against 1317 s for the after run's, about 9 % less wall time. The two runs measured 1591 s and 1330 s, within 15 s of their own schedules.

Skew bench
----------

Figures in this section are from design runs of ``signoff sim signoff/lane.toml skew --corner C`` on the schematic, on the commits named in each item, with the codes that rx_logic trained in Icarus on the committed model files (model/corners/C.toml).

The skew bench is now a bench of the lane configuration, so its rows run in CI at every corner. It gets its codes without a transistor characterisation: rx_logic trains in Icarus on the corner's committed model file through the lane bench's training path, and the log names the file, the RTL and their commits. Each draw (nominal devices, then seed 1 with delvtrand of 10 mV sigma on every FinFET of the IP) is one ngspice session in pipe mode. The deck powers up once, and the bench stops the transient, alters the DAC, band, line, mode and rst_en pins and the pattern source, and resumes. A session runs in this order:

- The ring runs free for 0.8 ns from 0.6 ns. The DAC (and the band, if the DAC cannot reach) is moved by the model's gain on nominal devices and by the gain the nominal draw measured for a seed, then by a secant, with 0.3 ns to settle and a 1 ns window each time, until the ring is within 0.05 % of 4 GHz.
- One reset aligns the ring. Every later reset is a one-bit pulse (62.5 ps at full rate, 125 ps at half speed) at the limiter's calibration input, a whole number of ring periods after the last, and the line's pins change only once its edges have left the line.
- The residual at the model's code is read from the crossing times (ck1 or ck2 at vdd/2 minus the zero crossing of ddp − ddn). On nominal devices a second reset one tap away gives the line table, and every later reset adds its own delay to it. The table turns the residual into a code, and the code and its neighbour across the crossing are fired. When both read one sign on the edge sample, the bench walks one code at a time in the samples' direction, as rx_cal would, until the pair reads both signs. The figure is the residual of the one nearer zero.
- Half speed follows on the same ring. The half section sits ahead of the taps, so the half-speed table is the full-rate one moved by the section measured at the model's half-speed code.
- On nominal devices rst_en then goes low and 24 bits of PRBS7 at 8 Gb/s pass the limiter and the line at the model's half-speed code, for the half-speed jitter.

A seed starts from the nominal draw's tuned band and DAC and converts with the nominal draw's table. ``make skew-seeds`` runs all five seeds outside CI.

We ran the bench at tt, ss and ff on commit 3e4c4d7, one draw at a time. The ss and ff runs took nominal devices alone (SKEW_SEEDS=0) to fit the time we had. The tt run's nominal session stopped at its 1500 CPU-s limit in the jitter segment, so its figures below are read from the lines it printed before it stopped, and its seed did not run. At ff rx_logic did not train on the committed ff file (band_fail, the open item "Mid-scale inside the hold at ff" of the line code calibration), so the bench stopped before any transistor run and ff has no figure.

==============================================  ===============  ===============
Figure (nominal devices)                        tt               ss
==============================================  ===============  ===============
model's band, DAC and code (both modes)         9, 486, 90       6, 445, 50
ring at the model's DAC (%)                     −11.11           +8.22
band and DAC within 0.05 % of 4 GHz             9, 699           6, 318
full rate, residual at the model's code (ps)    −84.32           −107.12
full rate, kept code and its residual (ps)      35, −4.79        0 (end), −11.86
half speed, residual at the model's code (ps)   −80.23           −101.98
half speed, kept code and its residual (ps)     38, −6.10        0, −6.18
half section against T/8 (ps)                   +1.45            +1.24
half-speed jitter, PRBS7 at 8 Gb/s (ps)         not reached      5.00
simulated time of the session (ns)              19.8, stopped    13.75
ngspice CPU of the session (s)                  1500 (limit)     930
==============================================  ===============  ===============

The budget is 1000 CPU-s a corner for nominal devices and one seed, and the nominal session alone takes 930 s at ss and hit 1500 s at tt. Most of it goes to the three DAC windows that the stale model files cost (about 5 ns), to the walks past the sampler's delay (eleven resets at tt) and to the 0.7 ns after the mode change. The session limit is now 2400 CPU-s so that a run finishes with its figures. Listed in signoff/pending.

Reset path, 5T/8 hold
---------------------

The hold now lasts five replica ring stages, 5T/8, so the stop has reached ph3 and settled before the release at every offset. The hold latch drives six replica stages, r1 to r6, which take the ring's own ictl and vbp and carry 16 fins of gate capacitance on each net, so a threshold draw in the ring's bias moves ring and replica together and no mirror of their own adds to the hold's spread. The hold rises as r1p rises and falls as r6n falls. Each of the two edges passes one tap inverter and the same NOR, and each path holds one pull-up and one pull-down, so most of the gate delay cancels. The latch is released one inverter after r6p rises, and the count restarts with it. The port list is unchanged, and the detector has 599 devices against 555.

Every replica output is loaded as a ring phase: the next stage's drivers, the phase wire and one 3-fin inverter where a ring phase has its tap inverter and clock buffer (4 fins). The last stage sees its next stage's drivers as gate load alone.

Design runs of a short deck (edge_det, rx_clock, bias, cp and idac, nine resets 2.5 T plus an offset apart, the offset stepping by T/8, 3 ps cap, a design deck that is not part of the project) on the schematic of commit 6ff356f:

==========================================  ============  ============  ============
Figure                                      tt            ss            ff
==========================================  ============  ============  ============
band, code                                  7, 512        8, 600        10, 512
ring frequency (GHz)                        4.074         4.136         3.719
replica r1p to r6n against 5T/8 (%)         0.0 to +0.3   −0.3 to 0.0   +0.3 to +0.5
hold against 5T/8, worst of nine (%)        +1.02         −2.14         +1.82
ck1 landing spread (ps)                     0.84          0.64          0.55
data edge to hold rising (ps)               84.2          104.7         75.1
data edge to ck1, mean (ps)                 330.7         357.3         334.1
==========================================  ============  ============  ============

Failures
~~~~~~~~

- **Codes from stale model files.** The committed model files come from the previous pass (characterised at 75 °C, the line converted from the straight fit of the switched-load line). On transistors the ring ran at −11.1 % (tt) and +8.2 % (ss) at the trained DAC code, and the trained codes left −84.3 ps at code 90 (tt) and −107.1 ps at code 50 (ss) at full rate, where the line measured 357.2 ps and 412.3 ps against the model's 282.1 ps and 307.1 ps. The bench converts and walks on transistors, so its figures do not rest on the model's codes, but the model's codes sit 55 to 60 codes from the kept ones. The files must be written again by the model bench from the interpolating line (listed in signoff/pending).
- **No crossing at full rate at ss (open).** At ss code 0 left −11.86 ps and codes 0 and 1 both read late, where rx_cal raises cal_fail. Half speed crossed between codes 0 (−6.18 ps, early) and 1 (−8.44 ps, late). The line's window was placed against the latency of the 5T/8 hold, about 37 ps longer than today's, which has not landed. With it the ss crossing moves about 25 codes up. Until then the ss rows fail with the figures above.
- **The edge sample flips 5 to 7 ps after the clock's crossing (open).** At tt codes 32 to 35 read early on the edge sample while the crossing times put the data edge 0.62 to 4.79 ps after ck1, and code 36 (−6.70 ps) read late, so rx_cal's rule keeps code 35 with −4.79 ps. At half speed the flip came between codes 38 (−6.10 ps) and 39 (−7.90 ps). The sampler decides several ps after its clock crosses vdd/2, and the row reads that delay because it is defined by crossing times. The data samplers share the delay. We have not eased the row, so the figures stand against 4 ps. At first the bench converted again from the crossing times when both codes of a pair read one sign, which sent it back to the same pair. Now the samples set the walk's direction.
- **Switching in the half section sent an edge down the line.** The held half section rests with one output high, so the first half-speed reset after the mode change read the switching edge: 288.6 ps of line delay at code 50 at ss against 412.3 ps at full rate, and +54.5 ps of residual. The next reset now waits 0.7 ns after a mode change, and a half section outside 0 to T/4 fails the run.
- **The model's DAC gain is off by 16 to 20 %.** The transistor DAC moved the ring 20 % more than the model's gain at tt and 16 % less at ss, so the first correction took tt from −11.1 % to +2.24 % and ss from +8.22 % to +1.31 %, and one or two more windows brought the ring within 0.05 % (dac 699 at tt, −0.013 %, dac 318 at ss, −0.046 %). Each window costs about 1.3 ns of the session. A seed starts from the nominal draw's codes and gain instead.
- **ngspice in pipe mode gave no replies.** On a pipe ngspice buffers its stdout, so the marker echoed after each command never came back and the first session hung. ngspice now runs under ``stdbuf -oL``.
- **Half-speed jitter at ss (open).** The line at code 50 with the half section in spread its delay over 5.00 ps on 16 edges of PRBS7 at 8 Gb/s, against 3 ps. The jitter is now taken behind the limiter's calibration path with the ring free and resets off, where the earlier bench drove a copy of the line from two inverters. Cause not yet analysed.
- **No training at ff.** rx_logic ended the ff training on the committed ff file with band_fail, so the bench raised before any transistor run. This is the open item of the line code calibration at ff, and it goes with the stale files.
- **Step cap not yet confirmed.** The bench runs at a 2 ps cap, as the lane does. The run at 1 ps that was to confirm it was stopped after its first window, which read 3.55769 GHz at tt against 3.55572 GHz at 2 ps (0.055 % apart), so the residuals at half the cap have not been compared.

Reset benches
~~~~~~~~~~~~~

The reset bench is now two decks. The timing deck (bench ``reset``) carries the deserialiser's clock-pin load in its place, a 1-fin inverter on ck2 and on ck5. After its band search it runs three trains, near 4 GHz and at −5 % and +5 %. Each edge of a train comes 2.5 T plus an offset after the one before, the lane's shortest spacing, and the ring restarts on every edge, so the offsets step across a ring period (16 near 4 GHz, 8 at the other two) while the spacing stays put. Spacings of 2.5, 3, 5 and 8 T follow at the locked code, and then three edges 1.4 T apart, which count in neither row and show how closely the detector takes edges. reset_hold is the worst hold against 5T/8 over the three trains and the spacings, and reset_landing the widest ck1 landing spread of the three trains. The runt deck (bench ``reset_runt``) has the deserialiser, takes 8 offsets at 2.5 T and then sweeps the hold from 0 to 14 ps after a ph0 rise and after a ck2 rise in 2 ps steps, and prints the narrowest clk1g, cal_pat and ck pulses and the shortest clk1g cycle. Both decks run on KLU with a 1 TΩ node shunt and a wire load on every node, and print their ngspice CPU.

The cap is 3 ps. The short deck above, run at 1.5 ps at tt on the same circuit, read the hold within 0.12 points of the 3 ps run (worst +1.14 % against +1.02 %) and the period within 0.18 %, but its landing spread was 0.24 ps against 0.84 ps, so at 3 ps the landing row reads up to 0.6 ps wide of the finer run. It cost 489 CPU-s against 319 s, which shows that the cap no longer sets most steps at 3 ps. At 4 ps one tt run stopped on a time step too small.

Figures from ``signoff sim signoff/lane.toml reset --corner C`` and ``... reset_runt --corner C`` on the schematic of commit df2d6f5. At ff the timing deck stopped on a time step too small at 8.18 ns, naming node band3, and a copy with its data edges rounded to whole ps stopped the same way at 5.55 ns, and the runt deck stopped the same way at 4.94 ns, so ff has no figures at the 3 ps cap. A copy of the timing deck at a 2 ps cap was started at ff and had not finished when this was written. Both ff stops followed six singular-matrix warnings at the internal drain node of a band-load PMOS capacitor in a replica stage (xdet.xr5.ncp3n in the runt deck, xdet.xr6.ncp2n in the rounded timing deck), on the n side, which rests high between resets, so the replica's band loads at rest were the first suspect, which the runs under Time step at ff ruled out. The ss and tt runs gave no such warning.

============================================  ==========  ==========  ==========
Figure                                        tt          ss          ff
============================================  ==========  ==========  ==========
band, locked code                             8, 597      8, 557      stopped
ring frequency, locked (GHz)                  4.036       4.052
hold against 5T/8, worst (%)                  0.83        2.24
ck1 landing spread, worst train (ps)          0.68        0.90
hold against 5T/8, spacings 2.5 to 8 T (%)    0.44        2.00
edges taken of three 1.4 T apart              2           2
data edge to ck1, locked (ps)                 333.1       362.9
timing deck ngspice CPU (s)                   1140        1149
narrowest clk1g pulse (ps)                    490.4       486.8
narrowest cal_pat pulse (ps)                  1009.2      1008.3
shortest clk1g cycle (ps)                     1002.3      1006.5
narrowest ck2 pulse (ps)                      56.9        58.0
narrowest ck pulse (ps)                       13.7        16.0
runt deck ngspice CPU (s)                     966         836
============================================  ==========  ==========  ==========

The hold row stays under 3 % at tt and ss, its worst case the +5 % train at ss, and the landing spread stays under 0.9 ps. Of three edges 1.4 T apart, the second starts no reset at tt or ss and the third does, so the detector needs more than 1.4 T between resets and no more than the lane's 2.5 T. The narrowest ck pulse is a runt on a ring phase during a reset, which the architecture accepts. Each deck costs 836 to 1149 CPU-s a corner, about 2,100 for the pair at tt and 1,990 at ss, against a budget of 1,000 and 2,400 to 2,800 before. The idac's 1071 devices are half of the timing deck and run through every step.

Time step at ff
~~~~~~~~~~~~~~~

At ff both reset decks stopped on a time step too small, the timing deck at 8.18 ns and the runt deck at 4.94 ns, each 28 to 35 ps after a data edge had started, in the step in which the set pulse flips the hold latch. We ran copies of the runt deck's ff run deck (commit 703ccfd) with ngspice alone, cut after its first three edges, one change at a time:

==============================================  ====================================================
Change to the copy                              Result
==============================================  ====================================================
none                                            stops at 4.9355 ns (211 CPU-s)
sparse solver in place of KLU                   stops at 4.9355 ns, with no singular-matrix warning
band2's source and RC ahead of band3's          stops at 4.9355 ns, naming node band2
replica band capacitors as linear capacitors    stops at 4.9355 ns, warning at a PMOS of the count NOR
60 Newton iterations a step (itl4)              stops at 4.9355 ns
trtol of 1                                      stops at 4.9355 ns, warning at the replica's next-stage load
trapezoidal integration                         three edges pass (293 CPU-s)
2.5 ps cap                                      three edges pass (324 CPU-s)
2 ps cap                                        three edges pass (406 CPU-s)
0.3 fF more on the latch's held node            three edges pass (239 CPU-s)
0.3 fF more on late1, outside the latch         three edges pass (218 CPU-s)
==============================================  ====================================================

- **band3 is not the cause.** It is the first node in the deck that no source holds, so ngspice names it when every node moves at once. With band2's lines first the same stop named band2.
- **The capacitor's internal node is not left to gmin.** The model cards set RSHD and RSHS to zero, and BSIM-CMG clamps the source and drain resistances at 1 mΩ, so each internal node of the named capacitor sat within 1e-13 V of its rail at the last accepted point, with 1000 S to it. No device reported a value out of range there. The warning moved to another device when the replica's capacitors were linear, and to a third with a tighter trtol, so the named device is only the first column in the solver's order that the failure reaches.
- **Cause.** On its first try at the 3 ps step across the latch flip, Newton left the solution, and more iterations did not bring it back. The BSIM-CMG code has no voltage limiting. In ngspice's source the OSDI devices take their voltages from the last iterate, and the Newton loop does not go back to the accepted solution after a rejected step, so every retry at an eighth of the step starts where the failed try ended. After the stop the named capacitor reported 4e38 A of gate current, with its gate far off the rails. The retries overflow, KLU reports a singular matrix, and the step shrinks to nothing. Each small change we tried, on the latch or off it, moved that step away, so no node of the detector is at fault, and no circuit was changed.
- **Fix.** Each data edge now sets stops every 2 ps from 10 to 80 ps after it, where the set pulse, hold latch and replica drive switch, and the run resumes through them. Each stop is a breakpoint, so ngspice takes this stretch in steps of 2 ps or less and restarts small at every stop. The cap stays 3 ps elsewhere. A resume that does not move the run ends the loop, so a failed run still ends with a short record.

Figures from ``signoff sim signoff/lane.toml reset --corner C --out build/r_C2`` and ``... reset_runt --corner C --out build/rr_C2`` on the schematic of commit 309147a, with the tt figures at the 3 ps cap alone (commit df2d6f5, the table above) for comparison.

============================================  ==========  ==========  ==========  ==========
Figure                                        tt, before  tt          ss          ff
============================================  ==========  ==========  ==========  ==========
band, locked code                             8, 597      8, 597      8, 557      8, 449
ring frequency, locked (GHz)                  4.036       4.036       4.052       4.045
hold against 5T/8, worst (%)                  0.83        0.78        2.26        2.27
ck1 landing spread, worst train (ps)          0.68        0.43        0.89        0.49
hold against 5T/8, spacings 2.5 to 8 T (%)    0.44        0.40        1.97        1.95
edges taken of three 1.4 T apart              2           2           2           2
data edge to ck1, locked (ps)                 333.1       332.1       362.6       313.1
timing deck ngspice CPU (s)                   1140        1216        1148        1209
narrowest clk1g pulse (ps)                    490.4       490.6       486.7       490.4
narrowest cal_pat pulse (ps)                  1009.2      1008.0      1008.5      982.9
shortest clk1g cycle (ps)                     1002.3      1002.1      1006.4      987.8
narrowest ck2 pulse (ps)                      56.9        57.6        58.4        55.9
narrowest ck pulse (ps)                       13.7        12.9        18.2        2.6
runt deck ngspice CPU (s)                     966         1081        934         974
============================================  ==========  ==========  ==========  ==========

Every reset row is met at tt, ss and ff. At tt and ss the band, code and hold move by 0.05 points or less. The landing spread at tt drops from 0.68 to 0.43 ps, because the start of every hold is now taken in finer steps, and the 1.5 ps run above had already shown the tt spread to follow the step (0.24 against 0.84 ps). At ss it stays at 0.89 ps. The hold at ff is worst on the −5 % train (2.27 %), and the narrowest ck pulse at ff (2.6 ps) is the accepted runt on a ring phase during a reset. The stops cost up to 12 % of CPU. The timing deck takes 1148 to 1216 CPU-s a corner and the runt deck 934 to 1081, against the 1,000 CPU-s aimed at for each deck. The timing deck was over it at tt and ss before the stops, and the runt deck now goes over it at tt.

Idle bench and split rails
--------------------------

Figures in this section are from the ring and idle benches on the schematic (``signoff sim signoff/lane.toml ring|idle --corner C --out build/runs/NAME``, run folders named below) and from scratch decks cut from the ring bench's built deck: a held ring stage alone at its operating point, the clock slice at band 7 code 486 at tt and 75 °C for 6 ns at a 2 ps cap (the lane's tt codes), and the same slice at band 8 code 596 at tt and 25 °C with idle raised at 2.5 ns. The ring stage is at commit 2b3450b.

- **Stopped gate stage drew 92.8 µA.** The stopped ring leaves the gate stage's inputs opposite to its held outputs, so one driver and one cross-coupled device on each rail conducted from the held-high to the held-low side through the rails that both sides shared. Each side now has its own rails with its own sources, tied by one NMOS and one PMOS that hold turns off. The held stage alone draws 46.6 nA, and the clock slice's supply in idle went from 92.75 to 0.317 µA (bias, DAC and charge pump, on their own supply, 0.53 µA before and after).
- **Rails split for good halved the ring.** With a full-size source on each side and no tie, the two sides no longer shared a rail at each edge, and the ring ran in a mode with 62.5 ps between phases and a 500 ps period: 2.0 GHz at the lane's code against 4.54 GHz, and 1.57 GHz at code 256 of band 8 in the ring bench (run ``ring_tt_split``, stopped after its first band). The ties keep both sides on one rail pair while the ring runs.
- **Tie size sets the frequency.** The ties' own capacitance stiffens the rails, so the frequency rose with tie size faster than the tie's resistance explains. With 3+3 PMOS source fins at the lane's code the ring ran at 3.99 GHz with 4-fin ties, 4.41 with 8, 4.51 with 10, 4.59 with 12 and 6.06 with 16, against 4.54 GHz with shared rails, and every size but 16 put the duty 2.6 to 2.8 % off against 0.60 % before. The PMOS sources are now 3 and 2 fins, the original 5 in all, with 12-fin ties: 4.32 GHz (-4.8 %), 0.57 % of duty error and 0.70 ps of phase error (0.10 ps before), 265 µA against 269 µA.

The ring bench at tt on the tied rails (run ``ring_tt_tied``) against the shared rails (run ``ring_tt_shared_killed``, stopped in its drift run, so only its band search is compared):

==========================================  ============  ============
Figure (ring bench, tt)                     Shared rails  Tied rails
==========================================  ============  ============
Band found                                  8             8
Band 8, code 256 (GHz)                      3.2044        3.1208
Band 8, code 768 (GHz)                      4.4030        4.2136
Gain at band 8 (MHz a code)                 2.34          2.13
4 GHz code, position in the DAC range       596, 0.582    668, 0.653
Drift, 2 to 40 ns (%)                       not run       0.0004
Restart drift (%)                           not run       0.0004
Phase spacing error (ps)                    not run       0.68
Duty error (%)                              not run       0.88
Ring current at the 4 GHz code (µA)         not run       254
Source headroom, top code, 0.686 V (V)      not run       0.113
Step cap error, 2 ps against 1 ps (%)       not run       -0.092
==========================================  ============  ============

Every ring row is met at tt. The band moves down by 2.6 to 4.3 % at a fixed code and the gain by 9 %, so the 4 GHz code sits higher in band 8, and the PMOS headroom at 0.113 V is the closest row. The ring bench was not run at ss or ff on the tied rails, nor were the reset, data line or edge detector benches, whose replica and half section use the same stage.

The idle bench took 28 to 31 minutes a corner at a 1 ps cap. The old deck, on the shared rails, reached the first idle entry (6.15 ns) in 1530 CPU-s at tt on a loaded machine before it was stopped (run ``idle_tt_olddeck_killed``).

- **Nodes without wire load in the idle bench.** The deserialiser's 32 data outputs and the two limiter load inverters' outputs carried only drain capacitance. They now carry their wire loads, and the deck carries the 1 TΩ node shunt.
- **4 ps cap.** With every node wired, the tt run at a 4 ps cap stopped on a time step too small 0.23 ns after the first code change (2.73 ns), after singular-matrix warnings at the internal drain node of a clock-pin load device, both under KLU (run ``idle_tt_cap4_klu_failed``) and under the sparse solver (``idle_tt_cap4_sparse_failed``). The deck runs at 2 ps with the sparse solver. KLU was not tried at 2 ps, and the 2 ps cap was not checked against a run at 1 ps.
- **Windows.** Each frequency window now ends once ck0 has risen three times, two periods, in steps of 0.25 ns, in place of whole nanoseconds until four rises. The entries start 1.5 ns earlier at tt (4.65 against 6.15 ns).

The idle bench on the tied rails at the 2 ps cap (runs ``idle_tt_cap2``, ``idle_ss_cap2`` and ``idle_ff_cap2``, commit 870811d):

==========================================  ========  ========  ========
Figure (idle bench, 2 ps cap)               tt        ss        ff
==========================================  ========  ========  ========
Band and 4 GHz code                         8, 667    8, 689    8, 499
Entries that did not stop                   0         0         0
Stop order margin (ps)                      36.1      43.2      30.8
Narrowest clk1g pulse (ps)                  492.7     491.0     491.0
Narrowest clock pulse (ps)                  121.8     117.8     118.4
Bias restart (ns)                           0.177     0.171     0.145
Ring restart (ns)                           0.542     0.562     0.482
Limiter delay shift (ps)                    5.89      4.96      6.4
Idle supply current (µA)                    4.26      11.4      4.15
Simulated time (ns)                         29.1      28.9      28.6
ngspice CPU (s)                             1364      1189      1321
==========================================  ========  ========  ========

Every idle row is met at the three corners. The bench costs 41 to 47 CPU-s a simulated ns, so it lands at 1189 to 1364 CPU-s a corner against the 600 we aim at. The 17 entries and the restart take 24 of its 29 ns, and the DAC (984 devices) and the deserialiser (558) are three quarters of its 2006 devices, so a cap of 4 ps or fewer devices is what is left. The idle supply current is the whole deck's, with the limiter still driven at 4 GHz.

- **Window count at ff on the shared rails.** In the closing run the idle deck at ff printed none of its figures. After the DAC moved to the locked code, the window from 3.85 to 4.35 ns counted three rises of ck0 where ngspice's measure found two, so the measure of the third rise failed and the deck ran on without a period (run ``i_ff``, commit 703ccfd, stopped once the failure was seen). The count took every pair of samples of ck0 that went from below half the supply to above it with the later sample after the window's opening. The first rise crossed at 3.84995 ns, between the samples at 3.849 and 3.851 ns, 48 fs before the opening, and the count took it. The measure starts at the first sample at or after its td and sees no crossing before that sample, so it skipped this rise. Each window now asks the measure itself for the third rise after every quarter nanosecond and takes the period from the first rise to that one as before. The probe (window_end) fails until the window holds two periods, so it is listed in the bench's may_fail. A window without a third rise in 2.5 ns stops the run, the deck prints window_failures and no record, and the reader fails with the window's times.

The idle bench on the shared rails with the new windows (``signoff sim signoff/lane.toml idle --corner C --out build/i_C_fix``, the deck of commit 26918a6, runs ``i_tt_fix``, ``i_ss_fix`` and ``i_ff_fix``):

==========================================  ========  ========  ========
Figure (idle bench, shared rails)           tt        ss        ff
==========================================  ========  ========  ========
Band and 4 GHz code                         8, 595    8, 554    8, 447
Frequency at the locked code (GHz)          4.0365    4.0522    4.0450
Entries that did not stop                   0         0         0
Stop order margin (ps)                      37.0      43.0      30.9
Narrowest clk1g pulse (ps)                  491.4     487.9     491.4
Narrowest clock pulse (ps)                  118.9     93.5      116.0
Bias restart (ns)                           0.176     0.171     0.145
Ring restart (ns)                           0.287     0.533     0.477
Limiter delay shift (ps)                    5.91      4.98      6.38
Idle supply current (µA)                    97.4      72.9      138.0
Simulated time (ns)                         28.9      28.9      29.1
ngspice CPU (s)                             1277      1047      1352
==========================================  ========  ========  ========

Every idle row is met at the three corners. At tt the old deck (its control block in the same built deck, run ``i_tt_old`` by ngspice alone) closed every window at the same time as the new one, wrote the same record to the byte and gave the same figures in 1123 CPU-s, on a machine shared with other runs, so the new windows change nothing where the two counts agree. The idle supply current is high because the stopped gate stage conducts between its halves on the shared rails (see above), and no row limits it in this bench. The reset timing and runt decks count their windows the same old way and were not changed.

The tied rails were not taken into the lane in this pass. They move every band by 2.6 to 4.3 % at a fixed code, and the edge detector's replica is the same stage, while the ring bench at ss and ff and the reset and lane benches had not run on them when the lane's corner runs had to start. The circuit above stays an attempt, and the stopped stage's current stands on signoff/pending. The idle bench's figures at the 2 ps cap above are from the tied rails, while CI runs the bench on the shared rails, as in the table of the new windows.
- **Replica slow under the ring's full phase load.** With the ring phase's 4 fins of tap and clock-buffer load on every output, r1p to r6n read 2.7 % over 5T/8 at tt (band 9, 3.61 GHz) and 2.9 % at ss. A replica stage starts every edge from rest, while a ring stage starts from a phase that is still moving. With 2 fins the chain read 2.1 % fast at tt, and 3 fins put it within 0.5 % at every corner.
- **Gate offset over corners.** The hold less r1p to r6n is what the two gate paths leave. With 2-fin tap inverters it was +6.6 ps at tt and +7.3 ps at ff, and with taps of 4 PMOS and 2 NMOS fins +2.4 ps at tt less, but −7.0 ps at ss (hold 4.7 % short). The offset moves by about 6 ps from ss to ff whatever the sizes, so the taps' ratio (3 PMOS to 2 NMOS fins) centres it: +1.1 ps at tt, −2.8 ps at ss and +2.2 ps at ff.
- **Skewed replica drive (not fixed).** r1's two inputs come from drivep and, one inverter later, driven, so r1n falls 2.7 ps (tt) to 8.3 ps (ss) before r1p rises. The hold starts from r1p, the later of the two. A single NOR on r1n and r6p would save two gates of latency, but by these figures it would carry most of that skew into the hold, about 8 % at ss. It was not built.
- **Longer latency (open).** The hold now starts one replica stage after the drive, so the data edge reaches the hold 84.2 ps after it at tt against 60 ps with the old hold, 24 ps more than the data line's window allowed for (it took the old latency plus T/8 and the old hold's shortfall). The ff window at 0 °C kept 6.9 codes (7.7 ps) below code 127, so the full-rate code at ff is likely to run off the top of the line until the window moves down. The skew bench has not been run on this hold.
- **Time step at 4 ps.** A 4 ps cap halved the short deck's CPU at tt, but one tt run stopped on a time step too small at a data edge. The decks run at 3 ps.

Lane on the five-stage hold
---------------------------

The lane bench ran on the five-stage hold at tt, ss and ff (``signoff sim signoff/lane.toml lane --corner C``, a branch holding commit 6ff356f, the characterisation of commit af6d89e and the two fixes below, with the data line's twenty-stage pre-chain). Its characterisation at the lane's own condition read:

==========================  ========  ========  ========
Figure                      tt        ss        ff
==========================  ========  ========  ========
reset latency (ps)          334.0     364.6     315.2
hold (of T/2)               1.266     1.235     1.274
line at code 0 (ps)         224.5     309.2     175.0
line at code 127 (ps)       403.7     553.0     317.0
trained code                78        62        none
==========================  ========  ========  ========

- **No hold at the characterisation's reset spacing.** The landing deck sent its resets 420 ps plus kT/16 apart (1.7 T), and with the five-stage hold the detector took no reset on the second edge, so the characterisation stopped at every corner. Resets now come 2.5 T plus the offset apart, the lane's shortest spacing, as in the reset bench.
- **ff code off the top of the line.** At ff and 0 °C the latency needs code 125.4, 1.6 codes from the top, and rx_cal ended with cal_fail, so the ff lane never reached its transient. The hold starts one replica stage after the drive, 24 ps later than the window allowed for. Two more stages ahead of tap0 add 9.7 ps at ff and 20.4 ps at ss (data line bench at ff and ss on commit d38f13d, every row met), which puts the ff code near 117 and the ss code near 18 at the lane's condition.
- **ff still ends in cal_fail (open).** With the two stages in, the closing run's lane bench at ff read the line from 184.4 to 326.2 ps and the latency at 315.2 ps, so the model's zero skew sits at code 117, ten codes below the top. rx_logic still ended training in cal_fail, so the ff lane ran no transient. Mid-scale, where the walk starts, sits 59.4 ps early of the reset-aligned clock, nearly a UI, at ff, against 6.9 ps at tt, and the ss walk settled one UI from the zero, so a start near a UI from the zero is the suspect. The walk itself was not traced in that pass.
- **ff walk went down past a crossing above it.** On the closing run's ff parameters (band 9, DAC 527), the model's majority of 16 reset-aligned samples read early only from code 96 to 112 and late at every other code tried, because every code below 92 puts the data edge inside the five-stage hold. From code 64 the walk went down to code 0, found no reversal and raised cal_fail. When every tap down to code 0 has read late, rx_cal and the model's walk now start the taps once more from code 127, where the data edge is late of the clock, and walk down to the crossing. On the same parameters the model calibrates to code 117 in 765 ns, rx_logic trains to band 9, DAC 527, code 117 (full rate and half speed), and the model's lock range is 5 % and its jitter tolerance 0.80 UIpp (scratch runs of the model and of the training path on that file). A unit case of rx_cal against the model's walk covers the restart from the top. The lane bench at ff on commit 703ccfd (``signoff sim signoff/lane.toml lane --corner ff``, schematic) then trained to band 9, DAC 527, code 117 and compared 144 bits with no error. The eye was 0.845 UI on transistors against 0.792 UI in the model (6.3 %), the start frequency -0.055 %, and the bench took 4315 CPU-s (1921 of them characterising) in 4042 s of wall time.
- **Idle deck on the lane's chain.** At tt the lane bench ran its idle deck after the lane's transient, about 340 CPU-s on the bench's longest chain. The idle deck now runs beside the transient, with its own front-end operating point deck (two ngspice processes for that stretch). A design run with the tt codes given (band 7, DAC 484, code 69, ``python3 -m rxlane.lane --codes`` on commit 2c0e44f) gave the closing run's figures again (0 errors in 144 bits, eye 0.874 UI, idle 4.70 %) in 2382 s of wall time for both decks, against 2610 CPU-s for the transient alone before.
- **No reset in the lane's reset window.** The lane's pull-in plots of the closing run (commit 78eec92) show no hold at any corner: xdut.hold never rose above 0.26 V in the 52 UI with rst_en high, though ten data edges rose at dp. A copy of the tt lane deck cut at 3.4 ns, with the edge detector's counter nets saved (ngspice alone), shows why. The count pulse from the four-input NOR reached only 0.61 V on each of the ten edges, bit0 of the ripple counter took the first of them and then stayed high, bit1 never toggled, so the detector never armed and never set the hold latch. The reset benches and the characterisation run the detector with cal set, where every rising edge resets and the counter is bypassed, so no deck exercised the count by four, and the lane's clean PRBS7 at tt, ss and ff showed the trained codes and the bang-bang loop alone. The pulse is three 1-fin inverter delays wide (late1 to late3), and dinb drove the top of the NOR's four-high PMOS stack, so each pulse first had to charge the whole stack, which the gates below had discharged while din was low. The set gate had the same fault earlier and was fixed by putting dinb next to the output. In the cut decks, the NOR at 2 fins a device counted (pulse 0.665 V at tt, 0.630 V at ss, 0.694 V at ff), and so did the NOR at 1 fin with its inputs reordered so that dinb drives the PMOS next to the output, and runb and armed, which rest low, the top two. With the reorder the pulse swung to 0.70 V at tt, 0.66 V at ss and 0.73 V at ff (rail to rail, same gate load on dinb as before), so that is the fix taken.
- **Edge count bench.** A new bench (``edge_count``) drives PRBS7 at 16 Gb/s into the detector with cal low, from rest as the lane powers up, on the real bias, charge pump and idac, with the ring held in idle so that it only loads the hold and makes vbp. It counts by four for 4 ns and by eight for 4 ns, and its post script checks every hold rise against the counting rule (a reset on every fourth or eighth rising edge that finds the hold low, edges within 30 ps of a hold's end going either way). On the old count gate it saw no reset in either window (5 against the rule, tt). On the fix, commit fa65a10, it met row reset_count at tt, ss and ff with three resets counting by four and one by eight at each corner (tt and ss at a 5 ps cap through signoff, ff at 3 ps by ngspice alone on the signoff-built deck). At ff a 5 ps cap stopped on a time step too small at the first data edge, so the deck runs at 3 ps. The same resets came at 2 ps at tt (against 5 ps) and at ff (against 3 ps). The ff run at 3 ps took 237 CPU-s.
- **Lane with the count by four.** The lane bench on commit fa65a10 (``signoff sim signoff/lane.toml lane --corner C``, schematic) saw two resets in the 52 UI with rst_en high at every corner, with the hold rising at 2.099 and 3.223 ns (tt), 1.756 and 2.878 ns (ss) and 2.082 and 3.205 ns (ff), and none after. It trained to the same codes as before (tt band 7, DAC 483, code 69; ss band 8, DAC 532, code 52; ff band 9, DAC 527, code 117) and compared 144 bits with no error at each corner. The eye was 0.874, 0.860 and 0.845 UI, the model's agreement 3.0, 1.0 and 6.3 %, and the ring ran +0.008, +0.25 and +0.019 % from 4 GHz when the compare window opened. The bench took 3870, 3531 and 3770 CPU-s.
- **ss trained one UI off.** The ss lane trained to code 62, where the latency alone gives code 29, so the kept sample sits one bit later. rx_cal keeps the first reversal of the reset-aligned sample from mid-scale, and the bit one UI away gives the same reversal. The lane bench aligns its PRBS7 check to any bit offset, and this ss run compared 144 bits with no error (active power 1.390 mW, eye 0.860 UI on transistors against 0.851 UI in the model), but the residual skew of a one-UI alias has not been read.


Clock bench CPU
---------------

The ring, tuning and carry benches each hold the clock slice with the whole integral DAC, and the cap, not the circuit, sets nearly every time step. Their CPU therefore follows the simulated time over the cap. In 6 ns probes of the ring's drift run at tt (ngspice alone on the closing run's deck, commit 78eec92) a 2 ps cap took 3029 points and 163 CPU-s, 4 ps took 1529 points and 98 CPU-s, and 8 ps took 781 points and 50 CPU-s. KLU in place of the sparse solver took the same 1529 points and 5890 iterations at 4 ps in 86 CPU-s, 12 % less, so the three decks now use it.

Where the CPU went at tt in the closing run of commit 78eec92:

- **Ring, 1740 CPU-s.** Four transients, all held at their cap: the band search (8.6 ns at 2 ps), the drift and restart run (47 ns at 2 ps), the step cap check (4.5 ns at 1 ps) and the source headroom (4.5 ns at 2 ps). Split by their points (4300, 23500, 4500 and 2250) the drift run took about 1180 CPU-s, the search and the check about 220 each and the headroom about 110. The split is an estimate, because the closing run's log prints only the total.
- **Tuning, 934 CPU-s.** The band search (5.6 ns) and the main run (13.6 ns), both at a 1 ps cap, about 270 and 660 CPU-s by their points.
- **Carry, 369 CPU-s.** One 16.5 ns transient at 2 ps. With only the codes switching and reltol at 1e-6, its steps are set partly by the truncation error, so a larger cap saves less than it does in the ring.

What was changed, with the circuit, the windows, the codes and the rows left as they were:

- The ring deck runs every transient at 4 ps and its own step cap check at 2 ps.
- The tuning deck runs both transients at 2 ps and saves only v(vdd) and v(ck0).
- The carry deck runs at a 20 ps cap and still reads v(ictl) on a 2 ps grid.
- The three decks use KLU, and the data line deck prints its ngspice CPU.

Half-cap runs
~~~~~~~~~~~~~

The ring's 4 ps runs are ngspice alone on the closing run's ring decks with every cap doubled and KLU set, which is the committed deck's text with rusage lines added (runs ``ring4_tt``, ``ring4_ss`` and ``ring4_ff``). The 2 ps column is the closing run.

==========================================  ==================  ==================  ==================
Ring bench, 2 ps against 4 ps               tt                  ss                  ff
==========================================  ==================  ==================  ==================
4 GHz code, position in the DAC range       596, 0.582 / 602,   555, 0.543 / 562,   447, 0.437 / 452,
                                            0.588               0.550               0.442
Drift, 2 to 40 ns (%)                       0.0006 / 0.0031     0.0007 / 0.0061     0.0006 / 0.0110
Restart drift (%)                           0.0016 / 0.0029     0.0004 / 0.0030     0.0001 / 0.0022
Phase spacing error (ps)                    0.080 / 0.073       0.107 / 0.079       0.121 / 0.156
Duty error (%)                              1.153 / 1.095       1.021 / 1.109       2.315 / 2.328
Source headroom (V)                         0.1170 / 0.1168     0.1078 / 0.1076     0.1211 / 0.1207
Step cap error, cap against half (%)        -0.079 / -0.340     -0.088 / -0.354     -0.062 / -0.280
ngspice CPU (s)                             1740 / 902          1697 / 806          1793 / 829
==========================================  ==================  ==================  ==================

Every ring row stays met at 4 ps. The step grid adds about 0.01 % of scatter to the drift figures at ff, a fifth of the 0.05 % row, and the absolute frequency reads 0.3 % slow, which moves the 4 GHz code up by five to seven codes, at most 0.007 of the range in the coverage rows.

- **Drift run at 8 ps.** With the search at 4 ps and the drift run at 8 ps the bench took 582, 524 and 627 CPU-s, but the ring read 1.3 % slow and the drift figure rose to 0.0010, 0.0121 and 0.0449 % at tt, ss and ff (restart 0.0004, 0.0106 and 0.0449 %), with the ff duty error at 2.62 % against 2.33 % at 4 ps (runs ``s18_ring8_tt``, ``s18_ring8_ss`` and ``s18_ring8_ff``, commit 04791ae). At ff that is nearly the whole row, so the drift run stays at 4 ps.
- **16 ps.** The probe at 16 ps stopped at 0.29 ns with the time step too small, after singular-matrix warnings in the first ring stage.
- **Tuning search at 4 ps.** The band search at 4 ps picked band 7 at ss and 0.652 V, where the 1 ps and 2 ps searches pick band 8 (run ``s18_tuning_ss_search4``, commit 04791ae). Its main run at 4 ps moved cp_settle_ps by 3.2 ps at tt (119.6 against 116.4 ps at 2 ps, runs ``tun4_tt`` and ``tun2_tt``, ngspice alone on the closing run's deck), and the ss figure sits 7 ps under its 250 ps limit. Both tuning runs stay at 2 ps.

The tuning bench's 2 ps runs and the carry bench's 20 ps runs are ``signoff sim signoff/lane.toml BENCH --corner C --out build/s18_BENCH_C`` on commit 12f6d5a or 97ad714, which differ only in the ring deck. The figure before each slash is the closing run's.

==========================================  ==================  ==================  ==================  ==================
Tuning bench, 1 ps against 2 ps             tt                  ss                  ff                  ss, 0.652 V
==========================================  ==================  ==================  ==================  ==================
Band                                        7 / 7               8 / 8               9 / 9               8 / 8
Frequency at mid code (GHz)                 4.0824 / 4.0817     3.9688 / 3.9680     3.9713 / 3.9707     3.9293 / 3.9285
DAC range below the centre (%)              -36.22 / -36.21     -33.09 / -33.08     -36.09 / -36.08     -33.13 / -33.12
DAC range above the centre (%)              26.69 / 26.67       21.73 / 21.71       26.83 / 26.81       21.66 / 21.64
Charge-pump step, one unit (%)              0.1225 / 0.1225     0.1050 / 0.1050     0.1250 / 0.1249     0.1040 / 0.1039
Charge-pump response (ps)                   115.8 / 116.4       243.1 / 244.0       192.1 / 192.6       29.8 / 30.5
ngspice CPU (s)                             934 / 481           900 / 467           909 / 468           743 / 445
==========================================  ==================  ==================  ==================  ==================

==========================================  ==================  ==================  ==================
Carry bench, 2 ps against 20 ps             tt                  ss                  ff
==========================================  ==================  ==================  ==================
Smallest upper-bit carry (LSB)              0.5628 / 0.5631     0.6488 / 0.6485     0.5453 / 0.5454
DAC span, codes 0 to 960 (mV)               122.82 / 122.82     143.51 / 143.51     119.49 / 119.49
ngspice CPU (s)                             369 / 202           397 / 265           382 / 212
==========================================  ==================  ==================  ==================

A 10 ps carry run at tt read 0.5628 LSB and 122.82 mV in 325 CPU-s (ngspice alone on the closing run's deck, run ``c10``). The ss and ff corners were not run at 10 ps.

CPU a corner
~~~~~~~~~~~~

==========================================  ==============  ==============  ==============
ngspice CPU-s, before / after               tt              ss              ff
==========================================  ==============  ==============  ==============
ring                                        1740 / 902      1697 / 806      1793 / 829
tuning                                      934 / 481       900 / 467       909 / 468
tuning at 0.652 V                           -               743 / 445       -
carry                                       369 / 202       397 / 265       382 / 212
ring, tuning and carry                      3043 / 1585     2994 / 1538     3084 / 1509
dline                                       - / 300         - / 307         - / 266
==========================================  ==============  ==============  ==============

Before is the closing run of commit 78eec92. After is the ring's 4 ps runs above and the ``s18`` runs of the other benches. The data line deck is unchanged but for its CPU line, which the closing run did not have, and its figures came out as in the closing run (runs ``s18_dline_tt``, ``s18_dline_ss``, ``s18_dline_ff``, ngspice CPU in the table). Its reader's cpu_s takes ngspice's total analysis time, which read 743 s in the tt run against 300 CPU-s, so it is not the deck's CPU.

The three benches now take about 1509 to 1585 CPU-s a corner against the 700 we aim at, about half of what they took, and the ss corner adds the tuning bench at 0.652 V (445 CPU-s). The rest is set by the DAC's devices, which cost 14 to 17 ms of CPU a Newton iteration in every deck, and by the cap. The drift row alone needs 11750 points at 4 ps. A larger cap scatters the ff drift into the row, the tuning bench's band search and charge-pump response move at 4 ps, and the carry bench's steps are already set mostly by its tolerance. Fewer devices in the benches or a shorter drift window would change the circuit or the row, so neither was done.


Reset and idle CPU
------------------

Figures in this section are from the reset, reset_runt and idle benches on the schematic. Before is the closing run of commit 78eec92. After is ``signoff sim signoff/lane.toml BENCH --corner C --out build/after/NAME`` on the decks of commit b3d82ae, where the timing deck has not changed since commit 0c0903e and the idle bench since commit 1170d9b, apart from comments. The machine was loaded well past its eight cores for most of these runs, and the runt deck at tt and ss and the idle bench at ss were not run on these decks. The half-cap runs are copies of those decks with the cap alone changed (build/cpu/cpu.toml, run reset_c2_tt, and run idle_c15_tt on the idle deck of commit 24e45dd). They print the CPU at every stop. CPU is the ngspice CPU that each log prints, on a machine shared with other runs.

Where the CPU goes
~~~~~~~~~~~~~~~~~~

Each deck is one transient, and a time point costs about the same wherever it falls. The idle deck's 2006 devices take 3.8 Newton iterations of about 20 ms a point (rusage over its first 2.5 ns), and in the probed reset run a point cost 58 ms inside the stops' stretches against 60 ms overall. The CPU therefore follows the accepted points. The closing run at tt:

==========================================  ============  ============  ============
Figure (tt, commit 78eec92)                 reset         reset_runt    idle
==========================================  ============  ============  ============
simulated time (ns)                         38.7          24.2          28.9
accepted points                             18791         11500         15724
ngspice CPU (s)                             1289          1088          1112
CPU a point (ms)                            68.6          94.6          70.7
power-up and band search (points)           1231          1231          2416
free windows of the trains (points)         1061          353
trains, or entries and restart (points)     16255         9916          13308
points the stops add over the cap           5824          3397
==========================================  ============  ============  ============

- **The cap sets every step that the stops leave.** The timing deck without the stops (ss, commit df2d6f5, run build/signoff/lane.sim.reset) took 99 % of its 12943 points at the 3 ps cap, and its runt deck 99 % of 8133. In the idle deck 87 % of the points sit at the 2 ps cap.
- **The stops cost a third of the reset decks.** Each data edge set 36 stops 2 ps apart. After a stop ngspice starts at a tenth of the gap, so each 2 ps took four or five points, about 136 an edge against 23 at the cap. That is 5824 points over 43 edges, 31 % of the timing deck, and 3397 over 25 edges, 30 % of the runt deck. At ss the timing deck took 18752 points with the stops against 12943 without them.
- **The idle deck is its entries.** The 17 entries and the 3 ns after the last wake hold 85 % of its points, and the power-up and band search the rest.

What was cut
~~~~~~~~~~~~

- **Timing deck, stops 5 ps apart.** The stops through each hold's start still run from 10 to 80 ps after every data edge, now 5 ps apart. After each stop the step starts at a tenth of the gap and at most doubles, so the steps there run from 0.2 to 2.6 ps (ff after run) where they ran from 0.1 to 1.0 ps. The cut ff deck under Time step at ff passed at caps of 2 and 2.5 ps, and every ff edge passed here. An edge now adds about 49 points at ff against 136.
- **Timing deck, 4 ps cap.** With the stops through each hold's start, the 4 ps cap that failed at a data edge before ran at tt, ss and ff.
- **Runt deck, cap and stops as before.** With the timing deck's cap and stops the runt deck stopped on a time step too small at ff at 17.78 ns, 0.68 ns after the last data edge of the ph0 sweep (run runt_ff). It is back at 3 ps with the stops 2 ps apart, as in the closing run.
- **Window stops.** The first ff run of the timing deck at 4 ps went on past the end of its first quarter-nanosecond window and had to be stopped, because a stop on equal time fires only within 3 ULPs. Every window of the three decks now ends on a stop at or after its time, which is cleared once it has fired. The idle deck had missed a stop the same way at ss and 0 °C (Crossed corners).
- **Idle deck, KLU.** Over its first 2.5 ns at tt KLU took 69.4 CPU-s against 79.2 s for the sparse solver, with the same 963 points and 3638 iterations (build/cpu/idle_solver_klu and idle_solver_sparse).
- **Idle deck, cap kept at 2 ps.** At 3 ps the deck ran at tt (799 CPU-s, sparse solver, run idle_tt) and ss (670 CPU-s, KLU, run idle_ss) with every row within 0.25 ps of the 2 ps run, but at ff it stopped on a time step too small at 0.34 ns, under KLU after singular-matrix warnings at the internal drain node of the ck5 clock-pin load (run idle_ff) and under the sparse solver with no warning (build/cpu/idle_ff_sparse). At 2.5 ps the ff run stopped the same way at 28.1 ns, after warnings in the idac (run idle_ff25), and at 4 ps the tt run at 2.73 ns (build/cpu/idle_tt_c4).

The windows, offsets, spacings, settles, circuits and wire loads are unchanged, and every saved vector is read by a measure or by the reader.

Half-cap runs
~~~~~~~~~~~~~

We take a figure as confirmed when the run at half the cap agrees within a tenth of the row's limit. The timing deck at 4 ps (run reset_tt) against 2 ps (run reset_c2_tt), both with the stops 5 ps apart, at tt:

====================================  ======  ======
Figure                                4 ps    2 ps
====================================  ======  ======
band, locked code                     8, 602  8, 595
ring frequency, locked (GHz)          4.0383  4.0368
hold against 5T/8, worst (%)          0.59    0.89
ck1 landing spread, worst train (ps)  0.29    0.27
hold against 5T/8, spacings (%)       0.23    0.53
edges taken of three 1.4 T apart      2       2
data edge to ck1, locked (ps)         331.5   332.2
data edge to hold, longest (ps)       85.7    86.1
narrowest ck pulse (ps)               11.0    11.2
ngspice CPU (s)                       855     1266
====================================  ======  ======

The landing spread agrees within 0.02 ps and the ring within 0.04 %. The hold reads 0.30 points lower at 4 ps, a tenth of its 3 % limit and no better, because the mean hold is 0.54 ps shorter while the period agrees. At tt the hold is longer than 5T/8, so the shorter hold reads in the row's favour. At ss the hold is shorter than 5T/8, and there the 4 ps run reads 2.38 % against 2.26 % in the closing run at 3 ps. The 4 ps cap therefore rests on a marginal confirmation of the hold at tt. No 2 ps run was made at ss or ff, where the hold sits nearest its limit. The timing deck has passed at ff once at 4 ps, and the runt deck's failure there shows how little margin the cap leaves at ff.

The idle deck stays at 2 ps, which a run at 1 ps has still not confirmed. At tt the 1.5 ps run (idle_c15_tt, sparse solver) reads every row within 0.15 ps of the closing run at 2 ps and of the 3 ps run, and the ring within 0.07 %:

==================================  ======  ==================  ======
Figure                              3 ps    2 ps (closing run)  1.5 ps
==================================  ======  ==================  ======
band, locked code                   8, 597  8, 595              8, 595
frequency at the locked code (GHz)  4.0355  4.0365              4.0381
entries that did not stop           0       0                   0
stop order margin (ps)              36.93   36.97               36.99
narrowest clk1g pulse (ps)          491.3   491.4               491.3
narrowest clock pulse (ps)          118.8   118.9               118.9
bias restart (ns)                   0.177   0.176               0.176
ring restart (ns)                   0.287   0.287               0.287
limiter delay shift (ps)            5.94    5.91                5.90
idle supply current (µA)            97.4    97.4                97.4
ngspice CPU (s)                     799     1112                1241
==================================  ======  ==================  ======

CPU
~~~

==============================  =============  =============  =============
ngspice CPU-s, before to after  tt             ss             ff
==============================  =============  =============  =============
reset timing deck               1289 to 855    1248 to 832    1356 to 961
reset runt deck                 1088, not run  1036, not run  1120 to 1069
reset pair (aim 1000)                                         2476 to 2030
idle (aim 600)                  1112 to 994    1038, not run  1110 to 1066
==============================  =============  =============  =============

The timing deck takes 855, 832 and 961 CPU-s at tt, ss and ff, 29 to 34 % less than in the closing run. The runt deck runs as before, so with the closing run's runt figures the pair costs about 1,940, 1,870 and 2,080 CPU-s at tt, ss and ff against the 1,000 aimed at. On the committed runt deck the ff run finished in 1069 CPU-s with every figure of the closing run to the last digit (run runt_ff3). The idle bench gains KLU's share alone. At ff it took 1066 CPU-s against 1110 on a loaded machine and gave every figure of the closing run to the last digit (run idle_ff2). At tt it took 994 CPU-s against 1112, and every figure agrees with the closing run to four digits (run idle_tt2).

What is left is the cap. Every deck takes nearly every step at its cap, so the next cut is a larger cap with the Newton failures at ff mended (the idle deck at 2.5 and 3 ps, the runt deck at 4 ps, the reset decks at 3 ps before the stops), or fewer devices (the idac is 984 of the idle deck's 2006).

Before and after
~~~~~~~~~~~~~~~~

Timing deck (bench reset), after runs reset_tt, reset_ss, reset_ff:

====================================  ==========  =========  ==========  =========  ==========  =========
Figure                                tt, before  tt, after  ss, before  ss, after  ff, before  ff, after
====================================  ==========  =========  ==========  =========  ==========  =========
band, locked code                     8, 597      8, 602     8, 557      8, 561     8, 449      8, 452
ring frequency, locked (GHz)          4.0355      4.0383     4.0517      4.0513     4.0447      4.0434
hold against 5T/8, worst (%)          0.78        0.59       2.26        2.38       2.27        2.10
ck1 landing spread, worst train (ps)  0.43        0.29       0.89        0.82       0.49        0.25
hold against 5T/8, spacings (%)       0.40        0.23       1.97        2.08       1.95        1.86
edges taken of three 1.4 T apart      2           2          2           2          2           2
data edge to ck1, locked (ps)         332.1       331.5      362.6       362.7      313.1       312.6
data edge to hold, longest (ps)       86.0        85.7       107.1       107.2      73.7        73.9
narrowest ck pulse (ps)               12.3        11.0       33.2        34.1       5.0         7.4
ngspice CPU (s)                       1289        855        1248        832        1356        961
====================================  ==========  =========  ==========  =========  ==========  =========

Runt deck (bench reset_runt), after runs runt_ff3:

============================  ==========  ==========  ==========  =========
Figure                        tt, before  ss, before  ff, before  ff, after
============================  ==========  ==========  ==========  =========
band, locked code             8, 597      8, 557      8, 449      8, 449
ring frequency, locked (GHz)  4.0355      4.0517      4.0447      4.0447
narrowest clk1g pulse (ps)    490.6       486.7       490.4       490.4
narrowest cal_pat pulse (ps)  1008.0      1008.5      982.9       982.9
shortest clk1g cycle (ps)     1002.1      1006.4      987.8       987.8
narrowest ck2 pulse (ps)      57.6        58.4        55.9        55.9
narrowest ck pulse (ps)       12.9        18.2        2.6         2.6
hold against 5T/8, worst (%)  0.44        1.97        2.00        2.00
ck1 landing spread (ps)       0.47        0.90        0.37        0.37
ngspice CPU (s)               1088        1036        1120        1069
============================  ==========  ==========  ==========  =========

Idle bench, after runs idle_tt2, idle_ff2:

==================================  ==========  =========  ==========  ==========  =========
Figure                              tt, before  tt, after  ss, before  ff, before  ff, after
==================================  ==========  =========  ==========  ==========  =========
band, locked code                   8, 595      8, 595     8, 554      8, 447      8, 447
frequency at the locked code (GHz)  4.0365      4.0365     4.0522      4.0450      4.0450
entries that did not stop           0           0          0           0           0
stop order margin (ps)              36.97       36.97      42.99       30.86       30.86
narrowest clk1g pulse (ps)          491.4       491.4      487.9       491.4       491.4
narrowest clock pulse (ps)          118.9       118.9      93.5        116.0       116.0
bias restart (ns)                   0.176       0.176      0.171       0.145       0.145
ring restart (ns)                   0.287       0.287      0.533       0.477       0.477
limiter delay shift (ps)            5.91        5.91       4.98        6.38        6.38
idle supply current (µA)            97.4        97.4       72.9        138.0       138.0
ngspice CPU (s)                     1112        994        1038        1110        1066
==================================  ==========  =========  ==========  ==========  =========


Skew bench CPU
--------------

The skew bench has to fit 1000 ngspice CPU-s a corner for nominal devices and seed 1. Each session now marks every stretch of its transient in its log with the phase and the ngspice CPU it took (read from the process's own counters), and prints its totals by phase at the end. Figures below are from design runs of ``signoff sim benches/skew.toml skew --corner C`` on the schematic at a 2 ps cap, on the model files of commit 5348507, with the commits named. The machine carried 11 to 14 runs on 8 cores throughout, so the CPU-s a simulated ns (47 to 66) are higher than on a quiet machine.

Where the CPU went on the nominal draw at tt before the search changed (run ``build/s18/smoke_tt``, commit 02d1176, 16.1 ns, 964 CPU-s):

=============================================  ========  ========
Phase (tt, nominal devices)                    ns        CPU-s
=============================================  ========  ========
ring tuning, four windows on the stale file    4.30      228
full-rate resets (alignment, model's code, 6)  4.28      264
look-ahead for readings                        0.45      38
half-speed resets (mode change, 4)             3.37      222
half-speed jitter, 24 bits of PRBS7            3.70      212
=============================================  ========  ========

Resets cost 58 to 66 CPU-s a ns and the free ring about 53. Each reset takes two or three ring periods (0.5 or 0.75 ns), so the number of resets and of tuning windows sets the cost.

What was cut:

- **Search for the reversal.** The walk moved one code a reset from the crossing-time zero, while the edge sample reverses 5 to 10 ps past it. The search now aims at the code where the residual reaches minus the sampler's lag (7.5 ps until a draw has measured its own). Each reading whose residual is within half a bit bounds the lag and brackets the reversal, outside the bracket the step doubles after each miss, and inside it a guess on a code already read gives way to bisection. It ends on two neighbouring codes that were both fired and read opposite signs, which is rx_cal's pair, and the figure is still the crossing-time residual of the one nearer zero. At tt the full-rate pair took four resets after the model's code and the half-speed pair three, where the earlier walk took a tap reset and eight resets at full rate and six at half speed. A reading outside the lag estimate moves it only to the reading's bound, because moving it to the middle of a wide bracket cost two more resets in the smoke run. Either end of the line still ends the search as cal_fail, and a search that comes back to a code or runs out of its 12 resets fails the bench.
- **No tap reset.** On nominal devices the model file's line table turns the first residual into a code, and the draw's own readings replace it from the second code on. The half-speed table is the full-rate one moved by the measured half section, as before.
- **Seeds start at the nominal draw's pair.** A seed fires first at the nominal draw's kept code in each mode, with the nominal draw's table and lag, and does not read the model's code. Its kept code is still printed with its distance from the model's.
- **Short tuning windows far off.** While the ring is more than 1 % from 4 GHz the next window is 0.5 ns. A short window never accepts the ring. One that reads within 0.05 % is run on to a full 1 ns window first.
- **Look-ahead.** A reset is read from one 10 ps step short of where the mode's last reading came in, in 10 ps steps, so the next reset can take the next ring period. The line's pins now change 20 ps ahead of the next edge rather than 50 ps, because the code acts at the tap muxes, which an edge reaches about 180 ps after it enters the line. At tt a full-rate reset then takes two periods, against three.
- **Step cap.** A 4 ps cap was tried against 2 ps at tt on nominal devices (commit 28584cb and 02d1176, same circuits). The ring at the model's DAC ran at 3.54719 GHz against 3.55566 GHz, the tuned DAC was 706 against 699, and the residual at code 90 read -44.54 against -37.99 ps. The bench stays at 2 ps. A run at 1 ps was not made.

Failures found on the way:

- **Stops stepped over.** A stop at exactly 4.8 ns after one at 4.775 ns was never met, and the session ran on towards its 40 ns end (reproduced on a three-device deck). Every stop now clears the old ones and takes the first time point at or after its time, as the characterisation's sessions do, and a record that ends more than 5 ps past its stop fails the bench.
- **Seed session hung.** The 2959 mismatch lines went to ngspice in one write, and its echo of them filled the pipe back, so neither side moved. No seed had run before. They now go in batches of 200.
- **Edge sample read too early.** Reading the samplers 60 ps after the clock instead of 100 ps would have given two periods a reset at more codes, but at ss the half-speed sample at code 22 read late at 60 ps and early at 100 ps (run ``build/s18/smoke_ss``, commit 83fccec). The read stays at 100 ps.
- **Residual moved with the reset spacing.** At tt the full-rate residual at code 90 read -37.99 ps with 50 ps of lead and three-period resets, and -37.68 ps with 20 ps of lead and two-period resets (runs ``smoke_tt`` and ``tt``). Codes near the pair moved by about 0.3 ps the same way. The two causes were not separated.

Runs on commit 4ef65cb (model files of commit 5348507, since the regenerated ones landed only at 04:30), nominal devices and seed 1:

================================================  =====================  =====================
Figure                                            tt (``build/s18/tt``)  ss (``build/s18/ss``)
================================================  =====================  =====================
model's band, DAC, full-rate and half-speed code  9, 486, 90, 90         6, 445, 50, 50
ring at the model's DAC (%)                       -11.11                 +8.22
tuned DAC, error (%)                              699, -0.013            318, -0.046
full rate at the model's code (ps)                -37.68                 -65.24
full rate, pair and kept code                     68 / 69, keeps 68      19 / 20, keeps 19
full rate, kept residual (ps)                     -4.82                  -7.09
half speed at the model's code (ps)               -33.11                 -59.16
half speed, pair and kept code                    71 / 72, keeps 71      22 / 23, keeps 22
half speed, kept residual (ps)                    -5.71                  -8.10
nominal session, ns and CPU-s                     14.41, 870             14.92, 849
of which tuning, CPU-s                            257 (four windows)     196 (three)
full-rate resets and look-ahead, CPU-s            194                    268
half-speed resets, CPU-s                          203                    190
half-speed jitter, CPU-s                          216                    194
================================================  =====================  =====================

The nominal sessions took 870 CPU-s (tt) and 849 CPU-s (ss). The tt seed session took 677 CPU-s for 10.86 ns. It tuned in four windows (5.3 ns and 329 CPU-s, DAC 699 to 690, 692 and 693) and found each pair from the nominal draw's code in two and three resets: full rate 71 early and 72 late, kept 71 at -4.55 ps, and half speed 73 and 74, kept 73 at -7.21 ps. The tt run printed full_rate_ps 4.82, half_speed_ps 7.21, code margins 56 and 54, the half section +1.37 ps from T/8 and the half-speed jitter 2.59 ps, for 1547 CPU-s in all. The ss seed was stopped in its tuning to free a slot for the regenerated files, so ss printed no figure lines. A corner still needs about 1550 CPU-s against 1000. The rest is in the jitter run (about 200 CPU-s on nominal devices), the half-speed resets, which need three ring periods because a 125 ps pulse leaves the line only about 0.52 ns after its edge, the mode change's 0.7 ns, and tuning windows that miss 0.05 % by less than one DAC step (692 read -0.054 % at tt). The kept rows miss: every kept residual is 4.8 to 8.1 ps, because the edge sample reverses 5 to 10 ps past the crossing-time zero, so the pair that rx_cal's rule keeps sits about one sampler lag from balance.

On the regenerated files rx_logic trains tt to band 9, DAC 485, code 61 in both modes, and ss to band 7, DAC 574, full rate 55 and half speed 88. At tt the ring still ran 11.17 % slow at DAC 485 on the skew deck, and the residual at code 61 read +3.81 ps at full rate and +8.32 ps at half speed. The nominal draw kept the same codes as on the old file, 68 (-4.82 ps, +7 from the model's) and 71 (-5.71 ps, +10), each in two resets. That nominal session took 761 CPU-s for 12.66 ns, 271 of them in the same four tuning windows and 215 in the jitter run (run ``build/s18/tt_new``, commit fa2b56d, stopped in its seed). At ff rx_logic ends training in cal_fail (band_fail 0), so the bench stops before any transistor run (run ``build/s18/ff_new``).

In the closing run of commit 9efefac, with the regenerated parameter files and the bench in CI, the skew bench took 1394 CPU-s at tt (777 nominal, 617 seed 1) and 1292 at ss (822 and 470). It read 4.82 ps (full rate) and 7.21 ps (half speed) at tt and 8.48 and 7.10 ps at ss, and stopped at ff before any transistor run, because rx_logic ends training in cal_fail on the ff file. At ss the model's codes (55 and 88) sit one and two UI from the zero-skew codes, so the search started 79 and 136 ps away and still kept codes 19 to 21 after four resets.

Lane after a wake
-----------------

The lane bench now drives the specification's 20 ps edges as a 20-80 % rise time at every corner, and at ss it also runs a wake case: the lane starts from its idle operating point, idle falls at 1 ns, phase resets run every fourth rising edge until 14 ns, the DAC is held at its trained code, and the thirteen words from 17 to 30 ns are compared. Figures are from design runs of the lane bench (``python3 -m rxlane.lane`` in the corner's signoff environment, schematic, runs in build/exp), from scratch decks of the front end alone or the front end and line, named where they are used, and from the frontend bench. Runs other than ``lanew_old34_ss`` and the frontend bench drove a ramp of 33.3 ps, before the ramp went to 34 ps (last item).

- **Wake case lost 35 of 208 bits at ss.** On the limiter as it was, the lane's own codes (band 8, DAC 532, code 52) gave 35 errors in 208 bits, four phase resets before 14 ns, and pulses as narrow as 6.7 ps in ddp - ddn after the resets (run ``lanew_old34_ss``; 7.9 ps with the 33.3 ps ramp). Started from the active operating point instead, the same case on codes 8, 530 and 53 had no error and a narrowest pulse of 51.5 ps (scratch deck ``case_ss_530_53``). From the idle operating point tt also failed, with 12 errors (``case_tt_idleop``).
- **Cause.** In idle the CTLE output rises to vdd and the park pulls the limiter's inputs ap and an up through the feedback resistors, so after a long idle both sit at about 0.48 V at wake against a trip point of 0.33 V at ss. The wake pulse shorted each feedback resistor through a 2-fin pass gate for as long as late took to fall, 22.5 ns at tt, 30.8 ns at ss and 15.1 ns at ff, since Rwake and Cwake both scale with the passives. The shorted first stage charged the 600 fF couplings with its own 9 µA and sat at low gain, so the limiter lost edges and gave pulses down to 7 ps until the pulse ended, and ap reached the trip point only after about 25 ns (front end alone at ss, ``wake_ss_base2``). The compare window of the case lies inside the pulse at ss.
- **Line code one UI off is not the cause.** With the front end and line alone at ss, code 53 against code 20 narrowed the shortest pulse at the sampler inputs from 51.65 to 51.40 ps and widened the data-dependent spread from 11.7 to 11.9 ps (``fl_ss_20``, ``fl_ss_53``). The CTLE output's shortest pulse was 58.8 ps and the limiter's 57.6 ps.
- **Stronger shorts.** slvt pass gates of 2, 4 and 8 fins let ap follow bp within 10 to 30 mV, but the mean of ap and an still took about 25 ns to reach the trip point, because the stage's own current set the rate, and the stage stayed at low gain for the whole pulse (``wake_ss_s2slvt`` to ``s8slvt``).
- **Inputs switched to a replica.** Switching ap and an to the output of a diode-connected replica, 8 to 32 times one side, brought their mean within 10 mV in 2 to 3 ns, but each coupling capacitor then held the last nanosecond of data as differential charge, and after release the data-dependent spread was 8 to 15 ps against 2 to 7 ps (``wake_ss_ref8`` to ``ref32w``).
- **Common-mode restore.** During the pulse two matched sinks now pull ap and an down until their mean, taken through two 100 kΩ resistors, matches a replica of one side of the first stage. Both sides lose the same charge, so the data's balance on the couplings is kept, and the stage keeps its full gain throughout. Sensing the mean with a transistor on each input let the data's swing bias it, and lvt sinks stayed partly on at the amplifier's low level of about 0.15 V; both let the mean drift 25 mV low over the pulse, which rvt sinks and the resistors cut to a few mV (``wake_ss_cm4``, ``rs42``, ``rs42r``). The first version left the replica's foot, the amplifier's tail and the sense node held by leakage alone between wakes, and the frontend bench, which has no node shunt, lost its operating point. The replica now runs whenever the lane is active (9 µA at tt), is parked in idle as the stage is, and the sense node and the amplifier's inputs are held at fixed levels between wakes.
- **Result.** The front end alone, waking from its idle operating point, passes every edge within 20 ps of its settled delay with a spread under 8 ps from 3 ns after the wake at ss, 1 ns at tt and ff, 4 ns at ss and 0 °C, and 1 ns at ff with the passives at 1.2 (``wake_*_v2``). At ss with the passives at 0.8 and at ff, 105 °C and 0.665 V the spread after the wake equals that of the front end started active (8 to 17 ps and 4 to 9 ps), which is the front end's own data-dependent jitter at those crossings (signoff/pending, crossed_ss_passives_frontend). The lane's wake case at ss then compared 208 bits with no error, nine phase resets before 14 ns and a narrowest pulse of 50.2 ps (run ``lanew_v2_ss``, 33.3 ps ramp). The limiter draws 9 µA more at tt with the replica, and its delay fell by about 1 ps with the shorts' capacitance gone. The frontend bench reads 1.55, 2.04 and 1.38 ps of data-dependent jitter at tt, ss and ff with the 34 ps ramp.
- **Ramp off the half-ps grid.** A ramp of 20 ps / 0.6 puts the driver's PWL corners off the half-ps grid, and the ff lane stopped on a time step too small at 3.45 ns (old limiter) and at 1.21 ns (new limiter), after singular-matrix warnings at MOS-capacitor nodes. Ramps of 33 and 34 ps ran to the end (``ffe_33``, ``ffe_34``). The driver's ramp is 34 ps, 20.4 ps from 20 to 80 %.
