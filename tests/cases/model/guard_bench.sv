// Drives dll_analog through the sequences that its assertions guard against (+case=N).
`timescale 1ps / 1fs

module guard_bench;
    real        fref = 500e6;
    real        duty = 0.5;
    logic       ref_on = 1'b1;
    real        temp_c = 27.0;
    real        ref_shift_ps = 0.0;
    logic [2:0] band = 3'd0;
    logic [5:0] dac_code = 6'd26;
    logic       preset = 1'b0;
    logic       cp_en = 1'b0;
    logic       cp_boost = 1'b0;
    logic       pdn = 1'b0;
    logic       cmp_strobe = 1'b0;
    logic       clk_div, pd_late, coarse_q, coarse9_q, cmp_out, ref_lost;
    integer     which;

    dll_analog dut (.*);

    initial begin
        if (!$value$plusargs("case=%d", which)) which = 0;
        #50000;
        case (which)
            // a clean search: bands 0, 1, 2 under preset, then the pump alone
            0: begin
                preset = 1'b1;
                #20000 band = 3'd1;
                #20000 band = 3'd2;
                #20000 preset = 1'b0;
                cp_en = 1'b1;
                #20000;
            end
            // band 0 to 2 under preset
            1: begin
                preset = 1'b1;
                #20000 band = 3'd2;
                #20000;
            end
            // pump enabled while the preset is still on, once vc has settled into the table
            // (the preset path has a 32 ns time constant on the 4.5 pF loop capacitor)
            2: begin
                preset = 1'b1;
                #200000 cp_en = 1'b1;
                #20000;
            end
            // a table temperature that the band does not have
            3: begin
                temp_c = 90.0;
                #20000;
            end
        endcase
        $display("assertions = %0d", dut.assertion_failures);
        $finish;
    end
endmodule
