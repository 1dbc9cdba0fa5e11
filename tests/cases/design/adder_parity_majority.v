module full_adder (
    input  a,
    input  b,
    input  carry_in,
    output sum,
    output carry_out
);
    assign sum = a ^ b ^ carry_in;
    assign carry_out = (a & b) | (carry_in & (a ^ b));
endmodule

module adder_parity_majority (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input  [7:0] data,
    input  [2:0] votes,
    output [3:0] sum,
    output       carry_out,
    output       parity,
    output       majority
);
    wire [4:0] carry;

    assign carry[0] = carry_in;
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : ripple
            full_adder stage (
                .a(a[bit_index]),
                .b(b[bit_index]),
                .carry_in(carry[bit_index]),
                .sum(sum[bit_index]),
                .carry_out(carry[bit_index + 1])
            );
        end
    endgenerate
    assign carry_out = carry[4];

    assign parity = ^data;

    assign majority = (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
endmodule
