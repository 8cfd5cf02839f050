// Synchronisers

module synchroniser #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic [STAGES-1:0] chain;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            chain <= '0;
        else
            chain <= {chain[STAGES-2:0], d};
    end

    assign q = chain[STAGES-1];

endmodule

module reset_synchroniser (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [1:0] chain;

    // assert at once, release on the second edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            chain <= 2'b00;
        else
            chain <= {chain[0], 1'b1};
    end

    assign rst_sync_n = chain[1];

endmodule
