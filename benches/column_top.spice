* PAVIC column with its sequencer

* Supplies
vvdd vdd 0 {vdd}
vvaon vaon 0 {vaon}

* Column
xcolumn vdd vaon 0 pd clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 wsel_in0 wsel_in1
+ wsel_in2 wsel_in3 wsel_in4 wsel_in5 wsel_in6 wsel_in7 wsel_in8 wsel_in9 wsel_in10 wsel_in11
+ wsel_in12 wsel_in13 wsel_in14 wsel_in15 wbit_in rst_in row_en_in ofs_in ctl_in0 ctl_in1 ctl_in2
+ ctl_in3 ctl_in4 code_in0 code_in1 code_in2 code_in3 code_in4 done_in cmp pd_hold code0 code1 code2
+ code3 code4 done vddg fg x1 pavic_column

* Sequencer on the gated rail through an ammeter
* The deck picks its view by the file it includes: spice/pavic_seq_cosim.spice or spice/pavic_seq_cells.spice.
vsequencer vddg_sequencer vddg 0
xsequencer vddg_sequencer 0 clk pd_hold start we waddr0 waddr1 waddr2 waddr3 wdata cmp rst_in row_en_in ofs_in
+ ctl_in0 ctl_in1 ctl_in2 ctl_in3 ctl_in4 wsel_in0 wsel_in1 wsel_in2 wsel_in3 wsel_in4 wsel_in5
+ wsel_in6 wsel_in7 wsel_in8 wsel_in9 wsel_in10 wsel_in11 wsel_in12 wsel_in13 wsel_in14 wsel_in15
+ wbit_in code_in0 code_in1 code_in2 code_in3 code_in4 done_in pavic_sequencer

* Loads on code and done, a few gate inputs and their wire
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_code3 code3 0 5f
cload_code4 code4 0 5f
cload_done done 0 5f
