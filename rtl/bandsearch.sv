// Binary band search

module bandsearch #(
    parameter int SETTLE_CYCLES  = 16,
    parameter int WINDOW_CYCLES  = 128,
    parameter int TIMEOUT_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] count,      // from the divider domain
    input  logic       done,       // toggle from the divider domain
    output logic       window,
    output logic [4:0] band,
    output logic       busy,
    output logic       finished,   // one-cycle pulse
    output logic [8:0] last_count
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, WAIT} step_t;

    step_t       step;
    logic [7:0]  timer;
    logic [2:0]  bit_index;
    logic [4:0]  best_band;
    logic [8:0]  best_error;
    logic        done_sync;
    logic        done_seen;
    logic        arrived;
    logic        timed_out;
    logic [8:0]  taken;
    logic [8:0]  error;
    logic        faster;
    logic [4:0]  kept;
    logic [8:0]  closest_error;
    logic [4:0]  closest_band;

    synchroniser done_cross (.clk(clk), .rst_n(rst_n), .d(done), .q(done_sync));

    assign arrived   = done_sync != done_seen;
    assign timed_out = timer == TIMEOUT_CYCLES[7:0];
    assign taken     = arrived ? count : 9'd0;
    assign error     = (taken > WINDOW_CYCLES[8:0]) ? taken - WINDOW_CYCLES[8:0] : WINDOW_CYCLES[8:0] - taken;

    // a count above the window means the ring is fast, so keep the capacitor bit
    assign faster = taken > WINDOW_CYCLES[8:0];
    assign kept   = faster ? band : (band & ~(5'd1 << bit_index));

    // nearest to the middle of the fine range among the measured bands, the later on a tie
    assign closest_error = (error <= best_error) ? error : best_error;
    assign closest_band  = (error <= best_error) ? band : best_band;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= IDLE;
            timer      <= '0;
            bit_index  <= 3'd4;
            band       <= 5'd16;
            best_band  <= 5'd16;
            best_error <= '1;
            done_seen  <= 1'b0;
            window     <= 1'b0;
            finished   <= 1'b0;
            last_count <= '0;
        end else begin
            finished <= 1'b0;
            if (start) begin
                step       <= SETTLE;
                timer      <= '0;
                bit_index  <= 3'd4;
                band       <= 5'd16;
                best_band  <= 5'd16;
                best_error <= '1;
                window     <= 1'b0;
                done_seen  <= done_sync;
            end else case (step)
                IDLE:
                    done_seen <= done_sync;

                // let the ring settle in the trial band
                SETTLE: begin
                    done_seen <= done_sync;
                    timer     <= timer + 8'd1;
                    if (timer == SETTLE_CYCLES[7:0] - 8'd1) begin
                        step   <= COUNT;
                        timer  <= '0;
                        window <= 1'b1;
                    end
                end

                COUNT: begin
                    timer <= timer + 8'd1;
                    if (timer == WINDOW_CYCLES[7:0] - 8'd1) begin
                        step   <= WAIT;
                        timer  <= '0;
                        window <= 1'b0;
                    end
                end

                // take the count back once the divider domain has closed the window
                WAIT: begin
                    timer <= timer + 8'd1;
                    if (arrived || timed_out) begin
                        done_seen  <= done_sync;
                        last_count <= taken;
                        if (error <= best_error) begin
                            best_error <= error;
                            best_band  <= band;
                        end
                        timer <= '0;
                        if (bit_index == 3'd0) begin
                            step     <= IDLE;
                            finished <= 1'b1;
                            // The search never measures band 0 itself, so take it when every trial was slow.
                            if (kept == 5'd0 && closest_error != 9'd0)
                                band <= 5'd0;
                            else
                                band <= closest_band;
                        end else begin
                            step      <= SETTLE;
                            band      <= kept | (5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

    assign busy = step != IDLE;

endmodule
