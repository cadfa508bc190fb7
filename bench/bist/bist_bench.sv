// ============================================================================
// bist_bench.sv  self-checking testbench of the March C- self-test
// ============================================================================
`timescale 1ns / 1ps

module bist_bench;

    localparam real PERIOD_NS   = 50.0;
    localparam int  OPERATIONS  = 800;    // 5 backgrounds x 160 operations
    localparam int  TEST_LIMIT  = 1000;
    localparam int  CYCLE_LIMIT = 8000;
    localparam int  DOUBLES     = 7;
    localparam int  WATCHED     = 40;

    // ------------------------------------------------------------------------
    // Clock, counters, results
    // ------------------------------------------------------------------------
    logic CLK = 1'b0;
    int   cycle = 0;
    int   failures = 0;
    bit   reported = 1'b0;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    always @(posedge CLK) cycle++;

    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1)
            failures++;
        $display("%s  %s", ok === 1'b1 ? "ok  " : "FAIL", what);
    endtask

    // ------------------------------------------------------------------------
    // Wrapper around the model
    // ------------------------------------------------------------------------
    // Every input stays unknown until the reset test drives it.
    logic        rst_n;
    logic        test_start;
    logic [3:0]  a;
    logic [15:0] d;
    logic        ren;
    logic        wen;
    logic [2:0]  trim;
    logic        test_done;
    logic        test_pass;
    logic [15:0] q;

    dabram_wrap wrap (
        .CLK        (CLK),
        .RST_N      (rst_n),
        .TEST_START (test_start),
        .TEST_DONE  (test_done),
        .TEST_PASS  (test_pass),
        .A          (a),
        .D          (d),
        .REN        (ren),
        .WEN        (wen),
        .TRIM       (trim),
        .Q          (q)
    );

    // ------------------------------------------------------------------------
    // Unknown outputs after reset
    // ------------------------------------------------------------------------
    logic                watching = 1'b0;
    logic [WATCHED-1:0]  unknown_seen = '0;
    wire  [WATCHED-1:0]  watched = {test_done, test_pass, q, wrap.bist.MEM_A, wrap.bist.MEM_D,
                                    wrap.bist.MEM_REN, wrap.bist.MEM_WEN};

    always @(CLK)
        if (watching)
            for (int index = 0; index < WATCHED; index++)
                if ($isunknown(watched[index]))
                    unknown_seen[index] = 1'b1;

    function automatic string watched_name(input int index);
        if (index == 39) return "TEST_DONE";
        if (index == 38) return "TEST_PASS";
        if (index >= 22) return $sformatf("Q[%0d]", index - 22);
        if (index >= 18) return $sformatf("MEM_A[%0d]", index - 18);
        if (index >= 2)  return $sformatf("MEM_D[%0d]", index - 2);
        if (index == 1)  return "MEM_REN";
        return "MEM_WEN";
    endfunction

    // ------------------------------------------------------------------------
    // User pins
    // ------------------------------------------------------------------------
    task automatic drive(input logic read, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        @(negedge CLK);
        ren = read;
        wen = write;
        a   = address;
        d   = data;
    endtask

    // Q is taken half a cycle after the read's edge, while the read is still
    // in flight, and again half a cycle after the next edge.
    task automatic user_read(input logic [3:0] address, output logic [15:0] in_flight,
                             output logic [15:0] completed);
        drive(1'b1, 1'b0, address, 16'h0000);
        drive(1'b0, 1'b0, 4'd0, 16'h0000);
        in_flight = q;
        @(negedge CLK);
        completed = q;
    endtask

    task automatic read_back(input logic [3:0] address, input logic [15:0] data, input string label);
        logic [15:0] in_flight, completed;
        user_read(address, in_flight, completed);
        check(completed === data, $sformatf("%s: row %0d reads %h, written %h", label, address,
                                            completed, data));
    endtask

    // ------------------------------------------------------------------------
    // Test run
    // ------------------------------------------------------------------------
    // The run starts with a rising TEST_START and ends when TEST_DONE rises or
    // the limit is reached. A retrigger cycle above 0 drops TEST_START there
    // and raises it again two cycles later.
    task automatic run_test(input int retrigger, output int length, output logic passed,
                            output logic done_cleared, output logic pass_early);
        int first;
        @(negedge CLK);
        test_start = 1'b1;
        first = cycle;
        pass_early = 1'b0;
        repeat (3) @(negedge CLK);
        done_cleared = test_done === 1'b0 && test_pass === 1'b0;
        while (test_done !== 1'b1 && cycle - first < TEST_LIMIT) begin
            @(negedge CLK);
            if (test_pass !== 1'b0 && test_done !== 1'b1)
                pass_early = 1'b1;
            if (retrigger > 0 && cycle - first == retrigger)
                test_start = 1'b0;
            if (retrigger > 0 && cycle - first == retrigger + 2)
                test_start = 1'b1;
        end
        length = cycle - first;
        passed = test_done === 1'b1 && test_pass === 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Flow around the model
    // ------------------------------------------------------------------------
    task automatic wrap_flow;
        logic [15:0] in_flight, completed;
        int          length, second_length, third_length;
        logic        passed, done_cleared, pass_early;
        logic        q_zero;

        // reset from an unknown power-up
        repeat (3) @(negedge CLK);
        rst_n = 1'b0;
        @(negedge CLK);
        check(test_done === 1'b0 && test_pass === 1'b0 && q === 16'h0000,
              "reset: TEST_DONE, TEST_PASS and Q low while RST_N is asserted");
        @(negedge CLK);
        rst_n      = 1'b1;
        test_start = 1'b0;
        trim       = 3'b001;
        ren        = 1'b0;
        wen        = 1'b0;
        a          = 4'd0;
        d          = 16'h0000;
        @(posedge CLK);
        watching = 1'b1;

        // user mode
        q_zero = q === 16'h0000;
        drive(1'b0, 1'b1, 4'd2, 16'hA5C3);
        q_zero &= q === 16'h0000;
        drive(1'b0, 1'b1, 4'd9, 16'h1234);
        q_zero &= q === 16'h0000;
        drive(1'b0, 1'b1, 4'd15, 16'hFFFF);
        q_zero &= q === 16'h0000;
        drive(1'b0, 1'b1, 4'd0, 16'h0000);
        q_zero &= q === 16'h0000;
        user_read(4'd2, in_flight, completed);
        q_zero &= in_flight === 16'h0000;
        check(q_zero, "user: Q is 0 from reset until the first read completes");
        check(completed === 16'hA5C3, $sformatf("user: row 2 reads %h, written a5c3", completed));
        read_back(4'd9, 16'h1234, "user");
        read_back(4'd15, 16'hFFFF, "user");
        read_back(4'd0, 16'h0000, "user");
        drive(1'b0, 1'b1, 4'd9, 16'h6DB6);
        read_back(4'd9, 16'h6DB6, "user");

        // full test
        run_test(0, length, passed, done_cleared, pass_early);
        check(passed, $sformatf("model: TEST_DONE and TEST_PASS high %0d cycles after TEST_START",
                                length));
        check(length >= OPERATIONS && length <= TEST_LIMIT,
              $sformatf("model: test length of %0d cycles between %0d and %0d", length,
                        OPERATIONS, TEST_LIMIT));
        check(!pass_early, "model: TEST_PASS low until TEST_DONE");
        test_start = 1'b0;
        read_back(4'd5, 16'h00FF, "model: user pins after the test");

        // second request during a running test
        repeat (2) @(negedge CLK);
        run_test(300, second_length, passed, done_cleared, pass_early);
        check(done_cleared, "restart: TEST_DONE and TEST_PASS fall as a new test starts");
        check(passed && second_length == length,
              $sformatf("restart: TEST_START raised again at cycle 302, test passes in %0d cycles",
                        second_length));
        test_start = 1'b0;

        // reset during a running test
        repeat (2) @(negedge CLK);
        test_start = 1'b1;
        repeat (200) @(negedge CLK);
        rst_n = 1'b0;
        a     = 4'd7;
        d     = 16'hBEEF;
        @(negedge CLK);
        check(test_done === 1'b0 && test_pass === 1'b0 && q === 16'h0000 &&
              wrap.bist.MEM_A === 4'd7 && wrap.bist.MEM_D === 16'hBEEF &&
              wrap.bist.MEM_REN === 1'b0 && wrap.bist.MEM_WEN === 1'b0,
              "reset: a reset during a test clears it and gives the pins to the user");
        @(negedge CLK);
        rst_n = 1'b1;
        repeat (20) @(negedge CLK);
        check(test_done === 1'b0 && wrap.bist.MEM_A === 4'd7 && wrap.bist.MEM_D === 16'hBEEF,
              "reset: TEST_START held high through reset starts no test");
        test_start = 1'b0;
        repeat (2) @(negedge CLK);
        run_test(0, third_length, passed, done_cleared, pass_early);
        check(passed && third_length == length,
              $sformatf("reset: the next request runs a full test that passes in %0d cycles",
                        third_length));
        test_start = 1'b0;
        read_back(4'd11, 16'h00FF, "reset: user pins after the test");
    endtask

    // ------------------------------------------------------------------------
    // Defective doubles
    // ------------------------------------------------------------------------
    logic               double_rst_n = 1'b0;
    logic               double_start = 1'b0;
    int                 double_first = 0;
    logic [DOUBLES-1:0] double_done;
    logic [DOUBLES-1:0] double_pass;
    int                 double_miss [DOUBLES];

    for (genvar defect = 0; defect < DOUBLES; defect++) begin : doubles
        logic [3:0]  mem_a;
        logic [15:0] mem_d;
        logic        mem_ren;
        logic        mem_wen;
        logic [15:0] mem_q;
        logic [15:0] q;

        dabram_bist bist (
            .CLK        (CLK),
            .RST_N      (double_rst_n),
            .TEST_START (double_start),
            .TEST_DONE  (double_done[defect]),
            .TEST_PASS  (double_pass[defect]),
            .A          (4'd0),
            .D          (16'h0000),
            .REN        (1'b0),
            .WEN        (1'b0),
            .Q          (q),
            .MEM_A      (mem_a),
            .MEM_D      (mem_d),
            .MEM_REN    (mem_ren),
            .MEM_WEN    (mem_wen),
            .MEM_Q      (mem_q)
        );

        dabram_double #(.DEFECT(defect)) memory (
            .CLK  (CLK),
            .A    (mem_a),
            .D    (mem_d),
            .REN  (mem_ren),
            .WEN  (mem_wen),
            .TRIM (3'b001),
            .Q    (mem_q)
        );

        initial double_miss[defect] = -1;

        always @(negedge bist.pass)
            if (double_start && double_miss[defect] < 0)
                double_miss[defect] = cycle - double_first;
    end

    function automatic string defect_name(input int defect);
        case (defect)
            0:       return "no defect";
            1:       return "stuck-at 1, row 6 bit 9";
            2:       return "transition 0 to 1 fails, row 10 bit 2";
            3:       return "coupling, row 4 bit 15 rising forces row 11 bit 15 to 0";
            4:       return "decoder, address 13 reaches row 12";
            5:       return "decoder, address 2 reaches rows 2 and 3";
            default: return "bridge, row 9 bits 4 and 5";
        endcase
    endfunction

    task automatic doubles_flow;
        repeat (2) @(negedge CLK);
        double_rst_n = 1'b1;
        repeat (2) @(negedge CLK);
        double_start = 1'b1;
        double_first = cycle;
        while (double_done !== {DOUBLES{1'b1}} && cycle - double_first < TEST_LIMIT)
            @(negedge CLK);
        for (int defect = 0; defect < DOUBLES; defect++) begin
            if (defect == 0)
                check(double_done[defect] === 1'b1 && double_pass[defect] === 1'b1,
                      $sformatf("double: %s, test passes", defect_name(defect)));
            else if (double_miss[defect] < 0)
                check(double_done[defect] === 1'b1 && double_pass[defect] === 1'b0,
                      $sformatf("double: %s, test fails, no mismatch seen", defect_name(defect)));
            else
                check(double_done[defect] === 1'b1 && double_pass[defect] === 1'b0,
                      $sformatf("double: %s, test fails, first mismatch %0d cycles after start",
                                defect_name(defect), double_miss[defect]));
        end
    endtask

    // ------------------------------------------------------------------------
    // Run and report
    // ------------------------------------------------------------------------
    task automatic report;
        if (reported)
            return;
        reported = 1'b1;
        for (int index = WATCHED - 1; index >= 0; index--)
            if (unknown_seen[index])
                $display("X     reset: %s unknown after reset", watched_name(index));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
    endtask

    initial begin
        fork
            wrap_flow();
            doubles_flow();
        join
        report();
        $finish;
    end

    initial begin
        repeat (CYCLE_LIMIT) @(posedge CLK);
        check(1'b0, $sformatf("bench: stopped at its limit of %0d cycles", CYCLE_LIMIT));
        report();
        $finish;
    end

endmodule
