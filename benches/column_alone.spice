* PAVIC column alone, sequencer unpowered

* Supplies
vvdd vdd 0 {vdd}
vvaon vaon 0 {vaon}

* Column
xcolumn vdd vaon 0 pd clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 wsel_in0 wsel_in1
+ wsel_in2 wsel_in3 wsel_in4 wsel_in5 wsel_in6 wsel_in7 wsel_in8 wsel_in9 wsel_in10 wsel_in11
+ wsel_in12 wsel_in13 wsel_in14 wsel_in15 wbit_in rst_in row_en_in ofs_in ctl_in0 ctl_in1 ctl_in2
+ ctl_in3 ctl_in4 code_in0 code_in1 code_in2 code_in3 code_in4 done_in cmp pd_hold code0 code1 code2
+ code3 code4 done vddg fg x1 pavic_column

* Sequencer outputs, held low because its rail is off
rhold_rst_in rst_in 0 10k
rhold_row_en_in row_en_in 0 10k
rhold_ofs_in ofs_in 0 10k
rhold_wbit_in wbit_in 0 10k
rhold_done_in done_in 0 10k
rhold_ctl_in0 ctl_in0 0 10k
rhold_ctl_in1 ctl_in1 0 10k
rhold_ctl_in2 ctl_in2 0 10k
rhold_ctl_in3 ctl_in3 0 10k
rhold_ctl_in4 ctl_in4 0 10k
rhold_code_in0 code_in0 0 10k
rhold_code_in1 code_in1 0 10k
rhold_code_in2 code_in2 0 10k
rhold_code_in3 code_in3 0 10k
rhold_code_in4 code_in4 0 10k
rhold_wsel_in0 wsel_in0 0 10k
rhold_wsel_in1 wsel_in1 0 10k
rhold_wsel_in2 wsel_in2 0 10k
rhold_wsel_in3 wsel_in3 0 10k
rhold_wsel_in4 wsel_in4 0 10k
rhold_wsel_in5 wsel_in5 0 10k
rhold_wsel_in6 wsel_in6 0 10k
rhold_wsel_in7 wsel_in7 0 10k
rhold_wsel_in8 wsel_in8 0 10k
rhold_wsel_in9 wsel_in9 0 10k
rhold_wsel_in10 wsel_in10 0 10k
rhold_wsel_in11 wsel_in11 0 10k
rhold_wsel_in12 wsel_in12 0 10k
rhold_wsel_in13 wsel_in13 0 10k
rhold_wsel_in14 wsel_in14 0 10k
rhold_wsel_in15 wsel_in15 0 10k
cload_code0 code0 0 5f
cload_code1 code1 0 5f
cload_code2 code2 0 5f
cload_code3 code3 0 5f
cload_code4 code4 0 5f
cload_done done 0 5f
