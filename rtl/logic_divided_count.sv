// Divided-clock count in the reference domain

module logic_divided_count #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             div,
    output logic [WIDTH-1:0] count
);

    logic             div_rst_n;
    logic [WIDTH-1:0] gray_div;
    logic [WIDTH-1:0] gray_ref;

    // Count in the divided-clock domain
    logic_reset_sync u_div_reset (
        .clk        (div),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    logic_gray_counter #(.WIDTH(WIDTH)) u_gray (
        .clk   (div),
        .rst_n (div_rst_n),
        .gray  (gray_div)
    );

    // Cross as Gray code, so a bit caught changing costs at most one count
    logic_sync #(.WIDTH(WIDTH)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (gray_div),
        .q     (gray_ref)
    );

    // Decode to binary, each bit the parity of the Gray bits from it upwards
    for (genvar i = 0; i < WIDTH; i++) begin : g_decode
        assign count[i] = ^gray_ref[WIDTH-1:i];
    end

endmodule
