// Reset test of synth_logic

`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div = 1'b0;
    logic [13:0] fc_q = '0;
    logic        lead_ref = 1'b0;
    logic        lead_div = 1'b0;
    logic        vt_hi = 1'b0;
    logic        vt_lo = 1'b0;
    logic [3:0]  addr = '0;
    logic [7:0]  wdata = '0;
    logic        we = 1'b0;

    logic        fc_en;
    logic        fc_clr;
    logic        en;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic        hold;
    logic [1:0]  vsel;
    logic        chan;
    logic [7:0]  rdata;

    synth_logic dut (.*);

    // Reference and divided clocks
    always #6.25 clk = ~clk;
    always #6.5 div = ~div;

    // One flag a bit, set if that bit was ever unknown after reset
    logic [15:0] pins_unknown = '0;
    logic [7:0]  rdata_unknown = '0;
    int          count;

    task automatic sample();
        logic [15:0] pins;
        pins = {fc_en, fc_clr, en, band, trim, hold, vsel, chan};
        for (int i = 0; i < 16; i++) begin
            if ($isunknown(pins[i])) pins_unknown[i] = 1'b1;
        end
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(rdata[i])) rdata_unknown[i] = 1'b1;
        end
    endtask

    initial begin
        // Hold reset over four cycles, then release it
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Sample every output, reading every address
        for (int cycle = 0; cycle < 32; cycle++) begin
            @(negedge clk);
            addr = 4'(cycle);
            #1 sample();
        end

        count = 0;
        for (int i = 0; i < 16; i++) begin
            if (pins_unknown[i]) begin
                count++;
                $display("unknown: pin bit %0d of {fc_en, fc_clr, en, band, trim, hold, vsel, chan}", 15 - i);
            end
        end
        for (int i = 0; i < 8; i++) begin
            if (rdata_unknown[i]) begin
                count++;
                $display("unknown: rdata[%0d]", i);
            end
        end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
