// ALU output block: RTL
//
// The function of the structural top that block/alu_out/top.tcl writes, for
// simulation only.  The flow takes the structural top, because each bus bit
// has two three-state drivers.

module alu_out (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire [7:0] h,
    input  wire       cy_in,
    input  wire       ac_in,
    input  wire [1:0] op,
    input  wire       hi,

    output wire [7:0] bus,
    output wire       cy,
    output wire       ac,
    output wire       ov
);
    wire [7:0] sum_n, high, high_inc, da0_n, da1_n, da2_n, da3_n;
    wire carry_low, da_s0, da_s1, da_sel, en_low, en_high, cy_da;

    alu_ctrl ctrl (
        .clk(clk), .a(a), .b(b), .h(h), .cy_in(cy_in), .ac_in(ac_in), .op(op), .hi(hi),
        .sum_n(sum_n), .high(high), .high_inc(high_inc), .carry_low(carry_low),
        .da0_n(da0_n), .da1_n(da1_n), .da2_n(da2_n), .da3_n(da3_n),
        .da_s0(da_s0), .da_s1(da_s1), .da_sel(da_sel), .en_low(en_low), .en_high(en_high),
        .cy_da(cy_da), .ac(ac), .ov(ov)
    );

    // select the upper byte by the low byte's carry
    wire [7:0] high_n = ~(carry_low ? high_inc : high);

    // select the decimal-adjust candidate, then the low result
    wire [7:0] correction_n = da_s1 ? (da_s0 ? da3_n : da2_n) : (da_s0 ? da1_n : da0_n);
    wire [7:0] low_n = da_sel ? correction_n : sum_n;

    // drive the bus through the inverting three-state drivers
    assign bus = en_low ? ~low_n : 8'bz;
    assign bus = en_high ? ~high_n : 8'bz;

    assign cy = da_sel ? cy_da : carry_low;
endmodule
