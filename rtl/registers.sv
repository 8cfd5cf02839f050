// Register block

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    input  logic [11:0] gain,
    input  logic [15:0] status,

    output logic [4:0]  nint,
    output logic [23:0] frac,
    output logic [1:0]  dtc_range,
    output logic [11:0] gain_preset,
    output logic        gain_override,
    output logic [15:0] bias_hold,
    output logic        restart,       // one-cycle pulse
    output logic        write_error
);

    localparam logic [5:0] NINT        = 6'h00;
    localparam logic [5:0] FRAC_LOW    = 6'h01;
    localparam logic [5:0] FRAC_HIGH   = 6'h02;
    localparam logic [5:0] DTC_RANGE   = 6'h03;
    localparam logic [5:0] GAIN_PRESET = 6'h04;
    localparam logic [5:0] GAIN        = 6'h05;
    localparam logic [5:0] STATUS      = 6'h06;
    localparam logic [5:0] CONTROL     = 6'h07;
    localparam logic [5:0] BIAS_HOLD   = 6'h08;

    logic        write;
    logic        nint_valid;
    logic [15:0] frac_low;
    logic [7:0]  frac_high;

    assign pready     = 1'b1;
    assign write      = psel && penable && pwrite;
    assign nint_valid = pwdata[15:5] == '0 && pwdata[4:0] >= 5'd20 && pwdata[4:0] <= 5'd28;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint          <= 5'd24;
            frac          <= '0;
            dtc_range     <= 2'b11;
            gain_preset   <= 12'd2560;
            gain_override <= 1'b0;
            bias_hold     <= 16'd250;
            restart       <= 1'b0;
            write_error   <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (paddr)
                    NINT: begin
                        if (nint_valid) begin
                            nint    <= pwdata[4:0];
                            restart <= 1'b1;
                        end else
                            write_error <= 1'b1;
                    end
                    FRAC_LOW: begin
                        frac[15:0] <= pwdata;
                        restart    <= 1'b1;
                    end
                    FRAC_HIGH: begin
                        frac[23:16] <= pwdata[7:0];
                        restart     <= 1'b1;
                    end
                    DTC_RANGE:   dtc_range   <= pwdata[1:0];
                    GAIN_PRESET: gain_preset <= pwdata[11:0];
                    CONTROL: begin
                        gain_override <= pwdata[1];
                        restart       <= pwdata[0];
                        if (pwdata[2])
                            write_error <= 1'b0;
                    end
                    BIAS_HOLD:   bias_hold   <= pwdata;
                    default:     write_error <= 1'b1;
                endcase
            end
        end
    end

    // reads
    assign frac_low  = frac[15:0];
    assign frac_high = frac[23:16];

    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                NINT:        prdata = {11'd0, nint};
                FRAC_LOW:    prdata = frac_low;
                FRAC_HIGH:   prdata = {8'd0, frac_high};
                DTC_RANGE:   prdata = {14'd0, dtc_range};
                GAIN_PRESET: prdata = {4'd0, gain_preset};
                GAIN:        prdata = {4'd0, gain};
                STATUS:      prdata = status;
                CONTROL:     prdata = {14'd0, gain_override, 1'b0};
                BIAS_HOLD:   prdata = bias_hold;
                default:     prdata = '0;
            endcase
        end
    end

endmodule
