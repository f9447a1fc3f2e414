// PAVIC sequencer testbench

`timescale 1ns / 1ps

module pavic_seq_tb;

    // Column timing in ns
    localparam real HALF_PERIOD = 3.125;
    localparam real CLOCK_TO_OUTPUT = 1.0;
    localparam real STROBE = 0.7;
    localparam real LATCH = 0.5;
    localparam real SETTLE = 0.5;

    // Stimulus
    logic        clk;
    logic        pd_hold;
    logic        start;
    logic        we;
    logic [3:0]  waddr;
    logic        wdata;
    logic        cmp;
    logic        clock_on = 1'b0;

    // Sequencer outputs
    wire         rst;
    wire         row_en;
    wire         ofs;
    wire  [4:0]  ctl;
    wire  [15:0] wsel;
    wire         wbit;
    wire  [4:0]  code;
    wire         done;

    pavic_seq dut (
        .clk(clk), .pd_hold(pd_hold), .start(start), .we(we), .waddr(waddr), .wdata(wdata), .cmp(cmp),
        .rst(rst), .row_en(row_en), .ofs(ofs), .ctl(ctl), .wsel(wsel), .wbit(wbit), .code(code), .done(done)
    );

    wire [30:0] outputs = {rst, row_en, ofs, ctl, wsel, wbit, code, done};

    integer failures = 0;
    integer checks = 0;
    integer seed = 1733;
    logic [30:0] unknown_bits = 31'b0;

    always #(HALF_PERIOD) if (clock_on) clk = !clk;

    // Header's pd_hold flops, in use from the wake-up test on
    // pd sets them at once, and the second falling edge after pd falls releases pd_hold 0.4 ns later,
    // inside the 0.31 to 0.65 ns that the column shows.
    localparam real PD_HOLD_DELAY = 0.4;
    logic pd = 1'b0;
    logic pd_first = 1'b0;
    logic header_on = 1'b0;

    always @(posedge pd) if (header_on) begin
        pd_first = 1'b1;
        pd_hold = 1'b1;
    end

    always @(negedge clk) if (header_on && pd === 1'b0) begin
        pd_hold <= #(PD_HOLD_DELAY) pd_first;
        pd_first <= #(PD_HOLD_DELAY) 1'b0;
    end

    // Column model
    wire        rst_column, row_en_column, ofs_column, wbit_column;
    wire [4:0]  ctl_column;
    wire [15:0] wsel_column;
    assign #(CLOCK_TO_OUTPUT) rst_column    = rst;
    assign #(CLOCK_TO_OUTPUT) row_en_column = row_en;
    assign #(CLOCK_TO_OUTPUT) ofs_column    = ofs;
    assign #(CLOCK_TO_OUTPUT) ctl_column    = ctl;
    assign #(CLOCK_TO_OUTPUT) wsel_column   = wsel;
    assign #(CLOCK_TO_OUTPUT) wbit_column   = wbit;

    logic [15:0] weight = 16'b0;
    logic [15:0] activations = 16'b0;
    wire  [15:0] word_line = wsel_column & {16{!clk}};

    // Write the cells while their word line is high
    always @(word_line or wbit_column)
        for (int row = 0; row < 16; row++)
            if (word_line[row] === 1'b1)
                weight[row] = wbit_column;
            else if (word_line[row] !== 1'b0)
                weight[row] = 1'bx;

    function automatic integer count_ones(input logic [31:0] bits);
        count_ones = 0;
        for (int index = 0; index < 32; index++)
            count_ones += bits[index];
    endfunction

    // Strobe the latch after every falling edge
    always @(negedge clk) begin : latch
        integer rows;
        integer offset;
        integer trial;
        integer level;
        logic decision;
        #(STROBE);
        // Count in half units, so the offset plate adds exactly one
        rows = row_en_column ? count_ones(activations & weight) : 0;
        offset = ofs_column ? 1 : 0;
        trial = {27'b0, ~ctl_column};
        level = 2 * rows + offset - 2 * trial;
        // The closed reset holds fg at the trip point, where the latch decides at random
        if (rst_column === 1'b1)
            decision = $random(seed);
        else if ((^{row_en_column, ofs_column, ctl_column, rst_column, activations, weight}) !== 1'bx)
            decision = level > 0;
        else
            decision = 1'bx;
        #(LATCH);
        cmp = decision;
    end

    // Reference sequencer
    integer      step = 0;
    logic        expected_rst = 1'b1;
    logic        expected_plates = 1'b0;
    logic [4:0]  expected_ctl = 5'b11111;
    logic [15:0] expected_wsel = 16'b0;
    logic        expected_wbit = 1'b0;
    logic [4:0]  expected_code = 5'b0;
    logic        expected_done = 1'b0;

    task automatic reference_reset;
        step = 0;
        expected_rst = 1'b1;
        expected_plates = 1'b0;
        expected_ctl = 5'b11111;
        expected_wsel = 16'b0;
        expected_wbit = 1'b0;
        expected_code = 5'b0;
        expected_done = 1'b0;
    endtask

    always @(posedge pd_hold) reference_reset;

    always @(posedge clk) if (pd_hold === 1'b0) begin
        case (step)
            0: begin
                expected_wsel = 16'b0;
                if (start) begin
                    step = 1;
                    expected_rst = 1'b0;
                    expected_code = 5'b0;
                    expected_done = 1'b0;
                end else if (we) begin
                    expected_wsel[waddr] = 1'b1;
                    expected_wbit = wdata;
                end
            end
            1: begin
                expected_ctl[4] = 1'b0;
                step = 2;
            end
            2, 3, 4, 5: begin
                expected_ctl[6 - step] = !cmp;
                expected_ctl[5 - step] = 1'b0;
                step = step + 1;
            end
            6: begin
                expected_code = {~expected_ctl[4:1], cmp};
                expected_done = 1'b1;
                expected_ctl = 5'b11111;
                expected_rst = 1'b1;
                expected_plates = 1'b0;
                step = 0;
            end
        endcase
    end

    always @(negedge clk) if (pd_hold === 1'b0 && step == 1)
        expected_plates = 1'b1;

    wire [30:0] expected_outputs = {expected_rst, expected_plates, expected_plates, expected_ctl, expected_wsel, expected_wbit, expected_code, expected_done};

    // Compare every output half a nanosecond after each edge
    task automatic check_outputs(input string where);
        checks++;
        if (outputs !== expected_outputs) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0.3f ns: outputs %b, expected %b", where, $realtime, outputs, expected_outputs);
        end
    endtask

    always @(clk) if (clock_on) begin
        #(SETTLE);
        check_outputs(clk ? "after rising edge" : "after falling edge");
    end

    // Check that wsel moves only while clk is high, because the word lines follow it while clk is low
    always @(wsel) if (clock_on && pd_hold === 1'b0) begin
        checks++;
        if (clk !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL wsel changed to %h while clk was low at %0.3f ns", wsel, $realtime);
        end
    end

    task automatic expect_true(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic note_unknowns;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits[bit_index] = 1'b1;
    endtask

    // Drive inputs on the falling edge, half a period ahead of the rising edge that samples them
    task automatic idle_inputs;
        start = 1'b0;
        we = 1'b0;
        waddr = 4'd0;
        wdata = 1'b0;
    endtask

    task automatic write_row(input integer row, input logic value);
        @(negedge clk);
        we = 1'b1;
        waddr = row[3:0];
        wdata = value;
    endtask

    // Write all rows back to back and check the cells
    task automatic write_weights(input logic [15:0] pattern);
        for (int row = 0; row < 16; row++)
            write_row(row, pattern[row]);
        @(negedge clk);
        idle_inputs;
        @(negedge clk);
        expect_true(weight === pattern, $sformatf("weights %b after writing %b", weight, pattern));
    endtask

    // Run one conversion and check its code against the count
    task automatic convert(input integer count);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (6) @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b1 && code === count[4:0], $sformatf("code %0d (done %b) for count %0d", code, done, count));
    endtask

    // Activations and weights with the given count, and rows where only one of them is 1
    task automatic make_pattern(input integer count, output logic [15:0] pattern, output logic [15:0] activation);
        integer row;
        integer taken;
        pattern = $random(seed);
        activation = 16'b0;
        while (count_ones(pattern) < count)
            pattern[$unsigned($random(seed)) % 16] = 1'b1;
        taken = 0;
        row = $unsigned($random(seed)) % 16;
        for (int visited = 0; visited < 16; visited++) begin
            if (pattern[row] && taken < count) begin
                activation[row] = 1'b1;
                taken++;
            end else if (!pattern[row]) begin
                activation[row] = $random(seed);
            end
            row = (row + 7) % 16;
        end
    endtask

    logic [15:0] pattern;
    logic [15:0] activation;
    logic [15:0] saved;
    integer earlier_failures;

    initial begin
        // Reset with unknown inputs
        $display("reset: pd_hold high, every other input unknown");
        pd_hold = 1'b1;
        clk = 1'bx;
        start = 1'bx;
        we = 1'bx;
        waddr = 4'bx;
        wdata = 1'bx;
        cmp = 1'bx;
        #(2.0);
        note_unknowns;
        clk = 1'b0;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #(SETTLE);
        note_unknowns;
        idle_inputs;
        @(negedge clk);
        pd_hold = 1'b0;
        repeat (3) @(posedge clk);
        #(SETTLE);
        note_unknowns;
        check_outputs("after reset");
        $display("reset: %0d unknown output bits", count_ones(unknown_bits));

        // Back-to-back writes of alternating data
        $display("writes: back to back, alternating data on neighbouring rows");
        earlier_failures = failures;
        write_weights(16'h5555);
        write_weights(16'haaaa);
        write_weights(16'h0ff0);
        write_weights(16'hf00f);
        $display("writes: %0d failures", failures - earlier_failures);

        // Every count from 0 to 16
        $display("counts: every count from 0 to 16");
        earlier_failures = failures;
        for (int count = 0; count <= 16; count++) begin
            make_pattern(count, pattern, activation);
            write_weights(pattern);
            activations = activation;
            convert(count);
            $display("counts: count %0d, weights %h, activations %h, code %0d", count, pattern, activation, code);
        end
        $display("counts: %0d failures", failures - earlier_failures);

        // Back-to-back conversions, start held high
        $display("back to back: five conversions with start held high");
        earlier_failures = failures;
        write_weights(16'hffff);
        @(negedge clk);
        activations = 16'h0000;
        start = 1'b1;
        for (int conversion = 0; conversion < 5; conversion++) begin
            @(posedge clk);
            repeat (6) @(posedge clk);
            #(SETTLE);
            expect_true(done === 1'b1 && code === count_ones(activations), $sformatf("back to back, code %0d for count %0d", code, count_ones(activations)));
            $display("back to back: conversion %0d, count %0d, code %0d", conversion, count_ones(activations), code);
            @(negedge clk);
            activations = {activations[14:0], 1'b1} ^ (conversion == 3 ? 16'h8421 : 16'h0);
        end
        idle_inputs;
        repeat (2) @(posedge clk);
        $display("back to back: %0d failures", failures - earlier_failures);

        // Start and write while busy, and both together while idle
        $display("busy: start and write during a conversion");
        earlier_failures = failures;
        write_weights(16'h3c3c);
        activations = 16'hffff;
        @(negedge clk);
        start = 1'b1;
        we = 1'b1;
        waddr = 4'd0;
        wdata = 1'b1;
        for (int edge_index = 0; edge_index < 7; edge_index++) begin
            @(negedge clk);
            waddr = edge_index[3:0];
            wdata = !weight[edge_index];
        end
        idle_inputs;
        @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b1 && code === 5'd8, $sformatf("busy, code %0d for count 8", code));
        expect_true(weight === 16'h3c3c, $sformatf("busy, weights %h after writes during a conversion", weight));
        repeat (3) @(posedge clk);
        $display("busy: %0d failures", failures - earlier_failures);

        // Power-down in the middle of a conversion
        $display("pd_hold: asserted mid-conversion, start and write held");
        earlier_failures = failures;
        activations = 16'h0f0f;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (3) @(posedge clk);
        #(1.7);
        pd_hold = 1'b1;
        #(0.2);
        check_outputs("after pd_hold rose");
        @(negedge clk);
        start = 1'b1;
        we = 1'b1;
        waddr = 4'd5;
        wdata = !weight[5];
        repeat (4) @(negedge clk);
        idle_inputs;
        pd_hold = 1'b0;
        @(negedge clk);
        expect_true(weight === 16'h3c3c, $sformatf("pd_hold, weights %h after writes in power-down", weight));
        convert(4);
        $display("pd_hold: %0d failures", failures - earlier_failures);

        // Start held high across done
        $display("start held: start high from E0 until the edge after done, activations changed between");
        earlier_failures = failures;
        write_weights(16'h7b1e);
        activations = 16'h0f0f;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        repeat (6) @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b1 && code === count_ones(activations & weight),
            $sformatf("start held, code %0d (done %b) for count %0d", code, done, count_ones(activations & weight)));
        @(negedge clk);
        activations = 16'hf0f0;
        @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b0 && rst === 1'b0 && code === 5'd0,
            $sformatf("start held, the edge after done left done %b, rst %b, code %0d", done, rst, code));
        @(negedge clk);
        start = 1'b0;
        repeat (6) @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b1 && code === count_ones(activations & weight),
            $sformatf("start held, second code %0d (done %b) for count %0d", code, done, count_ones(activations & weight)));
        repeat (2) @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b1 && rst === 1'b1 && code === count_ones(activations & weight),
            $sformatf("start held, code %0d (done %b) two edges after start fell", code, done));
        $display("start held: %0d failures", failures - earlier_failures);

        // Write while pd falls in the high phase
        $display("wake: write from the cycle in which pd falls, pd falling 1 ns after a rising edge");
        earlier_failures = failures;
        header_on = 1'b1;
        @(posedge clk);
        #(1.0);
        pd = 1'b1;
        repeat (4) @(posedge clk);
        #(1.0);
        saved = weight;
        pd = 1'b0;
        we = 1'b1;
        waddr = 4'd9;
        wdata = !saved[9];
        @(posedge clk);
        #(SETTLE);
        expect_true(pd_hold === 1'b1 && wsel === 16'b0, $sformatf("wake, wsel %h at the edge before pd_hold fell", wsel));
        @(posedge clk);
        #(SETTLE);
        expect_true(pd_hold === 1'b0 && wsel === 16'h0200, $sformatf("wake, wsel %h at the first edge after pd_hold fell", wsel));
        expect_true(weight === saved, $sformatf("wake, weights %h before the first honoured write, expected %h", weight, saved));
        @(negedge clk);
        idle_inputs;
        @(posedge clk);
        #(SETTLE);
        expect_true(weight === (saved ^ 16'h0200), $sformatf("wake, weights %h after the first honoured write", weight));
        $display("wake: write, %0d failures", failures - earlier_failures);

        // Start while pd falls in the low phase
        $display("wake: start from the cycle in which pd falls, pd falling 0.5 ns after a falling edge");
        earlier_failures = failures;
        activations = 16'hffff;
        @(posedge clk);
        #(1.0);
        pd = 1'b1;
        repeat (4) @(negedge clk);
        #(0.5);
        pd = 1'b0;
        start = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #(SETTLE);
            expect_true(pd_hold === 1'b1 && rst === 1'b1 && done === 1'b0, $sformatf("wake, rst %b at an edge before pd_hold fell", rst));
        end
        @(posedge clk);
        #(SETTLE);
        expect_true(pd_hold === 1'b0 && rst === 1'b0, $sformatf("wake, rst %b at the first edge after pd_hold fell", rst));
        @(negedge clk);
        start = 1'b0;
        repeat (6) @(posedge clk);
        #(SETTLE);
        expect_true(done === 1'b1 && code === count_ones(weight), $sformatf("wake, code %0d for count %0d", code, count_ones(weight)));
        header_on = 1'b0;
        $display("wake: start, %0d failures", failures - earlier_failures);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", count_ones(unknown_bits));
        $finish(0);
    end

endmodule
