// Stand-in for the analog core, used by the logic bench until the real-number model lands
`timescale 1ns / 1ps

module logic_stub (
    input  real        fref,
    input  logic       ref_on,
    input  logic [2:0] band,
    input  logic [5:0] dac_code,
    input  logic       preset,
    input  logic       cp_en,
    input  logic       cp_boost,
    input  logic       pdn,
    input  logic       cmp_strobe,
    output logic       clk_div,
    output logic       pd_late,
    output logic       coarse_q,
    output logic       coarse9_q,
    output logic       cmp_out,
    output logic       ref_lost
);
    localparam real VDD = 1.8;
    localparam real TAU_PRESET = 30.0;
    localparam real BETA = 0.1;
    localparam real BOOST = 2.5;
    localparam real LOST_AFTER = 200.0;

    real vc = 0.0;
    real delay_ns;
    real last_edge = 0.0;
    integer edges = 0;

    function automatic real line_delay(input logic [2:0] b, input real v);
        real vv;
        vv = (v < 0.05) ? 0.05 : v;
        return 1.46 * (1.25 ** b) * ((1.4 / vv) ** 0.553);
    endfunction

    function automatic real wrap(input real x, input real period);
        real y;
        y = x - period * $floor(x / period);
        return y;
    endfunction

    initial begin
        clk_div = 1'b0;
        pd_late = 1'b0;
        coarse_q = 1'b0;
        coarse9_q = 1'b0;
        cmp_out = 1'b0;
        ref_lost = 1'b0;
    end

    // reference edges
    always begin
        real period, error, gain, slope;
        if (ref_on && fref > 0.0) begin
            period = 1.0e9 / fref;
            #(period);
            last_edge = $realtime;
            ref_lost = 1'b0;
            edges = edges + 1;
            if (edges % 4 == 0)
                clk_div = ~clk_div;

            delay_ns = line_delay(band, vc);
            if (pdn) begin
                pd_late = 1'b0;
                coarse_q = 1'b0;
                coarse9_q = 1'b0;
            end else begin
                pd_late = wrap(delay_ns, period) < period / 2.0;
                coarse_q = wrap(0.75 * delay_ns, period) >= period / 2.0;
                coarse9_q = wrap(0.625 * delay_ns, period) >= period / 2.0;
            end

            if (preset)
                vc = vc + (VDD * dac_code / 64.0 - vc) * (1.0 - $exp(-period / TAU_PRESET));
            if (cp_en && !pdn) begin
                error = wrap(delay_ns + period / 2.0, period) - period / 2.0;
                slope = (line_delay(band, vc + 0.001) - delay_ns) / 0.001;
                gain = cp_boost ? BETA * BOOST : BETA;
                vc = vc - gain * error / slope;
            end
            if (vc < 0.0) vc = 0.0;
            if (vc > VDD) vc = VDD;
        end else begin
            #1.0;
            if ($realtime - last_edge > LOST_AFTER)
                ref_lost = 1'b1;
        end
    end

    // comparator
    always @(posedge cmp_strobe)
        #0.5 cmp_out = vc > VDD * dac_code / 64.0;
endmodule

// stand-in wired to dll_ctrl, with the ports the bench drives
module logic_harness (
    input  real        fref,
    input  logic       ref_on,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       clk_div,
    output logic       lock,
    output logic       loss_of_lock
);
    logic [2:0] band;
    logic [5:0] dac_code;
    logic preset, cp_en, cp_boost, pdn, cmp_strobe;
    logic pd_late, coarse_q, coarse9_q, cmp_out, ref_lost;

    logic_stub analog (.*);
    dll_ctrl ctrl (.*);
endmodule
