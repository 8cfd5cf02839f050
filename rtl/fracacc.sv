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
    logic [7:0]  code_next;
    logic [7:0]  code_retimed;
    logic        carry;

    // accumulate once a reference cycle
    assign sum = {1'b0, acc} + {1'b0, frac};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= acc_init;
        else
            acc <= sum[23:0];
    end

    // scale (1 - r) of the next state by the gain
    // The multiply runs from acc to code_next over a whole reference cycle.
    assign remain    = 25'h1000000 - {8'd0, sum[23:0]};
    assign product   = remain * gain;
    assign code_full = product[36:28] + {12'd0, product[27]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_next <= 8'd0;
            carry     <= 1'b0;
        end else begin
            code_next <= (code_full > 13'd255) ? 8'd255 : code_full[7:0];
            carry     <= sum[24];
        end
    end

    // retime the code and the carry on REF's falling edge
    // Carry and code come from the addition that made acc, and the counters load the ratio at
    // the terminal count of the cycle before the one it serves.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_retimed <= 8'd0;
            ratio        <= nint;
        end else begin
            code_retimed <= code_next;
            ratio        <= nint + {4'd0, carry};
        end
    end

    // copy the code while the DTC is quiet
    // The copy follows sclk's falling edge, after the active edge has left the DTC and well before
    // the next REF edge enters it, because a switched bottom plate kicks a moving edge. Its source
    // changed on REF's falling edge, about 4 ns earlier.
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n)
            code <= 8'd0;
        else
            code <= code_retimed;
    end

endmodule
