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
     - covered: narrowest clk1g pulse 441 ps (tt), 522 ps (ss), 399 ps (ff); narrowest clock pulse after a reset 21 ps at tt, on the ck phases only; up to 2 UI moved per reset
   * - R2
     - serious
     - A hold made of inverters spans 100 to 160 ps over corners against a fixed T/2 of 125 ps. A short hold leaves the ring late after each reset and a long one fires the late phases early at every reset, in lock too.
     - The hold is four replica ring stages biased from ictl and the band bits, so it tracks T/2.
     - Bench ``reset``: where ck1 lands for each offset, and the hold width against T/2.
     - covered, open: hold misses T/2 by 4.3 % (tt), 1.4 % (ss), 5.8 % (ff); ck1 landing spreads 19.7 ps at tt against 2 ps
   * - R3
     - serious
     - Most of the reset latency is set by the locked ring and does not scale with process, while the delay line is all inverters. The mismatch is +45 ps at ss and -31 ps at ff, beyond a fine range of 20 to 30 ps, so the calibration saturates. Ideal switched capacitors also spread the fine step 2.4 times over corners.
     - An 8-tap coarse select trained first, then a 4-bit fine section loaded by FinFET gate capacitance. One code pair per mode.
     - Bench ``dline`` (step and range at each corner); bench ``skew`` (distance of the trained codes from either end).
     - ``dline`` covered: fine step 2.79 ps at ss and 1.72 ps at ff, fine range beyond a tap 5.2 codes or more; ``skew`` not built yet. At ff the lane's own sweep chose coarse 7, fine 13, near the top of the range
   * - R4
     - serious
     - A calibration sample every 2 ns with at least 3 ns of loop latency makes a counter that moves on every sample cycle over four codes.
     - The counter moves once per 16 samples by majority and keeps the better code around the first reversal.
     - Logic bench calibration case with the transistor loop latency.
     - not built yet
   * - R5
     - serious
     - Calibrating during band search, about 3 % off frequency, builds a hold error into the code, and resets every eighth edge with that skew induce a 0.8 % offset.
     - Calibration runs again once the loop has locked.
     - Logic bench training on the ss and ff model parameters; the skew rows.
     - not built yet
   * - R6
     - minor
     - With the count at four, three calibration samples in four are not reset-aligned and bias the counter.
     - In calibration the edge detector resets on every rising edge.
     - Bench ``reset`` (cal mode); logic bench calibration case.
     - edge detector covered, logic not built yet
   * - R7
     - serious
     - With dac held at a model code and one mismatch draw, only the charge pump corrects frequency. A 10 mV offset can move the DAC's MSB by 0.4 to 0.8 % and the lane then slips once per 125 UI.
     - The integral path runs inside the lane deck through d_cosim, and the lane prints the ring's starting frequency error.
     - Bench ``lane``: starting frequency error, bit errors and bits compared.
     - starting error printed; d_cosim of the integral path not built yet
   * - R8
     - serious
     - A DAC of ±8 % against bands 10.7 % apart and a search that stops at the first band that does not saturate can leave a code at +7.6 %, and a wake on a slower, hotter ring pins the DAC.
     - Sixteen bands about 6 % apart with a DAC of ±12 %. The search ends on the band whose code is nearest mid-scale inside the middle half. On wake a saturated DAC may step the band once.
     - Model and logic-bench wake cases with the trained code at either edge of the middle half.
     - not built yet
   * - R9
     - serious
     - Band loads of ideal capacitors spread ±20 % with the passives and take most of the tuning span.
     - Band loads are FinFET gate capacitance.
     - Bench ``ring``: band coverage at each corner.
     - covered: 4 GHz at 0.45 (tt, band 7), 0.43 (ss, band 3), 0.46 (ff, band 10) of the DAC range
   * - R10
     - serious
     - At ss, 0.2 % per charge-pump unit with two cycles of latency gives a 10 ps limit cycle, which with random jitter and tracking lag closes a 25 ps eye.
     - 0.1 % per unit, sample to ictl within one ring cycle, CTLE aimed at 0.55 UI at ss.
     - Model jitter tolerance at ss; model unit test of the limit cycle against (2D+1)δ; bench ``tuning`` (cp step and response time).
     - ``tuning`` covered, model not built yet
   * - R11
     - serious
     - Idle driven from cfg_clk stops the ring before the clk1g logic knows. A stop at a random phase sends a runt toward clk1g, and a carry can land the held code 8 % off.
     - The idle request crosses into clk1g, the codes freeze first, the ring stops on the gate stage's low phase, and a watchdog runs after wake.
     - Logic bench idle at every clk1g phase; transistor stop at 16 ring phases.
     - not built yet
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
     - covered: idle 8.3 % of active at tt (0.141 mW against 1.70 mW)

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
     - not built yet. The delay line's coarse step moves from 17.3 ps at tt to 23.7 ps at ss (bench ``dline``), so the drift is real.
   * - S2
     - serious
     - Power-up calibrates only the active mode, so the first change to half-speed mode wakes on a mid code that was never trained, up to 76 ps off, and the votes after each reset have the wrong sign. The skew row measures a calibrated half-speed code and passes.
     - At the locked frequency calibrate both modes before tracking, and calibrate on any mode change whose code pair is not marked trained.
     - Logic-bench mode-change case from power-up.
     - not built yet
   * - S3
     - serious
     - Resets every fourth edge with rising edges 2, 2, 3 and 3 UI apart come every 10 UI, so one clk1g cycle can hold two resets and last 750 ps (670 ps with the DAC at +12 %) against logic timed at 800 ps.
     - Time the clk1g logic for two resets at the highest ring frequency training can reach (0.67 ns or less).
     - Flow rows with the shorter clk1g period; logic bench with the worst edge spacing.
     - not built yet
   * - S4
     - serious
     - Trained at 0 °C and left in traffic while the die warms to 105 °C, the ring can drift far beyond the 8 % of headroom around a trained code. The DAC saturates, bits slip, and Track has no way back until the lane is idled from outside.
     - Size the DAC range for the drift within one active session, and on saturation or lost lock in Track mark words invalid and return to pull-in with resets and band steps.
     - Model and logic-bench case that trains cold and tracks to hot.
     - not built yet. The DAC now spans -12.5 % to +9.3 % at tt and -9.3 % to +6.2 % at ss (bench ``tuning``), which is short of the plan already.
   * - S5
     - serious
     - Idle turns off the bias, CTLE tail, charge pump, DAC and limiter, and nothing simulates their restart. Votes taken while the currents settle also pull the DAC off its held code.
     - Simulate idle to wake on transistors at each corner, add the measured settling to wake_ns, and hold the integral path until the currents have settled.
     - Transistor wake bench; model wake case.
     - not built yet. Scratch runs at tt gave about 1 ns for the bias, 126 ps for the ring to restart and 25 ns (35 ns at ss) for the limiter's input coupling to recover.
   * - S6
     - minor
     - The two-tap DFE that the specification foresees needs amplitude at the summing node, but the samplers see a limited and delayed signal. Summing at the CTLE output puts each decision 4 UI late.
     - Plan a loop-unrolled DFE with offset slicers at the CTLE output, and reserve the CTLE load and power for it.
     - Architecture change and its review, when the DFE is planned.
     - still open
