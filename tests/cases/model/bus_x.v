// ALU output block: a netlist whose bus is unknown
//
// The testbench must count every case of it wrong.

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
    assign bus = 8'bx;
    assign cy = 1'b0;
    assign ac = 1'b0;
    assign ov = 1'b0;
endmodule
