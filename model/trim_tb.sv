// ============================================================================
// trim_tb.sv  production trim search on the timed model
// ============================================================================
`timescale 1ns / 1ps

module trim_tb;

    localparam real         PERIOD_NS  = 50.0;
    localparam int          TEST_LIMIT = 1000;
    localparam logic [15:0] WORD       = 16'h4000;

    logic        CLK        = 1'b0;
    logic        RST_N      = 1'b0;
    logic        TEST_START = 1'b0;
    logic        TEST_DONE;
    logic        TEST_PASS;
    logic [3:0]  A          = 4'd0;
    logic [15:0] D          = 16'h0000;
    logic        REN        = 1'b0;
    logic        WEN        = 1'b0;
    logic [2:0]  TRIM       = 3'd0;
    logic [15:0] Q;

    real edge_ns;
    real last_change_ns;
    real access_ns;
    bit  passed;
    bit  read_right;
    int  first = -1;

    dabram_wrap dut (.CLK, .RST_N, .TEST_START, .TEST_DONE, .TEST_PASS, .A, .D, .REN, .WEN, .TRIM, .Q);

    always #(PERIOD_NS / 2) CLK = ~CLK;
    always @(Q) last_change_ns = $realtime;

    // ------------------------------------------------------------------------
    // one March C- run at a code, as the tester runs it
    // ------------------------------------------------------------------------
    task automatic self_test(input logic [2:0] code, output bit pass);
        bit started;
        TRIM = code;
        @(negedge CLK) TEST_START = 1'b1;
        @(negedge CLK) TEST_START = 1'b0;
        // TEST_DONE of the run before stays high until the request has passed the synchroniser
        for (int cycle = 0; cycle < 4 && TEST_DONE !== 1'b0; cycle++) @(negedge CLK);
        started = TEST_DONE === 1'b0;
        for (int cycle = 0; cycle < TEST_LIMIT && TEST_DONE !== 1'b1; cycle++) @(negedge CLK);
        pass = started && TEST_DONE === 1'b1 && TEST_PASS === 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // access at the kept code, from the user pins
    // ------------------------------------------------------------------------
    // Row 15 holds the complement of row 14, so the read of row 15 moves every output.
    task automatic cycle(input logic read, input logic write, input logic [3:0] row, input logic [15:0] data);
        @(negedge CLK);
        {REN, WEN, A, D} = {read, write, row, data};
        @(posedge CLK);
        edge_ns = $realtime;
    endtask

    task automatic measure_access(output real access, output bit correct);
        cycle(1'b0, 1'b1, 4'd15, WORD);
        cycle(1'b0, 1'b1, 4'd14, ~WORD);
        cycle(1'b1, 1'b0, 4'd14, 16'h0000);
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        @(negedge CLK);
        access  = last_change_ns - edge_ns;
        correct = Q === WORD;
        REN = 1'b0;
    endtask

    initial begin
        repeat (2) @(negedge CLK);
        RST_N = 1'b1;

        for (int code = 0; code < 8 && first < 0; code++) begin
            self_test(code[2:0], passed);
            if (passed) first = code;
        end

        if (first < 0 || first == 7) begin
            $display("model_trim_pass = 0");
            if (first >= 0) $display("model_first_code = %0d", first);
        end else begin
            self_test(3'(first + 1), passed);
            measure_access(access_ns, read_right);
            $display("model_trim_pass = %0d", passed && read_right);
            $display("model_first_code = %0d", first);
            $display("model_kept_code = %0d", first + 1);
            $display("model_access_ns = %.4f", access_ns);
        end
        $finish;
    end

endmodule
