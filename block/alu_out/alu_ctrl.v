// ALU output block: control logic

module alu_ctrl (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire [7:0] h,
    input  wire       cy_in,
    input  wire       ac_in,
    input  wire [1:0] op,
    input  wire       hi,

    output wire [7:0] sum_n,
    output wire [7:0] high,
    output wire [7:0] high_inc,
    output wire       carry_low,
    output wire [7:0] da0_n,
    output wire [7:0] da1_n,
    output wire [7:0] da2_n,
    output wire [7:0] da3_n,
    output wire       da_s0,
    output wire       da_s1,
    output wire       da_sel,
    output wire       en_low,
    output wire       en_high,
    output wire       cy_da,
    output wire       ac,
    output wire       ov
);
    localparam OP_ADD = 2'd0;
    localparam OP_ADDC = 2'd1;
    localparam OP_DA = 2'd2;
    localparam OP_ADD16 = 2'd3;

    // input registers
    reg [7:0] a_q, b_q, h_q;
    reg cy_q, ac_q, hi_q;
    reg [1:0] op_q;
    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        h_q <= h;
        cy_q <= cy_in;
        ac_q <= ac_in;
        op_q <= op;
        hi_q <= hi;
    end

    // 8-bit add with carry, also the low byte of the 16+8 add
    wire carry_in = (op_q == OP_ADDC) & cy_q;
    wire [4:0] low_digit = {1'b0, a_q[3:0]} + {1'b0, b_q[3:0]} + {4'd0, carry_in};
    wire [3:0] mid_bits = {1'b0, a_q[6:4]} + {1'b0, b_q[6:4]} + {3'd0, low_digit[4]};
    wire [1:0] top_bit = {1'b0, a_q[7]} + {1'b0, b_q[7]} + {1'b0, mid_bits[3]};
    wire [7:0] sum = {top_bit[0], mid_bits[2:0], low_digit[3:0]};

    assign sum_n = ~sum;
    assign carry_low = top_bit[1];
    assign ac = low_digit[4];
    assign ov = top_bit[1] ^ mid_bits[3];

    // upper byte of the 16+8 add and its increment
    assign high = h_q;
    assign high_inc = h_q + 8'd1;

    // decimal-adjust candidates, inverted for the inverting bus driver
    assign da0_n = ~a_q;
    assign da1_n = ~(a_q + 8'h06);
    assign da2_n = ~(a_q + 8'h60);
    assign da3_n = ~(a_q + 8'h66);

    // decimal-adjust selects: the low correction can carry into a high digit of nine
    wire low_over = a_q[3:0] > 4'd9;
    wire high_over = a_q[7:4] > 4'd9;
    assign da_s0 = low_over | ac_q;
    assign da_s1 = cy_q | high_over | (a_q[7:4] == 4'd9 & low_over);
    assign cy_da = cy_q | da_s1;

    // bus and result decoder
    assign da_sel = op_q == OP_DA;
    assign en_high = (op_q == OP_ADD16) & hi_q;
    assign en_low = ~en_high;
endmodule
