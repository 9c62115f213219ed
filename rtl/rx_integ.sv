// Integral path of the CDR: Alexander votes, DAC accumulator, reset interval and lock detect.
`timescale 1ps / 1ps

module rx_integ #(
    parameter int LOCK_WINDOW = 32,   // cycles a lock window
    parameter int SETTLE_WINDOWS = 2, // good windows at interval four before settled
    parameter int SAT_DWELL = 32,     // cycles at an end before sat_hi or sat_lo
    parameter int LOST_CYCLES = 26,   // imbalance count for lost lock, just over 25 ns
    parameter int WRAP_STEP = 32,     // half LSBs a slip with the resets off
    parameter int QUIET_CYCLES = 256, // cycles without resets or slips before lost lock counts
    parameter int STEADY_CYCLES = 48,
    parameter int DENSITY_CYCLES = 1024 // cycles a transition-density window
) (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic [15:0] d,
    input  logic [15:0] e,
    input  logic        half,
    input  logic        rst_en,       // resets running in the lane
    input  logic        hold,
    input  logic        restart,      // lock detector back to interval four and full gear
    input  logic        advance,      // let the lock detector step on towards the end of resets
    input  logic        load,
    input  logic [9:0]  dac_preset,
    output logic [9:0]  dac,
    output logic [9:0]  dac_mean,     // dac averaged over the last lock window
    output logic        sel8,
    output logic        settled,
    output logic        lock,
    output logic        sat_hi,
    output logic        sat_lo,
    output logic        lost,
    output logic        steady,       // resets off and no slip for STEADY_CYCLES
    output logic        fast,         // too few data transitions a sample for the data rate
    output logic        dense,        // a whole density window seen, and neither fast nor slow
    output logic        slow          // edge samples unlike both of their data bits: bits skipped
);

    // INPUT REGISTERS
    logic [15:0] d_q, e_q;
    logic        d_last, e_last, d_odd_last;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            d_q <= '0;
            e_q <= '0;
            d_last <= 1'b0;
            e_last <= 1'b0;
            d_odd_last <= 1'b0;
        end else begin
            d_q <= d;
            e_q <= e;
            d_last <= d_q[15];
            e_last <= e_q[15];
            d_odd_last <= d_q[14];
        end
    end

    // VOTES
    // A transition whose edge sample already shows the new bit means the clock is late, so
    // the ring must speed up (larger dac is faster).
    logic [16:0] bits;
    logic [15:0] edges;
    logic [8:0]  half_bits;
    logic [7:0]  half_edges;
    logic [15:0] late, early;
    logic [15:0] odd;                 // edge sample unlike both data bits around it
    logic [4:0]  late_count, early_count;
    logic [4:0]  transitions;
    logic [4:0]  odd_count;

    assign bits = {d_q, d_last};
    assign edges = {e_q[14:0], e_last};
    assign half_bits = {d_q[14], d_q[12], d_q[10], d_q[8], d_q[6], d_q[4], d_q[2], d_q[0], d_odd_last};
    assign half_edges = {d_q[13], d_q[11], d_q[9], d_q[7], d_q[5], d_q[3], d_q[1], d_last};

    always_comb begin
        late = '0;
        early = '0;
        odd = '0;
        if (half) begin
            for (int k = 0; k < 8; k++) begin
                late[k] = (half_bits[k] != half_bits[k + 1]) && (half_edges[k] == half_bits[k + 1]);
                early[k] = (half_bits[k] != half_bits[k + 1]) && (half_edges[k] == half_bits[k]);
                odd[k] = (half_bits[k] == half_bits[k + 1]) && (half_edges[k] != half_bits[k]);
            end
        end else begin
            for (int k = 0; k < 16; k++) begin
                late[k] = (bits[k] != bits[k + 1]) && (edges[k] == bits[k + 1]);
                early[k] = (bits[k] != bits[k + 1]) && (edges[k] == bits[k]);
                odd[k] = (bits[k] == bits[k + 1]) && (edges[k] != bits[k]);
            end
        end
        late_count = '0;
        early_count = '0;
        transitions = '0;
        odd_count = '0;
        for (int k = 0; k < 16; k++) begin
            late_count = late_count + 5'(late[k]);
            early_count = early_count + 5'(early[k]);
            odd_count = odd_count + 5'(odd[k]);
        end
        if (half) begin
            for (int k = 0; k < 8; k++)
                transitions = transitions + 5'(half_bits[k] != half_bits[k + 1]);
        end else begin
            for (int k = 0; k < 16; k++)
                transitions = transitions + 5'(bits[k] != bits[k + 1]);
        end
    end

    logic vote_up, vote_down, vote_mixed;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            vote_up <= 1'b0;
            vote_down <= 1'b0;
            vote_mixed <= 1'b0;
        end else begin
            vote_up <= late_count > early_count;
            vote_down <= early_count > late_count;
            vote_mixed <= late_count >= 5'd2 && early_count >= 5'd2;
        end
    end

    // SLIP DETECT
    // With the resets off, a ring more than about 0.2 % off slips whole UIs, and the bang-bang
    // votes then average out. A run of late votes, an edge sample unlike both of its data
    // bits, then a run of early votes marks one slip of a slow ring (the clock fell a UI
    // behind); the reverse marks a fast one. Runs of two votes on either side keep the phase
    // dither of a locked loop from counting. Each slip moves the dac by WRAP_STEP.
    logic       last_late, last_valid, last_odd, last_candidate, last_candidate_slow;
    logic [1:0] last_run;
    logic       scan_late, scan_valid, scan_odd, scan_candidate, scan_candidate_slow;
    logic [1:0] scan_run;
    logic [3:0] slow_count, fast_count;
    logic [3:0] slips_slow, slips_fast;

    always_comb begin
        scan_late = last_late;
        scan_valid = last_valid;
        scan_odd = last_odd;
        scan_run = last_run;
        scan_candidate = last_candidate;
        scan_candidate_slow = last_candidate_slow;
        slow_count = '0;
        fast_count = '0;
        for (int k = 0; k < 16; k++) begin
            if (late[k] || early[k]) begin
                if (scan_valid && late[k] == scan_late) begin
                    if (scan_run != 2'd2)
                        scan_run = scan_run + 2'd1;
                    if (scan_candidate && scan_run == 2'd2) begin
                        slow_count = slow_count + 4'(scan_candidate_slow);
                        fast_count = fast_count + 4'(!scan_candidate_slow);
                        scan_candidate = 1'b0;
                    end
                end else begin
                    scan_candidate = scan_valid && scan_odd && scan_run == 2'd2;
                    scan_candidate_slow = scan_late;
                    scan_late = late[k];
                    scan_valid = 1'b1;
                    scan_run = 2'd1;
                end
                scan_odd = 1'b0;
            end else if (odd[k]) begin
                scan_odd = 1'b1;
            end
        end
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            last_late <= 1'b0;
            last_valid <= 1'b0;
            last_odd <= 1'b0;
            last_run <= '0;
            last_candidate <= 1'b0;
            last_candidate_slow <= 1'b0;
            slips_slow <= '0;
            slips_fast <= '0;
        end else begin
            last_late <= scan_late;
            last_valid <= scan_valid && !rst_en;
            last_odd <= scan_odd && !rst_en;
            last_run <= scan_run;
            last_candidate <= scan_candidate && !rst_en;
            last_candidate_slow <= scan_candidate_slow;
            slips_slow <= rst_en ? 4'd0 : slow_count;
            slips_fast <= rst_en ? 4'd0 : fast_count;
        end
    end

    // GEAR
    // Gear 0 takes 4 LSB a cycle rather than 8 because two resets can shorten clk1g to
    // 0.6 ns on edge spacings of 2, 2, 3 and 3 UI, which keeps the rate under 8 LSB a ns.
    logic [2:0] stage;                // 0 at interval four, 1 and 2 at interval eight
    logic [2:0] gear;
    logic [4:0] step;                 // half LSBs a cycle

    assign gear = rst_en ? stage : 3'd2;

    always_comb begin
        case (gear)
            3'd0: step = 5'd8;
            3'd1: step = 5'd4;
            default: step = 5'd1;
        endcase
    end

    // ACCUMULATOR
    logic [10:0] acc;                 // dac with one fractional bit
    logic signed [13:0] delta;
    logic signed [13:0] acc_next;

    always_comb begin
        delta = '0;
        if (vote_up)
            delta = 14'(step);
        else if (vote_down)
            delta = -14'(step);
        delta = delta + 14'(WRAP_STEP) * (14'(slips_slow) - 14'(slips_fast));
    end

    assign acc_next = 14'(acc) + delta;
    assign dac = acc[10:1];

    // The preset is taken on clk1g edges while rst_n is low, so the accumulator has no
    // asynchronous reset and needs clk1g running during reset.
    always_ff @(posedge clk1g) begin
        if (!rst_n || load)
            acc <= {dac_preset, 1'b0};
        else if (!hold)
            acc <= acc_next < 0 ? 11'h000 : (acc_next > 14'sh7ff ? 11'h7ff : acc_next[10:0]);
    end

    // SATURATION
    logic [6:0] sat_count;
    logic       at_top, at_bottom;

    // The pull-in gear dithers by up to 30 codes against an end, so the last 40 codes count
    // as the end.
    assign at_top = dac >= 10'd984;
    assign at_bottom = dac <= 10'd39;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            sat_count <= '0;
            sat_hi <= 1'b0;
            sat_lo <= 1'b0;
        end else if (load || restart || hold || !(at_top || at_bottom)) begin
            sat_count <= '0;
            sat_hi <= 1'b0;
            sat_lo <= 1'b0;
        end else if (sat_count < 7'(SAT_DWELL)) begin
            sat_count <= sat_count + 7'd1;
        end else begin
            sat_hi <= at_top;
            sat_lo <= at_bottom;
        end
    end

    // TRANSITION DENSITY
    // A ring that runs fast samples some bits twice, so the data show fewer transitions a
    // sample than the half that PRBS7 or scrambled traffic carries. This finds the fast false
    // lock that the votes cannot: held by the resets, a ring 5 to 15 % fast votes both ways.
    // The figure is only clean with the resets off, because each reset can repeat or drop
    // up to two bits. A slow ring skips bits and keeps the density at one half, but a skipped
    // bit can leave an edge sample unlike both of its data bits, which a locked ring never
    // shows; more than 3 in 100 samples marks a ring over about 12 % slow, or one at half rate.
    localparam int DENSITY_FULL = DENSITY_CYCLES * 16 * 48 / 100;
    localparam int DENSITY_HALF = DENSITY_CYCLES * 8 * 48 / 100;
    localparam int ODD_FULL = DENSITY_CYCLES * 16 * 3 / 100;
    localparam int ODD_HALF = DENSITY_CYCLES * 8 * 3 / 100;

    logic [10:0] density_count;
    logic [14:0] density_sum;
    logic [14:0] odd_sum;
    logic        density_valid;

    assign dense = density_valid && !fast && !slow;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            density_count <= '0;
            density_sum <= '0;
            odd_sum <= '0;
            density_valid <= 1'b0;
            fast <= 1'b0;
            slow <= 1'b0;
        end else if (restart || load) begin
            density_count <= '0;
            density_sum <= '0;
            odd_sum <= '0;
            density_valid <= 1'b0;
            fast <= 1'b0;
            slow <= 1'b0;
        end else if (density_count == 11'(DENSITY_CYCLES - 1)) begin
            density_count <= '0;
            density_sum <= '0;
            odd_sum <= '0;
            density_valid <= 1'b1;
            fast <= (density_sum + 15'(transitions)) < 15'(half ? DENSITY_HALF : DENSITY_FULL);
            slow <= (odd_sum + 15'(odd_count)) > 15'(half ? ODD_HALF : ODD_FULL);
        end else begin
            density_count <= density_count + 11'd1;
            density_sum <= density_sum + 15'(transitions);
            odd_sum <= odd_sum + 15'(odd_count);
        end
    end

    // LOCK DETECT
    // A window is good when both vote signs appear and the mean dac has moved less than the
    // gear's tolerance since the window before. In the band search it must also have few
    // cycles with both late and early votes, because a ring 5 to 8 % off slips between resets
    // and still votes both ways. The pull-in drops that limit: a phase centred on the edge
    // clock by calibration votes both ways in most cycles too (about 27 of 32 at ff), and the
    // density and lost-lock checks of track catch a false lock there.
    logic [6:0]  window_count;
    logic [6:0]  up_cycles, down_cycles, mixed_cycles;
    logic [1:0]  good_windows;
    logic        window_good;
    logic        have_mean;
    logic        touched_end;          // dac at either end during the window
    logic [15:0] dac_sum;
    logic [9:0]  mean_now;
    logic [9:0]  drift;
    logic [9:0]  tolerance;

    assign mean_now = 10'((dac_sum + 16'(dac)) >> $clog2(LOCK_WINDOW));
    assign drift = (mean_now > dac_mean) ? mean_now - dac_mean : dac_mean - mean_now;
    assign tolerance = 10'd3 + 10'(step);
    assign window_good = have_mean && !touched_end && up_cycles >= 7'd4 && down_cycles >= 7'd4
                         && drift <= tolerance && (advance || mixed_cycles <= 7'(LOCK_WINDOW * 3 / 4));

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            up_cycles <= '0;
            down_cycles <= '0;
            mixed_cycles <= '0;
            good_windows <= '0;
            stage <= '0;
            settled <= 1'b0;
            lock <= 1'b0;
            have_mean <= 1'b0;
            touched_end <= 1'b0;
            dac_sum <= '0;
            dac_mean <= '0;
        end else if (restart || load || hold) begin
            window_count <= '0;
            up_cycles <= '0;
            down_cycles <= '0;
            mixed_cycles <= '0;
            good_windows <= '0;
            have_mean <= 1'b0;
            touched_end <= 1'b0;
            dac_sum <= '0;
            if (restart) begin
                stage <= '0;
                lock <= 1'b0;
            end
            settled <= 1'b0;
        end else if (window_count == 7'(LOCK_WINDOW - 1)) begin
            window_count <= '0;
            up_cycles <= '0;
            down_cycles <= '0;
            mixed_cycles <= '0;
            dac_sum <= '0;
            dac_mean <= mean_now;
            have_mean <= 1'b1;
            touched_end <= 1'b0;
            if (!window_good) begin
                good_windows <= '0;
                settled <= 1'b0;
            end else if (stage == 3'd0 && good_windows < 2'(SETTLE_WINDOWS - 1)) begin
                good_windows <= good_windows + 2'd1;
            end else begin
                good_windows <= '0;
                settled <= 1'b1;
                if (advance && rst_en) begin
                    if (stage < 3'd2)
                        stage <= stage + 3'd1;
                    else
                        lock <= 1'b1;
                end
            end
        end else begin
            window_count <= window_count + 7'd1;
            up_cycles <= up_cycles + 7'(vote_up);
            down_cycles <= down_cycles + 7'(vote_down);
            mixed_cycles <= mixed_cycles + 7'(vote_mixed);
            dac_sum <= dac_sum + 16'(dac);
            touched_end <= touched_end || at_top || at_bottom;
        end
    end

    assign sel8 = stage != 3'd0;

    // LOST LOCK
    // Same-sign cycles count up and an opposite cycle takes four off, so only an imbalance
    // of more than four to one lasting over 25 cycles reaches the limit. The count starts
    // QUIET_CYCLES after the resets end and after the last slip, because while the slip
    // detector pulls the ring in, its last slips come as long one-sided runs.
    logic [5:0] imbalance;
    logic       imbalance_up;
    logic [8:0] quiet;

    assign steady = quiet >= 9'(STEADY_CYCLES);

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            imbalance <= '0;
            imbalance_up <= 1'b0;
            lost <= 1'b0;
            quiet <= '0;
        end else if (restart || load || hold || rst_en) begin
            imbalance <= '0;
            imbalance_up <= 1'b0;
            quiet <= '0;
            if (restart || load)
                lost <= 1'b0;
        end else if (slips_slow != '0 || slips_fast != '0) begin
            imbalance <= '0;
            quiet <= '0;
        end else if (quiet != 9'(QUIET_CYCLES)) begin
            quiet <= quiet + 9'd1;
        end else if (vote_up || vote_down) begin
            if (imbalance == '0) begin
                imbalance <= 6'd1;
                imbalance_up <= vote_up;
            end else if (vote_up == imbalance_up) begin
                if (imbalance < 6'(LOST_CYCLES - 1))
                    imbalance <= imbalance + 6'd1;
                else
                    lost <= 1'b1;
            end else begin
                imbalance <= (imbalance > 6'd4) ? imbalance - 6'd4 : '0;
            end
        end
    end

endmodule
