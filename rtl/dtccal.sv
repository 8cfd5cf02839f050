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
    logic [15:0] distance;
    logic [12:0] fine;
    logic        regress_valid;
    logic        regress_up;
    logic [2:0]  shift;
    logic [5:0]  updates;
    logic signed [7:0] balance;
    logic [12:0] step;
    logic        raise;
    logic [13:0] raised;
    logic [13:0] lowered;
    logic [12:0] rounded;

    localparam logic signed [7:0] LIMIT = BALANCE;

    // G is kept with one more fraction bit than it is read out, for the last step of 1/32 code
    assign gain      = fine[12:1];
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

    // running mean of the code over 16 cycles, and the regressor
    // The 16-cycle mean follows a code that ramps through its range in 64 cycles closely enough that
    // the regressor changes sign within the loop's own settling after a wrap, as the phase error does.
    // A code within G/8 of the mean gives no update, because the mean's ripple, not the code, would
    // set its sign. In code/256 units the distance G/8 is the 8.5 gain word itself.
    assign code_scaled = {code_now, 8'd0};
    assign difference  = $signed({1'b0, code_scaled}) - $signed({1'b0, mean});
    assign correction  = difference >>> 4;
    assign distance    = difference[16] ? 16'(-difference) : difference[15:0];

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
                regress_valid <= code_now != code_before && distance > {3'd0, fine};
                regress_up    <= code_scaled > mean;
            end
        end
    end

    // update with this edge's sign and the code from one cycle earlier
    // The step starts at half a code (16 LSB of the 8.5 word). Near an integer the phase error after
    // a wrap of the code keeps its sign for some 30 cycles, and steps of a whole code then made G
    // swing about a tenth either side of its value.
    assign step    = 13'd16 >> shift;
    assign raise   = sign != regress_up;
    assign raised  = {1'b0, fine} + {1'b0, step};
    assign lowered = {1'b0, fine} - {1'b0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine    <= {12'd2560, 1'b0};
            shift   <= '0;
            updates <= '0;
            balance <= '0;
            settled <= 1'b0;
            fail    <= 1'b0;
        end else if (load) begin
            fine    <= {preset, 1'b0};
            shift   <= '0;
            updates <= '0;
            balance <= '0;
            settled <= 1'b0;
            fail    <= 1'b0;
        end else if (enable && regress_valid && !fail) begin
            if (raise) begin
                if (raised >= {1'b0, GAIN_MAX, 1'b0}) begin
                    fine <= {GAIN_MAX, 1'b0};
                    fail <= 1'b1;
                end else
                    fine <= raised[12:0];
            end else begin
                if (lowered[13] || lowered <= {1'b0, GAIN_MIN, 1'b0}) begin
                    fine <= {GAIN_MIN, 1'b0};
                    fail <= 1'b1;
                end else
                    fine <= lowered[12:0];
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
