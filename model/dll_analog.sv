// Real-number model of dll_core, with the tables of one corner from dll_tables.svh.
// Every reference edge launches its rising and falling edges down the line with the delay that the
// tables give for the band, vc and temperature at launch. The pulse generator, samplers, pump, DAC,
// comparator, divider and reference monitor act on those edges as the circuits do, and vc moves by
// the pump charge on the loop capacitor.
`timescale 1ps / 1fs

module dll_analog (
    // environment
    input  real        fref,          // Hz, 0 stops the reference
    input  real        duty,          // high time over period of the reference
    input  logic       ref_on,
    input  real        temp_c,
    input  real        ref_shift_ps,  // a change moves the following reference edges by that much

    // from dll_ctrl
    input  logic [2:0] band,
    input  logic [5:0] dac_code,
    input  logic       preset,
    input  logic       cp_en,
    input  logic       cp_boost,
    input  logic       pdn,
    input  logic       cmp_strobe,

    // to dll_ctrl
    output logic       clk_div,
    output logic       pd_late,
    output logic       coarse_q,
    output logic       coarse9_q,
    output logic       cmp_out,
    output logic       ref_lost
);
    `include "dll_tables.svh"

    // Observed by the benches. vc may be forced, as a test fixture would; settle_bias then brings the
    // line's bias to it at once.
    real    vc;
    real    vc_bias;
    real    vc_line;
    real    delay_ns;
    real    period_ns;
    real    error_ps;
    integer cycle;
    integer assertion_failures;

    // Hermite curves through the table points, with Fritsch-Carlson slopes so that a falling table
    // stays falling between its points.
    real line_slope [0:LINE_TEMPS-1][0:7][0:LINE_LEVELS-1];

    function automatic real end_slope(input real h0, input real h1, input real d0, input real d1);
        real s;
        s = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (s * d0 <= 0.0)
            return 0.0;
        if (d0 * d1 <= 0.0 && s * s > 9.0 * d0 * d0)
            return 3.0 * d0;
        return s;
    endfunction

    task automatic prepare_line();
        real h [0:LINE_LEVELS-2];
        real d [0:LINE_LEVELS-2];
        for (int t = 0; t < LINE_TEMPS; t++)
            for (int b = 0; b < 8; b++) begin
                if (!line_known[t][b])
                    continue;
                for (int k = 0; k < LINE_LEVELS - 1; k++) begin
                    h[k] = line_vc[k + 1] - line_vc[k];
                    d[k] = ($ln(line_ps[t][b][k + 1]) - $ln(line_ps[t][b][k])) / h[k];
                end
                for (int k = 1; k < LINE_LEVELS - 1; k++)
                    if (d[k - 1] * d[k] <= 0.0)
                        line_slope[t][b][k] = 0.0;
                    else
                        line_slope[t][b][k] = (3.0 * h[k - 1] + 3.0 * h[k]) /
                            ((2.0 * h[k] + h[k - 1]) / d[k - 1] + (h[k] + 2.0 * h[k - 1]) / d[k]);
                line_slope[t][b][0] = end_slope(h[0], h[1], d[0], d[1]);
                line_slope[t][b][LINE_LEVELS - 1] =
                    end_slope(h[LINE_LEVELS - 2], h[LINE_LEVELS - 3], d[LINE_LEVELS - 2], d[LINE_LEVELS - 3]);
            end
    endtask

    // ln of the delay at one table temperature, straight past the ends of the vc range
    function automatic real ln_delay_at(input int t, input int b, input real v);
        int k;
        real h, x, y0, y1;
        if (v <= line_vc[0])
            return $ln(line_ps[t][b][0]) + line_slope[t][b][0] * (v - line_vc[0]);
        if (v >= line_vc[LINE_LEVELS - 1])
            return $ln(line_ps[t][b][LINE_LEVELS - 1]) +
                   line_slope[t][b][LINE_LEVELS - 1] * (v - line_vc[LINE_LEVELS - 1]);
        k = 0;
        while (line_vc[k + 1] < v)
            k++;
        h = line_vc[k + 1] - line_vc[k];
        x = (v - line_vc[k]) / h;
        y0 = $ln(line_ps[t][b][k]);
        y1 = $ln(line_ps[t][b][k + 1]);
        return (2.0 * x * x * x - 3.0 * x * x + 1.0) * y0 + (x * x * x - 2.0 * x * x + x) * h * line_slope[t][b][k] +
               (-2.0 * x * x * x + 3.0 * x * x) * y1 + (x * x * x - x * x) * h * line_slope[t][b][k + 1];
    endfunction

    // Line delay in ps, linear in temperature between the table temperatures measured on this band.
    function automatic real line_delay_ps(input int b, input real v, input real temp);
        int below, above;
        real weight;
        below = -1;
        above = -1;
        for (int t = 0; t < LINE_TEMPS; t++)
            if (line_known[t][b]) begin
                if (line_temp[t] <= temp + 1e-6 && (below < 0 || line_temp[t] > line_temp[below]))
                    below = t;
                if (line_temp[t] >= temp - 1e-6 && (above < 0 || line_temp[t] < line_temp[above]))
                    above = t;
            end
        if (below < 0 || above < 0) begin
            flag($sformatf("band %0d has no line table around %.1f C", b, temp));
            below = (below < 0) ? above : below;
            above = (above < 0) ? below : above;
            if (below < 0)
                return 1.0e6;
        end
        if (below == above)
            return $exp(ln_delay_at(below, b, v));
        weight = (temp - line_temp[below]) / (line_temp[above] - line_temp[below]);
        return $exp((1.0 - weight) * ln_delay_at(below, b, v) + weight * ln_delay_at(above, b, v));
    endfunction

    // linear in vc over the pump table, held at its ends
    function automatic real pump_at(input int kind, input int b, input real v);
        int k;
        real x;
        if (v <= pump_vc[0])
            return pump_ua[kind][b][0];
        if (v >= pump_vc[PUMP_LEVELS - 1])
            return pump_ua[kind][b][PUMP_LEVELS - 1];
        k = 0;
        while (pump_vc[k + 1] < v)
            k++;
        x = (v - pump_vc[k]) / (pump_vc[k + 1] - pump_vc[k]);
        return (1.0 - x) * pump_ua[kind][b][k] + x * pump_ua[kind][b][k + 1];
    endfunction

    // assertions
    function automatic void flag(input string what);
        assertion_failures++;
        $display("model assertion at %.3f ns: %s", $realtime / 1000.0, what);
    endfunction

    // reference, receiver and replica buffer
    logic ref_clk;
    logic ref_buf;
    logic awake;
    real  last_rise_ps;
    real  shift_done_ps;
    real  last_buf_ps;
    real  pending_phase_ps;
    event compared;

    // line taps, each an edge delayed by its share of the delay at launch
    logic phase9;
    logic phase11;
    logic phase15;

    // pulse generator and pump
    logic       ref_pulse;
    logic       phase15_pulse;
    logic       pulse_reset;
    logic       up;
    logic       dn;
    real        last_update_ps;
    logic       held_up, held_dn, held_en, held_boost, held_preset, held_pdn;
    logic [2:0] held_band;
    logic [5:0] held_code;

    // divider
    integer div_count;

    // guards
    integer long_cycles;
    logic   vc_outside;

    initial begin
        assertion_failures = 0;
        load_tables();
        prepare_line();
        vc = 0.0;
        vc_bias = 0.0;
        vc_line = 0.0;
        delay_ns = 0.0;
        period_ns = 0.0;
        error_ps = 0.0;
        cycle = 0;
        long_cycles = 0;
        vc_outside = 1'b0;
        ref_clk = 1'b0;
        ref_buf = 1'b0;
        awake = 1'b0;
        phase9 = 1'b0;
        phase11 = 1'b0;
        phase15 = 1'b0;
        ref_pulse = 1'b0;
        phase15_pulse = 1'b0;
        pulse_reset = 1'b0;
        {held_up, held_dn, held_en, held_boost, held_preset, held_pdn} = 6'b000001;
        held_band = 3'd0;
        held_code = 6'd0;
        last_rise_ps = -1.0e12;
        shift_done_ps = 0.0;
        last_buf_ps = -1.0e12;
        pending_phase_ps = -1.0e12;
        last_update_ps = 0.0;
        clk_div = 1'b0;
        pd_late = 1'b0;
        coarse_q = 1'b0;
        coarse9_q = 1'b0;
        cmp_out = 1'b0;
        ref_lost = 1'b0;
        if (!$value$plusargs("div_phase=%d", div_count))
            div_count = 0;
        div_count = div_count % 8;
    end

    // vc on the loop capacitor, brought up to now
    // The pump current and the preset are constant between the events that call this, so each call
    // integrates with the inputs as they were since the last call and then takes the new ones.
    // A quantity measured at the detector ramps' low, middle, high and top pump currents, straight in
    // the current between them and held beyond.
    function automatic real by_current(input real at_top, input real at_high, input real at_mid,
                                       input real at_low, input real current_ua);
        real x;
        if (current_ua <= RAMP_MID_UA) begin
            x = (current_ua - RAMP_LOW_UA) / (RAMP_MID_UA - RAMP_LOW_UA);
            x = (x < 0.0) ? 0.0 : x;
            return at_low + (at_mid - at_low) * x;
        end
        if (current_ua <= RAMP_HIGH_UA) begin
            x = (current_ua - RAMP_MID_UA) / (RAMP_HIGH_UA - RAMP_MID_UA);
            return at_mid + (at_high - at_mid) * x;
        end
        x = (current_ua - RAMP_HIGH_UA) / (RAMP_TOP_UA - RAMP_HIGH_UA);
        x = (x > 1.0) ? 1.0 : x;
        return at_high + (at_top - at_high) * x;
    endfunction

    function automatic real pulse_current(input int b, input int boost);
        return 0.5 * (pump_at(PUMP_MAIN_UP + boost, b, vc) + pump_at(PUMP_MAIN_DN + boost, b, vc));
    endfunction

    // The cells' bias follows vc through two lags, so the line sees vc_line. Each interval is solved
    // exactly for a constant input, the mean of vc over it.
    task automatic follow_bias(input real input_v, input real dt);
        real a, b, e1, e2;
        if (BIAS_TAU1_PS <= 0.0) begin
            vc_bias = input_v;
            vc_line = input_v;
            return;
        end
        a = vc_bias - input_v;
        b = vc_line - input_v;
        e1 = $exp(-dt / BIAS_TAU1_PS);
        if (BIAS_TAU2_PS <= 0.0) begin
            vc_bias = input_v + a * e1;
            vc_line = vc_bias;
            return;
        end
        e2 = $exp(-dt / BIAS_TAU2_PS);
        vc_bias = input_v + a * e1;
        if (BIAS_TAU1_PS - BIAS_TAU2_PS > 1.0e-3 || BIAS_TAU2_PS - BIAS_TAU1_PS > 1.0e-3)
            vc_line = input_v + b * e2 + a * BIAS_TAU1_PS / (BIAS_TAU1_PS - BIAS_TAU2_PS) * (e1 - e2);
        else
            vc_line = input_v + b * e2 + a * dt / BIAS_TAU1_PS * e1;
    endtask

    task automatic settle_bias();
        vc_bias = vc;
        vc_line = vc;
    endtask

    task automatic update_vc();
        real dt, current_ua, level, pulse_ua, start_vc;
        int boost;
        dt = $realtime - last_update_ps;
        last_update_ps = $realtime;
        if (dt > 0.0) begin
            boost = held_boost ? 2 : 0;
            if (held_en && !held_pdn) begin
                // the extra legs run into the dummy between pulses, see the charge at pulse_reset
                current_ua = pump_at(PUMP_OFF, held_band, vc);
                pulse_ua = pulse_current(held_band, boost);
                if (held_up)
                    current_ua += pump_at(PUMP_MAIN_UP + boost, held_band, vc) *
                                  by_current(PULSE_UP_GAIN_TOP, PULSE_UP_GAIN_HIGH, PULSE_UP_GAIN_MID,
                                             PULSE_UP_GAIN_LOW, pulse_ua);
                if (held_dn)
                    current_ua -= pump_at(PUMP_MAIN_DN + boost, held_band, vc) *
                                  by_current(PULSE_DN_GAIN_TOP, PULSE_DN_GAIN_HIGH, PULSE_DN_GAIN_MID,
                                             PULSE_DN_GAIN_LOW, pulse_ua);
            end else begin
                current_ua = pump_at(PUMP_OFF, held_band, vc);
            end
            start_vc = vc;
            vc += current_ua * dt / LOOP_CAP_FF * 1.0e-3;
            if (held_preset) begin
                level = dac_level_v[held_code];
                vc = level + (vc - level) * $exp(-dt / (PRESET_OHM * LOOP_CAP_FF * 1.0e-3));
            end
            follow_bias(0.5 * (start_vc + vc), dt);
        end
        held_up = up;
        held_dn = dn;
        held_en = (cp_en === 1'b1);
        held_boost = (cp_boost === 1'b1);
        held_preset = (preset === 1'b1);
        held_pdn = (pdn !== 1'b0);
        held_band = (^band === 1'bx) ? 3'd0 : band;
        held_code = (^dac_code === 1'bx) ? 6'd0 : dac_code;
    endtask

    always @(up or dn or pd_late or cp_en or cp_boost or preset or pdn or band or dac_code)
        update_vc();

    // Both may change in one time step, so the check waits a femtosecond for the other.
    always @(posedge preset or posedge cp_en) begin
        #0.001;
        if (preset === 1'b1 && cp_en === 1'b1)
            flag("pump enabled during a preset");
    end

    // reference edges
    // The next rising edge is placed after the falling one, so a shift set while the reference is
    // high moves the very next edge.
    always begin
        real period, target;
        if (!ref_on || fref <= 0.0) begin
            #1000.0;
            if ($realtime - last_rise_ps > REF_LOST_PS)
                ref_lost = 1'b1;
            last_rise_ps = -1.0e12;
        end else begin
            period = 1.0e12 / fref;
            target = (last_rise_ps < 0.0) ? $realtime : last_rise_ps + period + (ref_shift_ps - shift_done_ps);
            shift_done_ps = ref_shift_ps;
            if (target > $realtime)
                #(target - $realtime);
            last_rise_ps = $realtime;
            period_ns = period / 1000.0;
            cycle++;
            ref_lost = 1'b0;
            ref_clk = 1'b1;
            #(duty * period);
            ref_clk = 1'b0;
        end
    end

    // divider, counting reference rising edges from its power-up state
    always @(posedge ref_clk) begin
        div_count = (div_count + 1) % 8;
        if (div_count == 0)
            clk_div <= #(DIVIDER_PS) 1'b1;
        else if (div_count == 4)
            clk_div <= #(DIVIDER_PS) 1'b0;
    end

    // line power: the line starts WAKE_PS after pdn falls and stops at once when it rises
    // A pdn that is low from the start gives no event, and the line then runs from time zero, as
    // from an operating point.
    always @(pdn)
        if (pdn !== 1'b0)
            awake = 1'b0;
        else
            awake <= #(WAKE_PS) 1'b1;

    initial begin
        #0.001;
        if (pdn === 1'b0)
            awake = 1'b1;
    end

    // launch both edges of the reference into the line
    // Each edge takes its delay from vc at the middle of its flight. The pump moves vc within a few
    // hundred ps of a ref_buf edge, so the edge launched with it sees the new vc over most of the
    // line, as the transistors do, and the loop has no whole cycle of delay.
    task automatic fly(input logic level, input real launched, input real first_delay);
        real delay;
        #(BUFFER_PS + 0.5 * first_delay);
        if (!awake || pdn)
            return;
        update_vc();
        delay = line_delay_ps(band, vc_line, temp_c);
        phase9 <= #(arrival(launched, delay * 10.0 / 16.0)) level;
        phase11 <= #(arrival(launched, delay * 12.0 / 16.0)) level;
        phase15 <= #(arrival(launched, delay)) level;
        if (level)
            delay_ns = delay / 1000.0;
    endtask

    function automatic real arrival(input real launched, input real delay);
        real wait_ps;
        wait_ps = launched + BUFFER_PS + delay - $realtime;
        return (wait_ps > 0.0) ? wait_ps : 0.0;
    endfunction

    always @(ref_clk) begin
        real launch_delay;
        update_vc();
        launch_delay = line_delay_ps(band, vc_line, temp_c);
        if (awake && !pdn) begin
            ref_buf <= #(BUFFER_PS) ref_clk;
            fork
                fly(ref_clk, $realtime, launch_delay);
            join_none
            if (ref_clk)
                guard_cycle(launch_delay);
        end else begin
            ref_buf <= 1'b0;
            phase9 <= 1'b0;
            phase11 <= 1'b0;
            phase15 <= 1'b0;
        end
    end

    // guards, once an episode
    // A pump running on a line delay past 1.5 periods heads for two periods. dll_ctrl needs some
    // cycles to see a reference that jumped while locked, so only a run of LONG_PS of it counts.
    task automatic guard_cycle(input real launch_delay);
        if (cp_en === 1'b1 && launch_delay > 1.5e12 / fref) begin
            long_cycles++;
            if (long_cycles == LONG_CYCLES)
                flag($sformatf("line delay %.3f ns for %0d cycles with the pump on, near two periods of %.3f ns",
                               launch_delay / 1000.0, LONG_CYCLES, 1.0e9 / fref));
        end else begin
            long_cycles = 0;
        end
        if (cp_en === 1'b1 && (vc < line_vc[0] - 0.05 || vc > line_vc[LINE_LEVELS - 1] + 0.05)) begin
            if (!vc_outside)
                flag($sformatf("vc %.3f V with the pump on, outside the line table", vc));
            vc_outside = 1'b1;
        end else begin
            vc_outside = 1'b0;
        end
    endtask

    // phase error of each 360-degree edge against the nearest ref_buf edge
    // A late edge is compared when it arrives, an early one when its ref_buf edge follows.
    always @(posedge ref_buf) begin
        last_buf_ps = $realtime;
        if (pending_phase_ps > -1.0e11 && $realtime - pending_phase_ps <= 0.5e12 / fref) begin
            error_ps = pending_phase_ps - $realtime;
            -> compared;
        end
        pending_phase_ps = -1.0e12;
    end

    always @(posedge phase15)
        if ($realtime - last_buf_ps <= 0.5e12 / fref) begin
            error_ps = $realtime - last_buf_ps;
            -> compared;
        end else begin
            pending_phase_ps = $realtime;
        end

    // detector sampler
    // The sampler holds its decision between two thresholds, SAMPLER_LATE_PS to turn late and
    // SAMPLER_EARLY_PS to turn early, both phase15's lag behind ref_buf. A turn comes
    // D0 + TAU ln(1 ps / x) after ref_buf, x being phase15's distance from the threshold of that
    // turn, as a regenerative latch resolves.
    real  phase15_rise_ps = -1.0e12;
    real  decide_ref_ps;
    real  decide_thr_ps;
    logic deciding = 1'b0;
    real  late_change_ps = -1.0e12;

    // time from now to t, or zero when t is past
    function automatic real time_to(input real t);
        return (t > $realtime) ? t - $realtime : 0.0;
    endfunction

    function automatic real decision_time(input logic to_late, input real x);
        x = (x < DECIDE_X_MIN_PS) ? DECIDE_X_MIN_PS : x;
        x = (x > DECIDE_X_MAX_PS) ? DECIDE_X_MAX_PS : x;
        return to_late ? DECIDE_LATE_D0_PS + DECIDE_LATE_TAU_PS * $ln(1.0 / x)
                       : DECIDE_EARLY_D0_PS + DECIDE_EARLY_TAU_PS * $ln(1.0 / x);
    endfunction

    always @(posedge phase15) begin
        phase15_rise_ps = $realtime;
        if (deciding) begin
            deciding = 1'b0;
            pd_late <= #(time_to(decide_ref_ps +
                                 decision_time(1'b1, $realtime - decide_ref_ps - decide_thr_ps))) 1'b1;
        end
    end

    always @(pd_late)
        late_change_ps = $realtime;

    always @(posedge ref_buf) begin
        real ref_ps, thr;
        logic was_late, early;
        ref_ps = $realtime;
        was_late = (pd_late === 1'b1);
        thr = was_late ? SAMPLER_EARLY_PS : SAMPLER_LATE_PS;
        if (thr > 0.0)
            #(thr);
        early = (phase15_rise_ps > ref_ps - 0.5e12 / fref) && (phase15_rise_ps <= ref_ps + thr);
        if (was_late && early)
            pd_late <= #(time_to(ref_ps + decision_time(1'b0, ref_ps + thr - phase15_rise_ps))) 1'b0;
        else if (!was_late && !early) begin
            // the distance is known when phase15 rises, or is the largest measured one
            decide_ref_ps = ref_ps;
            decide_thr_ps = thr;
            deciding = 1'b1;
            #(time_to(ref_ps + thr + DECIDE_X_MAX_PS));
            if (deciding) begin
                deciding = 1'b0;
                pd_late <= #(time_to(ref_ps + decision_time(1'b1, DECIDE_X_MAX_PS))) 1'b1;
            end
        end
    end

    // coarse samplers
    always @(posedge ref_buf) begin
        coarse_q <= #(SAMPLER_PS) phase11;
        coarse9_q <= #(SAMPLER_PS) phase9;
    end

    // pulse generator: reset t0 after both rising edges, held until both inputs are low
    // Its gates reach the pump's switches PULSE_DELAY_PS after ref_buf and phase15. Near its
    // threshold the sampler turns late in the extra charge's window or after it, so the cycle in
    // which pd_late turns carries some or all of the decision of the cycle before, as in the
    // transistors.
    always @(ref_buf)
        ref_pulse <= #(PULSE_DELAY_PS) ref_buf;

    always @(phase15)
        phase15_pulse <= #(PULSE_DELAY_PS) phase15;

    real both_on_ps;
    always @(ref_pulse or phase15_pulse) begin
        if (ref_pulse && phase15_pulse && !pulse_reset) begin
            both_on_ps = $realtime;
            pulse_reset <= #(PULSE_T0_PS) 1'b1;
        end
        if (!ref_pulse && !phase15_pulse)
            pulse_reset <= 1'b0;
    end

    assign up = ref_pulse & ~pulse_reset;
    assign dn = phase15_pulse & ~pulse_reset;

    // charge left by the switches at the end of every pulse pair
    always @(posedge pulse_reset) begin
        real pulse_ua;
        update_vc();
        if (cp_en && !pdn && !preset) begin
            pulse_ua = pulse_current(band, cp_boost ? 2 : 0);
            vc += by_current(OFFSET_CHARGE_TOP_FC, OFFSET_CHARGE_HIGH_FC, OFFSET_CHARGE_MID_FC,
                             OFFSET_CHARGE_LOW_FC, pulse_ua) / LOOP_CAP_FF;
        end
    end

    // the extra charge of the sampler's side, over the window w that opens EXTRA_RISE_PS after both
    // pulses are on and closes EXTRA_FALL_PS after they end, each part with pd_late's sign in it
    always @(posedge pulse_reset) begin
        real open_ps, share, pulse_ua;
        logic now_late;
        open_ps = both_on_ps + EXTRA_RISE_PS;
        #(EXTRA_FALL_PS);
        update_vc();
        if (cp_en && !pdn && !preset) begin
            now_late = (pd_late === 1'b1);
            share = 1.0;
            if (late_change_ps > open_ps && late_change_ps < $realtime)
                share = ($realtime - late_change_ps) / ($realtime - open_ps);
            pulse_ua = pulse_current(band, cp_boost ? 2 : 0);
            vc += (now_late ? 1.0 : -1.0) * (2.0 * share - 1.0) *
                  by_current(EXTRA_CHARGE_TOP_FC, EXTRA_CHARGE_HIGH_FC, EXTRA_CHARGE_MID_FC,
                             EXTRA_CHARGE_LOW_FC, pulse_ua) / LOOP_CAP_FF;
        end
    end

    // comparator, strobed by dll_ctrl, holding its result in the latch
    always @(posedge cmp_strobe) begin
        update_vc();
        cmp_out <= #(COMPARATOR_PS) (vc > dac_level_v[dac_code] + COMPARATOR_OFFSET_V);
    end

    // out-of-order band search
    logic [2:0] last_band;
    always @(posedge preset)
        last_band = band;
    always @(band)
        if (preset) begin
            if (band != last_band + 3'd1 && band != 3'd0)
                flag($sformatf("band search stepped from %0d to %0d", last_band, band));
            last_band = band;
        end
endmodule
