// Six-bit successive approximation of vc against the DAC.
// A start pulse loads the trial code 32, and every following clk_div edge keeps or drops one bit from
// cmp_out and sets the next, so the result is ready (done) on the sixth edge after start. The strobe
// rises on each falling clk_div edge while busy and falls on the next rising edge, where cmp_out is
// taken as a synchronous input. cmp_out must be held by the comparator's latch after the strobe falls.
module dll_sar (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       cmp_out,     // 1 when vc is above the DAC level
    output logic       busy,
    output logic       done,
    output logic [5:0] code,
    output logic       strobe
);
    logic [2:0] bit_index;
    logic       strobe_rise;
    logic       strobe_fall;

    // bit steps
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            code      <= 6'd0;
            bit_index <= 3'd0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                busy <= 1'b0;
            end else if (busy) begin
                if (!cmp_out)
                    code[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end else if (start) begin
                busy      <= 1'b1;
                code      <= 6'b100000;
                bit_index <= 3'd5;
            end
        end

    // strobe on both clock edges
    // The strobe is the difference of a falling-edge and a rising-edge flop, so only one flop
    // changes at each edge and the output cannot glitch.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            strobe_rise <= 1'b0;
        else
            strobe_rise <= strobe_fall ^ busy;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= strobe_rise;

    assign strobe = strobe_rise ^ strobe_fall;
endmodule
