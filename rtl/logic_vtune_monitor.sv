// vtune monitor flags

module logic_vtune_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic vt_hi,
    input  logic vt_lo,
    input  logic hold,
    input  logic locked,
    output logic rail_high,
    output logic rail_low,
    output logic rail,
    output logic rail_rise
);

    logic [1:0] flags;
    logic [1:0] flags_before;
    logic       watching;

    // Take both comparator flags into the clock domain
    logic_sync #(.WIDTH(2)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({vt_hi, vt_lo}),
        .q     (flags)
    );

    // Ignore the flags while vtune is held and until lock is reported
    // After each close the pump's acquisition pulses through the filter resistor swing vtune well past both
    // thresholds within a cycle, so a flag means drift only once the loop is locked.
    assign watching  = locked && !hold;
    assign rail_high = flags[1] && watching;
    assign rail_low  = flags[0] && watching;
    assign rail      = rail_high || rail_low;

    // Find rises ahead of the gate
    // A flag already high when lock is reported is then no rise, so a comparator stuck high cannot restart the
    // calibration after every lock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flags_before <= '0;
        end else begin
            flags_before <= flags;
        end
    end

    assign rail_rise = |(flags & ~flags_before) && watching;

endmodule
