// Lane logic: training sequencer, integral path, calibration, gearbox, PRBS and registers.
`timescale 1ps / 1ps

module rx_logic (
    input  logic        clk1g,
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic [15:0] d,
    input  logic [15:0] e,
    input  logic        cfg_we,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,
    output logic [3:0]  band,
    output logic [9:0]  dac,
    output logic [2:0]  crs,
    output logic [3:0]  dly,
    output logic        half,
    output logic        rst_en,
    output logic        sel8,
    output logic        cal,
    output logic        idle,
    output logic [1:0]  cp_gain,
    output logic [31:0] word,
    output logic        word_valid,
    output logic [31:0] gen_word,
    output logic        band_fail,
    output logic        cal_fail
);

    // RESET SYNCHRONISERS
    logic [1:0] rst_1g_sync, rst_cfg_sync;
    logic       rst_1g_n, rst_cfg_n;

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n)
            rst_1g_sync <= '0;
        else
            rst_1g_sync <= {rst_1g_sync[0], 1'b1};
    end

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n)
            rst_cfg_sync <= '0;
        else
            rst_cfg_sync <= {rst_cfg_sync[0], 1'b1};
    end

    assign rst_1g_n = rst_1g_sync[1];
    assign rst_cfg_n = rst_cfg_sync[1];

    // REGISTERS
    logic       idle_req, idle_req_1g, half_req_1g, prbs_en_1g, gen_en_1g;
    logic [7:0] wake_hold;
    logic [1:0] cp_full, cp_half;
    logic [9:0] band_step;
    logic [3:0] state;
    logic       track, code_en, idle_go;
    logic [1:0] trained;
    logic [6:0] code_full, code_half;
    logic [15:0] errors;

    rx_regs regs (
        .cfg_clk, .cfg_rst_n(rst_cfg_n), .clk1g, .rst_1g_n,
        .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata,
        .idle_req,
        .idle_req_1g, .half_req_1g, .prbs_en_1g, .gen_en_1g,
        .wake_hold_1g(wake_hold), .cp_full_1g(cp_full), .cp_half_1g(cp_half), .band_step_1g(band_step),
        .state, .band_fail, .cal_fail, .track, .trained, .idle,
        .band, .dac, .code_full, .code_half, .errors
    );

    // IDLE PIN
    // Set from clk1g after the codes are frozen and cleared from cfg_clk, because clk1g
    // stops while the lane idles. Only one input moves at a time, so the gate cannot glitch.
    assign idle = idle_go & idle_req;

    // SEQUENCER
    logic [9:0] dac_mean, dac_preset;
    logic       settled, lock, sat_hi, sat_lo, lost, steady, fast, dense, slow;
    logic       integ_hold, integ_restart, integ_advance, integ_load;
    logic       cal_start, cal_from_held, cal_busy, cal_done, cal_failed;
    logic [6:0] cal_code, cal_held_code;

    rx_seq seq (
        .clk1g, .rst_n(rst_1g_n),
        .idle_req(idle_req_1g), .half_req(half_req_1g), .wake_hold, .cp_full, .cp_half, .band_step,
        .dac, .dac_mean, .settled, .lock, .sat_hi, .sat_lo, .lost, .steady, .fast, .dense, .slow,
        .integ_hold, .integ_restart, .integ_advance, .integ_load, .dac_preset,
        .cal_done, .cal_failed, .cal_code, .cal_start, .cal_from_held, .cal_held_code,
        .band, .crs, .dly, .half, .rst_en, .cal, .idle_go, .cp_gain,
        .state, .code_en, .track, .band_fail, .cal_fail, .trained,
        .code_full, .code_half
    );

    // INTEGRAL PATH
    rx_integ integ (
        .clk1g, .rst_n(rst_1g_n), .d, .e, .half, .rst_en,
        .hold(integ_hold), .restart(integ_restart), .advance(integ_advance),
        .load(integ_load), .dac_preset,
        .dac, .dac_mean, .sel8, .settled, .lock, .sat_hi, .sat_lo, .lost, .steady, .fast, .dense, .slow
    );

    // CALIBRATION
    rx_cal calibration (
        .clk1g, .rst_n(rst_1g_n), .start(cal_start), .from_held(cal_from_held), .half, .d, .e,
        .held_code(cal_held_code), .code(cal_code), .busy(cal_busy), .done(cal_done), .fail(cal_failed)
    );

    // DATA
    rx_gear gear (
        .clk1g, .rst_n(rst_1g_n), .half, .run(track), .d, .word, .word_valid
    );

    rx_prbs prbs (
        .clk1g, .rst_n(rst_1g_n), .check_en(prbs_en_1g & track), .word, .word_valid,
        .gen_en(gen_en_1g), .gen_word, .errors
    );

endmodule
