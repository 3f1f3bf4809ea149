// ==========================================================================
//  adc_correct_tb.sv   self-checking bench of the correction logic
// ==========================================================================
//
// Each run drives one sample a period with the converter's timing. Stage k
// of sample n changes (k - 1) half periods after stage 1, the flash three
// periods after it, and each group carries its own delay of 0 to 3 ns. The
// clock reaches the logic through an insertion delay. The code of sample n
// must follow the formula exactly LATENCY periods after stage 1's decision.
// Every checked vector is also printed for a check against the reference
// model in Python.

`timescale 1ns / 1ps

module adc_correct_tb;

    localparam real PERIOD  = 50.0;
    localparam int  SAMPLES = 160;
    localparam int  LATENCY = 5;
    localparam int  RUNS    = 20;

    logic               clk_ref = 1'b1;
    logic               clk     = 1'b1;
    logic               rst_n   = 1'b0;
    logic        [11:0] d       = '0;
    logic        [6:0]  f       = '0;
    logic signed [13:0] w [0:7];
    logic        [7:0]  code;

    adc_correct dut (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (d),
        .f     (f),
        .w0    (w[0]),
        .w1    (w[1]),
        .w2    (w[2]),
        .w3    (w[3]),
        .w4    (w[4]),
        .w5    (w[5]),
        .w6    (w[6]),
        .wf    (w[7]),
        .code  (code)
    );

    // ---- clocks
    real clock_delay = 0.0;

    // rising edges at whole periods
    always #(PERIOD / 2) clk_ref = ~clk_ref;

    always @(clk_ref) clk <= #(clock_delay) clk_ref;

    // ---- stimulus of one run
    logic [1:0] stage_bits [0:SAMPLES-1][1:6];
    logic [6:0] flash_bits [0:SAMPLES-1];
    real        odd_delay, even_delay, flash_delay;
    real        base;
    int         failures        = 0;
    int         unknown_outputs = 0;
    int         seed            = 20261;

    function automatic int expected(int n);
        int total;
        int code_value;
        total = w[0];
        for (int k = 1; k <= 6; k++)
            total += (int'(stage_bits[n][k][1]) + int'(stage_bits[n][k][0]) - 1) * w[k];
        total += $countones(flash_bits[n]) * w[7];
        code_value = (total + 32) >>> 6;
        if (code_value < 0)   code_value = 0;
        if (code_value > 255) code_value = 255;
        return code_value;
    endfunction

    function automatic logic signed [13:0] random_word(int low, int high);
        return 14'($urandom_range(high - low) + low);
    endfunction

    task automatic choose_weights(int run);
        case (run % 4)
            0: begin
                // near an ideal pipeline at G = 1.9
                w[0] = random_word(7800, 8200);
                w[1] = random_word(3900, 4300);
                for (int k = 2; k <= 6; k++) w[k] = random_word(w[k-1] * 45 / 100, w[k-1] * 55 / 100);
                w[7] = random_word(40, 60);
            end
            1: for (int i = 0; i < 8; i++) w[i] = random_word(-8192, 8191);
            2: begin
                // every sum lies on a rounding tie
                w[0] = 14'(64 * $urandom_range(250) - 8000 + 32);
                for (int i = 1; i < 8; i++) w[i] = 14'(64 * $urandom_range(100) - 3200);
            end
            3: begin
                // extreme words, outside the clamp either way
                w[0] = (run % 8 == 3) ? 14'sd8191 : -14'sd8192;
                for (int i = 1; i < 8; i++) w[i] = (i % 2) ? 14'sd8191 : -14'sd8192;
            end
        endcase
    endtask

    task automatic choose_decisions();
        for (int n = 0; n < SAMPLES; n++) begin
            for (int k = 1; k <= 6; k++) stage_bits[n][k] = 2'($urandom);
            if (n % 3 == 0) flash_bits[n] = 7'((1 << $urandom_range(7)) - 1);
            else            flash_bits[n] = 7'($urandom);
        end
        // all decisions high, all low, and the flash at both ends
        for (int k = 1; k <= 6; k++) begin
            stage_bits[0][k] = 2'b11;
            stage_bits[1][k] = 2'b00;
            stage_bits[2][k] = 2'b11;
            stage_bits[3][k] = 2'b00;
            stage_bits[4][k] = 2'b01;
            stage_bits[5][k] = 2'b10;
        end
        flash_bits[0] = 7'h7f;
        flash_bits[1] = 7'h00;
        flash_bits[2] = 7'h00;
        flash_bits[3] = 7'h7f;
        flash_bits[4] = 7'h0f;
        flash_bits[5] = 7'h07;
    endtask

    task automatic drive_stage(int k);
        real delay;
        delay = (k % 2) ? odd_delay : even_delay;
        for (int n = 0; n < SAMPLES; n++) begin
            #(base + n * PERIOD + (k - 1) * PERIOD / 2 + delay - $realtime);
            d[2*k-1 -: 2] = stage_bits[n][k];
        end
    endtask

    task automatic drive_flash();
        for (int n = 0; n < SAMPLES; n++) begin
            #(base + (n + 3) * PERIOD + flash_delay - $realtime);
            f = flash_bits[n];
        end
    endtask

    task automatic check_codes(int run);
        int want;
        for (int n = 0; n < SAMPLES; n++) begin
            #(base + (n + LATENCY) * PERIOD + clock_delay + 2.0 - $realtime);
            want = expected(n);
            if ($isunknown(code)) unknown_outputs++;
            if (code !== 8'(want)) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch run %0d sample %0d: code %0d, expected %0d", run, n, code, want);
            end
            $display("vector %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                     int'(stage_bits[n][1][1]) + int'(stage_bits[n][1][0]) - 1,
                     int'(stage_bits[n][2][1]) + int'(stage_bits[n][2][0]) - 1,
                     int'(stage_bits[n][3][1]) + int'(stage_bits[n][3][0]) - 1,
                     int'(stage_bits[n][4][1]) + int'(stage_bits[n][4][0]) - 1,
                     int'(stage_bits[n][5][1]) + int'(stage_bits[n][5][0]) - 1,
                     int'(stage_bits[n][6][1]) + int'(stage_bits[n][6][0]) - 1,
                     $countones(flash_bits[n]),
                     w[0], w[1], w[2], w[3], w[4], w[5], w[6], w[7], code);
        end
    endtask

    // ---- reset test
    // Outputs are watched on every clock edge from the start of reset to
    // the first checked code, and must never be unknown.
    task automatic reset_and_watch();
        rst_n = 1'b0;
        #(PERIOD * 1.3);
        if ($isunknown(code) || code !== 8'd0) unknown_outputs++;
        rst_n = 1'b1;
        repeat (2 * LATENCY) begin
            @(clk);
            #1;
            if ($isunknown(code)) unknown_outputs++;
        end
    endtask

    // ---- runs
    real delays [0:2] = '{0.0, 1.5, 3.0};

    initial begin
        void'($urandom(seed));
        for (int run = 0; run < RUNS; run++) begin
            odd_delay   = delays[$urandom_range(2)];
            even_delay  = delays[$urandom_range(2)];
            flash_delay = delays[$urandom_range(2)];
            if (run < 4) begin
                odd_delay   = 3.0 * (run % 2);
                even_delay  = 3.0 * (1 - run % 2);
                flash_delay = 3.0 * (run / 2);
            end
            clock_delay = (run % 2) ? 3.0 : 0.0;
            choose_weights(run);
            choose_decisions();
            d = '0;
            f = '0;
            #(PERIOD * 3.3);
            reset_and_watch();
            // stage 1 of the first sample decides on the next clean rising edge
            base = PERIOD * ($ceil($realtime / PERIOD) + 1);
            fork
                drive_stage(1);
                drive_stage(2);
                drive_stage(3);
                drive_stage(4);
                drive_stage(5);
                drive_stage(6);
                drive_flash();
                check_codes(run);
            join
            $display("run %0d: odd %.1f ns, even %.1f ns, flash %.1f ns, clock %.1f ns",
                     run, odd_delay, even_delay, flash_delay, clock_delay);
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
