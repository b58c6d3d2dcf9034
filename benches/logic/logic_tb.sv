// Self-checking bench of dll_ctrl with its loops closed around the real-number model (dll_model)
`timescale 1ns / 1ps

`define CTRL   dut.ctrl
`define ANALOG dut.analog

module logic_tb;
    localparam real WATCHDOG_NS = 5.0e6;
    localparam int  LOCK_STEPS = 20000;

    real        fref = 500e6;
    logic       ref_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       standby = 1'b0;
    logic [3:0] reg_addr = 4'd3;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       clk_div, lock, loss_of_lock;

    real        duty = 0.5;
    real        temp_c = 27.0;
    real        ref_shift_ps = 0.0;

    dll_model dut (.*);

    string corner;
    string case_set;
    int    release_cycle;
    real   forced_vc;
    real   restore_vc;
    int    failures = 0;
    int    cases = 0;
    int    case_failures;
    string case_name;

    // case bookkeeping
    task automatic begin_case(input string name);
        case_name = {corner, "_", name};
        case_failures = 0;
        cases++;
        clear_monitors();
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

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "logic bench: watchdog at %.0f ns in case %s", WATCHDOG_NS, case_name);
    end

    // analog core
    function automatic real period_ns();
        return 1.0e9 / fref;
    endfunction

    function automatic real code_level(input real code);
        int low;
        low = (code >= 63.0) ? 62 : $rtoi(code);
        return `ANALOG.dac_level_v[low] + (code - low) * (`ANALOG.dac_level_v[low + 1] - `ANALOG.dac_level_v[low]);
    endfunction

    function automatic real line_delay(input int band, input real code);
        return `ANALOG.line_delay_ps(band, code_level(code), temp_c) / 1000.0;
    endfunction

    function automatic real delay_ratio();
        return `ANALOG.delay_ns / period_ns();
    endfunction

    function automatic bit at_one_period();
        return delay_ratio() > 0.98 && delay_ratio() < 1.02;
    endfunction

    // monitors
    // A lock flag on a line that is not at one period, and every boost, are watched in all cases.
    int  assertions_at_start;
    int  lock_off_target;
    int  boost_violations;
    int  boosts;
    int  boost_cycles;
    bit  late_possible, early_possible, late_sure, early_sure;
    int  boost_sure_at;
    logic [1:0] pd_sync;
    logic [1:0] pd_possible;
    logic [1:0] pd_sure;
    real pdn_fall_ns;
    bit  restarted;

    task automatic clear_monitors();
        assertions_at_start = `ANALOG.assertion_failures;
        lock_off_target = 0;
        boost_violations = 0;
        boosts = 0;
        restarted = 1'b0;
    endtask

    always @(negedge `CTRL.pdn)
        pdn_fall_ns = $realtime;

    // code of the last preset before the pump takes over
    int preset_code;

    always @(posedge clk_div)
        if (`CTRL.preset)
            preset_code <= `CTRL.dac_code;

    always @(posedge clk_div) begin
        if (lock && !(delay_ratio() > 0.95 && delay_ratio() < 1.05)) begin
            lock_off_target++;
            $display("  %s: lock high with the line at %.3f periods", case_name, delay_ratio());
        end

        // Boost ends at the first cycle whose synchronised pd_late has shown both signs, or after
        // eight cycles. The bench keeps its own two-flop copy of the synchroniser. A decision taken
        // two clk_div periods after pdn fell may be used, and one taken three periods after must be.
        if (`CTRL.cp_boost) begin
            if (boost_cycles == 0) begin
                {late_possible, early_possible, late_sure, early_sure} = '0;
                boost_sure_at = -1;
            end
            boost_cycles++;
            late_possible |= pd_possible[1] && pd_sync[1];
            early_possible |= pd_possible[1] && !pd_sync[1];
            late_sure |= pd_sure[1] && pd_sync[1];
            early_sure |= pd_sure[1] && !pd_sync[1];
            if (late_sure && early_sure && boost_sure_at < 0)
                boost_sure_at = boost_cycles;
        end else if (boost_cycles > 0) begin
            // A boost cut short by standby, a restart or a reset is not judged.
            boosts++;
            if (`CTRL.state == `CTRL.STATE_TRACK &&
                (boost_cycles > 8 || (boost_sure_at > 0 && boost_cycles > boost_sure_at) ||
                 (boost_cycles < 8 && !(late_possible && early_possible)))) begin
                boost_violations++;
                $display("  %s: boost of %0d cycles, both signs certain at cycle %0d, possible %b", case_name,
                         boost_cycles, boost_sure_at, late_possible && early_possible);
            end
            boost_cycles = 0;
        end
        pd_sync <= {pd_sync[0], `ANALOG.pd_late};
        pd_possible <= {pd_possible[0], !`CTRL.pdn && $realtime - pdn_fall_ns >= 16.0 * period_ns() - 1.0};
        pd_sure <= {pd_sure[0], !`CTRL.pdn && $realtime - pdn_fall_ns >= 24.0 * period_ns()};

        if (`CTRL.state == `CTRL.STATE_PRESET)
            restarted = 1'b1;
    end

    // stimulus
    task automatic power_up(input real frequency);
        rst_n = 1'b0;
        #1;
        fref = frequency;
        ref_on = 1'b1;
        standby = 1'b0;
        reg_write = 1'b0;
        #100;
        rst_n = 1'b1;
        release_cycle = `ANALOG.cycle;
        repeat (3) @(posedge clk_div);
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

    // Waits run in steps of 1 ns up to a count, so a hung loop ends the wait.
    task automatic wait_lock(input int steps, output bit locked);
        locked = 1'b0;
        for (int i = 0; i < steps && !locked; i++) begin
            #1;
            locked = lock;
        end
    endtask

    task automatic wait_state(input int state, input int steps, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < steps && !reached; i++) begin
            #1;
            reached = (`CTRL.state == state);
        end
    endtask

    // Waits for lock or a failed calibration, then watches lock for a while longer.
    task automatic wait_outcome(input int steps, input int after, output bit lock_seen);
        lock_seen = 1'b0;
        for (int i = 0; i < steps && !lock && !`CTRL.cal_fail; i++)
            #1;
        for (int i = 0; i < after; i++) begin
            #1;
            lock_seen |= lock;
        end
        lock_seen |= lock;
    endtask

    task automatic hold_time(input int steps, output bit lock_seen);
        lock_seen = 1'b0;
        for (int i = 0; i < steps; i++) begin
            #1;
            lock_seen |= lock;
        end
    endtask

    task automatic check_locked_at_one_period(input string when);
        bit locked;
        wait_lock(LOCK_STEPS, locked);
        check(locked, $sformatf("no lock %s", when));
        if (locked) begin
            #1000;
            check(lock, $sformatf("lock dropped within 1 us %s", when));
            check(at_one_period(), $sformatf("line delay %.3f ns against a period of %.3f ns %s",
                                             `ANALOG.delay_ns, period_ns(), when));
        end
    endtask

    // Model assertions count as failed checks, except in a case that drives the model past its
    // tables on purpose.
    task automatic check_monitors(input int lock_off_allowed, input bit assertions_allowed = 1'b0);
        int assertions;
        assertions = `ANALOG.assertion_failures - assertions_at_start;
        if (!assertions_allowed)
            check(assertions == 0, $sformatf("%0d model assertions", assertions));
        check(lock_off_target <= lock_off_allowed,
              $sformatf("lock high for %0d clk_div cycles with the line off one period", lock_off_target));
        check(boost_violations == 0, $sformatf("%0d boosts broke the end rule", boost_violations));
    endtask

    // L1: cold start
    task automatic case_cold_start(input real frequency);
        bit reached;
        int start_code;
        begin_case($sformatf("cold_start_%0dmhz", $rtoi(frequency / 1e6)));
        power_up(frequency);
        wait_state(`CTRL.STATE_ACQUIRE, LOCK_STEPS, reached);
        start_code = preset_code;
        check(reached, "loop never closed");
        $display("  %s: band %0d, loop closed from code %0d after %0d reference cycles", case_name,
                 `CTRL.band, start_code, `ANALOG.cycle - release_cycle);
        check_locked_at_one_period("after reset");
        check(`CTRL.cal_fail == 1'b0, "cal_fail set");
        check(boosts == 1, $sformatf("%0d boosts in one cold start", boosts));
        check_monitors(0);
        end_case();
    endtask

    // band 0 past T at code 26 re-read at 38, 44 and 50, and band 7 short of T re-read at 24, 22
    // and 20; the period lies between the delays at the code before and the expected code
    task automatic case_reread(input int band, input int previous_code, input int expected_code);
        real frequency;
        int start_code;
        bit reached;
        frequency = 1.0e9 / (0.5 * (line_delay(band, previous_code) + line_delay(band, expected_code)));
        begin_case($sformatf("band%0d_reread_code%0d", band, expected_code));
        power_up(frequency);
        $display("  %s: %.1f MHz, code %0d at %.3f T, code %0d at %.3f T", case_name, frequency / 1e6,
                 previous_code, line_delay(band, previous_code) * frequency / 1e9,
                 expected_code, line_delay(band, expected_code) * frequency / 1e9);
        wait_state(`CTRL.STATE_ACQUIRE, LOCK_STEPS, reached);
        start_code = preset_code;
        check(reached, "loop never closed");
        check(`CTRL.band == band, $sformatf("band %0d kept", `CTRL.band));
        check(start_code == expected_code, $sformatf("loop started from code %0d", start_code));
        check_locked_at_one_period("after the re-read");
        check_monitors(0);
        end_case();
    endtask

    // a calibration that cannot succeed: too fast for band 0 at code 50, or too slow for band 7
    task automatic case_calibration_fails(input string name, input real frequency);
        bit lock_seen;
        begin_case(name);
        power_up(frequency);
        wait_outcome(LOCK_STEPS, 3000, lock_seen);
        check(!lock_seen, "lock asserted");
        check(`CTRL.cal_fail == 1'b1, "cal_fail not set");
        check(`CTRL.cp_en == 1'b0 && `CTRL.preset == 1'b0, "pump or preset left on after a failed calibration");
        check_monitors(0);
        end_case();
    endtask

    // R1: the first band past T reads at up to 1.24 T, and that band must be kept. With band
    // steps below 1.24 the band before would read past T too, so the period is then set 2 %
    // above the band before.
    task automatic case_band_search_first_past(input int first_past);
        bit reached;
        real period;
        period = line_delay(first_past, 26) / 1.24;
        if (period < 1.02 * line_delay(first_past - 1, 26))
            period = 1.02 * line_delay(first_past - 1, 26);
        begin_case($sformatf("band_search_first_past_band%0d", first_past));
        power_up(1.0e9 / period);
        $display("  %s: band %0d at %.3f T, band %0d at %.3f T", case_name, first_past,
                 line_delay(first_past, 26) / period, first_past - 1, line_delay(first_past - 1, 26) / period);
        wait_state(`CTRL.STATE_ACQUIRE, LOCK_STEPS, reached);
        check(reached, "loop never closed");
        check(`CTRL.band == first_past, $sformatf("band %0d kept", `CTRL.band));
        check_locked_at_one_period("after the search");
        check_monitors(0);
        end_case();
    endtask

    // R5: references outside the range end in a lock at one period or a failed calibration,
    // never in a lock on two periods
    task automatic case_outside_range(input real frequency);
        bit lock_seen;
        begin_case($sformatf("outside_range_%0dmhz", $rtoi(frequency / 1e6)));
        power_up(frequency);
        wait_outcome(LOCK_STEPS, 3000, lock_seen);
        check((lock && at_one_period()) || (`CTRL.cal_fail && !lock_seen),
              $sformatf("neither a lock at one period nor a failed calibration (line at %.3f periods)",
                        delay_ratio()));
        if (`CTRL.cal_fail)
            $display("  %s: calibration failed", case_name);
        else
            $display("  %s: locked at one period", case_name);
        check_monitors(0);
        end_case();
    endtask

    // R9: boost ends at the first cycle with both decisions, or after 8 cycles
    task automatic case_boost(input real frequency);
        bit locked;
        begin_case($sformatf("boost_end_%0dmhz", $rtoi(frequency / 1e6)));
        power_up(frequency);
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock");
        standby = 1'b1;
        #2000;
        standby = 1'b0;
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock after standby");
        check(boosts == 2, $sformatf("%0d boosts seen, expected 2", boosts));
        check_monitors(0);
        end_case();
    endtask

    // R2: vc at every code plus and minus a quarter LSB, held code through standby entry
    task automatic case_sar_codes();
        bit locked, reached;
        int worst = 0;
        begin_case("sar_every_code");
        power_up(500e6);
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock before the first standby");
        for (int code = 0; code < 64; code++) begin
            for (int side = -1; side <= 1; side += 2) begin
                real level;
                int held, error;
                logic [7:0] vcode;
                if (code == 0 && side < 0)
                    continue;
                level = code_level(code + 0.25 * side);

                // vc is forced only once the SAR state is reached, so the loop never sees the
                // level, and it is forced back to its value before standby until the loop has
                // closed again, so the loop never runs from it either.
                wait_state(`CTRL.STATE_TRACK, LOCK_STEPS, reached);
                check(reached, "loop not closed before standby");
                #200;
                standby = 1'b1;
                wait_state(`CTRL.STATE_STANDBY_SAR, 2000, reached);
                restore_vc = `ANALOG.vc;
                forced_vc = level;
                force `ANALOG.vc = forced_vc;
                wait_state(`CTRL.STATE_STANDBY_HOLD, 2000, reached);
                read_register(4'd2, vcode);
                held = vcode[5:0];
                error = (held > code) ? held - code : code - held;
                if (error > worst)
                    worst = error;
                check(reached, "standby hold not reached");
                check(vcode[7], "valid bit clear in standby");
                check(error <= 1, $sformatf("vc %.4f V held as code %0d", level, held));
                check(`CTRL.dac_code == held && `CTRL.preset, "held code not driven onto vc");
                forced_vc = restore_vc;
                force `ANALOG.vc = forced_vc;
                standby = 1'b0;
                repeat (4) @(posedge clk_div);
                release `ANALOG.vc;
            end
        end
        $display("  sar worst code error %0d LSB", worst);
        check_monitors(0);
        end_case();
    endtask

    // R3: standby pin to cp_en at every phase of the reference within clk_div
    task automatic case_pin_to_cp_en();
        bit locked, reached;
        real worst = 0.0;
        begin_case("standby_pin_to_cp_en");
        power_up(500e6);
        for (int phase = 0; phase < 8; phase++) begin
            real released, delay;
            wait_lock(LOCK_STEPS, locked);
            check(locked, "no lock before standby");
            standby = 1'b1;
            wait_state(`CTRL.STATE_STANDBY_HOLD, 2000, reached);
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
            if (delay > worst)
                worst = delay;
            check(delay <= 2.0, $sformatf("pin to cp_en %.3f clk_div cycles", delay));
            check(`CTRL.cp_boost === 1'b1 && `CTRL.preset === 1'b0, "pump not boosted or preset still on");
        end
        check_locked_at_one_period("after the last standby");
        $display("  pin to cp_en worst %.3f clk_div cycles", worst);
        check_monitors(0);
        end_case();
    endtask

    // R4: the reference stops for 1 us while locked
    task automatic case_reference_stops();
        bit locked, lock_seen;
        begin_case("reference_stops_1us");
        power_up(500e6);
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock before the reference stops");
        #1000;
        restarted = 1'b0;
        ref_on = 1'b0;
        for (int i = 0; i < 1000 && !`ANALOG.ref_lost; i++)
            #1;
        #0.001;
        check(`ANALOG.ref_lost, "ref_lost never asserted");
        check(!lock && loss_of_lock, "lock not dropped at once on ref_lost");
        hold_time(1000 - 300, lock_seen);
        check(!lock_seen, "lock high while the reference is stopped");
        ref_on = 1'b1;
        check_locked_at_one_period("after the reference returns");
        check(restarted, "no new search after the reference returned");
        check_monitors(0);
        end_case();
    endtask

    // R4: no reference after reset
    task automatic case_no_reference();
        bit lock_seen;
        begin_case("no_reference_after_reset");
        ref_on = 1'b0;
        rst_n = 1'b0;
        #2000;
        rst_n = 1'b1;
        hold_time(5000, lock_seen);
        check(!lock_seen, "lock asserted");
        check(loss_of_lock || `CTRL.cal_fail, "neither loss_of_lock nor cal_fail set");
        check_monitors(0);
        ref_on = 1'b1;
        end_case();
    endtask

    // L2: 250 to 500 MHz while locked, and during standby
    task automatic case_frequency_jump(input bit in_standby);
        bit locked;
        begin_case(in_standby ? "frequency_jump_in_standby" : "frequency_jump_locked");
        power_up(250e6);
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock at 250 MHz");
        #1000;
        restarted = 1'b0;
        if (in_standby) begin
            standby = 1'b1;
            #1000;
            fref = 500e6;
            #1000;
            standby = 1'b0;
        end else begin
            fref = 500e6;
        end
        #2000;
        check(restarted, "no new search after the jump");
        check_locked_at_one_period("after the jump");
        check_monitors(8);
        end_case();
    endtask

    // L3: standby before the first lock ends in a full cold start
    task automatic case_standby_before_lock();
        bit reached;
        logic [7:0] vcode;
        begin_case("standby_before_lock");
        power_up(400e6);
        wait_state(`CTRL.STATE_SEARCH, LOCK_STEPS, reached);
        check(reached, "search never started");
        #100;
        standby = 1'b1;
        wait_state(`CTRL.STATE_STANDBY_HOLD, 2000, reached);
        check(reached, "standby not entered during the search");
        read_register(4'd2, vcode);
        check(!vcode[7], "valid bit set before the first lock");
        check(`CTRL.pdn && !`CTRL.preset && `CTRL.dac_code == 0, "standby without a valid code is not parked");
        #1000;
        restarted = 1'b0;
        standby = 1'b0;
        #200;
        check(restarted, "no cold start after leaving standby");
        check_locked_at_one_period("after the cold start");
        check_monitors(0);
        end_case();
    endtask

    // L4: a ref_lost pulse that ends on the first returning reference edge
    task automatic case_ref_lost_pulse();
        bit locked;
        begin_case("ref_lost_pulse");
        power_up(500e6);
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock before the pulse");
        restarted = 1'b0;
        ref_on = 1'b0;
        for (int i = 0; i < 1000 && !`ANALOG.ref_lost; i++)
            #1;
        #10;
        ref_on = 1'b1;
        for (int i = 0; i < 1000 && `ANALOG.ref_lost; i++)
            #0.01;
        check(!`ANALOG.ref_lost, "ref_lost never ended");
        check(loss_of_lock && !lock, "the pulse was not latched");
        check_locked_at_one_period("after the pulse");
        check(restarted, "no new search after the pulse");
        check_monitors(0);
        end_case();
    endtask

    // L5: a manual band whose shortest delay is longer than T
    task automatic case_manual_band_too_slow();
        bit lock_seen;
        int band = 7;
        begin_case("manual_band_too_slow");
        power_up(500e6);
        while (band > 0 && line_delay(band - 1, 63) > period_ns())
            band--;
        write_register(4'd1, band);
        write_register(4'd0, 8'b0000_0110);
        write_register(4'd0, 8'b0000_0111);
        hold_time(10000, lock_seen);
        check(`CTRL.band == band, $sformatf("band %0d on the line, manual band %0d", `CTRL.band, band));
        check(!lock_seen, "lock asserted");
        check(loss_of_lock, "loss_of_lock not set");
        // The pump takes the line to two periods or vc past the model's table here, and the
        // model flags either.
        check_monitors(0, 1'b1);
        end_case();
    endtask

    // registers: reset values, read-back and STATUS clearing
    task automatic case_registers();
        logic [7:0] data;
        bit locked;
        begin_case("registers");
        power_up(500e6);
        #1;
        read_register(4'd0, data);
        check(data == 8'h03, $sformatf("CTRL reset value %h", data));
        read_register(4'd4, data);
        check(data == 8'h24, $sformatf("LOCKCFG reset value %h", data));
        write_register(4'd4, 8'h31);
        read_register(4'd4, data);
        check(data == 8'h31, $sformatf("LOCKCFG read back %h", data));
        write_register(4'd1, 8'h05);
        read_register(4'd1, data);
        check(data[2:0] == 3'd5, $sformatf("BAND manual field read back %h", data));
        write_register(4'd9, 8'hff);
        read_register(4'd9, data);
        check(data == 8'h00, "unused address reads non-zero");
        read_register(4'd0, data);
        check(data == 8'h03, "write to an unused address changed CTRL");
        wait_lock(LOCK_STEPS, locked);
        check(locked, "no lock with a lock count of 1");
        read_register(4'd3, data);
        check(data[0] && data[7:4] == `CTRL.STATE_TRACK, $sformatf("STATUS in lock %h", data));
        read_register(4'd2, data);
        check(data[7] && data[5:0] == `CTRL.held_code, $sformatf("VCODE in lock %h", data));
        read_register(4'd5, data);
        check(data[5:0] > 6'd12 && data[5:0] < 6'd53, $sformatf("READING in lock %h", data));
        write_register(4'd0, 8'h0b);
        #200;
        check(`CTRL.cp_en == 1'b0 && lock, "hold did not stop the pump");
        write_register(4'd0, 8'h00);
        @(posedge clk_div);
        #1;
        check(`CTRL.pdn && !lock, "disable did not power down");
        `CTRL.loss_reg = 1'b1;
        write_register(4'd3, 8'h02);
        check(!loss_of_lock, "STATUS write did not clear loss_of_lock");
        check_monitors(0);
        end_case();
    endtask

    // random standby pulses, reference stops and frequency steps, then lock must come back
    task automatic case_random_events(input int seed);
        int unsigned state;
        int jumps = 0;
        begin_case($sformatf("random_events_seed%0d", seed));
        state = $urandom(seed);
        power_up(400e6);
        for (int event_index = 0; event_index < 25; event_index++) begin
            int kind, wait_ns, length_ns;
            kind = $urandom % 4;
            wait_ns = 50 + $urandom % 3000;
            length_ns = 5 + $urandom % 1500;
            #(wait_ns);
            case (kind)
                0: begin
                    standby = 1'b1;
                    #(length_ns);
                    standby = 1'b0;
                end
                1: begin
                    ref_on = 1'b0;
                    #(length_ns);
                    ref_on = 1'b1;
                end
                2: begin
                    fref = 250e6 + 10e6 * ($urandom % 26);
                    jumps++;
                end
                default: begin
                    write_register(4'd0, 8'h02);
                    #(length_ns);
                    write_register(4'd0, 8'h03);
                end
            endcase
        end
        $display("  %s: last reference %.0f MHz", case_name, fref / 1e6);
        check_locked_at_one_period("after the last event");

        // A frequency step that the band cannot follow runs vc past the model's line table (table
        // ends plus 50 mV) before a reading leaves codes 12 to 53, and the model flags that.
        check_monitors(8 * jumps, jumps > 0);
        end_case();
    endtask

    // Every corner's tables run the search cases, and the typical one runs the rest too.
    initial begin
        if (!$value$plusargs("corner=%s", corner) || !$value$plusargs("temp=%f", temp_c) ||
            !$value$plusargs("cases=%s", case_set))
            $fatal(1, "logic bench: give +corner=NAME +temp=C +cases=all|search");
        if (case_set != "all" && case_set != "search")
            $fatal(1, "logic bench: unknown case set %s", case_set);

        case_cold_start(250e6);
        case_cold_start(300e6);
        case_cold_start(350e6);
        case_cold_start(400e6);
        case_cold_start(417e6);
        case_cold_start(450e6);
        case_cold_start(500e6);
        case_reread(0, 26, 38);
        case_reread(0, 38, 44);
        case_reread(0, 44, 50);
        case_reread(7, 26, 24);
        case_reread(7, 24, 22);
        case_reread(7, 22, 20);
        case_calibration_fails("calibration_fails_too_fast", 1.1e9 / line_delay(0, 50));
        case_calibration_fails("calibration_fails_too_slow", 0.9e9 / line_delay(7, 20));
        case_band_search_first_past(1);
        case_band_search_first_past(3);
        case_outside_range(200e6);
        case_outside_range(600e6);
        case_outside_range(700e6);
        case_outside_range(800e6);

        if (case_set == "all") begin
            case_registers();
            case_boost(500e6);
            case_boost(250e6);
            case_sar_codes();
            case_pin_to_cp_en();
            case_reference_stops();
            case_no_reference();
            case_frequency_jump(1'b0);
            case_frequency_jump(1'b1);
            case_standby_before_lock();
            case_ref_lost_pulse();
            case_manual_band_too_slow();
            case_random_events(1);
            case_random_events(2);
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end
endmodule
