// yardsynth logic

module yardsynth_logic (
    input  logic        clk,          // REF through the reference buffer
    input  logic        sclk,         // sampling clock, falls at the delayed REF edge
    input  logic        div,          // divider output, a clock of its own
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        lock,

    input  logic        sign,         // comparator, 1 when the ring is early, held until its next decision
    input  logic        esc,          // sticky PFD escape flag

    output logic [4:0]  band,
    output logic [7:0]  code,
    output logic [1:0]  dtc_range,
    output logic [4:0]  ratio,
    output logic [4:0]  cp_k,
    output logic        gmen,
    output logic        cpen,
    output logic        preset,
    output logic        clr,
    output logic        fault
);

    logic        rst_ref_n;
    logic        rst_fall_n;
    logic [4:0]  nint;
    logic [23:0] frac;
    logic [11:0] gain_preset;
    logic        gain_override;
    logic [15:0] bias_hold;
    logic        restart;
    logic        write_error;
    logic [15:0] status;
    logic [3:0]  state;
    logic [1:0]  tries;
    logic        near_integer;
    logic        near_next;
    logic        band_start;
    logic        band_finished;
    logic        window;
    logic [8:0]  count;
    logic        count_done;
    logic [8:0]  last_count;
    logic        band_busy;
    logic        cal_load;
    logic        cal_enable;
    logic        cal_settled;
    logic        cal_fail;
    logic        freeze;
    logic        prbs_on;
    logic        prbs;
    logic [11:0] cal_gain;
    logic [11:0] gain;
    logic [7:0]  gain_code;
    logic        clear_hold;
    logic        esc_sync;
    logic [1:0]  clear_count;
    logic        escape;
    logic        pump_on;
    logic [4:0]  acc_nint;
    logic [23:0] acc_frac;
    logic [7:0]  acc_code;
    logic [7:0]  burst_code;
    logic        burst_on;
    logic [7:0]  burst_code_fall;
    logic        burst_on_fall;
    logic [7:0]  burst_code_dtc;
    logic        burst_on_dtc;

    // resets
    // The accumulator's reset follows the REF-domain reset on REF's falling edge, away from both
    // clk and sclk edges. It is not asserted asynchronously, because the accumulator loads its ratio
    // from N_int while reset and N_int must already hold its reset value then.
    reset_synchroniser reset_ref (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

    always_ff @(negedge clk)
        rst_fall_n <= rst_ref_n;

    // registers
    assign status = {near_integer, tries, band, write_error, cal_fail, fault, lock, state};

    registers regs (
        .clk(clk), .rst_n(rst_ref_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .gain(gain), .status(status),
        .nint(nint), .frac(frac), .dtc_range(dtc_range), .gain_preset(gain_preset),
        .gain_override(gain_override), .bias_hold(bias_hold), .restart(restart),
        .write_error(write_error)
    );

    assign cp_k = nint;

    // channels within 2^-6 of an integer calibrate in a burst
    assign near_next = frac < 24'h040000 || frac > 24'hfc0000;

    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            near_integer <= 1'b1;
        else
            near_integer <= near_next;
    end

    // escape flag
    // The flag is sticky in the PFD, so one short escape is caught. clr is held for three cycles,
    // which also flushes the synchroniser, and escapes during that time are lost.
    synchroniser esc_cross (.clk(clk), .rst_n(rst_ref_n), .d(esc), .q(esc_sync));

    assign escape = esc_sync && clear_count == 2'd0 && !clear_hold;

    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            clear_count <= '0;
        else if (escape)
            clear_count <= 2'd3;
        else if (clear_count != 2'd0)
            clear_count <= clear_count - 2'd1;
    end

    // PFD controls
    // clr holds the PFD's flip-flops in reset while cpen is low. Both change on clk's falling edge,
    // so the flip-flops leave reset half a period before the next clk edge and the first comparison
    // pairs each div edge with its nearest clk edge. Released just after a clk edge, the PFD misses
    // that edge and pairs a late div edge with the following one, which pumps a slow ring down.
    always_ff @(negedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            clr  <= 1'b1;
            cpen <= 1'b0;
        end else begin
            clr  <= clear_hold || clear_count != 2'd0;
            cpen <= pump_on;
        end
    end

    // sequencer
    sequencer seq (
        .clk(clk), .rst_n(rst_ref_n),
        .bias_hold(bias_hold), .restart(restart), .gain_override(gain_override),
        .near_integer(near_integer), .band_finished(band_finished), .escape(escape),
        .cal_settled(cal_settled), .cal_fail(cal_fail),
        .state(state), .tries(tries), .band_start(band_start), .cal_load(cal_load),
        .cal_enable(cal_enable), .freeze(freeze), .prbs_on(prbs_on),
        .gmen(gmen), .cpen(pump_on), .preset(preset), .clear_hold(clear_hold),
        .lock(lock), .fault(fault)
    );

    // band search and the divider-domain counter
    divcount divider_count (.div(div), .rst_n(rst_n), .window(window), .count(count), .done(count_done));

    bandsearch search (
        .clk(clk), .rst_n(rst_ref_n), .start(band_start),
        .count(count), .done(count_done),
        .window(window), .band(band), .busy(band_busy), .finished(band_finished),
        .last_count(last_count)
    );

    // DTC gain calibration
    dtccal calibration (
        .clk(clk), .rst_n(rst_ref_n),
        .load(cal_load), .preset(gain_preset), .burst(prbs_on), .enable(cal_enable),
        .code(code), .sign(sign),
        .gain(cal_gain), .gain_code(gain_code), .prbs(prbs),
        .settled(cal_settled), .fail(cal_fail)
    );

    assign gain = gain_override ? gain_preset : cal_gain;

    // accumulator, frozen at the nearest integer during a burst
    // Register N_int on clk's rising edge, because the accumulator adds it to the carry that it
    // registered on that edge. Unregistered, the freeze of 28 + 1 - 2^-24 gave a ratio of 30 for
    // one cycle, since the raised N_int met the carry of the old fraction. The reset value is
    // N_int's own.
    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            acc_nint <= 5'd24;
        else
            acc_nint <= (freeze && frac[23]) ? nint + 5'd1 : nint;
    end

    assign acc_frac = freeze ? 24'd0 : frac;

    fracacc accumulator (
        .clk(clk), .sclk(sclk), .rst_n(rst_fall_n),
        .nint(acc_nint), .frac(acc_frac), .gain(gain), .acc_init(24'd0),
        .code(acc_code), .ratio(ratio)
    );

    // burst codes, computed a cycle ahead and retimed on REF's falling edge
    always_ff @(posedge clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            burst_code <= '0;
            burst_on   <= 1'b0;
        end else begin
            burst_code <= prbs ? gain_code : 8'd0;
            burst_on   <= prbs_on;
        end
    end

    always_ff @(negedge clk or negedge rst_fall_n) begin
        if (!rst_fall_n) begin
            burst_code_fall <= '0;
            burst_on_fall   <= 1'b0;
        end else begin
            burst_code_fall <= burst_code;
            burst_on_fall   <= burst_on;
        end
    end

    // copy into the DTC with the accumulator's code on sclk's falling edge
    always_ff @(negedge sclk or negedge rst_fall_n) begin
        if (!rst_fall_n) begin
            burst_code_dtc <= '0;
            burst_on_dtc   <= 1'b0;
        end else begin
            burst_code_dtc <= burst_code_fall;
            burst_on_dtc   <= burst_on_fall;
        end
    end

    assign code = burst_on_dtc ? burst_code_dtc : acc_code;

endmodule
