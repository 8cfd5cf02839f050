// Start-up sequencer

module sequencer #(
    parameter int FLL_MIN       = 375,    // 3 us
    parameter int FLL_QUIET     = 250,
    parameter int FLL_TIMEOUT   = 1500,   // 12 us
    parameter int HANDOVER      = 250,    // 2 us
    parameter int CAL_DELAY     = 64,
    parameter int CAL_TIMEOUT   = 1500,   // 12 us
    parameter int LOCK_QUIET    = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] bias_hold,
    input  logic        restart,
    input  logic        gain_override,
    input  logic        near_integer,
    input  logic        band_finished,
    input  logic        escape,
    input  logic        cal_settled,
    input  logic        cal_fail,

    output logic [3:0]  state,
    output logic [1:0]  tries,
    output logic        band_start,
    output logic        cal_load,
    output logic        cal_enable,
    output logic        freeze,
    output logic        prbs_on,
    output logic        gmen,
    output logic        cpen,
    output logic        preset,
    output logic        clear_hold,
    output logic        lock,
    output logic        fault
);

    localparam logic [3:0] HOLD     = 4'd0;
    localparam logic [3:0] BAND     = 4'd1;
    localparam logic [3:0] FLL      = 4'd2;
    localparam logic [3:0] HAND     = 4'd3;
    localparam logic [3:0] CAL      = 4'd4;
    localparam logic [3:0] CHECK    = 4'd5;
    localparam logic [3:0] LOCKED   = 4'd6;
    localparam logic [3:0] FAULT    = 4'd7;
    localparam logic [3:0] CALFAIL  = 4'd8;

    logic [15:0] timer;
    logic [8:0]  quiet;
    logic [3:0]  next;
    logic [1:0]  next_tries;

    // next state
    always_comb begin
        next       = state;
        next_tries = tries;
        if (restart && state != HOLD) begin
            next       = BAND;
            next_tries = 2'd0;
        end else begin
            case (state)
                HOLD:
                    if (timer >= bias_hold)
                        next = BAND;
                BAND:
                    if (band_finished)
                        next = FLL;
                FLL:
                    if (timer >= 16'(FLL_TIMEOUT))
                        next = BAND;
                    else if (timer >= 16'(FLL_MIN) && quiet >= 9'(FLL_QUIET))
                        next = HAND;
                HAND:
                    if (escape)
                        next = BAND;
                    else if (timer >= 16'(HANDOVER))
                        next = gain_override ? CHECK : CAL;
                CAL:
                    if (cal_fail)
                        next = CALFAIL;
                    else if (escape || timer >= 16'(CAL_TIMEOUT))
                        next = BAND;
                    else if (cal_settled)
                        next = CHECK;
                CHECK:
                    if (cal_fail)
                        next = CALFAIL;
                    else if (escape)
                        next = BAND;
                    else if (quiet >= 9'(LOCK_QUIET))
                        next = LOCKED;
                LOCKED:
                    if (cal_fail)
                        next = CALFAIL;
                    else if (escape) begin
                        next       = BAND;
                        next_tries = 2'd0;
                    end
                default: ;
            endcase

            // a failed try goes back to band search, the second one to the fault state
            if (next == BAND && (state == FLL || state == HAND || state == CAL || state == CHECK)) begin
                if (tries == 2'd1) begin
                    next       = FAULT;
                    next_tries = 2'd2;
                end else
                    next_tries = tries + 2'd1;
            end
            if (next == LOCKED)
                next_tries = 2'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= HOLD;
            tries      <= '0;
            timer      <= '0;
            quiet      <= '0;
            band_start <= 1'b0;
            cal_load   <= 1'b0;
        end else begin
            state      <= next;
            tries      <= next_tries;
            band_start <= next == BAND && (state != BAND || restart);
            cal_load   <= next == BAND && (state != BAND || restart);
            if (next != state || restart) begin
                timer <= '0;
                quiet <= '0;
            end else begin
                if (timer != 16'hffff)
                    timer <= timer + 16'd1;
                if (escape)
                    quiet <= '0;
                else if (quiet != 9'h1ff)
                    quiet <= quiet + 9'd1;
            end
        end
    end

    // analog controls for each state
    assign preset     = state == HOLD || state == BAND || state == FAULT || state == CALFAIL;
    assign clear_hold = preset;
    assign cpen       = state == FLL;
    assign gmen       = (state == HAND || state == CAL || state == CHECK || state == LOCKED);
    assign freeze     = near_integer && (state == HAND || state == CAL);
    assign prbs_on    = near_integer && state == CAL && !gain_override;
    assign cal_enable = !gain_override && ((state == CAL && timer >= 16'(CAL_DELAY)) ||
                                           (!near_integer && (state == CHECK || state == LOCKED)));
    assign lock       = state == LOCKED;
    assign fault      = state == FAULT || state == CALFAIL;

endmodule
