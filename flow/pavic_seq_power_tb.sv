// PAVIC sequencer power workload

`timescale 1ns / 1ps

module pavic_seq_power_tb;

    localparam real HALF_PERIOD = 3.125;
    localparam real DECISION = 1.5;
    localparam integer CONVERSIONS = 8;

    logic        clk = 1'b0;
    logic        pd_hold = 1'b1;
    logic        start = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  waddr = 4'd0;
    logic        wdata = 1'b0;
    logic        cmp = 1'b0;
    integer      seed = 5113;
    string       dump_file;

    wire         rst, row_en, ofs, wbit, done;
    wire  [4:0]  ctl, code;
    wire  [15:0] wsel;

    pavic_seq dut (
        .clk(clk), .pd_hold(pd_hold), .start(start), .we(we), .waddr(waddr), .wdata(wdata), .cmp(cmp),
        .rst(rst), .row_en(row_en), .ofs(ofs), .ctl(ctl), .wsel(wsel), .wbit(wbit), .code(code), .done(done)
    );

    always #(HALF_PERIOD) clk = !clk;

    // Decide at random after every falling edge, as the latch does for a random count and in reset
    always @(negedge clk) cmp <= #(DECISION) $random(seed);

    // Convert once every eight clocks (20 MS/s at 160 MHz) and dump the activity of those conversions
    initial begin
        if (!$value$plusargs("vcd=%s", dump_file))
            dump_file = "pavic_seq_power.vcd";
        repeat (2) @(negedge clk);
        pd_hold = 1'b0;
        repeat (2) @(negedge clk);
        $dumpfile(dump_file);
        $dumpvars(0, dut);
        repeat (CONVERSIONS) begin
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            repeat (7) @(negedge clk);
        end
        $dumpflush;
        $display("power workload: %0d conversions in %0.1f ns", CONVERSIONS, 16.0 * CONVERSIONS * HALF_PERIOD);
        $finish(0);
    end

endmodule
