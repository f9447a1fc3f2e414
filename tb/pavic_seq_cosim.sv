// PAVIC sequencer cosimulation wrapper

`timescale 1ns / 1ps

module pavic_seq_cosim (
    input  wire [10:0] in_bus,
    output wire [30:0] out_bus
);

    localparam integer SCRAMBLE_CYCLES = 32;
    localparam real SCRAMBLE_STEP = 0.002;

    wire       rail_ok = in_bus[10];
    wire       pd_hold = in_bus[9];
    wire       clk     = in_bus[8];
    wire       start   = in_bus[7];
    wire       we      = in_bus[6];
    wire [3:0] waddr   = in_bus[5:2];
    wire       wdata   = in_bus[1];
    wire       cmp     = in_bus[0];

    // Stand-in inputs while the gated rail is down
    reg       scramble = 1'b0;
    reg       scramble_clk = 1'b0;
    reg       scramble_reset = 1'b0;
    reg [7:0] scramble_inputs = 8'b0;
    integer   seed = 7411;

    wire       seq_clk     = scramble ? scramble_clk : clk;
    wire       seq_pd_hold = scramble ? scramble_reset : pd_hold;
    wire [7:0] seq_inputs  = scramble ? scramble_inputs : {start, we, waddr, wdata, cmp};

    wire        rst, row_en, ofs, wbit, done;
    wire [4:0]  ctl, code;
    wire [15:0] wsel;

    pavic_seq sequencer (
        .clk(seq_clk), .pd_hold(seq_pd_hold),
        .start(seq_inputs[7]), .we(seq_inputs[6]), .waddr(seq_inputs[5:2]), .wdata(seq_inputs[1]), .cmp(seq_inputs[0]),
        .rst(rst), .row_en(row_en), .ofs(ofs), .ctl(ctl), .wsel(wsel), .wbit(wbit), .code(code), .done(done)
    );

    // Hold every output low while the rail is down, as an unpowered sequencer would
    assign out_bus = rail_ok ? {rst, row_en, ofs, ctl, wsel, wbit, code, done} : 31'b0;

    // Scramble the registers at power-on and each time the rail goes down, so that only pd_hold can bring them back.
    // A short reset comes first, because random inputs alone never clock the unknowns out.
    initial forever begin
        scramble = 1'b1;
        scramble_reset = 1'b1;
        #(SCRAMBLE_STEP);
        scramble_reset = 1'b0;
        repeat (SCRAMBLE_CYCLES) begin
            scramble_inputs = $random(seed);
            #(SCRAMBLE_STEP) scramble_clk = 1'b1;
            #(SCRAMBLE_STEP) scramble_clk = 1'b0;
        end

        // Hand the sequencer to its inputs while the rail is up
        wait (rail_ok === 1'b1);
        scramble = 1'b0;
        wait (rail_ok === 1'b0);
    end

endmodule
