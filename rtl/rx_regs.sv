// Configuration registers on cfg_clk, with synchronisers both ways and the wake watchdog.
`timescale 1ps / 1ps

module rx_regs #(
    parameter int WATCHDOG = 64       // cfg_clk cycles for clk1g to return after wake
) (
    input  logic        cfg_clk,
    input  logic        cfg_rst_n,
    input  logic        clk1g,
    input  logic        rst_1g_n,
    input  logic        cfg_we,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,

    // cfg_clk domain
    output logic        idle_req,

    // clk1g domain
    output logic        idle_req_1g,
    output logic        half_req_1g,
    output logic        prbs_en_1g,
    output logic        gen_en_1g,
    output logic [7:0]  wake_hold_1g,
    output logic [1:0]  cp_full_1g,
    output logic [1:0]  cp_half_1g,
    output logic [9:0]  band_step_1g,
    input  logic [3:0]  state,
    input  logic        band_fail,
    input  logic        cal_fail,
    input  logic        track,
    input  logic [1:0]  trained,
    input  logic        idle,
    input  logic [3:0]  band,
    input  logic [9:0]  dac,
    input  logic [6:0]  code_full,
    input  logic [6:0]  code_half,
    input  logic [15:0] errors
);

    localparam logic [3:0] CTRL = 4'd0, WAKE_HOLD = 4'd1, CP_GAIN = 4'd2, STATUS = 4'd3,
                           TUNING = 4'd4, CODES = 4'd5, ERRORS = 4'd6, BAND_STEP = 4'd7;

    // REGISTERS
    logic       half_req, prbs_en, gen_en;
    logic [7:0] wake_hold;
    logic [1:0] cp_full, cp_half;
    logic [9:0] band_step;            // DAC codes a band step
    logic       clk_fail;

    always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n) begin
            idle_req <= 1'b0;
            half_req <= 1'b0;
            prbs_en <= 1'b0;
            gen_en <= 1'b0;
            wake_hold <= 8'd40;
            cp_full <= 2'd3;
            cp_half <= 2'd3;
            band_step <= 10'd240;
        end else if (cfg_we) begin
            case (cfg_addr)
                CTRL: {gen_en, prbs_en, half_req, idle_req} <= cfg_wdata[3:0];
                WAKE_HOLD: wake_hold <= cfg_wdata[7:0];
                CP_GAIN: {cp_half, cp_full} <= cfg_wdata[3:0];
                BAND_STEP: band_step <= cfg_wdata[9:0];
                default: ;
            endcase
        end
    end

    // INTO CLK1G
    // The multi-bit fields change only while the lane waits, so bitwise synchronisers are enough.
    localparam int TO_1G = 26;
    logic [TO_1G-1:0] to_1g_meta, to_1g;

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            to_1g_meta <= '0;
            to_1g <= '0;
        end else begin
            to_1g_meta <= {band_step, cp_half, cp_full, wake_hold, gen_en, prbs_en, half_req, idle_req};
            to_1g <= to_1g_meta;
        end
    end

    assign {band_step_1g, cp_half_1g, cp_full_1g, wake_hold_1g, gen_en_1g, prbs_en_1g, half_req_1g, idle_req_1g} = to_1g;

    // INTO CFG_CLK
    // Status is read through bitwise synchronisers, so a field caught while it changes can
    // read wrong once; software reads it twice.
    localparam int TO_CFG = 55;
    logic [TO_CFG-1:0] to_cfg_meta, to_cfg;
    logic [3:0]  state_cfg, band_cfg;
    logic [9:0]  dac_cfg;
    logic [6:0]  code_full_cfg, code_half_cfg;
    logic [15:0] errors_cfg;
    logic        band_fail_cfg, cal_fail_cfg, track_cfg, idle_cfg, beat_cfg;
    logic [1:0]  trained_cfg;
    logic [2:0]  beat;                // clk1g divided by eight, for the watchdog

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n)
            beat <= '0;
        else
            beat <= beat + 3'd1;
    end

    always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n) begin
            to_cfg_meta <= '0;
            to_cfg <= '0;
        end else begin
            to_cfg_meta <= {beat[2], errors, code_half, code_full, dac, band,
                            idle, trained, track, cal_fail, band_fail, state};
            to_cfg <= to_cfg_meta;
        end
    end

    assign {beat_cfg, errors_cfg, code_half_cfg, code_full_cfg, dac_cfg,
            band_cfg, idle_cfg, trained_cfg, track_cfg, cal_fail_cfg, band_fail_cfg, state_cfg} = to_cfg;

    // WATCHDOG
    // Started when idle is released, stopped by the first clk1g beat seen on cfg_clk.
    logic       watching, beat_seen;
    logic [7:0] watch_count;
    logic       idle_req_last;

    always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n) begin
            watching <= 1'b0;
            watch_count <= '0;
            clk_fail <= 1'b0;
            idle_req_last <= 1'b0;
            beat_seen <= 1'b0;
        end else begin
            idle_req_last <= idle_req;
            beat_seen <= beat_cfg;
            if (idle_req) begin
                watching <= 1'b0;
                watch_count <= '0;
            end else if (idle_req_last) begin
                watching <= 1'b1;
                watch_count <= '0;
                clk_fail <= 1'b0;
            end else if (watching) begin
                if (beat_cfg != beat_seen)
                    watching <= 1'b0;
                else if (watch_count == 8'(WATCHDOG - 1))
                    clk_fail <= 1'b1;
                else
                    watch_count <= watch_count + 8'd1;
            end
        end
    end

    // READ
    always_comb begin
        case (cfg_addr)
            CTRL: cfg_rdata = {12'd0, gen_en, prbs_en, half_req, idle_req};
            WAKE_HOLD: cfg_rdata = {8'd0, wake_hold};
            CP_GAIN: cfg_rdata = {12'd0, cp_half, cp_full};
            STATUS: cfg_rdata = {5'd0, idle_cfg, trained_cfg, clk_fail, track_cfg, cal_fail_cfg,
                                 band_fail_cfg, state_cfg};
            TUNING: cfg_rdata = {2'd0, dac_cfg, band_cfg};
            CODES: cfg_rdata = {2'd0, code_half_cfg, code_full_cfg};
            ERRORS: cfg_rdata = errors_cfg;
            BAND_STEP: cfg_rdata = {6'd0, band_step};
            default: cfg_rdata = '0;
        endcase
    end

endmodule
