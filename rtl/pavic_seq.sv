// PAVIC sequencer

module pavic_seq (
    input  logic        clk,
    input  logic        pd_hold,
    input  logic        start,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic        wdata,
    input  logic        cmp,
    output logic        rst,
    output logic        row_en,
    output logic        ofs,
    output logic [4:0]  ctl,
    output logic [15:0] wsel,
    output logic        wbit,
    output logic [4:0]  code,
    output logic        done
);

    logic       busy;
    logic [4:0] trial;
    logic       plates;
    logic       keep;
    logic [4:1] decide;
    logic [4:1] settled;
    logic [4:1] cleared;
    logic [4:1] ctl_next;
    logic       write;
    logic       load_write;
    logic       load_result;
    logic       write_clk;
    logic       result_clk;

    assign keep = cmp;

    // Trial bits whose decision arrives at this edge, and every other bit's next value
    assign decide = busy ? trial[4:1] : 4'b0;
    always_comb begin
        settled = ctl[4:1];
        if (busy && trial == 5'b0)
            settled[4] = 1'b0;
        else if (busy && trial[0])
            settled = 4'b1111;
        else if (busy)
            settled = settled & ~trial[4:1] & ~(trial[4:1] >> 1);
    end
    assign cleared = ~decide & ~settled;

    // Take each decision through one AND-OR-invert gate, so cmp is one gate from its register
    sky130_fd_sc_hd__a21oi_1 decision4 (.A1(decide[4]), .A2(keep), .B1(cleared[4]), .Y(ctl_next[4]));
    sky130_fd_sc_hd__a21oi_1 decision3 (.A1(decide[3]), .A2(keep), .B1(cleared[3]), .Y(ctl_next[3]));
    sky130_fd_sc_hd__a21oi_1 decision2 (.A1(decide[2]), .A2(keep), .B1(cleared[2]), .Y(ctl_next[2]));
    sky130_fd_sc_hd__a21oi_1 decision1 (.A1(decide[1]), .A2(keep), .B1(cleared[1]), .Y(ctl_next[1]));

    // Conversion state, clocked on every edge
    always_ff @(posedge clk or posedge pd_hold) begin
        if (pd_hold) begin
            busy  <= 1'b0;
            trial <= 5'b0;
            ctl   <= 5'b11111;
        end else begin
            ctl[4:1] <= ctl_next;
            if (!busy) begin
                if (start)
                    busy <= 1'b1;
            end else if (trial == 5'b0) begin
                trial <= 5'b10000;
            end else if (!trial[0]) begin
                ctl[0] <= ctl[0] & !trial[1];
                trial  <= trial >> 1;
            end else begin
                ctl[0] <= 1'b1;
                trial  <= 5'b0;
                busy   <= 1'b0;
            end
        end
    end

    // The comparator is reset whenever no conversion runs
    assign rst = !busy;

    // Gate the clock of the write and result registers, which load only around a write, a start or a result
    assign load_write  = !busy && !start && we;
    assign load_result = busy ? trial[0] : start;

    sky130_fd_sc_hd__dlclkp_4 write_gate (.CLK(clk), .GATE(load_write || write), .GCLK(write_clk));
    sky130_fd_sc_hd__dlclkp_2 result_gate (.CLK(clk), .GATE(load_result), .GCLK(result_clk));

    // Word select for one period after each write request
    always_ff @(posedge write_clk or posedge pd_hold) begin
        if (pd_hold) begin
            write <= 1'b0;
            wsel  <= 16'b0;
            wbit  <= 1'b0;
        end else begin
            write <= load_write;
            wsel  <= load_write ? 16'b1 << waddr : 16'b0;
            if (load_write)
                wbit <= wdata;
        end
    end

    // Result, cleared at the start and loaded at the last trial
    always_ff @(posedge result_clk or posedge pd_hold) begin
        if (pd_hold) begin
            code <= 5'b0;
            done <= 1'b0;
        end else begin
            code <= busy ? {~ctl[4:1], keep} : 5'b0;
            done <= busy;
        end
    end

    // Plates rise on the falling edge after the start
    always_ff @(negedge clk or posedge pd_hold) begin
        if (pd_hold)
            plates <= 1'b0;
        else
            plates <= busy;
    end

    // Plates return with the rising edge that ends the conversion
    assign row_en = busy & plates;
    assign ofs    = busy & plates;

endmodule
