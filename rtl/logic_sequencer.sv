// Start-up, calibration and self-test sequencer

module logic_sequencer #(
    // Start and the count window's own settling give C1 2.25 us of precharge before the first count, from 0 V at
    // enable or from a rail trip. At ss, 1.71 V and -40 C vset's source is slow enough that 1.8 us left the first
    // count low enough to drop bit 3 and stop the calibration with the band out of range.
    parameter int START_CYCLES  = 160,
    parameter int SETTLE_CYCLES = 20,
    parameter int COUNT_CYCLES  = 320,
    parameter int HALF_STEP     = 40,
    // The kept band can sit a step less HALF_STEP above the channel, and the drawn bank's steps near 2 GHz
    // reach 103 counts at ss_hot
    parameter int RANGE_LIMIT   = 64,
    parameter int SLOPE_NOMINAL = 50,
    parameter int TRIM_NOMINAL  = 16,
    parameter int TRIM_OFFSET   = 24,
    parameter int N_NOMINAL     = 24,
    parameter int DEAD_COUNT    = 1024,
    parameter int DIV_WIDTH     = 10
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // Control
    input  logic                 enable,
    input  logic                 channel,
    input  logic                 recalibrate,
    input  logic                 rail_recalibrate,
    input  logic                 force_codes,
    input  logic [3:0]           force_band,
    input  logic [4:0]           force_trim,
    input  logic                 sweep_request,
    input  logic                 measure_request,
    output logic                 sweep_accept,
    output logic                 measure_accept,

    // Count window
    output logic                 window_start,
    output logic                 window_abort,
    input  logic                 window_done,
    input  logic [13:0]          fcount,
    input  logic [DIV_WIDTH-1:0] dcount,

    // Trim division
    output logic                 divide_start,
    output logic [19:0]          numerator,
    output logic [19:0]          denominator,
    input  logic                 divide_done,
    input  logic [19:0]          quotient,

    // Lock detector and vtune monitor
    output logic                 lock_active,
    input  logic                 loss,
    input  logic                 rail_rise,

    // Analog controls
    output logic                 en,
    output logic [3:0]           band,
    output logic [4:0]           trim,
    output logic                 hold,
    output logic [1:0]           vsel,
    output logic                 chan,

    // Results
    output logic                 calibration_done,
    output logic                 calibration_failed,
    output logic                 selftest_done,
    output logic [2:0]           cause,
    output logic [13:0]          reading,
    output logic [3:0]           reading_band,
    output logic [15:0]          dead,
    output logic [3:0]           stuck
);

    localparam logic [1:0] VMID = 2'd0;
    localparam logic [1:0] VLO  = 2'd1;
    localparam logic [1:0] VHI  = 2'd2;

    localparam logic [2:0] CAUSE_NONE     = 3'd0;
    localparam logic [2:0] CAUSE_RANGE    = 3'd1;
    localparam logic [2:0] CAUSE_DIVIDER  = 3'd2;
    localparam logic [2:0] CAUSE_SLOPE    = 3'd3;
    localparam logic [2:0] CAUSE_DEAD     = 3'd4;
    localparam logic [2:0] CAUSE_STUCK    = 3'd5;
    localparam logic [2:0] CAUSE_OUTSIDE  = 3'd6;

    // Pump units of 2.5 uA, so that units times slope over N stays at its nominal value
    localparam int UNITS_NOMINAL = TRIM_NOMINAL + TRIM_OFFSET;
    localparam logic [19:0] GAIN_N24 = 20'(2 * UNITS_NOMINAL * SLOPE_NOMINAL * 24);
    localparam logic [19:0] GAIN_N25 = 20'(2 * UNITS_NOMINAL * SLOPE_NOMINAL * 25);

    typedef enum logic [3:0] {
        IDLE,
        START,
        SEARCH,
        SEARCH_WAIT,
        TRIM_MID,
        TRIM_MID_WAIT,
        TRIM_SIDE_WAIT,
        DIVIDE_WAIT,
        SETTLE,
        CLOSED,
        FAILED,
        SWEEP,
        SWEEP_WAIT,
        STUCK_SCAN,
        STUCK_DONE,
        MEASURE_WAIT
    } state_t;

    state_t             state;
    logic [7:0]         timer;
    logic [1:0]         bit_index;
    logic [3:0]         kept;
    logic               force_active;
    logic               measure_from_closed;
    logic [13:0]        mid_count;
    logic [4:0]         pair;
    logic [3:0]         moved;
    logic [13:0]        counts [16];

    // Channel targets
    logic [14:0] target;
    logic [14:0] keep_floor;
    logic [14:0] outside_ceiling;
    logic [14:0] range_low;
    logic [14:0] range_high;

    assign target          = chan ? 15'(COUNT_CYCLES * 25) : 15'(COUNT_CYCLES * 24);
    assign keep_floor      = target - 15'(HALF_STEP);
    assign outside_ceiling = target + 15'(HALF_STEP);
    assign range_low       = target - 15'(RANGE_LIMIT);
    assign range_high      = target + 15'(RANGE_LIMIT);

    // Compare N times the divided count with the oscillator count
    logic [15:0] divided_scaled;
    logic [16:0] divider_error;
    logic        divider_fault;

    assign divided_scaled = (16'(dcount) << 4) + (16'(dcount) << 3) + (chan ? 16'(dcount) : 16'd0);
    assign divider_error  = {1'b0, divided_scaled} - 17'(fcount);
    assign divider_fault  = $signed(divider_error) > $signed(chan ? 17'sd50 : 17'sd48)
                         || $signed(divider_error) < $signed(chan ? -17'sd50 : -17'sd48);

    // Take the slope on the settling side
    logic [14:0] slope;
    logic        slope_bad;
    logic [11:0] slope_limited;

    assign slope = (vsel == VLO) ? 15'(mid_count) - 15'(fcount) : 15'(fcount) - 15'(mid_count);
    assign slope_bad = slope[14] || (slope == '0);
    assign slope_limited = (slope[13:12] != 2'b00) ? 12'hfff : slope[11:0];

    // Clamp the pump code
    logic [4:0] trim_code;

    always_comb begin
        if (quotient < 20'(TRIM_OFFSET)) begin
            trim_code = 5'd0;
        end else if (quotient > 20'(TRIM_OFFSET + 31)) begin
            trim_code = 5'd31;
        end else begin
            trim_code = 5'(quotient - 20'(TRIM_OFFSET));
        end
    end

    // Find the two bands of the pair under scan
    logic [3:0]  pair_low;
    logic [3:0]  pair_high;
    logic [14:0] pair_margin;
    logic        pair_moves;

    function automatic logic [3:0] insert_zero(input logic [2:0] rest, input logic [1:0] position);
        case (position)
            2'd0:    return {rest, 1'b0};
            2'd1:    return {rest[2:1], 1'b0, rest[0]};
            2'd2:    return {rest[2], 1'b0, rest[1:0]};
            default: return {1'b0, rest};
        endcase
    endfunction

    assign pair_low  = insert_zero(pair[2:0], pair[4:3]);
    assign pair_high = pair_low | (4'd1 << pair[4:3]);

    // A set bit adds capacitance, so a working bit lowers the count
    assign pair_margin = 15'(counts[pair_low]) - 15'(counts[pair_high]);
    assign pair_moves  = !dead[pair_low] && !dead[pair_high]
                      && !pair_margin[14] && (pair_margin >= 15'(HALF_STEP));

    // Flag the bits that no pair showed moving, once the last pair has been scanned
    logic [3:0] stuck_found;

    assign stuck_found = ~moved;

    // Restart triggers
    logic channel_change;
    logic force_change;
    logic loss_restart;
    logic rail_restart;

    assign channel_change = channel != chan;
    assign force_change   = force_codes != force_active;
    assign loss_restart   = (state == CLOSED) && loss && recalibrate && !force_active;
    assign rail_restart   = (state == CLOSED) && rail_rise && rail_recalibrate && !force_active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= IDLE;
            timer               <= '0;
            bit_index           <= '0;
            kept                <= '0;
            force_active        <= 1'b0;
            measure_from_closed <= 1'b0;
            mid_count           <= '0;
            pair                <= '0;
            moved               <= '0;
            for (int i = 0; i < 16; i++) counts[i] <= '0;
            sweep_accept        <= 1'b0;
            measure_accept      <= 1'b0;
            window_start        <= 1'b0;
            window_abort        <= 1'b0;
            divide_start        <= 1'b0;
            numerator           <= '0;
            denominator         <= '0;
            lock_active         <= 1'b0;
            en                  <= 1'b0;
            band                <= '0;
            trim                <= 5'(TRIM_NOMINAL);
            hold                <= 1'b1;
            vsel                <= VMID;
            chan                <= 1'b0;
            calibration_done    <= 1'b0;
            calibration_failed  <= 1'b0;
            selftest_done       <= 1'b0;
            cause               <= CAUSE_NONE;
            reading             <= '0;
            reading_band        <= '0;
            dead                <= '0;
            stuck               <= '0;
        end else begin
            sweep_accept   <= 1'b0;
            measure_accept <= 1'b0;
            window_start   <= 1'b0;
            window_abort   <= 1'b0;
            divide_start   <= 1'b0;

            if (!enable) begin
                // Power down and drop any request
                state            <= IDLE;
                window_abort     <= 1'b1;
                lock_active      <= 1'b0;
                en               <= 1'b0;
                hold             <= 1'b1;
                vsel             <= VMID;
                band             <= '0;
                trim             <= 5'(TRIM_NOMINAL);
                chan             <= channel;
                force_active     <= force_codes;
                calibration_done <= 1'b0;
                sweep_accept     <= sweep_request;
                measure_accept   <= measure_request;

            end else if (state == IDLE) begin
                // Bias, oscillator and dividers on
                state        <= START;
                timer        <= 8'(START_CYCLES - 1);
                en           <= 1'b1;
                chan         <= channel;
                force_active <= force_codes;

            end else if (state != START && (channel_change || force_change || loss_restart || rail_restart)) begin
                // Open the loop and restart through Start, so C1 is precharged before any count
                chan               <= channel;
                force_active       <= force_codes;
                window_abort       <= 1'b1;
                lock_active        <= 1'b0;
                hold               <= 1'b1;
                vsel               <= VMID;
                calibration_done   <= 1'b0;
                state              <= START;
                timer              <= 8'(START_CYCLES - 1);

            end else begin
                case (state)
                    START: begin
                        chan         <= channel;
                        force_active <= force_codes;
                        if (timer == 0) begin
                            if (force_codes) begin
                                state <= SETTLE;
                                timer <= 8'(SETTLE_CYCLES - 1);
                            end else begin
                                state <= SEARCH;
                            end
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // Search the band, bits 3 to 0
                    SEARCH: begin
                        if (calibration_failed) begin
                            cause <= CAUSE_NONE;
                        end
                        calibration_failed <= 1'b0;
                        calibration_done   <= 1'b0;
                        kept               <= '0;
                        bit_index          <= 2'd3;
                        band               <= 4'b1000;
                        trim               <= 5'(TRIM_NOMINAL);
                        hold               <= 1'b1;
                        vsel               <= VMID;
                        window_start       <= 1'b1;
                        state              <= SEARCH_WAIT;
                    end

                    SEARCH_WAIT: begin
                        if (window_done) begin
                            reading      <= fcount;
                            reading_band <= band;
                            if (divider_fault) begin
                                calibration_failed <= 1'b1;
                                cause              <= CAUSE_DIVIDER;
                                state              <= FAILED;
                            end else begin
                                if (15'(fcount) > keep_floor) begin
                                    kept <= band;
                                end
                                if (bit_index == 2'd0) begin
                                    state <= TRIM_MID;
                                end else begin
                                    band         <= ((15'(fcount) > keep_floor) ? band : kept)
                                                  | (4'd1 << (bit_index - 1'b1));
                                    bit_index    <= bit_index - 1'b1;
                                    window_start <= 1'b1;
                                end
                            end
                        end
                    end

                    // Count a fresh vmid window on the chosen band
                    TRIM_MID: begin
                        band         <= kept;
                        window_start <= 1'b1;
                        state        <= TRIM_MID_WAIT;
                    end

                    TRIM_MID_WAIT: begin
                        if (window_done) begin
                            reading      <= fcount;
                            reading_band <= band;
                            mid_count    <= fcount;
                            if (divider_fault) begin
                                calibration_failed <= 1'b1;
                                cause              <= CAUSE_DIVIDER;
                                state              <= FAILED;
                            end else if ((band == 4'd0 && 15'(fcount) <= keep_floor)
                                      || (band == 4'd15 && 15'(fcount) >= outside_ceiling)) begin
                                calibration_failed <= 1'b1;
                                cause              <= CAUSE_OUTSIDE;
                                state              <= FAILED;
                            end else if (15'(fcount) < range_low || 15'(fcount) > range_high) begin
                                calibration_failed <= 1'b1;
                                cause              <= CAUSE_RANGE;
                                state              <= FAILED;
                            end else begin
                                // Measure on the side of vmid where the loop will settle
                                vsel         <= (15'(fcount) > target) ? VLO : VHI;
                                window_start <= 1'b1;
                                state        <= TRIM_SIDE_WAIT;
                            end
                        end
                    end

                    TRIM_SIDE_WAIT: begin
                        if (window_done) begin
                            vsel <= VMID;
                            if (divider_fault) begin
                                calibration_failed <= 1'b1;
                                cause              <= CAUSE_DIVIDER;
                                state              <= FAILED;
                            end else if (slope_bad) begin
                                calibration_failed <= 1'b1;
                                cause              <= CAUSE_SLOPE;
                                state              <= FAILED;
                            end else begin
                                numerator    <= (chan ? GAIN_N25 : GAIN_N24)
                                              + 20'(N_NOMINAL) * 20'(slope_limited);
                                denominator  <= 20'(2 * N_NOMINAL) * 20'(slope_limited);
                                divide_start <= 1'b1;
                                timer        <= 8'(SETTLE_CYCLES - 1);
                                state        <= DIVIDE_WAIT;
                            end
                        end
                    end

                    // Let vtune return to vmid while the code is divided
                    DIVIDE_WAIT: begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end
                        if (divide_done) begin
                            trim             <= trim_code;
                            calibration_done <= 1'b1;
                            state            <= SETTLE;
                            timer            <= (timer == 0) ? '0 : timer - 1'b1;
                        end
                    end

                    // Hold vtune at vmid, then release it
                    SETTLE: begin
                        hold <= 1'b1;
                        vsel <= VMID;
                        if (force_active) begin
                            band <= force_band;
                            trim <= force_trim;
                        end
                        if (timer == 0) begin
                            hold        <= 1'b0;
                            lock_active <= 1'b1;
                            state       <= CLOSED;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    CLOSED, FAILED: begin
                        if (force_active && state == CLOSED) begin
                            band <= force_band;
                            trim <= force_trim;
                        end
                        if (sweep_request) begin
                            sweep_accept <= 1'b1;
                            lock_active  <= 1'b0;
                            hold         <= 1'b1;
                            vsel         <= VMID;
                            state        <= SWEEP;
                        end else if (measure_request) begin
                            measure_accept      <= 1'b1;
                            measure_from_closed <= (state == CLOSED);
                            lock_active         <= 1'b0;
                            hold                <= 1'b1;
                            vsel                <= VMID;
                            window_start        <= 1'b1;
                            state               <= MEASURE_WAIT;
                        end
                    end

                    // Sweep every band at vmid
                    SWEEP: begin
                        selftest_done <= 1'b0;
                        dead          <= '0;
                        stuck         <= '0;
                        moved         <= '0;
                        if (cause == CAUSE_DEAD || cause == CAUSE_STUCK) begin
                            cause <= CAUSE_NONE;
                        end
                        band         <= '0;
                        window_start <= 1'b1;
                        state        <= SWEEP_WAIT;
                    end

                    SWEEP_WAIT: begin
                        if (window_done) begin
                            reading       <= fcount;
                            reading_band  <= band;
                            counts[band]  <= fcount;
                            dead[band]    <= (fcount < 14'(DEAD_COUNT));
                            if (band == 4'd15) begin
                                pair  <= '0;
                                state <= STUCK_SCAN;
                            end else begin
                                band         <= band + 1'b1;
                                window_start <= 1'b1;
                            end
                        end
                    end

                    // A bit is stuck unless some pair of live bands shows it moving
                    STUCK_SCAN: begin
                        if (pair_moves) begin
                            moved[pair[4:3]] <= 1'b1;
                        end
                        pair <= pair + 1'b1;
                        if (pair == 5'd31) begin
                            state <= STUCK_DONE;
                        end
                    end

                    // Judge the bits a cycle after the last pair, so the count comparison ends in a register
                    STUCK_DONE: begin
                        stuck         <= stuck_found;
                        selftest_done <= 1'b1;
                        if (dead != '0) begin
                            cause <= CAUSE_DEAD;
                        end else if (stuck_found != 4'b0000) begin
                            cause <= CAUSE_STUCK;
                        end
                        if (force_active) begin
                            state <= SETTLE;
                            timer <= 8'(SETTLE_CYCLES - 1);
                        end else begin
                            state <= SEARCH;
                        end
                    end

                    // Take one reading at the band in use
                    MEASURE_WAIT: begin
                        if (window_done) begin
                            reading      <= fcount;
                            reading_band <= band;
                            if (measure_from_closed) begin
                                state <= SETTLE;
                                timer <= 8'(SETTLE_CYCLES - 1);
                            end else begin
                                state <= FAILED;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
