Design review
=============

The lane plan was reviewed before any circuit was drawn, in passes that read only the specification and the plan and worked concrete cases through it by arithmetic. A second set of cases came later from the same kind of reading. Every fault below changed the plan or is listed as open. The status column says what exists now: *covered* means the named bench or test exists and its result is given, *not built yet* means the part or test does not exist and the case stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 25 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - serious
     - A counted edge can land in any of the four edge slots. Forcing the gate stage low can cut a high phase to a few ps, a runt that reaches the clock buffers, samplers and dividers, and each reset moves the ring by up to 2 UI, so clk1g cycles shrink and bits slip. A model that zeroes the phase error at every reset would report clean words while bits still slip.
     - Words are only promised after resets end. The deserialiser's dividers are clocked two stages after the gate stage, the logic is timed for the short cycle, and the model tracks the bit index through every reset.
     - Bench ``reset``: resets at offsets across a whole ring period, narrowest pulse on every phase and on clk1g, bits slipped per reset.
     - clk1g: narrowest pulse 410 ps with resets across a ring period and the hold swept in 1 ps steps at tt (bench ``reset``), the ss reset run is faulted by the bench's own pulse count; half-speed mode and bits slipped per reset are not covered yet
   * - R2
     - serious
     - A hold made of inverters spans 100 to 160 ps over corners against a fixed T/2 of 125 ps. A short hold leaves the ring late after each reset and a long one fires the late phases early at every reset, in lock too.
     - The hold is four replica ring stages biased from ictl and the band bits, so it tracks T/2.
     - Bench ``reset``: where ck1 lands for each offset, and the hold width against T/2.
     - built (replica hold instancing ring_stage), open: see L3 and L4
   * - R3
     - serious
     - Most of the reset latency is set by the locked ring and does not scale with process, while the delay line is all inverters. The mismatch is +45 ps at ss and -31 ps at ff, beyond a fine range of 20 to 30 ps, so the calibration saturates. Ideal switched capacitors also spread the fine step 2.4 times over corners.
     - An 8-tap coarse select trained first, then a 4-bit fine section loaded by FinFET gate capacitance. One code pair per mode.
     - Bench ``dline`` (step and range at each corner); bench ``skew`` (distance of the trained codes from either end).
     - ``dline`` figures in the datasheet; ``skew`` out of CI: its first run on rx_logic's codes at tt stopped on a mismatch draw (doc/design_notes.rst, Lane at its own condition); the lane's trained codes sit at coarse 5 fine 9 (tt), coarse 2 fine 8 (ss) and coarse 0 fine 8 (ff) in the closing run
   * - R4
     - serious
     - A calibration sample every 2 ns with at least 3 ns of loop latency makes a counter that moves on every sample cycle over four codes.
     - The counter moves once per 16 samples by majority and keeps the better code around the first reversal.
     - Logic bench calibration case with the transistor loop latency.
     - covered in the model: logic bench training at tt, ss and ff ends within one fine step of the optimum (train_tt 0.17 ps, train_ss 0.84 ps, train_ff 1.29 ps of residual skew); not with the transistors' loop latency
   * - R5
     - serious
     - Calibrating during band search, about 3 % off frequency, builds a hold error into the code, and resets every eighth edge with that skew induce a 0.8 % offset.
     - Calibration runs again once the loop has locked.
     - Logic bench training on the ss and ff model parameters; the skew rows.
     - covered: logic bench training on the ss and ff parameter sets calibrates both code pairs again once the lane tracks at the data rate
   * - R6
     - minor
     - With the count at four, three calibration samples in four are not reset-aligned and bias the counter.
     - In calibration the edge detector resets on every rising edge.
     - Bench ``reset`` (cal mode); logic bench calibration case.
     - covered: the edge detector resets on every edge in cal (bench ``reset``) and rx_cal takes the reset-aligned edge sample (logic bench)
   * - R7
     - serious
     - With dac held at a model code and one mismatch draw, only the charge pump corrects frequency. A 10 mV offset can move the DAC's MSB by 0.4 to 0.8 % and the lane then slips once per 125 UI.
     - The integral path runs inside the lane deck through d_cosim, and the lane prints the ring's starting frequency error.
     - Bench ``lane``: starting frequency error, bit errors and bits compared.
     - covered at tt: rx_integ runs in the lane deck through d_cosim; the ring starts +0.05 % (tt) and -0.18 % (ss) from 4 GHz, dac 487 to 484 at tt (closing run, bench ``lane``); the ff lane's transient stopped before its figures
   * - R8
     - serious
     - A DAC of ±8 % against bands 10.7 % apart and a search that stops at the first band that does not saturate can leave a code at +7.6 %, and a wake on a slower, hotter ring pins the DAC.
     - Sixteen bands about 6 % apart with a DAC of ±12 %. The search ends on the band whose code is nearest mid-scale inside the middle half. On wake a saturated DAC may step the band once.
     - Model and logic-bench wake cases with the trained code at either edge of the middle half.
     - covered in the logic bench (wake with the held code at the upper edge at ss and the lower edge at ff pass) and in the model bench (codes 256 and 768: 639 and 630 ns at tt, 1019 and 1011 ns at ss, 686 and 519 ns at ff, closing run); ss misses 1000 ns
   * - R9
     - serious
     - Band loads of ideal capacitors spread ±20 % with the passives and take most of the tuning span.
     - Band loads are FinFET gate capacitance.
     - Bench ``ring``: band coverage at each corner.
     - covered: the band loads are FinFET capacitors behind pass gates; 4 GHz sits inside the DAC range at every corner (bench ``ring``)
   * - R10
     - serious
     - At ss, 0.2 % per charge-pump unit with two cycles of latency gives a 10 ps limit cycle, which with random jitter and tracking lag closes a 25 ps eye.
     - 0.1 % per unit, sample to ictl within one ring cycle, CTLE aimed at 0.55 UI at ss.
     - Model jitter tolerance at ss; model unit test of the limit cycle against (2D+1)δ; bench ``tuning`` (cp step and response time).
     - model jitter tolerance at every corner in README's closing run (0.85 UIpp at ff in a model bench run); limit-cycle unit test against (2D+1)δ for D = 1, 2, 3 (tests/test_model_loop.py); charge-pump unit 0.118 % (tt), 0.080 % (ss), 0.122 % (ff) and response within a ring cycle (bench ``tuning``)
   * - R11
     - serious
     - Idle driven from cfg_clk stops the ring before the clk1g logic knows. A stop at a random phase sends a runt toward clk1g, and a carry can land the held code 8 % off.
     - The idle request crosses into clk1g, the codes freeze first, the ring stops on the gate stage's low phase, and a watchdog runs after wake.
     - Logic bench idle at every clk1g phase; transistor stop at 16 ring phases.
     - covered in the logic bench (idle asserted at every clk1g phase, 16 of 16, code enables falling first); transistor stop at 16 ring phases in bench ``idle``: no unstopped entry and a 490 ps narrowest clk1g pulse at tt
   * - R12
     - minor
     - The last reset can leave ck1 14 ps off and the loop pulls back about 1 ps a cycle, so the first compared bits can fail.
     - The lane skips 64 UI after the last reset.
     - Bench ``lane``; CI time recorded.
     - covered
   * - R13
     - minor
     - The clocks, samplers and deserialiser draw less than budgeted, so the active lane may land near 6 mW and 0.7 mW of idle would exceed 10 %.
     - Idle target 0.3 mW, divider of 2 kΩ or more, no self-biased stage at its trip point in idle.
     - Bench ``lane``: idle_power_pct at tt.
     - covered: idle 4.67 % of active at tt (0.0828 mW against 1.772 mW), 4.75 % at ss, bench ``lane`` in the closing run

Second review
-------------

A later reading of the plan found six more cases. Each held for the plan as written. The numbers in the status column come from the block benches named there, run on the schematic at tt unless said.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 25 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - serious
     - Codes trained at 75 °C and held through idle meet a die at 105 °C with 2 % less supply. Once the loop restores T, the hold and gate stage are back at 156 ps but the inverter delay line is about 7 % slower, so every reset lands about 11 ps (0.17 UI) off and early and late votes balance near a 2 % frequency error, beyond what the charge pump corrects. A model that moves only the ring frequency with temperature still passes the wake row.
     - The wake case must use the reset-to-data skew measured on transistors with the held codes at the wake temperature and supply, at the locked frequency. If the row then fails, the sequencer recalibrates during wake.
     - Model wake case with the measured skew; a skew run at the wake condition.
     - built: the model's wake case uses the held codes' reset-to-data skew measured on transistors at 105 °C and 0.98 vdd (+5.08 ps at ff in a model bench run)
   * - S2
     - serious
     - Power-up calibrates only the active mode, so the first change to half-speed mode wakes on a mid code that was never trained, up to 76 ps off, and the votes after each reset have the wrong sign. The skew row measures a calibrated half-speed code and passes.
     - At the locked frequency calibrate both modes before tracking, and calibrate on any mode change whose code pair is not marked trained.
     - Logic-bench mode-change case from power-up.
     - covered: logic bench case mode_change_to_half (half-speed residual 0.063 ps, no PRBS error)
   * - S3
     - serious
     - Resets every fourth edge with rising edges 2, 2, 3 and 3 UI apart come every 10 UI, so one clk1g cycle can hold two resets and last 750 ps (670 ps with the DAC at +12 %) against logic timed at 800 ps.
     - Time the clk1g logic for two resets at the highest ring frequency training can reach (0.67 ns or less).
     - Flow rows with the shorter clk1g period; logic bench with the worst edge spacing.
     - logic bench case two_resets_a_cycle is a listed miss: the band search on the 2-2-3-3 pattern reaches band 0 at ff, where the model's clk1g cycle is 0.475 ns, under 0.67 ns, and the run holds no cycle with two resets; the flow is not built yet
   * - S4
     - serious
     - Trained at 0 °C and left in traffic while the die warms to 105 °C, the ring can drift far beyond the 8 % of headroom around a trained code. The DAC saturates, bits slip, and Track has no way back until the lane is idled from outside.
     - Size the DAC range for the drift within one active session, and on saturation or lost lock in Track mark words invalid and return to pull-in with resets and band steps.
     - Model and logic-bench case that trains cold and tracks to hot.
     - covered in the logic bench (a 12 % drift in track saturates the DAC, the sequencer steps the band and returns to track); the DAC now spans -35.6/+25.6 % at tt and -31.5/+20.0 % at ss and 0.652 V (bench ``tuning``)
   * - S5
     - serious
     - Idle turns off the bias, CTLE tail, charge pump, DAC and limiter, and nothing simulates their restart. Votes taken while the currents settle also pull the DAC off its held code.
     - Simulate idle to wake on transistors at each corner, add the measured settling to wake_ns, and hold the integral path until the currents have settled.
     - Transistor wake bench; model wake case.
     - built: restart measured on transistors (bench ``idle`` at tt: bias 0.093 ns, ring 0.42 ns, limiter 0.18 ns; the model's characterisation: limiter back on the data grid 21.1 ns at tt, 29.7 ns at ss, 13.5 ns at ff) and counted in the model's wake; rx_integ is held for a register-set count after wake
   * - S6
     - minor
     - The two-tap DFE that the specification foresees needs amplitude at the summing node, but the samplers see a limited and delayed signal. Summing at the CTLE output puts each decision 4 UI late.
     - Plan a loop-unrolled DFE with offset slicers at the CTLE output, and reserve the CTLE load and power for it.
     - Architecture change and its review, when the DFE is planned.
     - still open

Review of the first lane
------------------------

The first lane on transistors was read as a designer would read it: netlists, benches and measurement code, one block bench rerun at ss with probes, and the whole CI run repeated on a clean clone. Each case below changed the plan or a bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 25 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - serious
     - At ss the ring's current sources keep 44 mV (NMOS) and 68 mV (PMOS), so the drivers set the delay and ictl hardly tunes. The DAC reaches -9.3/+6.2 %, short of a 7 % wake drift, and a charge-pump unit is 0.06 %.
     - Size the drivers and sources so the sources keep 0.1 V or more at ss and 2 % low supply.
     - Bench ``tuning`` at each corner's own band, also at 0.652 V and 105 °C; the idac_range rows.
     - covered: ring sources keep 0.117 V (tt), 0.108 V (ss at 0.652 V) and 0.121 V (ff), bench ``ring``; DAC range -31.2/+20.1 % at ss and at 0.652 V, bench ``tuning``; every corner in README's closing run
   * - L2
     - serious
     - The ss lane took its codes from a sweep 1.5 to 3 ns after power-up with a 1 ps step cap against the lane's 2 ps, then held the DAC, and the charge-pump unit came from a fixed reference.
     - Characterise from the settled operating point with the lane's own step cap, close rx_integ in the deck, mirror the charge-pump unit from the ring's bias.
     - Bench ``lane`` at every corner; start_freq_error_pct measured in the lane.
     - built: characterisation from the settled bias with the lane's 2 ps cap, rx_integ in the lane deck, charge-pump unit copied from the ring's ictl diode (0.118 % tt, 0.080 % ss, 0.122 % ff a unit, bench ``tuning``); the lane's figures at each corner are in README
   * - L3
     - serious
     - The gate stage's force devices fight its driver while the other stages run on, so a reset just after ph0 rises cuts ph0 and ck1 lands 15 to 38 ps late.
     - The hold stops the gate stage alone: its sources switch off and a parallel device sets its output.
     - Bench ``reset``: 16 offsets, locked and at ±5 %, each corner's own band; ck1 landing spread at most 2 ps.
     - built (gate stage stopped by its sources and a parallel device; the edge detector's set stack charged before every edge), open: ck1 landing spread 2.78 ps (tt) and 7.57 ps (ss), met at ff with 1.77 ps (bench ``reset``, closing run); three recorded attempts in doc/design_notes.rst
   * - L4
     - serious
     - The replica hold misses T/2 by 1.4 to 5.8 %. Its stages lack the ring's phase wire and clock-buffer loads, run at 4/3 of the ring's current density and rest at the rails between resets.
     - Replica stages loaded and biased exactly as the ring's.
     - reset_hold at every corner's own band.
     - built (replica stages instance ring_stage with the ring's loads), open: hold 4.84 % (tt) and 13.58 % (ss) of T/2, met at ff with 1.11 % (bench ``reset``, closing run); three attempts recorded in doc/design_notes.rst; the hold shortens when resets come close together
   * - L5
     - serious
     - Idle cuts the DAC reference in the bias at once, so the ring can stall mid-cycle before the synchronised stop, and a ring that stalls never clocks its stop latch.
     - The charge-pump and DAC references turn off only after the ring has stopped.
     - Bench ``idle``: entry from a running ring at 16 phases, every entry stops, narrowest clk1g pulse, restart times.
     - built: the bias shuts the charge-pump and DAC references on the ring's stopped output; bench ``idle`` at ff: no unstopped entry of 17, stop order margin 32.0 ps, narrowest clk1g pulse 492 ps; tt and ss in README's closing run
   * - L6
     - serious
     - The DAC's 16-fin MSB cell under 10 mV mismatch lands 13 to 51 LSB off at the 511/512 carry, where band search leaves the code, and the lower segment hangs on a 1-fin leg: steps of 0.2 to 1 % against a 0.12 % charge-pump unit.
     - Thermometer-coded upper bits and one matched reference for both segments.
     - Bench ``tuning``: every upper-bit carry with one fixed mismatch draw at every corner.
     - covered: each DAC unit gates its own low-bit parts onto ictl; smallest carry step 0.563 LSB (tt), 0.648 LSB (ss), 0.545 LSB (ff), bench ``carry``
   * - L7
     - minor
     - Every Alexander pair is retimed on ck2 of the next cycle, 315 to 340 ps after its edge sample, so the limit cycle is five steps, not three.
     - Retime each pair three phases after its own last sample.
     - alexander_latency at most 250 ps.
     - covered: alexander_latency 171.7 ps (tt), 188.9 ps (ss), 161.5 ps (ff), bench ``deser``
   * - L8
     - minor
     - In half-speed mode one vote a cycle needs 0.24 % a vote for 0.3 UIpp at 20 MHz, and cp_gain gives at most two units.
     - cp_gain selects one to four units.
     - Bench ``tuning`` at three and four units; half-speed run.
     - built: cp_gain selects one to four units; the tuning bench's per-unit step uses four units up and three down; no half-speed run
   * - L9
     - serious
     - At ff the full-rate codes sit at coarse 7, fine 13, two codes from the top, before the half-speed pair needs 31 ps more.
     - A half section in the delay line and a window with room at ff.
     - Bench ``skew``: each mode's code distance from the ends, three codes or more.
     - built: the line has a half section and two more stages ahead of tap0; rx_cal and the model walk the one code from mid-scale and start once more from the top code when every tap down to code 0 reads late, so the ff lane trained to code 117, ten codes from the top, and ran with no bit error in the closing run of commit 78eec92; the skew bench that prints each mode's distance from the ends is out of CI (signoff/pending, skew_bench); open: with the line 10 % faster than the ff corner file the model's calibration settles 0.3 UI off or fails (a listed miss in tests/test_model_loop.py)
   * - L10
     - serious
     - The lane read d at a fixed strobe 28 ps before clk1g, so a word that changes 10 ps before the edge still read clean, and a word that never arrived was not counted.
     - Time d around every clk1g edge against the logic's setup and hold and count a missing word as 16 errors.
     - Bench ``lane`` and tests/test_lane_words.py.
     - covered: bench ``lane`` (word_check) and tests/test_lane_words.py
   * - L11
     - serious
     - The lane's starting frequency error was the sweep's own residual, 0.02 % or less by construction, and could not show the lane's 0.3 % offset.
     - Measure the ring in the lane over the skip window.
     - Bench ``lane`` at every corner.
     - covered: start_freq_error_pct from ck1 over the skip window, bench ``lane``
   * - L12
     - serious
     - The tuning and reset benches ran at band 8 at every corner (3.24 GHz at ss), so DAC range, charge-pump step, hold error and landing were judged where the lane never runs.
     - Each bench picks the corner's own band and code near 4 GHz.
     - Every clock row at tt, ss and ff.
     - covered: ``ring``, ``tuning``, ``reset`` and ``idle`` search from band 8 over all sixteen bands at each corner
   * - L13
     - serious
     - The ring bench measured single periods 0.3 ns after power-up or a code change, before the bias settles.
     - Start from the bias operating point, settle, average eight periods or more.
     - The ring rows.
     - covered for the ring rows (settled bias, eight periods or more) and the tuning windows
   * - L14
     - minor
     - The measurement tests missed the worst of unequal values in both orders, a weak bit at the end of an eye record, the reset latency, the control-language measures of the decks, and any check that the IP holds no ideal element or that the corners reach 0 and 105 °C.
     - Known-answer cases for each.
     - pytest.
     - covered: worst of unequal values in both orders, weak bits at the end of an eye record, the model's landing and reset measurements (tests/test_model_characterise.py), no ideal element in the IP and corners reaching 0 and 105 °C (tests/test_circuits.py); open: the decks' control-language measures as known-answer cases
   * - L15
     - minor
     - signoff/pending lacked the stop bench, R1 and R2 at ss, ff and half speed, and the runt on the ck phases, and one figure there was not the one the bench printed.
     - Keep the list complete and true.
     - signoff/pending, read at each landing.
     - signoff/pending rewritten from the closing run
   * - L16
     - minor
     - CI installed nothing through apt, the README did not list signoff, ngspice with OSDI and the PDK, decks held machine paths and documents were cited by file name.
     - Install, list, take the kit from $PDK_ROOT, cite by title and section.
     - A clean-clone CI run.
     - covered: .ci/run installs its apt packages, README lists the tools, decks take the kit from $PDK_ROOT
   * - L17
     - serious
     - The lane costs 6 CPU-s a UI because the step cap sets nearly every step, and CI took 33 minutes before the model, skew, logic and flow existed.
     - Check the cap against a run at half of it, shorten the characterisation, record CPU per bench.
     - CI time recorded.
     - open: the characterisation costs about 1500 CPU-s a corner in the lane bench and 2000 to 2500 in the model bench (plan 240); the lane transient about 6 CPU-s a UI; CPU per bench and CI time in README
   * - L18
     - serious
     - At a fixed band, code and ictl the ring keeps slowing: -0.46 % from 1.5 to 30 ns at ss and still speeding up, and the same in the lane at every corner once the resets end. This, not the bias, was the ss lane's offset. The band loads' channels float when switched off and charge by gate leakage, so the frequency depends on history, which also breaks a wake after a long idle. The same runs read 0.135 % lower at a 2 ps cap than at 1 ps.
     - Band loads with a defined off state, and one step cap for a characterisation and the run that uses it.
     - Bench ``ring`` at every corner: frequency at a fixed code at 2, 10 and 40 ns within 0.05 %, the same after a stop and restart, and the same code at the lane's cap and at half of it.
     - covered: drift 0.0011 % (tt), 0.0009 % (ss), 0.0018 % (ff) from 2 to 40 ns, the same after a restart, 2 ps against 1 ps -0.06 to -0.09 %, bench ``ring``

Review of the changed plan
--------------------------

The plan changed after the first lane's review. A reading of the changed plan against the specification, the limits and the first lane's results found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 25 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - A1
     - serious
     - Gating all four stages at once drops ph2 at the hold edge, so a hold just after ck2 rises sends a ck2 pulse as short as the delay into the dividers, about 60 times a microsecond during pull-in, and series gates take headroom the ring lacks at ss.
     - Stop only the gate stage, by its sources and a parallel device; stages 1 to 3 carry the stop to ph2.
     - Bench ``reset`` with the hold swept in 1 ps steps after ck2 and ph0 rise: narrowest ck2, clk1g and cal_pat pulses and ck1 landing.
     - built: only the gate stage stops; with the hold swept in 1 ps steps the narrowest clk1g pulse is 432.6 ps and cal_pat 883.9 ps at ss, ck2 21.7 ps (printed), bench ``reset``; every corner in README's closing run
   * - A2
     - serious
     - At 0.5 LSB a ns the integral path needs 560 ns for a 7 % wake drift, and with a recalibration the wake ends past 1 µs.
     - A pull-in gear of 8 LSB a ns while resets run; the wake time counts restart, pull-in, recalibration and pull-in.
     - Model wake case at ss and ff with the held-code skew at 105 °C and 0.98 vdd, printing the time in each phase.
     - built in rx_integ (gear 4, 2 and 0.5 LSB a cycle stepped down with the reset interval) and in the model; the model bench prints the wake time in restart, code check, recalibration and pull-in (ff: 13.5, 48.5, 388 and 324 ns in a model bench run)
   * - A3
     - serious
     - In the lane, rx_integ at 0.5 LSB a ns moves 0.14 % by the end of the compare window against 0.2 to 0.3 % needed at ss.
     - The pull-in gear, stepped down with the reset interval before the resets end.
     - The lane prints its starting frequency error and dac when the resets end and at the end of the compare window.
     - built: the lane prints its starting frequency error and dac when the resets end and at the end of the compare window (bench ``lane``)
   * - A4
     - serious
     - With the hold retuned the full-rate code needs 3 to 4 ps past the top of the line at ff, and an inverter half section gives 24 ps at ff against a 31.25 ps ring stage.
     - Move the line's window up and make the half section a replica ring stage biased from ictl and the band bits.
     - Bench ``skew`` at ff: each mode's code distance from the ends.
     - built: half section a held replica stage, its p input from a NOR with halfb and its n input from a NAND with half, resting in the state the hold sets; the skew bench's first run on trained codes read 44.0 ps against 31.1 ps for T/8 at tt (design run, out of CI)
   * - A5
     - serious
     - Track recovery on PRBS errors trips on every payload that is not PRBS, so live traffic relocks for ever.
     - Count PRBS errors only with the checker enabled; in service recover on DAC saturation or a vote imbalance over more than 25 ns.
     - Logic-bench track case with 10 µs of other payload: no lost lock.
     - covered: logic bench case random_payload_track, 10 µs of random payload with the checker on, no cycle out of track

Review of the closed loop
-------------------------

The lane with its logic, model and parameter files was read as built (netlists, benches, model and logic), and short decks of the data line and the reset path were run at ss. Each case changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 25 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - V1
     - serious
     - The switched-load fine section hung about 90 fins of gate load on each fine node behind a 2-fin inverter. At ss its edges took 38 to 48 ps, an isolated bit died at the second fine node, and the ss lane lost 25 of 160 bits. The line bench never sent an isolated bit.
     - A two-tap interpolator between adjacent taps, with the same drive and load at every code.
     - Bench ``dline`` on a PRBS7 segment at every corner (edges passed, narrowest swing at every node); the lane at ss.
     - covered: bench ``dline`` passes all 24 edges of its PRBS7 segment at tt, ss and ff and at ss and 0 °C and ff, 105 °C and 0.665 V, narrowest swing 94.3 % of vdd at ss; the lane met prbs_errors at tt, ss and ff with two phase resets in its reset window at each corner (lane bench on commit fa65a10)
   * - V2
     - serious
     - The ff lane stopped at 8.48 ns (time step too small) after singular matrices at a load cell with drain and source on a code net, and the lane deck had no node shunt.
     - The interpolator has no such cell; every deck carries a 1 TΩ node shunt.
     - The lane at ff.
     - covered: the lane at ff ran to its end with no bit error in the closing run of commit 78eec92; the lane and characterisation decks carry the shunt
   * - V3
     - serious
     - The model took the line single-ended into gate loads, the reset latency as a median over a reset train with a light clock load, the line as a straight fit of four points and the half section as exactly T/8. The skew deck reads the differential crossing at real samplers after one reset on an aligned ring, and codes trained on the model left -12.9 ps (full rate) and -19.1 ps (half speed) at tt.
     - Characterise the line and the latency the way the skew deck measures them, the line as a table of every code and the half section as measured.
     - Skew rows at every corner in CI.
     - not built yet: the line and latency are characterised as before; the skew bench's design runs found the model's code 55 to 60 codes from the kept code, with parameter files from an earlier line (signoff/pending, skew rows)
   * - V4
     - serious
     - The skew bench held the DAC for every mismatch draw, while a draw moves the ring's period from 221 to 270 ps at one code, so the draws read -7.2, -64.0 and +21.8 ps and one gave no clock edge.
     - Retune the DAC (and band) of each draw to 4 GHz within 0.05 % from short free-ring runs, then read the residual at the code that rx_cal's rule keeps.
     - Skew rows on a fixed draw in CI and five seeds by ``make skew-seeds``.
     - built in bench ``skew``, which runs in CI from commit d279b3e: each draw is retuned to 4 GHz within 0.05 %, and the kept code is found by a search for the edge sample's sign change; a design run at tt took 1,547 CPU-s for nominal devices and seed 1, against 1,000, at ff rx_logic does not train on the ff file, and ``make skew-seeds`` has not been run (signoff/pending)
   * - V5
     - serious
     - With a hold of T/2 the stop reaches φ3 only after the force delay and three stage delays, so at ss a late hold released φ3 still part way up and ck1 landed over 3.0 ps (row limit 2 ps).
     - A hold of five replica stages (5T/8), the line's window moved up by T/8, and clk1g's timing read again with the longer hold.
     - Bench ``reset``, landing row at ss and ff.
     - covered: bench ``reset`` reads the landing at 0.43 ps (tt), 0.89 ps (ss) and 0.49 ps (ff) in the closing run of commit 78eec92; the ff decks finish with stops every 2 ps through each hold's start; the ff lane trains to code 117 with the walk restarted from the top code
   * - V6
     - serious
     - The hold was four replica stages less two lag inverters, and the gate delays move about 25 % over the corners while the locked stage does not, so the hold was 7.6 to 7.8 % short at ss.
     - Take both hold edges from equivalent replica outputs through identical gates, so fixed gate delays cancel.
     - Bench ``reset``, hold row at every corner.
     - covered: both edges come from r1p and r6n through identical tap inverters and one NOR; hold within 0.78 % (tt), 2.26 % (ss) and 2.27 % (ff) of 5T/8, bench ``reset`` in the closing run of commit 78eec92
   * - V7
     - serious
     - The reset bench spaced resets by 1.4 T + kT/16, so most fell under the lane's own minimum of about 2.5 T and offset and spacing moved together, widening the landing spread from 3.0 to 6.8 ps.
     - Scan offsets at one fixed gap of 2.5 T, check spacing apart from 2.5 T to 8 T, and keep 1.4 T as a separate check in neither row.
     - Bench ``reset``.
     - covered: bench ``reset`` scans offsets at 2.5 T, checks spacings of 2.5 to 8 T apart (0.40 % tt, 1.97 % ss, 1.95 % ff in design runs of commit 309147a) and prints the 1.4 T check; the detector runs with cal set there, and the count by four and by eight is exercised by bench ``edge_count`` (row reset_count)
   * - V8
     - serious
     - The replicas had a mirror of their own, so two independent mirror pairs gave about 7 % sigma of hold at 10 mV, an offset of about ±27 ps at 3 sigma that the loop cannot absorb.
     - Replicas on the ring's own bias nets with decoupling, and fixed-seed draws with the DAC retuned in the clock benches.
     - Skew rows over five seeds; ring and reset draws.
     - built in the circuit (replicas on ictl and vbp with 16 fins of decoupling); the clock benches' seed draws are not built yet
   * - V9
     - serious
     - The model's sequencer was a Python copy of rx_seq that had drifted from it, so the wake row measured a sequence the logic does not have.
     - The model bench runs rx_logic in Icarus against the model's plant for every row.
     - Bench ``model`` at every corner.
     - not built yet (signoff/pending)
   * - V10
     - serious
     - A wake that never reached error-free words returned the run's length, so a wake slipping to its last word printed 973 ns.
     - A wake with no error-free words fails its row, and every wake runs to 1000 ns plus a 200 ns tail.
     - Model unit test with a plant that never recovers.
     - not built yet (signoff/pending)
   * - V11
     - serious
     - Band search stepped only on DAC saturation, and with resets holding the phase the DAC stalls mid-range, so training from band 0 or 15 never left it. On a 2-2-3-3 pattern the ff search ran to band 0.
     - PRBS7 training data, and band steps by the transition count against clk1g with resets off.
     - Logic-bench training from bands 0 and 15 at tt, ss and ff.
     - not built yet (signoff/pending)
   * - V12
     - serious
     - two_resets_a_cycle passed once the state was CALIBRATE or FAIL, which rx_seq reaches on its first band, so it could not fail.
     - The case must end in track with a clean PRBS run, and two resets in one clk1g cycle are counted in a case of their own.
     - Bench ``logic``.
     - not built yet; two_resets_a_cycle is a listed miss (signoff/pending)
   * - V13
     - serious
     - The held code's skew at the wake condition is structural (the line's inverter delay slows about 5 % while the ring-timed latency stays), 9.6 ps on transistors, and the recalibration then took about 20 moves and the ss wake 1017 ns.
     - Walk from the held code in the direction the code check saw, with a budget under 600 ns.
     - Model wake at every corner with the time in each phase.
     - not built yet; wake misses at ss (signoff/pending)
   * - V14
     - serious
     - CI took 100 minutes on 8 cores. Decks powered up once per window, reset and idle kept small caps, the lane deck had no shunt and ran 356 UI for 160 bits, and the longest benches were submitted last.
     - The plan's CPU budget: one power-up per condition, caps checked at half, wire loads on every node, the shunt, a shorter lane, the longest chains first.
     - CI time and CPU per bench recorded.
     - open: the lane runs 292 UI with the shunt, its idle deck at tt only and beside its transient, the characterisation shares one power-up among the ring's windows, the idle deck wires every node, every bench prints its CPU, and the ring, tuning, carry and reset timing decks run at caps that a run at half of them was compared with; the closing run of commit 9efefac took 77 minutes and 34,962 CPU-s with the skew bench in it, but a corner still costs about 11,000 CPU-s against 6,000 and the reset timing deck's cap reads its hold 0.30 points under its half-cap run at tt (signoff/pending, ci_time, reset_cap_confirmation)
   * - V15
     - moderate
     - The jitter tolerance of 0.75 to 0.80 UIpp counted a slip whenever tracked jitter crossed a boundary of the clean bit grid.
     - Judge slips on the jittered boundaries or by the PRBS checker.
     - Model unit test with a loop of known tolerance.
     - not built yet (signoff/pending)
   * - V16
     - minor
     - The reset test sampled the outputs once, four cycles after release.
     - Check every output at every edge from release for a fixed count.
     - logic.reset_unknown_outputs.
     - not built yet (signoff/pending)
   * - V17
     - minor
     - The stopped ring's gate stage conducted 92.8 µA at tt between its halves through source rails shared by both sides.
     - Split the source rails per side in every stage.
     - Lane idle_power at tt.
     - open: split rails with 12-fin ties met every ring row at tt and cut the held stage to 46.6 nA, but moved the bands by 2.6 to 4.3 % and were not run at ss and ff, so they were not taken into the lane (signoff/pending)
   * - V18
     - minor
     - The logic bench read parameter files fitted on an earlier clock core.
     - Parameter files written by the model bench's generator, each naming the circuits' commit, regenerated with every circuit change.
     - Bench ``logic``.
     - covered: model/corners holds files that python3 -m model.generate wrote at tt, ss and ff on the circuits of commit fa65a10, each naming that commit; the line in them is still the bench's straight fit (V3), and rx_logic ends training on the ff file in cal_fail (signoff/pending, lane:spec:logic_failures)
   * - V19
     - minor
     - rx_logic's idle was an AND of a clk1g and a cfg_clk signal.
     - A synchroniser, or a timing exception for the flow.
     - The flow.
     - not built yet (signoff/pending)
   * - V20
     - serious
     - At ss the limiter's 31 ns wake pulse lost edges, and the wake case 35 of 208 bits.
     - Matched sinks return the common mode to a replica within 3 ns.
     - Lane wake case, ss.
     - covered, 0 of 208

Review of the second change
---------------------------

The changed plan was read once more against the specification, the limits and the lane's measured figures, with cases worked by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 25 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - B1
     - serious
     - At the interpolator's ff step of about 0.94 ps, six single-code moves cover 5.6 ps of about 11.5 ps of held-code skew, and the ring at the held code runs 1.9 to 3.1 % fast, which moves the latency by 3.6 to 5.8 ps if the walk comes first.
     - At wake, first bring the ring within about 0.1 % by the transition count and a dac preset, then walk two codes a move until the sign reverses and settle by one, at most eight moves.
     - Model and logic-bench wake cases at every corner, one with 12 ps of held skew at the ff step.
     - not built yet (signoff/pending)
   * - B2
     - serious
     - PRBS7 bits any distance apart differ in 64 of 127 cases, so 16 data samples from a slow ring always hold 8.06 transitions and band 15 reads as on frequency.
     - Count over the 32 interleaved d and e samples, which read 8.06/(1 + x) on either side.
     - A known-answer count at -12 % and +12 %, and training from bands 0, 12 and 15 at every corner.
     - not built yet (signoff/pending)
   * - B3
     - serious
     - The budget summed to more than it stated, and 230 UI cannot hold alignment, the 64 UI skip, 128 bits and a word of latency.
     - 6,000 CPU-s a corner plus 3,000 for the logic, flow and faults; the lane deck under 2,600 devices and about 256 UI; the long sweeps as make targets.
     - CI prints the CPU of each bench a corner.
     - open: the lane deck holds about 3,770 devices against 2,600, and the budget is not met bench by bench (signoff/pending, lane_device_budget and ci_time)
   * - B4
     - serious
     - A 1.5-sigma draw of the hold puts the transistor optimum about eight codes from the model's code at the ff step, so votes at the model's code and one either side all read one sign.
     - Turn the residual of one reset into codes by the transistor line table, then confirm the kept code and one neighbour.
     - A known-answer case with a ten-code offset; the bench prints each draw's kept code and its distance from the model's.
     - built in bench ``skew``: the residual by the line table and the sampler's lag aims a search for the edge sample's sign change, which ends on two neighbouring codes both fired; tests/test_skew.py converts a synthetic ten-code offset and covers the search; in the closing run of commit 9efefac the kept codes sat +7 to +12 codes from the model's at tt and -35 to -67 at ss, and ff did not train
   * - B5
     - minor
     - Eight taps give seven intervals, so the top coarse code has no upper tap.
     - Nine taps for eight intervals.
     - Bench ``dline``, monotonic over all 128 codes.
     - covered: nine taps; bench ``dline`` reads the smallest step at a tap boundary as 0.50 (tt), 0.51 (ss) and 0.39 ps (ff)
