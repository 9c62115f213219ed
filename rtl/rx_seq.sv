// Training, track, idle and wake sequencer of the lane.
`timescale 1ps / 1ps

module rx_seq #(
    parameter int ARM_CYCLES = 4,          // flags from rx_integ ignored after a state change
    parameter int FREEZE_CYCLES = 2,
    parameter int BAND_DWELL = 512,        // cycles a band may take to settle
    parameter int CAL_TIMEOUT = 16384,
    parameter int PULL_TIMEOUT = 8192,
    parameter int WAKE_PULL_TIMEOUT = 160, // then the held code is walked again
    parameter int PULL_STEPS = 15,         // band steps in one pull-in before a new search
    parameter int RECAL_WAIT = 256,        // steady track cycles before both modes are calibrated at lock
    parameter int CHECK_TIMEOUT = 1100,    // a density window and margin
    parameter int CAL_MISSES = 6           // failed band calibrations, none passing, before cal_fail
) (
    input  logic        clk1g,
    input  logic        rst_n,

    // requests, synchronised
    input  logic        idle_req,
    input  logic        half_req,
    input  logic [7:0]  wake_hold,
    input  logic [1:0]  cp_full,
    input  logic [1:0]  cp_half,
    input  logic [9:0]  band_step,         // DAC codes a band step

    // rx_integ
    input  logic [9:0]  dac,
    input  logic [9:0]  dac_mean,
    input  logic        settled,
    input  logic        lock,
    input  logic        sat_hi,
    input  logic        sat_lo,
    input  logic        lost,
    input  logic        steady,
    input  logic        fast,
    input  logic        dense,
    input  logic        slow,
    output logic        integ_hold,
    output logic        integ_restart,
    output logic        integ_advance,
    output logic        integ_load,
    output logic [9:0]  dac_preset,

    // rx_cal
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic [6:0]  cal_code,
    output logic        cal_start,
    output logic        cal_from_held,
    output logic [6:0]  cal_held_code,

    // lane
    output logic [3:0]  band,
    output logic [2:0]  crs,
    output logic [3:0]  dly,
    output logic        half,
    output logic        rst_en,
    output logic        cal,
    output logic        idle_go,
    output logic [1:0]  cp_gain,

    // status
    output logic [3:0]  state,
    output logic        code_en,
    output logic        track,
    output logic        band_fail,
    output logic        cal_fail,
    output logic [1:0]  trained,
    output logic [6:0]  code_full,
    output logic [6:0]  code_half
);

    localparam logic [3:0] START = 4'd0, BAND = 4'd1, CALIBRATE = 4'd2, PULL = 4'd3, TRACK = 4'd4,
                           FREEZE = 4'd5, IDLE = 4'd6, WAKE = 4'd7, FAIL = 4'd8, CENTRE = 4'd9,
                           CHECK = 4'd10;
    localparam logic [9:0] MID = 10'd512;

    logic [15:0] timer;
    logic        armed;
    logic        active_mode;          // mode of the lane outside calibration
    logic [1:0]  cal_todo;
    logic        cal_mode;
    logic        recal_done;           // both modes calibrated at lock
    logic        recal_run;
    logic        trained_lane;         // training reached track once
    logic        waking;
    logic        wake_recal;
    logic [3:0]  pull_steps;
    logic [3:0]  search_steps;
    logic        band_recal;           // this band was calibrated again where it stalled
    logic [1:0]  recentre;             // band steps after the first track
    logic        band_fresh;           // band changed, calibrate before searching on
    logic        search_pending;       // calibration returns to the band search
    logic        stall_check;          // the density check follows a stall, not a settled band
    logic        check_faster;
    logic [9:0]  search_code;          // bands are entered half a band slow, which keeps clk1g's shortest cycle long
    logic [3:0]  cal_passes;           // band calibrations of this search that passed
    logic [3:0]  cal_misses;           // and that failed
    logic        cal_blamed;
    logic        have_best;
    logic [3:0]  best_band;
    logic [9:0]  best_code;
    logic [3:0]  centre_band;
    logic [9:0]  centre_code;
    logic [6:0]  mode_code [2];        // line code of each mode, full rate and half speed
    logic [6:0]  line_code;

    assign armed = timer >= 16'(ARM_CYCLES);
    assign search_code = MID - (band_step >> 1);
    assign check_faster = slow || (stall_check && !fast);

    // A delay line at fault still calibrates at a band far enough off, so a failed search is
    // blamed on the calibration when most of its band calibrations failed.
    assign cal_blamed = cal_misses > cal_passes;

    always_comb begin
        centre_band = best_band;
        centre_code = best_code;
        for (int k = 0; k < 3; k++) begin
            if (centre_code >= MID + (band_step >> 1) && centre_code >= band_step && centre_band != 4'd0) begin
                centre_band = centre_band - 4'd1;
                centre_code = centre_code - band_step;
            end else if (centre_code + (band_step >> 1) < MID && centre_band != 4'd15) begin
                centre_band = centre_band + 4'd1;
                centre_code = centre_code + band_step;
            end
        end
    end

    // LANE PINS
    assign half = cal ? cal_mode : active_mode;
    assign line_code = cal ? cal_code : mode_code[active_mode];
    assign crs = line_code[6:4];
    assign dly = line_code[3:0];
    assign cp_gain = half ? cp_half : cp_full;
    assign code_full = mode_code[0];
    assign code_half = mode_code[1];
    assign integ_advance = state == PULL;
    // only a walk from the held code starts here; a full calibration starts at mid-scale
    assign cal_held_code = mode_code[cal_mode];

    always_comb begin
        cal = state == CALIBRATE;
        track = state == TRACK && recal_done && steady;
        rst_en = state != TRACK && state != CHECK;
        code_en = state != FREEZE && state != IDLE;
        integ_hold = state != BAND && state != PULL && state != TRACK;
    end

    // SEQUENCER
    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            timer <= '0;
            band <= 4'd8;
            active_mode <= 1'b0;
            cal_mode <= 1'b0;
            cal_todo <= '0;
            recal_done <= 1'b0;
            recal_run <= 1'b0;
            trained_lane <= 1'b0;
            waking <= 1'b0;
            wake_recal <= 1'b0;
            pull_steps <= '0;
            search_steps <= '0;
            band_recal <= 1'b0;
            recentre <= '0;
            band_fresh <= 1'b0;
            search_pending <= 1'b0;
            stall_check <= 1'b0;
            cal_passes <= '0;
            cal_misses <= '0;
            have_best <= 1'b0;
            best_band <= '0;
            best_code <= MID;
            mode_code[0] <= 7'd64;
            mode_code[1] <= 7'd64;
            trained <= '0;
            band_fail <= 1'b0;
            cal_fail <= 1'b0;
            idle_go <= 1'b0;
            integ_restart <= 1'b0;
            integ_load <= 1'b0;
            dac_preset <= MID;
            cal_start <= 1'b0;
            cal_from_held <= 1'b0;
        end else begin
            timer <= (timer == 16'hffff) ? timer : timer + 16'd1;
            integ_restart <= 1'b0;
            integ_load <= 1'b0;
            cal_start <= 1'b0;

            if (idle_req && state != FREEZE && state != IDLE) begin
                // idle entry from any state: an interrupted calibration leaves its mode untrained
                state <= FREEZE;
                timer <= '0;
            end else begin
                case (state)
                    START: begin
                        if (timer == 16'd3) begin
                            state <= BAND;
                            band_fresh <= 1'b1;
                            recentre <= '0;
                            timer <= '0;
                            search_steps <= '0;
                            cal_passes <= '0;
                            cal_misses <= '0;
                            have_best <= 1'b0;
                            integ_restart <= 1'b1;
                            integ_load <= 1'b1;
                            dac_preset <= search_code;
                        end
                    end

                    // BAND SEARCH
                    // A band is left for a slower one when its DAC pins low, and for a faster one when
                    // its DAC pins high. The first stall inside the DAC is taken as the hold error that
                    // a calibration at the entry code builds in, so the band is calibrated again there.
                    // A band that settles or stalls twice is checked for a false lock, fast by its
                    // transition density and slow by its odd edge samples, before the search ends on it.
                    BAND: begin
                        if (band_fresh) begin
                            // every band is tried with a code calibrated at its own frequency
                            band_fresh <= 1'b0;
                            band_recal <= 1'b0;
                            timer <= '0;
                            search_pending <= 1'b1;
                            cal_todo <= 2'b01 << active_mode;
                            cal_mode <= active_mode;
                            cal_start <= 1'b1;
                            cal_from_held <= 1'b0;
                            state <= CALIBRATE;
                        end else if (armed && settled) begin
                            timer <= '0;
                            integ_restart <= 1'b1;
                            stall_check <= 1'b0;
                            have_best <= 1'b1;
                            best_band <= band;
                            best_code <= dac_mean;
                            state <= CHECK;
                        end else if (armed && !sat_hi && !sat_lo && timer == 16'(BAND_DWELL)
                                     && !band_recal) begin
                            band_recal <= 1'b1;
                            timer <= '0;
                            dac_preset <= dac;
                            cal_todo <= 2'b01 << active_mode;
                            cal_mode <= active_mode;
                            cal_start <= 1'b1;
                            cal_from_held <= 1'b0;
                            state <= CALIBRATE;
                        end else if (armed && !sat_hi && !sat_lo && timer == 16'(BAND_DWELL)) begin
                            // A ring well off the rate stalls whether it is fast or slow. Only a fast
                            // one shows in the density, so a second stall goes to a faster band
                            // unless the density check finds the ring fast.
                            timer <= '0;
                            integ_restart <= 1'b1;
                            stall_check <= 1'b1;
                            state <= CHECK;
                        end else if (armed && (sat_hi || sat_lo)) begin
                            timer <= '0;
                            search_steps <= search_steps + 4'd1;
                            integ_restart <= 1'b1;
                            integ_load <= 1'b1;
                            dac_preset <= search_code;
                            if (search_steps == 4'd15 || (sat_lo ? band == 4'd15 : band == 4'd0)) begin
                                band_fail <= !cal_blamed;
                                cal_fail <= cal_blamed;
                                state <= FAIL;
                            end else begin
                                band <= sat_lo ? band + 4'd1 : band - 4'd1;
                                band_fresh <= 1'b1;
                            end
                        end
                    end

                    // the settled band runs one density window with the resets off and the DAC held
                    CHECK: begin
                        if (armed && (fast || slow || timer == 16'(CHECK_TIMEOUT) || (stall_check && dense))) begin
                            timer <= '0;
                            search_steps <= search_steps + 4'd1;
                            have_best <= 1'b0;
                            integ_restart <= 1'b1;
                            integ_load <= 1'b1;
                            dac_preset <= search_code;
                            if (search_steps == 4'd15 || (check_faster ? band == 4'd0 : band == 4'd15)) begin
                                band_fail <= !cal_blamed;
                                cal_fail <= cal_blamed;
                                state <= FAIL;
                            end else begin
                                band <= check_faster ? band - 4'd1 : band + 4'd1;
                                band_fresh <= 1'b1;
                                state <= BAND;
                            end
                        end else if (armed && dense) begin
                            timer <= '0;
                            integ_restart <= 1'b1;
                            state <= CENTRE;
                        end
                    end

                    // the settled code is moved towards mid-scale by whole band steps
                    CENTRE: begin
                        band <= centre_band;
                        dac_preset <= centre_code;
                        integ_load <= 1'b1;
                        timer <= '0;
                        search_pending <= 1'b0;
                        cal_todo <= 2'b01 << active_mode;
                        cal_mode <= active_mode;
                        cal_start <= 1'b1;
                        cal_from_held <= 1'b0;
                        state <= CALIBRATE;
                    end

                    // CALIBRATION
                    CALIBRATE: begin
                        if (cal_failed && armed && search_pending && cal_misses == 4'(CAL_MISSES - 1)
                                && cal_passes == '0) begin
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end else if (cal_failed && armed && search_pending) begin
                            // A band entered far from the rate can need a delay beyond the line. Its
                            // DAC still runs on the line's end codes, and the stall calibrates again.
                            if (cal_misses != 4'hf)
                                cal_misses <= cal_misses + 4'd1;
                            timer <= '0;
                            integ_restart <= 1'b1;
                            integ_load <= 1'b1;
                            state <= BAND;
                        end else if (cal_failed && armed) begin
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end else if (cal_done && armed) begin
                            mode_code[cal_mode] <= cal_code;
                            trained[cal_mode] <= 1'b1;
                            timer <= '0;
                            if (search_pending && cal_passes != 4'hf)
                                cal_passes <= cal_passes + 4'd1;
                            if (cal_todo[!cal_mode]) begin
                                cal_todo[cal_mode] <= 1'b0;
                                cal_mode <= !cal_mode;
                                cal_start <= 1'b1;
                                cal_from_held <= 1'b0;
                            end else begin
                                cal_todo <= '0;
                                if (search_pending) begin
                                    integ_load <= 1'b1;
                                    state <= BAND;
                                end else begin
                                    state <= PULL;
                                end
                                if (recal_run) begin
                                    recal_done <= 1'b1;
                                    recal_run <= 1'b0;
                                end
                                integ_restart <= 1'b1;
                                pull_steps <= '0;
                            end
                        end else if (timer == 16'(CAL_TIMEOUT)) begin
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end
                    end

                    // PULL-IN
                    PULL: begin
                        if (armed && (sat_hi || sat_lo)) begin
                            timer <= '0;
                            integ_restart <= 1'b1;
                            if ((waking && pull_steps != 4'd0) || pull_steps == 4'(PULL_STEPS)
                                    || (sat_hi ? band == 4'd0 : band == 4'd15)) begin
                                recal_done <= 1'b0;
                                waking <= 1'b0;
                                search_steps <= '0;
                                cal_passes <= '0;
                                cal_misses <= '0;
                                have_best <= 1'b0;
                                integ_load <= 1'b1;
                                dac_preset <= MID;
                                state <= BAND;
                                band_fresh <= 1'b1;
                            end else begin
                                pull_steps <= pull_steps + 4'd1;
                                integ_load <= 1'b1;
                                band <= sat_hi ? band - 4'd1 : band + 4'd1;
                                dac_preset <= sat_hi ? 10'd1023 - band_step : band_step;
                            end
                        end else if (armed && lock) begin
                            timer <= '0;
                            waking <= 1'b0;
                            wake_recal <= 1'b0;
                            trained_lane <= 1'b1;
                            state <= TRACK;
                        end else if (waking && !wake_recal && timer == 16'(WAKE_PULL_TIMEOUT)) begin
                            timer <= '0;
                            wake_recal <= 1'b1;
                            cal_todo <= 2'b01 << active_mode;
                            cal_mode <= active_mode;
                            cal_start <= 1'b1;
                            cal_from_held <= 1'b1;
                            state <= CALIBRATE;
                        end else if (timer == 16'(PULL_TIMEOUT)) begin
                            timer <= '0;
                            recal_done <= 1'b0;
                            waking <= 1'b0;
                            search_steps <= '0;
                            cal_passes <= '0;
                            cal_misses <= '0;
                            have_best <= 1'b0;
                            integ_restart <= 1'b1;
                            integ_load <= 1'b1;
                            dac_preset <= MID;
                            state <= BAND;
                            band_fresh <= 1'b1;
                        end
                    end

                    // TRACK
                    // Saturation or lost lock marks words invalid and goes back to pull-in.
                    TRACK: begin
                        if (!recal_done && steady && timer >= 16'(RECAL_WAIT) && recentre != 2'd3
                                && (dac >= 10'd768 ? band != 4'd0 : dac < 10'd256 && band != 4'd15)) begin
                            // the search settled off the data rate: the band is stepped so that the
                            // code of the true rate sits in the middle half
                            timer <= '0;
                            recentre <= recentre + 2'd1;
                            integ_restart <= 1'b1;
                            integ_load <= 1'b1;
                            band <= (dac >= 10'd768) ? band - 4'd1 : band + 4'd1;
                            dac_preset <= (dac >= 10'd768) ? dac - band_step : dac + band_step;
                            pull_steps <= '0;
                            state <= PULL;
                        end else if (!recal_done && steady && timer >= 16'(RECAL_WAIT)) begin
                            // calibrate both modes once the ring runs at the data rate
                            timer <= '0;
                            recal_run <= 1'b1;
                            cal_todo <= 2'b11;
                            cal_mode <= active_mode;
                            cal_start <= 1'b1;
                            cal_from_held <= 1'b0;
                            state <= CALIBRATE;
                        end else if (!recal_done && timer == 16'(PULL_TIMEOUT)) begin
                            timer <= '0;
                            integ_restart <= 1'b1;
                            pull_steps <= '0;
                            state <= PULL;
                        end else if (sat_hi || sat_lo || lost || fast) begin
                            timer <= '0;
                            pull_steps <= '0;
                            integ_restart <= 1'b1;
                            if (sat_hi || sat_lo) begin
                                if (!(sat_hi ? band == 4'd0 : band == 4'd15)) begin
                                    band <= sat_hi ? band - 4'd1 : band + 4'd1;
                                    pull_steps <= 4'd1;
                                end
                                integ_load <= 1'b1;
                                dac_preset <= sat_hi ? 10'd1023 - band_step : band_step;
                            end
                            state <= PULL;
                        end
                    end

                    // IDLE AND WAKE
                    FREEZE: begin
                        if (timer == 16'(FREEZE_CYCLES - 1)) begin
                            idle_go <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    IDLE: begin
                        if (!idle_req) begin
                            idle_go <= 1'b0;
                            timer <= '0;
                            if (half_req != active_mode)
                                active_mode <= half_req;
                            state <= WAKE;
                        end
                    end

                    // the integral path stays held while the references settle
                    WAKE: begin
                        if (timer >= 16'(wake_hold)) begin
                            timer <= '0;
                            integ_restart <= 1'b1;
                            pull_steps <= '0;
                            if (!trained_lane || band_fail || cal_fail) begin
                                band_fail <= 1'b0;
                                cal_fail <= 1'b0;
                                recal_done <= 1'b0;
                                search_steps <= '0;
                                cal_passes <= '0;
                                cal_misses <= '0;
                                have_best <= 1'b0;
                                integ_load <= 1'b1;
                                dac_preset <= MID;
                                state <= BAND;
                                band_fresh <= 1'b1;
                            end else if (!trained[active_mode]) begin
                                waking <= 1'b1;
                                wake_recal <= 1'b1;
                                cal_todo <= 2'b01 << active_mode;
                                cal_mode <= active_mode;
                                cal_start <= 1'b1;
                                cal_from_held <= 1'b0;
                                state <= CALIBRATE;
                            end else begin
                                // The held code pulls in first. A walk before that would run at the
                                // drifted frequency and build its hold error into the code, so the
                                // walk waits for the pull-in timeout at the recovered rate.
                                waking <= 1'b1;
                                wake_recal <= 1'b0;
                                state <= PULL;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
