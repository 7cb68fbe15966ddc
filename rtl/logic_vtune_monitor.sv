// vtune monitor flags

module logic_vtune_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic vt_hi,
    input  logic vt_lo,
    input  logic hold,
    output logic rail_high,
    output logic rail_low,
    output logic rail,
    output logic rail_rise
);

    logic [1:0] flags;
    logic       rail_before;

    // Take both comparator flags into the clock domain
    logic_sync #(.WIDTH(2)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({vt_hi, vt_lo}),
        .q     (flags)
    );

    // Ignore the flags while the hold switch sets vtune, so calibration never raises them
    assign rail_high = flags[1] && !hold;
    assign rail_low  = flags[0] && !hold;
    assign rail      = rail_high || rail_low;

    // Mark the cycle in which vtune first nears a rail
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rail_before <= 1'b0;
        end else begin
            rail_before <= rail;
        end
    end

    assign rail_rise = rail && !rail_before;

endmodule
