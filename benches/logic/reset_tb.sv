// Reset test of dll_ctrl: unknown output bits from power-up with the inputs at 0, at 1 or at x (+setting=0|1|2)
`timescale 1ns / 1ps

module reset_tb;
    localparam real HALF_PERIOD = 8.0;
    localparam int OUTPUT_BITS = 8 + 3 + 6 + 8;

    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       standby, ref_lost, pd_late, coarse_q, coarse9_q, cmp_out, reg_write;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [5:0] dac_code;
    logic       preset, cp_en, cp_boost, pdn, cmp_strobe, lock, loss_of_lock;

    int unknowns = 0;
    int samples = 0;

    dll_ctrl dut (.*);

    always #(HALF_PERIOD) clk_div = ~clk_div;

    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int count = 0;
        outputs = {reg_rdata, band, dac_code, preset, cp_en, cp_boost, pdn, cmp_strobe, lock, loss_of_lock};
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    task automatic sample(input string setting, input string when);
        int count;
        count = unknown_bits();
        samples++;
        unknowns += count;
        $display("reset %s %s: %0d unknown output bits", setting, when, count);
    endtask

    // Synchronous inputs may be x, and so may the register port while reg_write is low.
    // The asynchronous pins and reg_write never are.
    task automatic apply(input int setting);
        case (setting)
            0: {standby, ref_lost, pd_late, coarse_q, coarse9_q, cmp_out, reg_write} = '0;
            1: {standby, ref_lost, pd_late, coarse_q, coarse9_q, cmp_out, reg_write} = '1;
            default: begin
                {standby, ref_lost, reg_write} = '0;
                {pd_late, coarse_q, coarse9_q, cmp_out} = 'x;
            end
        endcase
        reg_addr  = (setting == 0) ? '0 : (setting == 1) ? '1 : 'x;
        reg_wdata = (setting == 0) ? '0 : (setting == 1) ? '1 : 'x;
    endtask

    // Each setting runs from power-up in a simulation of its own, so a flop without a reset
    // stays unknown instead of keeping a value from an earlier setting.
    initial begin
        static string names[3] = '{"inputs at 0", "inputs at 1", "inputs at x"};
        int setting;
        if (!$value$plusargs("setting=%d", setting) || setting < 0 || setting > 2)
            $fatal(1, "reset: give +setting=0, 1 or 2");
        rst_n = 1'b0;
        apply(setting);
        #(3 * HALF_PERIOD);
        sample(names[setting], "in reset");
        repeat (2) @(posedge clk_div);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk_div);
        #1 sample(names[setting], "4 cycles after reset");
        repeat (60) @(posedge clk_div);
        #1 sample(names[setting], "64 cycles after reset");
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
