// Testbench tops that run the model for the Python benches and print what they read.
// model_bench closes the loop through dll_ctrl (+scenario=search, cold or relock); loop_bench
// drives dll_analog's pins directly from a preset state (+scenario=step).
`timescale 1ps / 1fs

module model_bench;
    real        fref = 500e6;
    real        duty = 0.5;
    logic       ref_on = 1'b1;
    real        temp_c = 27.0;
    real        ref_shift_ps = 0.0;
    logic       rst_n = 1'b1;
    logic       standby = 1'b0;
    logic [3:0] reg_addr = 4'd3;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       clk_div, lock, loss_of_lock;

    dll_model dut (.*);

    string  scenario;
    integer cycles;
    integer release_phase;
    real    temp_change;
    integer lock_wait;
    integer start_cycle;
    logic [5:0] start_code;
    logic   tracing = 1'b0;

    localparam real RESET_PS = 128000.0;

    // one line each 360-degree edge
    always @(posedge dut.analog.phase15)
        if (tracing)
            $display("trace %0d %.4f %.6f %.6f %.6f", dut.analog.cycle - start_cycle, dut.analog.error_ps,
                     dut.analog.delay_ns, dut.analog.period_ns, dut.analog.vc);

    function automatic logic cal_fail();
        return dut.ctrl.cal_fail === 1'b1;
    endfunction

    task automatic wait_cycles(input integer count);
        integer stop;
        stop = dut.analog.cycle + count;
        while (dut.analog.cycle < stop)
            @(posedge dut.analog.ref_clk);
    endtask

    // The code of the preset that the loop starts from is the last one before the pump takes over.
    always @(dut.dac_code or dut.preset)
        if (dut.preset === 1'b1)
            start_code = dut.dac_code;

    task automatic run_search();
        integer stop;
        stop = dut.analog.cycle + cycles;
        while (dut.analog.cycle < stop && dut.cp_en !== 1'b1 && !cal_fail())
            @(posedge dut.analog.ref_clk);
        if (dut.cp_en === 1'b1) begin
            $display("band = %0d", dut.band);
            $display("code = %0d", start_code);
            $display("cal_fail = 0");
        end else if (cal_fail()) begin
            $display("band = %0d", dut.band);
            $display("code = %0d", start_code);
            $display("cal_fail = 1");
        end else begin
            $display("error: the band search did not end within %0d reference cycles", cycles);
        end
    endtask

    task automatic run_relock();
        integer stop;
        stop = dut.analog.cycle + lock_wait;
        while (dut.analog.cycle < stop && lock !== 1'b1)
            @(posedge dut.analog.ref_clk);
        if (lock !== 1'b1) begin
            $display("error: no lock within %0d reference cycles before standby", lock_wait);
            return;
        end
        wait_cycles(200);
        $display("event locked_vc %.6f", dut.analog.vc);

        standby = 1'b1;
        stop = dut.analog.cycle + 2000;
        while (dut.analog.cycle < stop && dut.ctrl.state !== dut.ctrl.STATE_STANDBY_HOLD)
            @(posedge dut.analog.ref_clk);
        if (dut.ctrl.state !== dut.ctrl.STATE_STANDBY_HOLD) begin
            $display("error: standby hold not reached");
            return;
        end
        $display("event held_code %0d", dut.ctrl.held_code);
        temp_c = temp_c + temp_change;
        wait_cycles(400);

        @(posedge clk_div);
        wait_cycles(release_phase);
        #(10.0);
        standby = 1'b0;
        start_cycle = dut.analog.cycle;
        tracing = 1'b1;
        $display("event release %0d", release_phase);
        wait_cycles(cycles);
        $display("event lock %0d", lock);
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
        if (!$value$plusargs("fref=%f", fref)) fref = 500e6;
        if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
        if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
        if (!$value$plusargs("release_phase=%d", release_phase)) release_phase = 0;
        if (!$value$plusargs("temp_change=%f", temp_change)) temp_change = 0.0;
        if (!$value$plusargs("lock_wait=%d", lock_wait)) lock_wait = 4000;
        start_cycle = 0;

        // Reset is held for four clk_div cycles at 250 MHz, as a power-on reset would be.
        #(1000.0);
        rst_n = 1'b0;
        #(RESET_PS);
        rst_n = 1'b1;
        start_cycle = dut.analog.cycle;
        // Icarus miscompiles a case statement on strings, so the scenario is compared with if.
        if (scenario == "search") begin
            run_search();
        end else if (scenario == "cold") begin
            tracing = 1'b1;
            wait_cycles(cycles);
            $display("event lock %0d", lock);
            $display("event cal_fail %0d", cal_fail());
        end else if (scenario == "relock") begin
            run_relock();
        end else begin
            $display("error: unknown scenario %s", scenario);
        end
        $display("assertions = %0d", dut.analog.assertion_failures);
        $finish;
    end
endmodule

module loop_bench;
    real        fref = 500e6;
    real        duty = 0.5;
    logic       ref_on = 1'b1;
    real        temp_c = 27.0;
    real        ref_shift_ps = 0.0;
    logic [2:0] band = 3'd0;
    logic [5:0] dac_code = 6'd0;
    logic       preset = 1'b1;
    logic       cp_en = 1'b0;
    logic       cp_boost = 1'b0;
    logic       pdn = 1'b0;
    logic       cmp_strobe = 1'b0;
    logic       clk_div, pd_late, coarse_q, coarse9_q, cmp_out, ref_lost;

    dll_analog dut (.*);

    integer cycles;
    integer release_cycle;
    integer step_cycle;
    real    step_ps;
    integer band_number;
    integer code_number;
    integer boost;
    real    vc_start;

    always @(posedge dut.phase15)
        $display("trace %0d %.4f %.6f %.6f %.6f", dut.cycle, dut.error_ps, dut.delay_ns, dut.period_ns, dut.vc);

    initial begin
        if (!$value$plusargs("fref=%f", fref)) fref = 500e6;
        if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
        if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
        if (!$value$plusargs("band=%d", band_number)) band_number = 0;
        if (!$value$plusargs("code=%d", code_number)) code_number = -1;
        if (!$value$plusargs("vc_start=%f", vc_start)) vc_start = 0.9;
        if (!$value$plusargs("boost=%d", boost)) boost = 0;
        if (!$value$plusargs("release_cycle=%d", release_cycle)) release_cycle = 10;
        if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = cycles + 1;
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 0.0;
        band = band_number[2:0];

        // start from the DAC's level, or from vc_start as a test fixture would set it
        if (code_number >= 0) begin
            dac_code = code_number[5:0];
        end else begin
            preset = 1'b0;
            #1;
            dut.vc = vc_start;
        end

        while (dut.cycle < release_cycle)
            @(posedge dut.ref_clk);
        #(10.0);
        preset = 1'b0;
        cp_en = 1'b1;
        cp_boost = boost[0];
        while (dut.cycle < step_cycle && dut.cycle < cycles)
            @(posedge dut.ref_clk);
        if (step_cycle <= cycles) begin
            #(10.0);
            ref_shift_ps = step_ps;
        end
        while (dut.cycle < cycles)
            @(posedge dut.ref_clk);
        $display("assertions = %0d", dut.assertion_failures);
        $finish;
    end
endmodule
