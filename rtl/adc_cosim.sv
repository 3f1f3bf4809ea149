// ==========================================================================
//  adc_cosim.sv   correction logic wrapper for ngspice d_cosim
// ==========================================================================
//
// d_cosim does not keep the port order, so the wrapper has one input and
// one output vector. The first node of a vector is its most significant
// bit, so the bridge lists clk, rst_n, d0..d11, f0..f6 and the code nodes
// code7..code0. The weights come from weights.hex (w0..w6, wf) and every
// code registered after reset goes to codes.txt, one integer a line.

`timescale 1ns / 1ps

module adc_cosim (
    input  logic [20:0] pins,
    output logic [7:0]  code
);

    logic signed [13:0] words [0:7];
    integer             codes_file;

    // pins = {clk, rst_n, d[0], .., d[11], f[0], .., f[6]}
    logic        clk;
    logic        rst_n;
    logic [11:0] d;
    logic [6:0]  f;

    assign clk   = pins[20];
    assign rst_n = pins[19];

    for (genvar i = 0; i < 12; i++) begin : stage_bits
        assign d[i] = pins[18-i];
    end

    for (genvar i = 0; i < 7; i++) begin : flash_bits
        assign f[i] = pins[6-i];
    end

    initial begin
        $readmemh("weights.hex", words);
        codes_file = $fopen("codes.txt", "w");
    end

    adc_correct correction (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (d),
        .f     (f),
        .w0    (words[0]),
        .w1    (words[1]),
        .w2    (words[2]),
        .w3    (words[3]),
        .w4    (words[4]),
        .w5    (words[5]),
        .w6    (words[6]),
        .wf    (words[7]),
        .code  (code)
    );

    // strobe reads the code after the edge updates it
    always @(posedge clk)
        if (rst_n) $fstrobe(codes_file, "%0d", code);

    always @(negedge clk)
        $fflush(codes_file);

endmodule
