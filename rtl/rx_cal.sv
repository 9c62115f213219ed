// Delay-line calibration by a saturating counter over the line code, moved by the reset-aligned edge sample.
`timescale 1ps / 1ps

module rx_cal #(
    parameter int VOTE_SAMPLES = 16,
    parameter int LONG_SAMPLES = 48,  // samples a code when the two codes around the reversal are compared
    parameter int SETTLE_SAMPLES = 3, // samples dropped after a code change, 6 ns
    parameter int COARSE_STEP = 16,   // codes, one tap
    parameter int END_DWELL = 4,      // decisions at an end before cal_fail
    parameter int MAX_DECISIONS = 48  // decisions in all before cal_fail
) (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        start,
    input  logic        from_held,    // walk by one code from held_code
    input  logic        half,
    input  logic [15:0] d,
    input  logic [15:0] e,
    input  logic [6:0]  held_code,
    output logic [6:0]  code,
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
    // A data edge inside the reset's hold reads late, so a walk down from mid-scale meets the
    // crossing only where mid-scale is above it or less than half a UI below it. When every tap
    // down to code 0 has read late, the crossing lies higher than that (the fast corner puts it
    // near code 117 with the five-stage hold): the taps start once more from the top code, where
    // the data edge is late of the clock, and walk down to it.
    typedef enum logic [2:0] {
        IDLE, SETTLE, VOTE, LONG_FIRST, LONG_SECOND, FINISHED
    } state_t;

    localparam logic [6:0] MID = 7'd64;
    localparam logic [6:0] TOP = 7'd127;

    state_t     state;
    logic       coarse;
    logic [6:0] samples;
    logic [6:0] early_count;
    logic [6:0] first_count;
    logic [6:0] first_code;
    logic       moved, moved_up;
    logic       wrapped;          // the taps have started again from the top code
    logic [2:0] end_count;
    logic [5:0] decisions;
    logic       want_up, at_end;
    logic [6:0] step, code_up, code_down;
    logic [6:0] first_score, second_score;
    logic [6:0] total;
    logic [6:0] back_code;

    assign total = early_count + 7'(early);
    assign want_up = 2 * total > VOTE_SAMPLES;
    assign at_end = want_up ? (code == TOP) : (code == 7'd0);
    assign step = coarse ? 7'(COARSE_STEP) : 7'd1;
    assign code_up = (code > TOP - step) ? TOP : code + step;
    assign code_down = (code < step) ? 7'd0 : code - step;
    assign back_code = moved_up ? code - 7'd1 : code + 7'd1;
    assign first_score = (2 * first_count > LONG_SAMPLES) ? 7'(2 * first_count - LONG_SAMPLES)
                                                          : 7'(LONG_SAMPLES - 2 * first_count);
    assign second_score = (2 * total > LONG_SAMPLES) ? 7'(2 * total - LONG_SAMPLES)
                                                     : 7'(LONG_SAMPLES - 2 * total);
    assign busy = state != IDLE && state != FINISHED;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= MID;
            coarse <= 1'b0;
            samples <= '0;
            early_count <= '0;
            first_count <= '0;
            first_code <= '0;
            moved <= 1'b0;
            moved_up <= 1'b0;
            wrapped <= 1'b0;
            end_count <= '0;
            decisions <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            state <= SETTLE;
            code <= from_held ? held_code : MID;
            coarse <= !from_held;
            samples <= '0;
            early_count <= '0;
            moved <= 1'b0;
            wrapped <= 1'b0;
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
                        if (decisions == 6'(MAX_DECISIONS - 1)) begin
                            fail <= 1'b1;
                            state <= FINISHED;
                        end else if (moved && want_up != moved_up && !coarse) begin
                            // first reversal by one code: measure this code, then the one before it
                            first_code <= code;
                            state <= LONG_FIRST;
                        end else if (moved && want_up != moved_up) begin
                            // first reversal by a tap: on by one code in the new direction
                            coarse <= 1'b0;
                            code <= want_up ? code + 7'd1 : code - 7'd1;
                            moved_up <= want_up;
                            end_count <= '0;
                        end else if (at_end && coarse && !want_up && !wrapped) begin
                            // every tap down to code 0 read late: once more from the top
                            code <= TOP;
                            moved <= 1'b0;
                            wrapped <= 1'b1;
                            end_count <= '0;
                        end else if (at_end) begin
                            if (end_count == 3'(END_DWELL - 1)) begin
                                fail <= 1'b1;
                                state <= FINISHED;
                            end else begin
                                end_count <= end_count + 3'd1;
                            end
                        end else begin
                            code <= want_up ? code_up : code_down;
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
                        code <= back_code;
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
                        if (first_score < second_score || (first_score == second_score && first_code < code))
                            code <= first_code;
                        done <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
