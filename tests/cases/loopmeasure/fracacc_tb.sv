`timescale 1ps/1ps
// Code timing of the fractional accumulator
module fracacc_tb;
    localparam int NINT = 24;
    localparam int FRAC = 5033165;          // 0.3 of 2^24
    localparam int GAIN = 2400;             // 150 codes a ring period
    localparam int SHIFT = 1677722;         // 0.1 of 2^24
    localparam int EDGES = 60;
    localparam real RATIO = NINT + FRAC / 16777216.0;

    logic clk = 0, sclk = 1, rst_n = 1;
    logic [7:0] code, code_shifted;
    logic [4:0] ratio, ratio_shifted;
    int failures = 0;

    fracacc dut (.clk, .sclk, .rst_n, .nint(5'(NINT)), .frac(24'(FRAC)), .gain(12'(GAIN)),
        .acc_init(24'd0), .code, .ratio);
    fracacc shifted (.clk, .sclk, .rst_n, .nint(5'(NINT)), .frac(24'(FRAC)), .gain(12'(GAIN)),
        .acc_init(24'(SHIFT)), .code(code_shifted), .ratio(ratio_shifted));

    // REF at 125 MHz, sclk low from 450 ps after each rising edge for 3.5 ns
    initial begin
        #100 rst_n = 0;
        #2900 rst_n = 1;
        repeat (EDGES) begin
            #4000 clk = 1;
            #450 sclk = 0;
            #3500 sclk = 1;
            #50 clk = 0;
        end
    end

    // check each sampling edge against the ring edge that the divider counts
    // Each edge must land on a ring edge, so the ring periods counted so far less the
    // edge's own delay in ring periods must stay constant.
    real count = 0, first = 0, phase, offset, wrap;
    int edge_index = 0;
    always @(posedge clk) begin
        phase = edge_index * RATIO + code / (GAIN / 16.0) - count;
        if (edge_index == 4) first = phase;
        if (edge_index > 4) begin
            offset = phase - first;
            wrap = offset - $floor(offset + 0.5);
            if (wrap > 1.5 / (GAIN / 16.0) || wrap < -1.5 / (GAIN / 16.0)) begin
                $display("edge %0d: code %0d is %.4f ring periods off", edge_index, code, wrap);
                failures++;
            end
            offset = (int'(code) - int'(code_shifted)) / (GAIN / 16.0) - SHIFT / 16777216.0;
            wrap = offset - $floor(offset + 0.5);
            if (wrap > 1.5 / (GAIN / 16.0) || wrap < -1.5 / (GAIN / 16.0)) begin
                $display("edge %0d: shifted code %0d does not follow acc_init", edge_index, code_shifted);
                failures++;
            end
        end
        if (ratio != NINT && ratio != NINT + 1) failures++;
        count = count + ratio;
        edge_index++;
    end

    // check that the copy's source settles long before sclk falls
    // The source must change on REF's falling edge only, about 4 ns ahead of the copy.
    realtime source_changed = 0;
    always @(dut.code_retimed) source_changed = $realtime;
    always @(negedge sclk) begin
        if (rst_n && $realtime - source_changed < 3000) begin
            $display("code source changed %.0f ps before the copy", $realtime - source_changed);
            failures++;
        end
    end

    initial begin
        #((EDGES + 1) * 8000 + 3000);
        $display("fracacc_tb: %0d edges, %0d failures", edge_index, failures);
        $finish;
    end
endmodule
