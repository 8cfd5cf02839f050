// Divider-domain cycle counter

module divcount (
    input  logic       div,
    input  logic       rst_n,
    input  logic       window,     // REF domain, high for the counting window
    output logic [8:0] count,      // stable from the toggle of done until the next window
    output logic       done        // toggles once the window has closed
);

    logic rst_div_n;
    logic window_sync;
    logic window_last;

    reset_synchroniser reset_div (.clk(div), .rst_n(rst_n), .rst_sync_n(rst_div_n));
    synchroniser window_cross (.clk(div), .rst_n(rst_div_n), .d(window), .q(window_sync));

    // count divider edges inside the window, saturating
    always_ff @(posedge div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            window_last <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            window_last <= window_sync;
            if (window_sync && !window_last)
                count <= 9'd1;
            else if (window_sync && count != 9'h1ff)
                count <= count + 9'd1;
            if (!window_sync && window_last)
                done <= !done;
        end
    end

endmodule
