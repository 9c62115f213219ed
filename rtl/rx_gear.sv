// Gearbox from the deserialiser's 16 bits at 1 GHz to 32-bit words.
`timescale 1ps / 1ps

module rx_gear (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        half,
    input  logic        run,
    input  logic [15:0] d,
    output logic [31:0] word,
    output logic        word_valid
);

    // In half-speed mode the data are the even bits, the odd ones being edge samples.
    logic [7:0]  half_bits;
    logic [31:0] shift;
    logic [1:0]  count;

    assign half_bits = {d[14], d[12], d[10], d[8], d[6], d[4], d[2], d[0]};

    // SHIFT
    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            count <= '0;
            word <= '0;
            word_valid <= 1'b0;
        end else if (!run) begin
            count <= '0;
            word_valid <= 1'b0;
        end else if (half) begin
            shift <= {half_bits, shift[31:8]};
            count <= count + 2'd1;
            word_valid <= count == 2'd3;
            if (count == 2'd3)
                word <= {half_bits, shift[31:8]};
        end else begin
            shift <= {d, shift[31:16]};
            count <= {1'b0, ~count[0]};
            word_valid <= count[0];
            if (count[0])
                word <= {d, shift[31:16]};
        end
    end

endmodule
