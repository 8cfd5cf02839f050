// Fractional accumulator and DTC gain path

module fracacc (
    input  logic        clk,        // REF domain, rising edge active
    input  logic        sclk,       // sampling clock, falls when the active edge leaves the DTC
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic [11:0] gain,       // codes per ring period, 8.4 fixed point
    input  logic [23:0] acc_init,
    output logic [7:0]  code,
    output logic [4:0]  ratio
);

    logic [23:0] acc;
    logic [24:0] sum;
    logic [24:0] remain;
    logic [36:0] product;
    logic [12:0] code_full;

    // accumulate once a reference cycle
    assign sum = {1'b0, acc} + {1'b0, frac};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= acc_init;
        else
            acc <= sum[23:0];
    end

    // scale (1 - r) by the gain
    assign remain    = 25'h1000000 - {1'b0, acc};
    assign product   = remain * gain;
    assign code_full = product[36:28] + {12'd0, product[27]};

    // update the code while the DTC is quiet
    // The code register follows sclk's falling edge, after the active edge has left the DTC and
    // well before REF's falling edge enters it, because a switched bottom plate kicks a moving edge.
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n)
            code <= 8'd0;
        else if (code_full > 13'd255)
            code <= 8'd255;
        else
            code <= code_full[7:0];
    end

    // hand the ratio to the divider on REF's falling edge
    // The carry is that of the next addition, because the counters load the ratio at the terminal
    // count of the cycle before the one it serves; carry and code then come from one state.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            ratio <= nint;
        else
            ratio <= nint + {4'd0, sum[24]};
    end

endmodule
