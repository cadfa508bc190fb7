// ============================================================================
// dabram_bist.sv  March C- self-test controller and pin mux
// ============================================================================
`timescale 1ns / 1ps

module dabram_bist (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_START,
    output logic        TEST_DONE,
    output logic        TEST_PASS,

    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        REN,
    input  logic        WEN,
    output logic [15:0] Q,

    output logic [3:0]  MEM_A,
    output logic [15:0] MEM_D,
    output logic        MEM_REN,
    output logic        MEM_WEN,
    input  logic [15:0] MEM_Q
);

    localparam logic [2:0] LAST_ELEMENT    = 3'd5;
    localparam logic [2:0] LAST_BACKGROUND = 3'd4;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    logic        start_sync;
    logic        start_last;
    logic        running;
    logic        finishing;
    logic        done;
    logic        pass;
    logic [2:0]  background_index;
    logic [2:0]  element;
    logic [3:0]  step;
    logic        phase;
    logic        compare;
    logic [15:0] expected;
    logic        read_issued;
    logic        q_valid;

    // ------------------------------------------------------------------------
    // Current operation
    // ------------------------------------------------------------------------
    logic        start_request;
    logic        paired;
    logic        inverted;
    logic        descending;
    logic        op_read;
    logic        complement;
    logic [3:0]  op_address;
    logic [15:0] background;
    logic [15:0] op_data;

    always_comb begin
        case (background_index)
            3'd0:    background = 16'h0000;
            3'd1:    background = 16'h5555;
            3'd2:    background = 16'h3333;
            3'd3:    background = 16'h0F0F;
            default: background = 16'h00FF;
        endcase
    end

    // Elements 1 to 4 are read-write pairs, 0 and 5 single operations.
    // Elements 2 and 4 start from the complement, 3 and 4 run downward.
    assign start_request = start_sync & ~start_last;
    assign paired        = element != 3'd0 && element != LAST_ELEMENT;
    assign inverted      = element == 3'd2 || element == 3'd4;
    assign descending    = element == 3'd3 || element == 3'd4;
    assign op_read       = element == LAST_ELEMENT || (paired && !phase);
    assign complement    = inverted ^ phase;
    assign op_address    = descending ? ~step : step;
    assign op_data       = background ^ {16{complement}};

    // ------------------------------------------------------------------------
    // Sequencer and compare
    // ------------------------------------------------------------------------
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_sync       <= 1'b1;
            start_last       <= 1'b1;
            running          <= 1'b0;
            finishing        <= 1'b0;
            done             <= 1'b0;
            pass             <= 1'b0;
            background_index <= 3'd0;
            element          <= 3'd0;
            step             <= 4'd0;
            phase            <= 1'b0;
            compare          <= 1'b0;
            expected         <= 16'h0000;
            read_issued      <= 1'b0;
            q_valid          <= 1'b0;
        end else begin
            start_sync  <= TEST_START;
            start_last  <= start_sync;
            read_issued <= MEM_REN & ~MEM_WEN;
            q_valid     <= q_valid | read_issued;

            // A read sampled by the macro at this edge is compared at the next.
            compare  <= running & op_read;
            expected <= op_data;
            if (compare)
                pass <= pass & (MEM_Q == expected);

            finishing <= 1'b0;
            if (finishing)
                done <= 1'b1;

            if (!running && !finishing && start_request) begin
                running          <= 1'b1;
                done             <= 1'b0;
                pass             <= 1'b1;
                background_index <= 3'd0;
                element          <= 3'd0;
                step             <= 4'd0;
                phase            <= 1'b0;
            end else if (running) begin
                if (paired && !phase) begin
                    phase <= 1'b1;
                end else begin
                    phase <= 1'b0;
                    step  <= step + 4'd1;
                    if (step == 4'd15) begin
                        if (element != LAST_ELEMENT) begin
                            element <= element + 3'd1;
                        end else begin
                            element <= 3'd0;
                            if (background_index != LAST_BACKGROUND) begin
                                background_index <= background_index + 3'd1;
                            end else begin
                                running   <= 1'b0;
                                finishing <= 1'b1;
                            end
                        end
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Pin mux
    // ------------------------------------------------------------------------
    assign MEM_A   = running ? op_address : A;
    assign MEM_D   = running ? op_data    : D;
    assign MEM_REN = running ? op_read    : REN;
    assign MEM_WEN = running ? !op_read   : WEN;

    // The macro's output latches power up at random, so Q stays 0 until a
    // read has completed.
    assign Q         = q_valid ? MEM_Q : 16'h0000;
    assign TEST_DONE = done;
    assign TEST_PASS = done & pass;

endmodule
