// burnish 16-bit carry-select adder

// Full adder in gates
module burnish_full_adder (
    input  a,
    input  b,
    input  carry_in,
    output sum,
    output carry_out
);
    wire half = a ^ b;
    assign sum = half ^ carry_in;
    assign carry_out = (a & b) | (half & carry_in);
endmodule

// Ripple-carry adder, result WIDTH + 1 bits with the carry on top
module burnish_ripple_adder #(
    parameter WIDTH = 2
) (
    input  [WIDTH-1:0] a,
    input  [WIDTH-1:0] b,
    input              carry_in,
    output [WIDTH:0]   result
);
    wire [WIDTH:0] carry;
    assign carry[0] = carry_in;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit_slice
            burnish_full_adder adder (
                .a(a[i]),
                .b(b[i]),
                .carry_in(carry[i]),
                .sum(result[i]),
                .carry_out(carry[i+1])
            );
        end
    endgenerate

    assign result[WIDTH] = carry[WIDTH];
endmodule

// Binary to excess-1 converter, X = B + 1 without the ripple of an adder
module burnish_excess_one #(
    parameter WIDTH = 3
) (
    input  [WIDTH-1:0] b,
    output [WIDTH-1:0] x
);
    wire [WIDTH-1:0] all_ones_below;
    assign all_ones_below[0] = 1'b1;

    genvar i;
    generate
        for (i = 1; i < WIDTH; i = i + 1) begin : prefix
            assign all_ones_below[i] = all_ones_below[i-1] & b[i-1];
        end
    endgenerate

    assign x = b ^ all_ones_below;
endmodule

// Carry-select group: ripple-carry adder with carry-in 0 and its converter
module burnish_select_group #(
    parameter WIDTH = 2
) (
    input  [WIDTH-1:0] a,
    input  [WIDTH-1:0] b,
    output [WIDTH:0]   carry_zero,
    output [WIDTH:0]   carry_one
);
    burnish_ripple_adder #(.WIDTH(WIDTH)) adder (
        .a(a),
        .b(b),
        .carry_in(1'b0),
        .result(carry_zero)
    );

    burnish_excess_one #(.WIDTH(WIDTH + 1)) converter (
        .b(carry_zero),
        .x(carry_one)
    );
endmodule

// Adder with inputs on CLK, groups held on CLK_N and results on CLK
module burnish_csa16 (
    input         clock,
    input  [15:0] a,
    input  [15:0] b,
    input         carry_in,
    output [15:0] sum,
    output        carry_out
);
    wire clock_buffered;
    wire clk;
    wire clk_n;

    // Drive the clock into the one cell that both trees share
    burnish__clkbuf_16 keep_clock_driver (.A(clock), .X(clock_buffered));

    // Derive both clock phases in one cell
    burnish__clkdiff_4 keep_clock (
        .A(clock_buffered),
        .CLK(clk),
        .CLK_N(clk_n)
    );

    // Register the operands
    reg [15:0] a_q;
    reg [15:0] b_q;
    reg        carry_in_q;
    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        carry_in_q <= carry_in;
    end

    // Add bits 1:0 with the carry-in
    wire [2:0] group0;
    burnish_ripple_adder #(.WIDTH(2)) group0_adder (
        .a(a_q[1:0]),
        .b(b_q[1:0]),
        .carry_in(carry_in_q),
        .result(group0)
    );

    // Add the upper groups both ways
    wire [2:0] group1_zero, group1_one;
    wire [3:0] group2_zero, group2_one;
    wire [4:0] group3_zero, group3_one;
    wire [5:0] group4_zero, group4_one;

    burnish_select_group #(.WIDTH(2)) group1 (
        .a(a_q[3:2]), .b(b_q[3:2]), .carry_zero(group1_zero), .carry_one(group1_one)
    );
    burnish_select_group #(.WIDTH(3)) group2 (
        .a(a_q[6:4]), .b(b_q[6:4]), .carry_zero(group2_zero), .carry_one(group2_one)
    );
    burnish_select_group #(.WIDTH(4)) group3 (
        .a(a_q[10:7]), .b(b_q[10:7]), .carry_zero(group3_zero), .carry_one(group3_one)
    );
    burnish_select_group #(.WIDTH(5)) group4 (
        .a(a_q[15:11]), .b(b_q[15:11]), .carry_zero(group4_zero), .carry_one(group4_one)
    );

    // Hold the first stage's results on CLK_N
    reg [2:0] group0_q;
    reg [2:0] group1_zero_q, group1_one_q;
    reg [3:0] group2_zero_q, group2_one_q;
    reg [4:0] group3_zero_q, group3_one_q;
    reg [5:0] group4_zero_q, group4_one_q;
    always @(posedge clk_n) begin
        group0_q <= group0;
        group1_zero_q <= group1_zero;
        group1_one_q <= group1_one;
        group2_zero_q <= group2_zero;
        group2_one_q <= group2_one;
        group3_zero_q <= group3_zero;
        group3_one_q <= group3_one;
        group4_zero_q <= group4_zero;
        group4_one_q <= group4_one;
    end

    // Select each group by the carry of the one below
    wire [2:0] group1_sum = group0_q[2] ? group1_one_q : group1_zero_q;
    wire [3:0] group2_sum = group1_sum[2] ? group2_one_q : group2_zero_q;
    wire [4:0] group3_sum = group2_sum[3] ? group3_one_q : group3_zero_q;

    // Drive the widest multiplexer's select through the library's largest buffer
    wire group4_select;
    burnish__buf_8 keep_select_driver (.A(group3_sum[4]), .X(group4_select));
    wire [5:0] group4_sum = group4_select ? group4_one_q : group4_zero_q;

    // Register the sum and carry-out on CLK
    reg [15:0] sum_q;
    reg        carry_out_q;
    always @(posedge clk) begin
        sum_q <= {group4_sum[4:0], group3_sum[3:0], group2_sum[2:0], group1_sum[1:0], group0_q[1:0]};
        carry_out_q <= group4_sum[5];
    end

    // Drive the sum outputs through the library's buffer
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : sum_driver
            burnish__buf_4 keep_sum_buffer (.A(sum_q[i]), .X(sum[i]));
        end
    endgenerate

    // Drive the carry-out through two tapered inverters
    wire carry_out_n;
    burnish__inv_4 keep_carry_predriver (.A(carry_out_q), .Y(carry_out_n));
    burnish__inv_8 keep_carry_driver (.A(carry_out_n), .Y(carry_out));
endmodule
