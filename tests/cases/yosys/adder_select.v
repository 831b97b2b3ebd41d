// One full adder bit and a 2:1 selector on the same operands.
module adder_select (
    input  wire a,
    input  wire b,
    input  wire cin,
    input  wire s,
    output wire sum,
    output wire cout,
    output wire y
);

    assign sum  = a ^ b ^ cin;
    assign cout = (a & b) | (cin & (a ^ b));
    assign y    = s ? b : a;

endmodule
