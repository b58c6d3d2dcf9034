// Control logic of the delay-locked loop, clocked by clk_div.
// After reset it presets vc to code 26, searches the bands upward from band 0 for the first one that
// reads past one period after one that read short of it, then releases the preset and closes the loop
// with pump boost. In the loop it digitises vc every 16 cycles to declare and watch lock. Standby
// digitises vc, holds it through the DAC while the line is powered down, and restarts from the held
// code and band.
`timescale 1ns / 1ps

module dll_ctrl (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       ref_lost,
    input  logic       pd_late,
    input  logic       coarse_q,
    input  logic       coarse9_q,
    input  logic       cmp_out,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [5:0] dac_code,
    output logic       preset,
    output logic       cp_en,
    output logic       cp_boost,
    output logic       pdn,
    output logic       cmp_strobe,
    output logic       lock,
    output logic       loss_of_lock
);
    // states, as read in STATUS
    typedef enum logic [3:0] {
        STATE_OFF          = 4'd0,
        STATE_PRESET       = 4'd1,
        STATE_SEARCH       = 4'd2,
        STATE_REREAD       = 4'd3,
        STATE_ACQUIRE      = 4'd4,
        STATE_TRACK        = 4'd5,
        STATE_FAIL         = 4'd6,
        STATE_STANDBY_SAR  = 4'd7,
        STATE_STANDBY_HOLD = 4'd8
    } state_t;

    // register addresses
    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_BAND    = 4'd1;
    localparam logic [3:0] ADDR_VCODE   = 4'd2;
    localparam logic [3:0] ADDR_STATUS  = 4'd3;
    localparam logic [3:0] ADDR_LOCKCFG = 4'd4;
    localparam logic [3:0] ADDR_READING = 4'd5;

    // codes and cycle counts
    localparam logic [5:0] CODE_PRESET   = 6'd26;
    localparam logic [5:0] CODE_LOW      = 6'd12;
    localparam logic [5:0] CODE_HIGH     = 6'd53;
    // The preset path (DAC and switch, about 7 kohm) charges the 4.5 pF loop capacitor with a
    // 32 ns time constant, so PRESET holds six cycles before the first band is read.
    localparam logic [3:0] PRESET_LAST   = 4'd5;
    localparam logic [3:0] SEARCH_READ   = 4'd3;
    localparam logic [3:0] REREAD_UP     = 4'd7;
    localparam logic [3:0] REREAD_DOWN   = 4'd3;
    localparam logic [3:0] ACQUIRE_LAST  = 4'd7;

    function automatic logic [5:0] reread_code(input logic [1:0] index, input logic down);
        case (index)
            2'd0:    return down ? 6'd24 : 6'd38;
            2'd1:    return down ? 6'd22 : 6'd44;
            default: return down ? 6'd20 : 6'd50;
        endcase
    endfunction

    // reset, released on clk_div
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // reference-lost latch
    // clk_div stops with the reference, so the rising edge of ref_lost itself sets this flop and
    // a flop on clk_div clears it once the new search has started. The live ref_lost level is ORed
    // in, which covers a ref_lost that is already high at reset release and so gives no edge.
    logic lost_capture;
    logic lost_clear;
    logic lost_clear_n;
    logic lost_flag;

    assign lost_clear_n = rst_n & ~lost_clear;

    always_ff @(posedge ref_lost or negedge lost_clear_n)
        if (!lost_clear_n)
            lost_capture <= 1'b0;
        else
            lost_capture <= 1'b1;

    assign lost_flag = lost_capture | ref_lost;

    // synchronisers
    logic standby_sync;
    logic pd_late_sync;
    logic coarse_sync;
    logic coarse9_sync;
    logic lost_sync;

    dll_sync sync_standby (.clk(clk_div), .reset_n, .d(standby),    .q(standby_sync));
    dll_sync sync_pd_late (.clk(clk_div), .reset_n, .d(pd_late),    .q(pd_late_sync));
    dll_sync sync_coarse  (.clk(clk_div), .reset_n, .d(coarse_q),   .q(coarse_sync));
    dll_sync sync_coarse9 (.clk(clk_div), .reset_n, .d(coarse9_q),  .q(coarse9_sync));
    dll_sync sync_lost    (.clk(clk_div), .reset_n, .d(lost_flag),  .q(lost_sync));

    // registers
    logic       ctrl_enable;
    logic       ctrl_auto;
    logic       ctrl_manual;
    logic       ctrl_hold;
    logic [2:0] band_manual;
    logic [2:0] lock_count;
    logic [2:0] loss_count;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            ctrl_enable <= 1'b1;
            ctrl_auto   <= 1'b1;
            ctrl_manual <= 1'b0;
            ctrl_hold   <= 1'b0;
            band_manual <= 3'd0;
            lock_count  <= 3'd4;
            loss_count  <= 3'd2;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CTRL:    {ctrl_hold, ctrl_manual, ctrl_auto, ctrl_enable} <= reg_wdata[3:0];
                ADDR_BAND:    band_manual <= reg_wdata[2:0];
                ADDR_LOCKCFG: {loss_count, lock_count} <= {reg_wdata[6:4], reg_wdata[2:0]};
                default: ;
            endcase
        end

    // SAR
    logic       sar_start;
    logic       sar_cancel;
    logic       sar_busy;
    logic       sar_done;
    logic [5:0] sar_code;

    dll_sar sar (
        .clk(clk_div), .reset_n, .start(sar_start), .cancel(sar_cancel), .cmp_out,
        .busy(sar_busy), .done(sar_done), .code(sar_code), .strobe(cmp_strobe)
    );

    // sequencer state
    state_t     state;
    logic [3:0] timer;
    logic [2:0] band_reg;
    logic       prev_short;
    logic [1:0] reread_index;
    logic       reread_down;
    logic       seen_late;
    logic       seen_early;
    logic       skip_decision;
    logic       sar_started;
    logic       valid;
    logic [5:0] held_code;
    logic       cal_fail;
    logic       lock_reg;
    logic       loss_reg;
    logic [5:0] last_reading;
    logic [5:0] window_min;
    logic [5:0] window_max;
    logic [2:0] agree_count;
    logic       coarse_clean;
    logic [2:0] coarse_zero_run;
    logic [2:0] coarse9_zero_run;

    // output flops
    logic [5:0] dac_reg;
    logic       preset_reg;
    logic       cp_en_reg;
    logic       boost_reg;
    logic       pdn_run;
    logic       pdn_standby;
    logic       hold_state;

    // readings
    logic       reading_past;
    logic       reading_short;
    logic       reading_long;
    logic [5:0] reading;
    logic       reading_in_range;
    logic [5:0] reading_step;
    logic [5:0] window_min_next;
    logic [5:0] window_max_next;
    logic [2:0] lock_limit;
    logic [2:0] loss_limit;
    logic [2:0] coarse_run_next;
    logic [2:0] coarse9_run_next;
    logic       running;

    assign reading_past  = pd_late_sync & coarse_sync;
    assign reading_short = ~pd_late_sync & coarse_sync;
    assign reading_long  = ~coarse_sync & coarse9_sync;

    assign reading          = sar_code;
    assign reading_in_range = (reading >= CODE_LOW) && (reading <= CODE_HIGH);
    assign reading_step     = (reading > last_reading) ? reading - last_reading : last_reading - reading;
    assign window_min_next  = (reading < window_min) ? reading : window_min;
    assign window_max_next  = (reading > window_max) ? reading : window_max;
    assign lock_limit       = (lock_count == 3'd0) ? 3'd1 : lock_count;
    assign loss_limit       = (loss_count == 3'd0) ? 3'd1 : loss_count;
    assign coarse_run_next  = coarse_sync ? 3'd0 :
                              (coarse_zero_run == 3'd7) ? 3'd7 : coarse_zero_run + 3'd1;
    assign coarse9_run_next = coarse9_sync ? 3'd0 :
                              (coarse9_zero_run == 3'd7) ? 3'd7 : coarse9_zero_run + 3'd1;

    assign running = (state == STATE_PRESET) || (state == STATE_SEARCH) || (state == STATE_REREAD) ||
                     (state == STATE_ACQUIRE) || (state == STATE_TRACK) || (state == STATE_FAIL);

    assign sar_start = !sar_busy &&
                       (((state == STATE_TRACK) && (timer == 4'd0)) ||
                        ((state == STATE_STANDBY_SAR) && !sar_started));

    assign sar_cancel = (state != STATE_TRACK) && (state != STATE_STANDBY_SAR);

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)
            lost_clear <= 1'b0;
        else
            lost_clear <= (state == STATE_PRESET);

    // cold start from any state
    task automatic restart();
        state        <= STATE_PRESET;
        timer        <= 4'd0;
        band_reg     <= ctrl_manual ? band_manual : 3'd0;
        dac_reg      <= CODE_PRESET;
        preset_reg   <= 1'b1;
        cp_en_reg    <= 1'b0;
        boost_reg    <= 1'b0;
        pdn_run      <= 1'b0;
        pdn_standby  <= 1'b0;
        hold_state   <= 1'b0;
        valid        <= 1'b0;
        cal_fail     <= 1'b0;
        lock_reg     <= 1'b0;
        prev_short   <= 1'b0;
        reread_index <= 2'd0;
        reread_down  <= 1'b0;
    endtask

    task automatic fail();
        state      <= STATE_FAIL;
        cal_fail   <= 1'b1;
        dac_reg    <= 6'd0;
        preset_reg <= 1'b0;
    endtask

    task automatic close_loop(input logic [3:0] start_count, input logic skip_first);
        state       <= STATE_ACQUIRE;
        timer       <= start_count;
        dac_reg     <= 6'd0;
        preset_reg  <= 1'b0;
        cp_en_reg   <= 1'b1;
        boost_reg   <= 1'b1;
        pdn_standby <= 1'b0;
        hold_state  <= 1'b0;
        seen_late     <= 1'b0;
        seen_early    <= 1'b0;
        skip_decision <= skip_first;
    endtask

    task automatic enter_standby();
        lock_reg   <= 1'b0;
        cp_en_reg  <= 1'b0;
        boost_reg  <= 1'b0;
        preset_reg <= 1'b0;
        dac_reg    <= 6'd0;
        if (valid) begin
            state       <= STATE_STANDBY_SAR;
            sar_started <= 1'b0;
        end else begin
            state       <= STATE_STANDBY_HOLD;
            pdn_standby <= 1'b1;
            hold_state  <= 1'b1;
        end
    endtask

    task automatic lose_lock(input logic search_again);
        lock_reg    <= 1'b0;
        loss_reg    <= 1'b1;
        agree_count <= 3'd0;
        if (search_again && !ctrl_manual)
            restart();
    endtask

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            state            <= STATE_OFF;
            timer            <= 4'd0;
            band_reg         <= 3'd0;
            prev_short       <= 1'b0;
            reread_index     <= 2'd0;
            reread_down      <= 1'b0;
            seen_late        <= 1'b0;
            seen_early       <= 1'b0;
            skip_decision    <= 1'b0;
            sar_started      <= 1'b0;
            valid            <= 1'b0;
            held_code        <= 6'd0;
            cal_fail         <= 1'b0;
            lock_reg         <= 1'b0;
            loss_reg         <= 1'b0;
            last_reading     <= 6'd0;
            window_min       <= 6'd0;
            window_max       <= 6'd0;
            agree_count      <= 3'd0;
            coarse_clean     <= 1'b0;
            coarse_zero_run  <= 3'd0;
            coarse9_zero_run <= 3'd0;
            dac_reg          <= 6'd0;
            preset_reg       <= 1'b0;
            cp_en_reg        <= 1'b0;
            boost_reg        <= 1'b0;
            pdn_run          <= 1'b1;
            pdn_standby      <= 1'b0;
            hold_state       <= 1'b0;
        end else begin
            if (reg_write && (reg_addr == ADDR_STATUS) && reg_wdata[1])
                loss_reg <= 1'b0;

            if (!ctrl_enable) begin
                state       <= STATE_OFF;
                dac_reg     <= 6'd0;
                preset_reg  <= 1'b0;
                cp_en_reg   <= 1'b0;
                boost_reg   <= 1'b0;
                pdn_run     <= 1'b1;
                pdn_standby <= 1'b0;
                hold_state  <= 1'b0;
                lock_reg    <= 1'b0;
            end else if (lost_sync && running) begin
                loss_reg <= 1'b1;
                restart();
            end else if (standby_sync && running) begin
                enter_standby();
            end else begin
                case (state)
                    STATE_OFF:
                        restart();

                    STATE_PRESET:
                        if (timer == PRESET_LAST) begin
                            if (ctrl_manual) begin
                                close_loop(4'd0, 1'b1);
                            end else begin
                                state <= STATE_SEARCH;
                                timer <= 4'd0;
                            end
                        end else begin
                            timer <= timer + 4'd1;
                        end

                    // Each band gets a cycle to settle and two for the synchronisers before the
                    // read, so the reading always belongs to the band on the outputs.
                    STATE_SEARCH:
                        if (timer == SEARCH_READ) begin
                            timer <= 4'd0;
                            if (band_reg == 3'd0 && (reading_past || reading_long)) begin
                                state        <= STATE_REREAD;
                                reread_index <= 2'd0;
                                reread_down  <= 1'b0;
                                dac_reg      <= reread_code(2'd0, 1'b0);
                            end else if (reading_past) begin
                                if (prev_short)
                                    close_loop(4'd0, 1'b0);
                                else
                                    fail();
                            end else if (band_reg == 3'd7 && reading_short) begin
                                state        <= STATE_REREAD;
                                reread_index <= 2'd0;
                                reread_down  <= 1'b1;
                                dac_reg      <= reread_code(2'd0, 1'b1);
                            end else if (band_reg == 3'd7 || (prev_short && !coarse_sync)) begin
                                fail();
                            end else begin
                                band_reg   <= band_reg + 3'd1;
                                prev_short <= reading_short;
                            end
                        end else begin
                            timer <= timer + 4'd1;
                        end

                    // Band 0 past T or beyond 4T/3 at code 26 is read again at codes 38, 44 and 50,
                    // and band 7 short of T at codes 24, 22 and 20. The loop starts from the first
                    // code that reads on the near side of T, so it starts inside the capture range.
                    STATE_REREAD:
                        if (timer == (reread_down ? REREAD_DOWN : REREAD_UP)) begin
                            timer <= 4'd0;
                            if (reread_down ? reading_past : reading_short) begin
                                close_loop(4'd0, 1'b0);
                            end else if ((reread_down ? reading_short : (reading_past || reading_long)) &&
                                         reread_index != 2'd2) begin
                                reread_index <= reread_index + 2'd1;
                                dac_reg      <= reread_code(reread_index + 2'd1, reread_down);
                            end else begin
                                fail();
                            end
                        end else begin
                            timer <= timer + 4'd1;
                        end

                    // After standby, and after the short PRESET of a manual band, the first
                    // decision is skipped, so the first one used was sampled two cycles after pdn
                    // fell. The line and sampler may not be up before that.
                    STATE_ACQUIRE: begin
                        skip_decision <= 1'b0;
                        seen_late     <= seen_late | (pd_late_sync & ~skip_decision);
                        seen_early    <= seen_early | (~pd_late_sync & ~skip_decision);
                        if ((seen_late | (pd_late_sync & ~skip_decision)) &&
                            (seen_early | (~pd_late_sync & ~skip_decision)) ||
                            timer == ACQUIRE_LAST) begin
                            state            <= STATE_TRACK;
                            timer            <= 4'd0;
                            boost_reg        <= 1'b0;
                            cp_en_reg        <= !ctrl_hold;
                            agree_count      <= 3'd0;
                            coarse_clean     <= 1'b1;
                            coarse_zero_run  <= 3'd0;
                            coarse9_zero_run <= 3'd0;
                        end else begin
                            timer <= timer + 4'd1;
                        end
                    end

                    STATE_TRACK: begin
                        timer            <= timer + 4'd1;
                        cp_en_reg        <= !ctrl_hold;
                        coarse_zero_run  <= coarse_run_next;
                        coarse9_zero_run <= coarse9_run_next;
                        coarse_clean     <= coarse_clean & coarse_sync & coarse9_sync;

                        if (sar_done) begin
                            last_reading <= reading;
                            coarse_clean <= 1'b1;
                            if (reading_in_range && coarse_clean && coarse_sync && coarse9_sync) begin
                                if (agree_count != 3'd0 && window_max_next - window_min_next <= 6'd1) begin
                                    window_min  <= window_min_next;
                                    window_max  <= window_max_next;
                                    agree_count <= (agree_count == 3'd7) ? 3'd7 : agree_count + 3'd1;
                                    if (!lock_reg && {1'b0, agree_count} + 4'd1 >= {1'b0, lock_limit}) begin
                                        lock_reg  <= 1'b1;
                                        loss_reg  <= 1'b0;
                                        valid     <= 1'b1;
                                        held_code <= reading;
                                    end
                                end else begin
                                    window_min  <= reading;
                                    window_max  <= reading;
                                    agree_count <= 3'd1;
                                    if (!lock_reg && lock_limit == 3'd1) begin
                                        lock_reg  <= 1'b1;
                                        loss_reg  <= 1'b0;
                                        valid     <= 1'b1;
                                        held_code <= reading;
                                    end
                                end
                            end else begin
                                agree_count <= 3'd0;
                            end
                        end

                        // loss of lock
                        if (coarse9_run_next >= loss_limit)
                            lose_lock(1'b1);
                        else if (coarse_run_next >= loss_limit)
                            lose_lock(ctrl_auto);
                        else if (sar_done && !reading_in_range)
                            lose_lock(ctrl_auto);
                        else if (sar_done && lock_reg && reading_step >= 6'd3)
                            lose_lock(ctrl_auto);
                    end

                    STATE_FAIL: ;

                    STATE_STANDBY_SAR:
                        if (sar_start) begin
                            sar_started <= 1'b1;
                        end else if (sar_done && sar_started) begin
                            held_code   <= reading;
                            state       <= STATE_STANDBY_HOLD;
                            dac_reg     <= reading;
                            preset_reg  <= 1'b1;
                            pdn_standby <= 1'b1;
                            hold_state  <= 1'b1;
                        end

                    // The falling pin has already released pdn through the gate below, and the
                    // pump and preset release are decoded from the synchroniser in this state.
                    STATE_STANDBY_HOLD:
                        if (!standby_sync) begin
                            if (valid && !lost_sync)
                                close_loop(4'd1, 1'b1);
                            else
                                restart();
                        end else if (lost_sync) begin
                            valid    <= 1'b0;
                            loss_reg <= 1'b1;
                        end

                    default:
                        restart();
                endcase
            end
        end

    // outputs
    logic exit_now;

    assign exit_now = hold_state & valid & ~lost_sync & ~standby_sync;

    assign band         = band_reg;
    assign dac_code     = preset_reg ? dac_reg : (sar_busy ? sar_code : 6'd0);
    assign preset       = preset_reg & ~exit_now;
    assign cp_en        = cp_en_reg | exit_now;
    assign cp_boost     = boost_reg | exit_now;
    assign pdn          = pdn_run | (standby & pdn_standby);
    assign lock         = lock_reg & ~lost_flag;
    assign loss_of_lock = loss_reg | lost_flag;

    // register read
    always_comb
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = {4'd0, ctrl_hold, ctrl_manual, ctrl_auto, ctrl_enable};
            ADDR_BAND:    reg_rdata = {1'b0, band_reg, 1'b0, band_manual};
            ADDR_VCODE:   reg_rdata = {valid, 1'b0, held_code};
            ADDR_STATUS:  reg_rdata = {state, lost_flag, cal_fail, loss_of_lock, lock};
            ADDR_LOCKCFG: reg_rdata = {1'b0, loss_count, 1'b0, lock_count};
            ADDR_READING: reg_rdata = {2'd0, last_reading};
            default:      reg_rdata = 8'd0;
        endcase
endmodule
