// dll_analog wired to the unchanged dll_ctrl
`timescale 1ps / 1fs

module dll_model (
    input  real        fref,
    input  real        duty,
    input  logic       ref_on,
    input  real        temp_c,
    input  real        ref_shift_ps,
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
    logic       preset, cp_en, cp_boost, pdn, cmp_strobe;
    logic       pd_late, coarse_q, coarse9_q, cmp_out, ref_lost;

    dll_analog analog (.*);
    dll_ctrl ctrl (.*);
endmodule
