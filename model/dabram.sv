// ============================================================================
// dabram.sv  timed model of the dabram macro
// ============================================================================
`timescale 1ns / 1ps

module dabram (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        REN,
    input  logic        WEN,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    // ------------------------------------------------------------------------
    // parameters, typical at 0.8 V and 27 C unless +dabram_params=FILE
    // ------------------------------------------------------------------------
    // Times in ns, energies in pJ, current in nA. The defaults are the block
    // runs of the model bench at tt, 0.8 V, 27 C on the extracted leaves; a
    // parameter file holds "name value" lines with the same names.
    real t_clk_rwlen    = 1.75;
    real t_rwlen_rwl    = 0.5885;
    real t_rwl_decide   = 1.974;
    real t_sae_q        = 1.347;
    real t_start_sae0   = 3.611;
    real t_start_sae1   = 7.506;
    real t_start_sae2   = 11.3;
    real t_start_sae3   = 15.11;
    real t_start_sae4   = 18.95;
    real t_start_sae5   = 22.8;
    real t_start_sae6   = 26.62;
    real t_start_sae7   = 30.44;
    real e_read_pj      = 0.6224;
    real e_write_pj     = 1.159;
    real i_standby_na   = 19.78;

    // running totals for a chip simulation
    real    energy_pj = 0.0;
    integer reads     = 0;
    integer writes    = 0;

    logic [15:0] rows [16];
    logic [15:0] data_out;
    logic        settled;

    assign Q = data_out;

    // ------------------------------------------------------------------------
    // parameter file
    // ------------------------------------------------------------------------
    function automatic void load(input string path);
        integer         file;
        integer         found;
        logic [8*16:1]  name;
        real            value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dabram: can't open parameter file %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", name, value);
            if (found != 2) begin
                if (!$feof(file)) $fatal(1, "dabram: garbled line in %s", path);
            end else begin
                case (name)
                    "t_clk_rwlen":  t_clk_rwlen  = value;
                    "t_rwlen_rwl":  t_rwlen_rwl  = value;
                    "t_rwl_decide": t_rwl_decide = value;
                    "t_sae_q":      t_sae_q      = value;
                    "t_start_sae0": t_start_sae0   = value;
                    "t_start_sae1": t_start_sae1   = value;
                    "t_start_sae2": t_start_sae2   = value;
                    "t_start_sae3": t_start_sae3   = value;
                    "t_start_sae4": t_start_sae4   = value;
                    "t_start_sae5": t_start_sae5   = value;
                    "t_start_sae6": t_start_sae6   = value;
                    "t_start_sae7": t_start_sae7   = value;
                    "e_read_pj":    e_read_pj    = value;
                    "e_write_pj":   e_write_pj   = value;
                    "i_standby_na": i_standby_na = value;
                    default: $fatal(1, "dabram: unknown parameter %s in %s", name, path);
                endcase
            end
        end
        $fclose(file);
    endfunction

    initial begin
        string path;
        data_out = 'x;
        settled  = 1'b0;
        if ($value$plusargs("dabram_params=%s", path)) load(path);
    end

    // ------------------------------------------------------------------------
    // timing equations
    // ------------------------------------------------------------------------
    // SAE fires at the code's delay after RWLEN. The latch decides correctly
    // when SAE comes no earlier than the bitline trip less the latch lag, which
    // is RWLEN to RWL plus RWL to the earliest SAE that reads right.
    function automatic real start_sae(input logic [2:0] code);
        case (code)
            3'd0: return t_start_sae0;
            3'd1: return t_start_sae1;
            3'd2: return t_start_sae2;
            3'd3: return t_start_sae3;
            3'd4: return t_start_sae4;
            3'd5: return t_start_sae5;
            3'd6: return t_start_sae6;
            default: return t_start_sae7;
        endcase
    endfunction

    function automatic real access_ns(input logic [2:0] code);
        return t_clk_rwlen + start_sae(code) + t_sae_q;
    endfunction

    function automatic bit decides(input logic [2:0] code);
        return start_sae(code) >= t_rwlen_rwl + t_rwl_decide;
    endfunction

    // ------------------------------------------------------------------------
    // cycles
    // ------------------------------------------------------------------------
    always @(posedge CLK) begin
        if (WEN === 1'b1) begin
            writes    += 1;
            energy_pj += e_write_pj;
            if ($isunknown(A)) begin
                for (int row = 0; row < 16; row++) rows[row] = 'x;
            end else begin
                rows[A] = D;
            end
        end else if (WEN === 1'b0 && REN === 1'b1) begin
            reads     += 1;
            energy_pj += e_read_pj;
            if ($isunknown(A) || $isunknown(TRIM)) read_out('x, t_clk_rwlen + t_sae_q);
            else if (!decides(TRIM)) read_out('x, access_ns(TRIM));
            else read_out(rows[A], access_ns(TRIM));
        end else if (WEN !== 1'b0 || REN !== 1'b0) begin
            // unknown controls: a write of unknown data to an unknown row
            for (int row = 0; row < 16; row++) rows[row] = 'x;
            read_out('x, t_clk_rwlen + t_sae_q);
        end
    end

    // Q holds until the latches take the new word at the access time.
    task automatic read_out(input logic [15:0] word, input real delay_ns);
        fork
            begin
                #(delay_ns);
                data_out = word;
                settled  = 1'b1;
            end
        join_none
    endtask

endmodule
