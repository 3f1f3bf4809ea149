// ==========================================================================
//  adc_correct.sv   decision alignment, weighted sum, rounding and clamping
// ==========================================================================
//
// Stage 1 decides sample n on a CLK rising edge. Stage k decides (k - 1)
// half periods later and the flash three periods later, and each D holds
// for one period. Odd stages and the flash are captured on CLK falling
// edges and even stages on rising edges, in the middle of their windows,
// then delayed so that one sample's decisions meet in one register.
//
// Latency: the code of sample n is registered on the fifth CLK rising edge
// after stage 1's decision, 5.5 periods after the S/H sampling instant.

module adc_correct (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [11:0] d,
    input  logic        [6:0]  f,
    input  logic signed [13:0] w0,
    input  logic signed [13:0] w1,
    input  logic signed [13:0] w2,
    input  logic signed [13:0] w3,
    input  logic signed [13:0] w4,
    input  logic signed [13:0] w5,
    input  logic signed [13:0] w6,
    input  logic signed [13:0] wf,
    output logic        [7:0]  code
);

    // one stage's raw bits {DH, DL}
    typedef logic [1:0] bits_t;

    // falling-edge capture and delays
    bits_t      stage1_fall [0:3];
    bits_t      stage3_fall [0:2];
    bits_t      stage5_fall [0:1];
    logic [6:0] flash_fall;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 4; i++) stage1_fall[i] <= '0;
            for (int i = 0; i < 3; i++) stage3_fall[i] <= '0;
            for (int i = 0; i < 2; i++) stage5_fall[i] <= '0;
            flash_fall <= '0;
        end else begin
            stage1_fall[0] <= d[1:0];
            stage3_fall[0] <= d[5:4];
            stage5_fall[0] <= d[9:8];
            flash_fall     <= f;
            for (int i = 1; i < 4; i++) stage1_fall[i] <= stage1_fall[i-1];
            for (int i = 1; i < 3; i++) stage3_fall[i] <= stage3_fall[i-1];
            stage5_fall[1] <= stage5_fall[0];
        end
    end

    // rising-edge capture and delays
    bits_t stage2_rise [0:2];
    bits_t stage4_rise [0:1];
    bits_t stage6_rise;

    // one sample's decisions, aligned
    bits_t      stage [1:6];
    logic [6:0] flash;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++) stage2_rise[i] <= '0;
            for (int i = 0; i < 2; i++) stage4_rise[i] <= '0;
            stage6_rise <= '0;
            for (int k = 1; k <= 6; k++) stage[k] <= '0;
            flash <= '0;
        end else begin
            stage2_rise[0] <= d[3:2];
            stage4_rise[0] <= d[7:6];
            stage6_rise    <= d[11:10];
            for (int i = 1; i < 3; i++) stage2_rise[i] <= stage2_rise[i-1];
            stage4_rise[1] <= stage4_rise[0];
            stage[1] <= stage1_fall[3];
            stage[2] <= stage2_rise[2];
            stage[3] <= stage3_fall[2];
            stage[4] <= stage4_rise[1];
            stage[5] <= stage5_fall[1];
            stage[6] <= stage6_rise;
            flash    <= flash_fall;
        end
    end

    // weighted sum, 6 fractional bits
    localparam int SUM_BITS = 19;

    function automatic logic signed [SUM_BITS-1:0] term(bits_t bits, logic signed [13:0] weight);
        case (bits)
            2'b11:   return SUM_BITS'(weight);
            2'b00:   return -SUM_BITS'(weight);
            default: return '0;
        endcase
    endfunction

    logic        [2:0]          flash_count;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-7:0] rounded;

    always_comb begin
        flash_count = '0;
        for (int i = 0; i < 7; i++) flash_count += 3'(flash[i]);
        sum = SUM_BITS'(w0)
            + term(stage[1], w1) + term(stage[2], w2) + term(stage[3], w3)
            + term(stage[4], w4) + term(stage[5], w5) + term(stage[6], w6)
            + SUM_BITS'(wf) * $signed({1'b0, flash_count});
        rounded = (sum + SUM_BITS'(32)) >>> 6;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else if (rounded < 0)
            code <= 8'd0;
        else if (rounded > 255)
            code <= 8'd255;
        else
            code <= rounded[7:0];
    end

endmodule
