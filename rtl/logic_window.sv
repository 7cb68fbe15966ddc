// Frequency count window

module logic_window #(
    parameter int SETTLE_CYCLES = 20,
    parameter int CLEAR_CYCLES  = 4,
    parameter int COUNT_CYCLES  = 320,
    parameter int DRAIN_CYCLES  = 3,
    parameter int DIV_WIDTH     = 10
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 abort,
    input  logic [13:0]          fc_q,
    input  logic [DIV_WIDTH-1:0] divided,
    output logic                 fc_en,
    output logic                 fc_clr,
    output logic                 done,
    output logic [13:0]          fcount,
    output logic [DIV_WIDTH-1:0] dcount
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        DRAIN
    } phase_t;

    phase_t               phase;
    logic [8:0]           timer;
    logic [DIV_WIDTH-1:0] divided_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            timer         <= '0;
            fc_en         <= 1'b0;
            fc_clr        <= 1'b0;
            done          <= 1'b0;
            fcount        <= '0;
            dcount        <= '0;
            divided_start <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase  <= IDLE;
                fc_en  <= 1'b0;
                fc_clr <= 1'b0;
            end else begin
                case (phase)
                    // Clear the counter while the band or vtune settles
                    IDLE: begin
                        if (start) begin
                            phase  <= SETTLE;
                            timer  <= 9'(SETTLE_CYCLES - 1);
                            fc_clr <= 1'b1;
                        end
                    end

                    SETTLE: begin
                        if (timer == 9'(SETTLE_CYCLES - CLEAR_CYCLES)) begin
                            fc_clr <= 1'b0;
                        end
                        if (timer == 0) begin
                            phase         <= COUNT;
                            timer         <= 9'(COUNT_CYCLES - 1);
                            fc_en         <= 1'b1;
                            divided_start <= divided;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // Gate both counters over the same reference cycles
                    COUNT: begin
                        if (timer == 0) begin
                            phase  <= DRAIN;
                            timer  <= 9'(DRAIN_CYCLES - 1);
                            fc_en  <= 1'b0;
                            dcount <= divided - divided_start;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // Let the ripple counter settle before reading it
                    DRAIN: begin
                        if (timer == 0) begin
                            phase  <= IDLE;
                            done   <= 1'b1;
                            fcount <= fc_q;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
