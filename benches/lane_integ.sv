// rx_integ alone, as the lane deck runs it through d_cosim with the trained DAC code.
`timescale 1ps / 1ps

module lane_integ #(
    parameter logic [9:0] DAC_PRESET = 10'd512
) (
    input  logic        clk1g,
    input  logic        rst_en,
    input  logic [15:0] d,
    input  logic [15:0] e,
    output logic [9:0]  dac
);

    logic [9:0] integral;

    // POWER-UP RESET
    // rx_integ takes its preset on clk1g edges, so reset is held for the first three of them
    // and the preset drives the pins until then.
    logic [1:0] start = 2'd0;
    logic       rst_n;

    assign rst_n = start == 2'd3;

    always_ff @(posedge clk1g)
        if (start != 2'd3)
            start <= start + 2'd1;

    // INTEGRAL PATH
    // The deck's own schedule ends the resets, so the lock detector is never asked to advance.
    rx_integ integ (
        .clk1g, .rst_n, .d, .e, .rst_en,
        .half(1'b0), .hold(1'b0), .restart(1'b0), .advance(1'b0),
        .load(1'b0), .dac_preset(DAC_PRESET),
        .dac(integral), .dac_mean(), .sel8(), .settled(), .lock(), .sat_hi(), .sat_lo(), .lost(), .steady()
    );

    assign dac = rst_n ? integral : DAC_PRESET;

endmodule
