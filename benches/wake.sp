* PAVIC wake bench, a start 10 ns after power-down and a start held high, one column each
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include build/rtl/pavic_seq_syn.spice
.include benches/column_top.spice
.include tests/cases/stimulus_wake.spice

* Second column on supplies of its own, woken with start held high. Its sequencer runs as
* kit cells in transistors on its gated rail, because d_cosim loads only one instance per run.
vvdd_held vdd_held 0 {vdd}
vvaon_held vaon_held 0 {vaon}
xcolumn_held vdd_held vaon_held 0 pd_held clk a0_held a1_held a2_held a3_held a4_held a5_held a6_held
+ a7_held a8_held a9_held a10_held a11_held a12_held a13_held a14_held a15_held wsel_in0_held
+ wsel_in1_held wsel_in2_held wsel_in3_held wsel_in4_held wsel_in5_held wsel_in6_held wsel_in7_held
+ wsel_in8_held wsel_in9_held wsel_in10_held wsel_in11_held wsel_in12_held wsel_in13_held
+ wsel_in14_held wsel_in15_held wbit_in_held rst_in_held row_en_in_held ofs_in_held ctl_in0_held
+ ctl_in1_held ctl_in2_held ctl_in3_held ctl_in4_held code_in0_held code_in1_held code_in2_held
+ code_in3_held code_in4_held done_in_held cmp_held pd_hold_held code0_held code1_held code2_held
+ code3_held code4_held done_held vddg_held fg_held x1_held pavic_column
xsequencer_held clk pd_hold_held start_held we_held waddr0_held waddr1_held waddr2_held waddr3_held
+ wdata_held cmp_held rst_in_held row_en_in_held ofs_in_held ctl_in0_held ctl_in1_held ctl_in2_held
+ ctl_in3_held ctl_in4_held wsel_in0_held wsel_in1_held wsel_in2_held wsel_in3_held wsel_in4_held
+ wsel_in5_held wsel_in6_held wsel_in7_held wsel_in8_held wsel_in9_held wsel_in10_held wsel_in11_held
+ wsel_in12_held wsel_in13_held wsel_in14_held wsel_in15_held wbit_in_held code_in0_held code_in1_held
+ code_in2_held code_in3_held code_in4_held done_in_held vddg_held 0 vddg_held 0 pavic_seq
cload_code0_held code0_held 0 5f
cload_code1_held code1_held 0 5f
cload_code2_held code2_held 0 5f
cload_code3_held code3_held 0 5f
cload_code4_held code4_held 0 5f
cload_done_held done_held 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdd) v(vddg)
+ v(start_held) v(done_held) v(code0_held) v(code1_held) v(code2_held) v(code3_held) v(code4_held)
+ i(vvdd_held) v(vddg_held)
run
wrdata wake.dat v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdd) v(vddg)
+ v(start_held) v(done_held) v(code0_held) v(code1_held) v(code2_held) v(code3_held) v(code4_held)
+ i(vvdd_held) v(vddg_held)
.endc
.end
