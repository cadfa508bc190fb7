// ============================================================================
// dabram_double.sv  behavioural macro with one planted defect
// ============================================================================
`timescale 1ns / 1ps

module dabram_double #(
    parameter int DEFECT = 0
) (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        REN,
    input  logic        WEN,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    // ------------------------------------------------------------------------
    // Defects
    // ------------------------------------------------------------------------
    // The coupling sits in bit 15, which is 0 in every data background, so
    // only the March order can find it and not a complemented background.
    localparam int NONE           = 0;
    localparam int STUCK_AT       = 1;   // row 6 bit 9 always holds 1
    localparam int TRANSITION     = 2;   // row 10 bit 2 cannot go from 0 to 1
    localparam int COUPLING       = 3;   // row 4 bit 15 rising forces row 11 bit 15 to 0
    localparam int DECODER_ALIAS  = 4;   // address 13 reaches row 12
    localparam int DECODER_DOUBLE = 5;   // address 2 reaches rows 2 and 3
    localparam int BRIDGE         = 6;   // row 9 bits 4 and 5 shorted, wired AND

    localparam int ACCESS_NS = 12;

    logic [15:0] rows [0:15];

    function automatic logic [15:0] read_row(input logic [3:0] address);
        case (DEFECT)
            DECODER_ALIAS:  return address == 4'd13 ? rows[12] : rows[address];
            DECODER_DOUBLE: return address == 4'd2 ? rows[2] & rows[3] : rows[address];
            default:        return rows[address];
        endcase
    endfunction

    task automatic write_row(input logic [3:0] address, input logic [15:0] data);
        logic [15:0] word;
        word = data;
        case (DEFECT)
            STUCK_AT:
                if (address == 4'd6) word[9] = 1'b1;
            TRANSITION:
                if (address == 4'd10 && rows[10][2] === 1'b0) word[2] = 1'b0;
            COUPLING:
                if (address == 4'd4 && rows[4][15] === 1'b0 && data[15] === 1'b1) rows[11][15] = 1'b0;
            BRIDGE:
                if (address == 4'd9) begin
                    word[4] = data[4] & data[5];
                    word[5] = data[4] & data[5];
                end
            default: ;
        endcase
        case (DEFECT)
            DECODER_ALIAS:  rows[address == 4'd13 ? 4'd12 : address] = word;
            DECODER_DOUBLE: begin
                rows[address] = word;
                if (address == 4'd2) rows[3] = word;
            end
            default:        rows[address] = word;
        endcase
    endtask

    // ------------------------------------------------------------------------
    // Access
    // ------------------------------------------------------------------------
    always @(posedge CLK) begin
        if (WEN === 1'b1 && !$isunknown(A))
            write_row(A, D);
        else if (WEN === 1'b0 && REN === 1'b1 && !$isunknown(A) && TRIM === 3'b001)
            Q <= #ACCESS_NS read_row(A);
        else if (WEN !== 1'b0 || REN !== 1'b0)
            Q <= #ACCESS_NS 'x;
    end

endmodule
