// Host register block

module logic_registers (
    input  logic        clk,
    input  logic        rst_n,

    // Host port
    input  logic [3:0]  addr,
    // Bit 7 is written but holds no register, because every register is seven bits or fewer
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]  wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    output logic [7:0]  rdata,

    // Control
    output logic        enable,
    output logic        channel,
    output logic        recalibrate,
    output logic        rail_recalibrate,
    output logic        force_codes,
    output logic [3:0]  force_band,
    output logic [4:0]  force_trim,
    output logic        sweep_request,
    output logic        measure_request,
    input  logic        sweep_accept,
    input  logic        measure_accept,

    // Status and results
    input  logic        locked,
    input  logic        loss,
    input  logic        calibration_done,
    input  logic        calibration_failed,
    input  logic        selftest_done,
    input  logic [2:0]  cause,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [13:0] reading,
    input  logic [3:0]  reading_band,
    input  logic [15:0] dead,
    input  logic [3:0]  stuck,

    // vtune monitor
    input  logic        rail,
    input  logic        rail_high,
    input  logic        rail_low
);

    localparam logic [3:0] CONTROL      = 4'd0;
    localparam logic [3:0] STATUS       = 4'd1;
    localparam logic [3:0] BAND         = 4'd2;
    localparam logic [3:0] TRIM         = 4'd3;
    localparam logic [3:0] READING_LOW  = 4'd4;
    localparam logic [3:0] READING_HIGH = 4'd5;
    localparam logic [3:0] READING_BAND = 4'd6;
    localparam logic [3:0] DEAD_LOW     = 4'd7;
    localparam logic [3:0] DEAD_HIGH    = 4'd8;
    localparam logic [3:0] STUCK        = 4'd9;
    localparam logic [3:0] MONITOR      = 4'd10;

    logic sticky_loss;
    logic sticky_rail;

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b0;
            channel          <= 1'b0;
            recalibrate      <= 1'b0;
            rail_recalibrate <= 1'b0;
            force_codes      <= 1'b0;
            force_band       <= '0;
            force_trim       <= 5'd16;
            sweep_request    <= 1'b0;
            measure_request  <= 1'b0;
            sticky_loss      <= 1'b0;
            sticky_rail      <= 1'b0;
        end else begin
            if (sweep_accept) begin
                sweep_request <= 1'b0;
            end
            if (measure_accept) begin
                measure_request <= 1'b0;
            end

            if (we) begin
                case (addr)
                    CONTROL: begin
                        enable           <= wdata[0];
                        channel          <= wdata[1];
                        recalibrate      <= wdata[2];
                        force_codes      <= wdata[4];
                        rail_recalibrate <= wdata[6];
                        if (wdata[3]) begin
                            sweep_request <= 1'b1;
                        end
                        if (wdata[5]) begin
                            measure_request <= 1'b1;
                        end
                    end
                    STATUS: begin
                        if (wdata[1]) begin
                            sticky_loss <= 1'b0;
                        end
                    end
                    BAND:    force_band <= wdata[3:0];
                    TRIM:    force_trim <= wdata[4:0];
                    MONITOR: begin
                        if (wdata[1]) begin
                            sticky_rail <= 1'b0;
                        end
                    end
                    default: ;
                endcase
            end

            // A loss in the same cycle as a clear wins
            if (loss) begin
                sticky_loss <= 1'b1;
            end

            // Keep the rail flag set while vtune stays near a rail, whatever is written
            if (rail) begin
                sticky_rail <= 1'b1;
            end
        end
    end

    // Reads
    logic [7:0] control_value;
    logic [7:0] status_value;
    logic [7:0] reading_low;
    logic [7:0] reading_high;
    logic [7:0] dead_low;
    logic [7:0] dead_high;
    logic [7:0] monitor_value;

    assign control_value = {1'b0, rail_recalibrate, measure_request, force_codes, sweep_request, recalibrate, channel,
                            enable};
    assign status_value  = {cause, selftest_done, calibration_failed, calibration_done, sticky_loss, locked};
    assign reading_low   = reading[7:0];
    assign reading_high  = {2'b00, reading[13:8]};
    assign dead_low      = dead[7:0];
    assign dead_high     = dead[15:8];
    assign monitor_value = {4'b0000, rail_high, rail_low, sticky_rail, rail};

    always_comb begin
        case (addr)
            CONTROL:      rdata = control_value;
            STATUS:       rdata = status_value;
            BAND:         rdata = {4'b0000, band};
            TRIM:         rdata = {3'b000, trim};
            READING_LOW:  rdata = reading_low;
            READING_HIGH: rdata = reading_high;
            READING_BAND: rdata = {4'b0000, reading_band};
            DEAD_LOW:     rdata = dead_low;
            DEAD_HIGH:    rdata = dead_high;
            STUCK:        rdata = {4'b0000, stuck};
            MONITOR:      rdata = monitor_value;
            default:      rdata = 8'h00;
        endcase
    end

endmodule
