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

    assign keep = cmp;

    // Rising-edge state
    always_ff @(posedge clk or posedge pd_hold) begin
        if (pd_hold) begin
            busy  <= 1'b0;
            trial <= 5'b0;
            rst   <= 1'b1;
            ctl   <= 5'b11111;
            wsel  <= 16'b0;
            wbit  <= 1'b0;
            code  <= 5'b0;
            done  <= 1'b0;
        end else if (!busy) begin
            wsel <= 16'b0;
            if (start) begin
                busy <= 1'b1;
                rst  <= 1'b0;
                code <= 5'b0;
                done <= 1'b0;
            end else if (we) begin
                wsel <= 16'b1 << waddr;
                wbit <= wdata;
            end
        end else if (trial == 5'b0) begin
            trial  <= 5'b10000;
            ctl[4] <= 1'b0;
        end else if (!trial[0]) begin
            ctl   <= (ctl | (trial & {5{!keep}})) & ~(trial >> 1);
            trial <= trial >> 1;
        end else begin
            code  <= {~ctl[4:1], keep};
            done  <= 1'b1;
            ctl   <= 5'b11111;
            rst   <= 1'b1;
            trial <= 5'b0;
            busy  <= 1'b0;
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
