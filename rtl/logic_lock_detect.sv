// Lock and loss-of-lock detector

module logic_lock_detect #(
    parameter int DIV_WIDTH     = 10,
    parameter int WINDOW_CYCLES = 256,
    parameter int GOOD_WINDOWS  = 4
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 active,
    input  logic [DIV_WIDTH-1:0] divided,
    input  logic                 lead,
    output logic                 locked,
    output logic                 loss
);

    localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES);

    logic [DIV_WIDTH-1:0]   expected;
    logic [DIV_WIDTH-1:0]   difference;
    logic                   in_step;
    logic                   drift;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   window_end;
    logic [2:0]             good;

    // Divided minus reference cycles, modulo the counter width
    assign difference = divided - expected;
    assign in_step = (difference == '0) || (difference == DIV_WIDTH'(1)) || (difference == '1);
    assign drift = !in_step;
    assign window_end = (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= '0;
            timer    <= '0;
            good     <= '0;
            locked   <= 1'b0;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (!active) begin
                // Start from no difference when the loop closes
                expected <= divided + 1'b1;
                timer    <= '0;
                good     <= '0;
                locked   <= 1'b0;
            end else if (drift || lead) begin
                // End the window at the cycle that fails, forget a slip and count four windows from the next cycle
                expected <= divided + 1'b1;
                timer    <= '0;
                good     <= '0;
                locked   <= 1'b0;
                loss     <= locked;
            end else begin
                expected <= expected + 1'b1;
                timer    <= window_end ? '0 : timer + 1'b1;
                if (window_end && !locked) begin
                    if (good == 3'(GOOD_WINDOWS - 1)) begin
                        locked <= 1'b1;
                        good   <= '0;
                    end else begin
                        good <= good + 1'b1;
                    end
                end
            end
        end
    end

endmodule
