// PRBS7 generator and self-synchronising checker on 32-bit words, oldest bit in bit 0.
`timescale 1ps / 1ps

module rx_prbs (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic        check_en,
    input  logic [31:0] word,
    input  logic        word_valid,
    input  logic        gen_en,
    output logic [31:0] gen_word,
    output logic [15:0] errors
);

    // CHECKER
    // Each bit is predicted from the received bits six and seven before it (x^7 + x^6 + 1),
    // so an error is counted at most three times and the checker needs no seed.
    logic [6:0]  history;             // last seven received bits, newest in bit 6
    logic [38:0] stream;
    logic [31:0] mismatch;
    logic [5:0]  mismatch_count;
    logic        primed;              // a word seen since enable

    assign stream = {word, history};

    always_comb begin
        mismatch_count = '0;
        for (int k = 0; k < 32; k++) begin
            mismatch[k] = stream[k + 7] != (stream[k + 1] ^ stream[k]);
            mismatch_count = mismatch_count + 6'(mismatch[k]);
        end
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            primed <= 1'b0;
            errors <= '0;
        end else if (!check_en) begin
            primed <= 1'b0;
        end else if (word_valid) begin
            history <= word[31:25];
            primed <= 1'b1;
            if (primed)
                errors <= (errors > 16'hffff - 16'(mismatch_count)) ? 16'hffff
                                                                   : errors + 16'(mismatch_count);
        end
    end

    // GENERATOR
    logic [6:0]  state;               // next seven bits to send, oldest in bit 0
    logic [38:0] next;

    always_comb begin
        next = {32'd0, state};
        for (int k = 7; k < 39; k++)
            next[k] = next[k - 6] ^ next[k - 7];
    end

    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            gen_word <= '0;
        end else if (gen_en) begin
            gen_word <= next[31:0];
            state <= next[38:32];
        end
    end

endmodule
