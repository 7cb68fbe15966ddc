// Sequential unsigned divider

module logic_divider #(
    parameter int WIDTH = 20
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

    localparam int STEP_WIDTH = $clog2(WIDTH + 1);

    logic                  busy;
    logic [STEP_WIDTH-1:0] step;
    logic [WIDTH-1:0]      remainder;
    logic [WIDTH-1:0]      divisor;
    logic [WIDTH:0]        trial;

    // Restore one quotient bit a cycle, from the top
    assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            step      <= '0;
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                step      <= STEP_WIDTH'(WIDTH);
                remainder <= '0;
                divisor   <= denominator;
                quotient  <= numerator;
            end else if (busy) begin
                if (trial[WIDTH]) begin
                    remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= trial[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end
                step <= step - 1'b1;
                if (step == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
