`timescale 1ps/1ps
// Reset test with random inputs

module reset_test;

    logic        clk = 1'b0;
    logic        sclk = 1'b1;
    logic        div = 1'b0;
    logic        rst_n = 1'bx;
    logic        psel, penable, pwrite, sign, esc;
    logic [5:0]  paddr;
    logic [15:0] pwdata;
    wire  [15:0] prdata;
    wire         pready, lock, gmen, cpen, preset, clr, fault;
    wire  [4:0]  band, ratio, cp_k;
    wire  [7:0]  code;
    wire  [1:0]  dtc_range;
    wire  [47:0] outputs = {prdata, pready, lock, band, code, dtc_range, ratio, cp_k, gmen, cpen, preset, clr, fault};

    integer      seed = 7;
    integer      checks = 0;
    logic [47:0] unknown = '0;
    logic        checking = 1'b0;

    yardsynth_logic dut (
        .clk(clk), .sclk(sclk), .div(div), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .lock(lock), .sign(sign), .esc(esc),
        .band(band), .code(code), .dtc_range(dtc_range), .ratio(ratio), .cp_k(cp_k),
        .gmen(gmen), .cpen(cpen), .preset(preset), .clr(clr), .fault(fault)
    );

    // REF, the sampling clock 600 ps behind it, and a divider of its own
    always #4000 clk = !clk;
    always @(clk) sclk <= #600 !clk;
    always #3651 div = !div;

    // random inputs every nanosecond
    always begin
        {psel, penable, pwrite, sign, esc} = $random(seed);
        paddr  = $random(seed);
        pwdata = $random(seed);
        #1000;
    end

    // every output bit must be known once reset has been released
    always @(negedge clk) begin
        if (checking) begin
            checks = checks + 1;
            for (int i = 0; i < 48; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
    end

    initial begin
        $display("reset: first reset");
        #100 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #1234 rst_n = 1'b1;
        @(posedge clk);
        checking = 1'b1;
        repeat (3000) @(posedge clk);

        $display("reset: second reset, mid-run");
        checking = 1'b0;
        #2345 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #777 rst_n = 1'b1;
        @(posedge clk);
        checking = 1'b1;
        repeat (1000) @(posedge clk);

        $display("reset: %0d checks of %0d output bits", checks, 48);
        for (int i = 0; i < 48; i++)
            if (unknown[i])
                $display("reset: output bit %0d unknown", i);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
