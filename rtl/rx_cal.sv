// Delay-line calibration on the reset-aligned edge sample, coarse tap first, then fine code.
`timescale 1ps / 1ps

module rx_cal #(
    parameter int VOTE_SAMPLES = 16,
    parameter int LONG_SAMPLES = 48,  // samples a code when the two codes around the reversal are compared
    parameter int SETTLE_SAMPLES = 3, // samples dropped after a code change, 6 ns
    parameter int END_DWELL = 4,      // decisions at an end before cal_fail
    parameter int MAX_DECISIONS = 48, // fine decisions before cal_fail
    parameter int CARRY_LOW = 3,      // fine codes past which the walk carries into the coarse tap, once
    parameter int CARRY_HIGH = 12
) (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine_only,    // keep crs and walk dly from dly_init
    input  logic        half,
    input  logic [15:0] d,
    input  logic [15:0] e,
    input  logic [2:0]  crs_init,
    input  logic [3:0]  dly_init,
    output logic [2:0]  crs,
    output logic [3:0]  dly,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    // SAMPLE
    // The edge sample between the two data bits of a cal_pat rising edge reads 1 when the
    // delayed data edge arrives before the reset-aligned clock, so the code must go up.
    logic [15:0] d_q, e_q;
    logic        d_last, e_last, d_odd_last;
    logic [16:0] bits;
    logic [15:0] edges;
    logic [8:0]  half_bits;
    logic [7:0]  half_edges;
    logic        found, early;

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

    assign bits = {d_q, d_last};
    assign edges = {e_q[14:0], e_last};
    assign half_bits = {d_q[14], d_q[12], d_q[10], d_q[8], d_q[6], d_q[4], d_q[2], d_q[0], d_odd_last};
    assign half_edges = {d_q[13], d_q[11], d_q[9], d_q[7], d_q[5], d_q[3], d_q[1], d_last};

    always_comb begin
        found = 1'b0;
        early = 1'b0;
        if (half) begin
            for (int k = 7; k >= 0; k--) begin
                if (!half_bits[k] && half_bits[k + 1]) begin
                    found = 1'b1;
                    early = half_edges[k];
                end
            end
        end else begin
            for (int k = 15; k >= 0; k--) begin
                if (!bits[k] && bits[k + 1]) begin
                    found = 1'b1;
                    early = edges[k];
                end
            end
        end
    end

    // CONTROL
    // The edge sample repeats every UI, but a data edge inside the reset's hold reads late, so a
    // walk from a fixed code can run to an end of the line. Every coarse tap is voted once at
    // fine 8, and the fine walk starts at the lower tap of the early-to-late reversal nearest
    // mid-scale. fine_only skips the scan and walks from crs_init, dly_init.
    typedef enum logic [2:0] {
        IDLE, SETTLE, VOTE, LONG_FIRST, LONG_SECOND, FINISHED
    } state_t;

    state_t     state;
    logic       scanning;
    logic [6:0] scan;              // early votes of taps 0 to 6
    logic [7:0] scan_bits;
    logic [2:0] start_tap;
    logic [3:0] distance, best;
    logic [6:0] samples;
    logic [6:0] early_count;
    logic [6:0] first_count;
    logic [3:0] first_code;
    logic       moved, moved_up;
    logic       carried, carried_up;
    logic [3:0] carry_dly;            // fine code the walk carried from
    logic [2:0] end_count;
    logic [5:0] decisions;
    logic       want_up;
    logic       at_end, beyond, can_carry;
    logic [6:0] first_score, second_score;
    logic [6:0] total;
    logic [3:0] back_code;

    assign back_code = moved_up ? dly - 4'd1 : dly + 4'd1;
    assign total = early_count + 7'(early);
    assign want_up = 2 * total > VOTE_SAMPLES;
    assign at_end = want_up ? (dly == 4'd15) : (dly == 4'd0);
    assign beyond = want_up ? (dly >= 4'(CARRY_HIGH)) : (dly <= 4'(CARRY_LOW));
    assign can_carry = !carried && (want_up ? crs != 3'd7 : crs != 3'd0);
    assign first_score = (2 * first_count > LONG_SAMPLES) ? 7'(2 * first_count - LONG_SAMPLES)
                                                          : 7'(LONG_SAMPLES - 2 * first_count);
    assign second_score = (2 * total > LONG_SAMPLES) ? 7'(2 * total - LONG_SAMPLES)
                                                     : 7'(LONG_SAMPLES - 2 * total);
    assign busy = state != IDLE && state != FINISHED;

    // reversal nearest mid-scale, the lower of a tie; without one the end the scan points to
    assign scan_bits = {want_up, scan};

    always_comb begin
        start_tap = scan_bits[7] ? 3'd7 : 3'd0;
        best = 4'd15;
        distance = '0;
        for (int k = 0; k < 7; k++) begin
            distance = (k >= 3) ? 4'(2 * k - 6) : 4'(6 - 2 * k);
            if (scan_bits[k] && !scan_bits[k + 1] && distance < best) begin
                best = distance;
                start_tap = 3'(k);
            end
        end
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            crs <= 3'd4;
            dly <= 4'd8;
            scanning <= 1'b0;
            scan <= '0;
            samples <= '0;
            early_count <= '0;
            first_count <= '0;
            first_code <= '0;
            moved <= 1'b0;
            moved_up <= 1'b0;
            carried <= 1'b0;
            carried_up <= 1'b0;
            carry_dly <= '0;
            end_count <= '0;
            decisions <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            state <= SETTLE;
            crs <= fine_only ? crs_init : 3'd0;
            dly <= fine_only ? dly_init : 4'd8;
            scanning <= !fine_only;
            carried <= 1'b0;
            samples <= '0;
            early_count <= '0;
            moved <= 1'b0;
            end_count <= '0;
            decisions <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (found) begin
            case (state)
                SETTLE: begin
                    if (samples == 7'(SETTLE_SAMPLES - 1)) begin
                        samples <= '0;
                        early_count <= '0;
                        state <= VOTE;
                    end else begin
                        samples <= samples + 7'd1;
                    end
                end

                VOTE: begin
                    if (samples != 7'(VOTE_SAMPLES - 1)) begin
                        samples <= samples + 7'd1;
                        early_count <= early_count + 7'(early);
                    end else begin
                        samples <= '0;
                        early_count <= '0;
                        decisions <= decisions + 6'd1;
                        state <= SETTLE;
                        if (scanning) begin
                            if (crs == 3'd7) begin
                                scanning <= 1'b0;
                                crs <= start_tap;
                                decisions <= '0;
                            end else begin
                                scan[crs] <= want_up;
                                crs <= crs + 3'd1;
                            end
                        end else if (decisions == 6'(MAX_DECISIONS - 1)) begin
                            fail <= 1'b1;
                            state <= FINISHED;
                        end else if (moved && (want_up != moved_up)) begin
                            // first reversal: measure this code, then the one before it
                            first_code <= dly;
                            state <= LONG_FIRST;
                        end else if (beyond && can_carry) begin
                            crs <= want_up ? crs + 3'd1 : crs - 3'd1;
                            dly <= 4'd8;
                            carried <= 1'b1;
                            carried_up <= want_up;
                            carry_dly <= dly;
                            moved <= 1'b0;
                        end else if (at_end && carried && want_up != carried_up) begin
                            // The crossing lies between this end and the code the walk carried
                            // from, where the tap is longer than the fine range. That code is
                            // within one fine step of it and clear of the ends.
                            crs <= carried_up ? crs - 3'd1 : crs + 3'd1;
                            dly <= carry_dly;
                            done <= 1'b1;
                            state <= FINISHED;
                        end else if (at_end) begin
                            if (end_count == 3'(END_DWELL - 1)) begin
                                fail <= 1'b1;
                                state <= FINISHED;
                            end else begin
                                end_count <= end_count + 3'd1;
                            end
                        end else begin
                            dly <= want_up ? dly + 4'd1 : dly - 4'd1;
                            moved <= 1'b1;
                            moved_up <= want_up;
                            end_count <= '0;
                        end
                    end
                end

                LONG_FIRST: begin
                    if (samples != 7'(LONG_SAMPLES - 1)) begin
                        samples <= samples + 7'd1;
                        early_count <= early_count + 7'(early);
                    end else begin
                        samples <= '0;
                        first_count <= total;
                        early_count <= '0;
                        dly <= back_code;
                        state <= LONG_SECOND;
                    end
                end

                // the second code gets its settle samples inside the long count
                LONG_SECOND: begin
                    if (samples != 7'(LONG_SAMPLES + SETTLE_SAMPLES - 1)) begin
                        samples <= samples + 7'd1;
                        if (samples >= 7'(SETTLE_SAMPLES))
                            early_count <= early_count + 7'(early);
                    end else begin
                        samples <= '0;
                        early_count <= '0;
                        if (first_score < second_score || (first_score == second_score && first_code < dly))
                            dly <= first_code;
                        done <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
