// Sign-LMS DTC gain calibration

module dtccal #(
    parameter logic [11:0] GAIN_MIN   = 12'd1024,   // 64 codes a ring period
    parameter logic [11:0] GAIN_MAX   = 12'd4080,   // 255 codes, the whole DTC
    parameter int          WINDOW     = 64,
    parameter int          BALANCE    = 16,
    parameter int          LAST_SHIFT = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,         // restart from the preset
    input  logic [11:0] preset,
    input  logic        burst,        // regressor from the PRBS codes
    input  logic        enable,
    input  logic [7:0]  code,         // the DTC's own code register
    input  logic        sign,         // 1 when the ring is early
    output logic [11:0] gain,
    output logic [7:0]  gain_code,
    output logic        prbs,
    output logic        settled,
    output logic        fail
);

    logic [14:0] lfsr;
    logic [7:0]  code_now;
    logic [7:0]  code_before;
    logic [15:0] mean;
    logic [15:0] code_scaled;
    logic signed [16:0] difference;
    logic signed [16:0] correction;
    logic        regress_valid;
    logic        regress_up;
    logic [2:0]  shift;
    logic [5:0]  updates;
    logic signed [7:0] balance;
    logic [11:0] step;
    logic        raise;
    logic [12:0] raised;
    logic [12:0] lowered;
    logic [12:0] rounded;

    localparam logic signed [7:0] LIMIT = BALANCE;

    assign rounded   = {1'b0, gain} + 13'd8;
    assign gain_code = rounded[12] ? 8'hff : rounded[11:4];

    // PRBS15, one bit a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 15'h7fff;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    assign prbs = lfsr[14];

    // capture the code in place for the next sampling edge
    // REF's falling edge comes about 3 ns after the code register has moved on sclk's falling edge,
    // and the capture then holds the code that the next edge will use.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_now    <= '0;
            code_before <= '0;
        end else begin
            code_now    <= code;
            code_before <= code_now;
        end
    end

    // running mean of the code and the regressor
    assign code_scaled = {code_now, 8'd0};
    assign difference  = $signed({1'b0, code_scaled}) - $signed({1'b0, mean});
    assign correction  = difference >>> 6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mean          <= '0;
            regress_valid <= 1'b0;
            regress_up    <= 1'b0;
        end else begin
            mean <= mean + correction[15:0];
            if (burst) begin
                regress_valid <= 1'b1;
                regress_up    <= code_now > {1'b0, gain_code[7:1]};
            end else begin
                regress_valid <= code_now != code_before && code_scaled != mean;
                regress_up    <= code_scaled > mean;
            end
        end
    end

    // update with this edge's sign and the code from one cycle earlier
    assign step    = 12'd16 >> shift;
    assign raise   = sign != regress_up;
    assign raised  = {1'b0, gain} + {1'b0, step};
    assign lowered = {1'b0, gain} - {1'b0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain    <= 12'd2560;
            shift   <= '0;
            updates <= '0;
            balance <= '0;
            settled <= 1'b0;
            fail    <= 1'b0;
        end else if (load) begin
            gain    <= preset;
            shift   <= '0;
            updates <= '0;
            balance <= '0;
            settled <= 1'b0;
            fail    <= 1'b0;
        end else if (enable && regress_valid && !fail) begin
            if (raise) begin
                if (raised >= {1'b0, GAIN_MAX}) begin
                    gain <= GAIN_MAX;
                    fail <= 1'b1;
                end else
                    gain <= raised[11:0];
            end else begin
                if (lowered[12] || lowered <= {1'b0, GAIN_MIN}) begin
                    gain <= GAIN_MIN;
                    fail <= 1'b1;
                end else
                    gain <= lowered[11:0];
            end

            // halve the step once a window of updates balances
            updates <= updates + 6'd1;
            balance <= raise ? balance + 8'sd1 : balance - 8'sd1;
            if (updates == WINDOW[5:0] - 6'd1) begin
                balance <= '0;
                if (balance <= LIMIT && balance >= -LIMIT) begin
                    if (shift == LAST_SHIFT[2:0])
                        settled <= 1'b1;
                    else
                        shift <= shift + 3'd1;
                end
            end
        end
    end

endmodule
