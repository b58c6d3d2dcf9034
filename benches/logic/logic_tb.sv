// Self-checking bench of dll_ctrl with its loops closed around the analog core
`timescale 1ns / 1ps

`define CTRL   dut.ctrl
`define ANALOG dut.analog

module logic_tb;
    localparam real VDD = 1.8;
    localparam real LSB = VDD / 64.0;

    real        fref = 500e6;
    logic       ref_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       standby = 1'b0;
    logic [3:0] reg_addr = 4'd3;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       clk_div, lock, loss_of_lock;

    logic_harness dut (.*);

    real   forced_vc;

    int    failures = 0;
    int    cases = 0;
    int    case_failures;
    string case_name;

    // case bookkeeping
    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case();
        $display("case %s %s", case_name, (case_failures == 0) ? "pass" : "fail");
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  %s: check failed: %s", case_name, what);
        end
    endtask

    // stimulus
    task automatic power_up(input real frequency);
        fref = frequency;
        ref_on = 1'b1;
        standby = 1'b0;
        reg_write = 1'b0;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_div);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_div);
        reg_write = 1'b0;
        reg_addr = 4'd3;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        #0.001;
        data = reg_rdata;
        reg_addr = 4'd3;
    endtask

    // Waits in steps of 1 ns up to a number of steps, so a hung loop ends the wait.
    task automatic wait_lock(input int steps, output bit locked);
        locked = 1'b0;
        for (int i = 0; i < steps && !locked; i++) begin
            #1;
            locked = lock;
        end
    endtask

    function automatic real period_ns();
        return 1.0e9 / fref;
    endfunction

    function automatic real delay_error();
        return (`ANALOG.delay_ns - period_ns()) / period_ns();
    endfunction

    // L1: cold starts across the reference range
    task automatic case_cold_start(input real frequency);
        bit locked;
        begin_case($sformatf("cold_start_%0dmhz", $rtoi(frequency / 1e6)));
        power_up(frequency);
        wait_lock(20000, locked);
        check(locked, "no lock within 20 us");
        check(`CTRL.cal_fail == 1'b0, "cal_fail set");
        if (locked) begin
            #2000;
            check(lock, "lock dropped within 2 us");
            check(delay_error() < 0.01 && delay_error() > -0.01,
                  $sformatf("line delay %.3f ns at lock, period %.3f ns", `ANALOG.delay_ns, period_ns()));
        end
        end_case();
    endtask

    // R2: vc at every code plus and minus a quarter LSB, held code through standby entry
    task automatic case_sar_codes();
        bit locked;
        int worst = 0;
        begin_case("sar_every_code");
        power_up(500e6);
        wait_lock(20000, locked);
        check(locked, "no lock before the SAR sweep");
        for (int code = 0; code < 64; code++) begin
            for (int side = -1; side <= 1; side += 2) begin
                real level;
                int held, error;
                logic [7:0] vcode;
                level = (code + 0.25 * side) * LSB;
                if (level < 0.0)
                    continue;

                // vc is forced only once the SAR state is reached, so the loop never sees it
                wait_lock(20000, locked);
                check(locked, "no lock before standby");
                standby = 1'b1;
                for (int i = 0; i < 2000 && `CTRL.state != `CTRL.STATE_STANDBY_SAR; i++)
                    #1;
                forced_vc = level;
                force `ANALOG.vc = forced_vc;
                for (int i = 0; i < 2000 && `CTRL.state != `CTRL.STATE_STANDBY_HOLD; i++)
                    #1;
                read_register(4'd2, vcode);
                held = vcode[5:0];
                error = (held > code) ? held - code : code - held;
                if (error > worst) worst = error;
                check(`CTRL.state == `CTRL.STATE_STANDBY_HOLD, "standby hold not reached");
                check(vcode[7], "valid bit clear in standby");
                check(error <= 1, $sformatf("vc %.4f V held as code %0d", level, held));
                release `ANALOG.vc;
                standby = 1'b0;
            end
        end
        $display("  sar worst code error %0d LSB", worst);
        end_case();
    endtask

    // R3: standby pin to cp_en at every phase of the reference within clk_div
    task automatic case_pin_to_cp_en();
        bit locked;
        real worst = 0.0;
        begin_case("standby_pin_to_cp_en");
        power_up(500e6);
        wait_lock(20000, locked);
        check(locked, "no lock before standby");
        for (int phase = 0; phase < 8; phase++) begin
            real released, delay;
            standby = 1'b1;
            for (int i = 0; i < 2000 && `CTRL.state != `CTRL.STATE_STANDBY_HOLD; i++)
                #1;
            check(`CTRL.pdn === 1'b1, "pdn not asserted in standby");
            check(`CTRL.cp_en === 1'b0, "pump enabled in standby");
            @(posedge clk_div);
            #(phase * period_ns() + 0.01);
            standby = 1'b0;
            released = $realtime;
            #0.001;
            check(`CTRL.pdn === 1'b0, "pdn not released by the falling pin");
            for (int i = 0; i < 100000 && `CTRL.cp_en !== 1'b1; i++)
                #0.001;
            delay = ($realtime - released) / (8.0 * period_ns());
            if (delay > worst) worst = delay;
            check(delay <= 2.0, $sformatf("pin to cp_en %.3f clk_div cycles", delay));
            check(`CTRL.cp_boost === 1'b1 && `CTRL.preset === 1'b0, "pump not boosted or preset still on");
            wait_lock(20000, locked);
            check(locked, "no lock after leaving standby");
        end
        $display("  pin to cp_en worst %.3f clk_div cycles", worst);
        end_case();
    endtask

    initial begin
        case_cold_start(250e6);
        case_cold_start(300e6);
        case_cold_start(350e6);
        case_cold_start(400e6);
        case_cold_start(450e6);
        case_cold_start(500e6);
        case_sar_codes();
        case_pin_to_cp_en();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end
endmodule
