module pipe (
    input  wire       clk,
    input  wire       en,
    input  wire [1:0] a,
    input  wire [1:0] b,
    output reg  [1:0] sum,
    output reg        carry,
    output reg        held,
    output reg        held_low
);
    reg [1:0] a_reg;
    reg [1:0] b_reg;

    always @(posedge clk) begin
        a_reg <= a;
        b_reg <= b;
        {carry, sum} <= a_reg + b_reg;
    end

    always @*
        if (en)
            held = carry ^ sum[1];

    always @*
        if (!en)
            held_low = carry & sum[0];
endmodule
