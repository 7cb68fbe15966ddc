// Synthesizer logic

module synth_logic #(
    parameter int SLOPE_NOMINAL = 50
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic [13:0] fc_q,
    input  logic        lead_ref,
    input  logic        lead_div,
    input  logic        vt_hi,
    input  logic        vt_lo,
    output logic        fc_en,
    output logic        fc_clr,
    output logic        en,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        hold,
    output logic [1:0]  vsel,
    output logic        chan,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata
);

    localparam int DIV_WIDTH = 10;

    logic                 rst_sync_n;
    logic [DIV_WIDTH-1:0] divided;
    logic [1:0]           lead_sync;
    logic                 lead;

    logic        enable;
    logic        channel;
    logic        recalibrate;
    logic        rail_recalibrate;
    logic        force_codes;
    logic [3:0]  force_band;
    logic [4:0]  force_trim;
    logic        sweep_request;
    logic        measure_request;
    logic        sweep_accept;
    logic        measure_accept;

    logic                 window_start;
    logic                 window_abort;
    logic                 window_done;
    logic [13:0]          fcount;
    logic [DIV_WIDTH-1:0] dcount;

    logic        divide_start;
    logic [19:0] numerator;
    logic [19:0] denominator;
    logic        divide_done;
    logic [19:0] quotient;

    logic        lock_active;
    logic        locked;
    logic        loss;

    logic        rail;
    logic        rail_high;
    logic        rail_low;
    logic        rail_rise;

    logic        calibration_done;
    logic        calibration_failed;
    logic        selftest_done;
    logic [2:0]  cause;
    logic [13:0] reading;
    logic [3:0]  reading_band;
    logic [15:0] dead;
    logic [3:0]  stuck;

    // Reset and clock crossings
    logic_reset_sync u_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    logic_divided_count #(.WIDTH(DIV_WIDTH)) u_divided (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .div   (div),
        .count (divided)
    );

    logic_sync #(.WIDTH(2)) u_lead_sync (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .d     ({lead_div, lead_ref}),
        .q     (lead_sync)
    );

    assign lead = |lead_sync;

    logic_vtune_monitor u_monitor (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .vt_hi     (vt_hi),
        .vt_lo     (vt_lo),
        .hold      (hold),
        .locked    (locked),
        .rail_high (rail_high),
        .rail_low  (rail_low),
        .rail      (rail),
        .rail_rise (rail_rise)
    );

    // Registers
    logic_registers u_registers (
        .clk                (clk),
        .rst_n              (rst_sync_n),
        .addr               (addr),
        .wdata              (wdata),
        .we                 (we),
        .rdata              (rdata),
        .enable             (enable),
        .channel            (channel),
        .recalibrate        (recalibrate),
        .rail_recalibrate   (rail_recalibrate),
        .force_codes        (force_codes),
        .force_band         (force_band),
        .force_trim         (force_trim),
        .sweep_request      (sweep_request),
        .measure_request    (measure_request),
        .sweep_accept       (sweep_accept),
        .measure_accept     (measure_accept),
        .locked             (locked),
        .loss               (loss),
        .calibration_done   (calibration_done),
        .calibration_failed (calibration_failed),
        .selftest_done      (selftest_done),
        .cause              (cause),
        .band               (band),
        .trim               (trim),
        .reading            (reading),
        .reading_band       (reading_band),
        .dead               (dead),
        .stuck              (stuck),
        .rail               (rail),
        .rail_high          (rail_high),
        .rail_low           (rail_low)
    );

    // Sequencer, count window, divider and lock detector
    logic_sequencer #(
        .SLOPE_NOMINAL (SLOPE_NOMINAL),
        .DIV_WIDTH     (DIV_WIDTH)
    ) u_sequencer (
        .clk                (clk),
        .rst_n              (rst_sync_n),
        .enable             (enable),
        .channel            (channel),
        .recalibrate        (recalibrate),
        .rail_recalibrate   (rail_recalibrate),
        .force_codes        (force_codes),
        .force_band         (force_band),
        .force_trim         (force_trim),
        .sweep_request      (sweep_request),
        .measure_request    (measure_request),
        .sweep_accept       (sweep_accept),
        .measure_accept     (measure_accept),
        .window_start       (window_start),
        .window_abort       (window_abort),
        .window_done        (window_done),
        .fcount             (fcount),
        .dcount             (dcount),
        .divide_start       (divide_start),
        .numerator          (numerator),
        .denominator        (denominator),
        .divide_done        (divide_done),
        .quotient           (quotient),
        .lock_active        (lock_active),
        .loss               (loss),
        .rail_rise          (rail_rise),
        .en                 (en),
        .band               (band),
        .trim               (trim),
        .hold               (hold),
        .vsel               (vsel),
        .chan               (chan),
        .calibration_done   (calibration_done),
        .calibration_failed (calibration_failed),
        .selftest_done      (selftest_done),
        .cause              (cause),
        .reading            (reading),
        .reading_band       (reading_band),
        .dead               (dead),
        .stuck              (stuck)
    );

    logic_window #(.DIV_WIDTH(DIV_WIDTH)) u_window (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .start   (window_start),
        .abort   (window_abort),
        .fc_q    (fc_q),
        .divided (divided),
        .fc_en   (fc_en),
        .fc_clr  (fc_clr),
        .done    (window_done),
        .fcount  (fcount),
        .dcount  (dcount)
    );

    logic_divider #(.WIDTH(20)) u_divider (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    logic_lock_detect #(.DIV_WIDTH(DIV_WIDTH)) u_lock (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .active  (lock_active),
        .divided (divided),
        .lead    (lead),
        .locked  (locked),
        .loss    (loss)
    );

endmodule
