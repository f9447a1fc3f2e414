* PAVIC sequencer in kit cells

* Synthesized netlist, converted by make rtl
.include build/rtl/pavic_seq_syn.spice

* Cells and n-wells on the gated rail, substrate on vss
.subckt pavic_sequencer vddg vss clk pd_hold start we waddr0 waddr1 waddr2 waddr3 wdata cmp rst
+ row_en ofs ctl0 ctl1 ctl2 ctl3 ctl4 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9
+ wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wbit code0 code1 code2 code3 code4 done
xcells clk pd_hold start we waddr0 waddr1 waddr2 waddr3 wdata cmp rst row_en ofs ctl0 ctl1 ctl2
+ ctl3 ctl4 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12
+ wsel13 wsel14 wsel15 wbit code0 code1 code2 code3 code4 done vddg vss vddg vss pavic_seq
.ends pavic_sequencer
