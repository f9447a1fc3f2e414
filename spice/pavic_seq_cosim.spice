* PAVIC sequencer cosimulation

.subckt pavic_sequencer vddg vss clk pd_hold start we waddr0 waddr1 waddr2 waddr3 wdata cmp rst
+ row_en ofs ctl0 ctl1 ctl2 ctl3 ctl4 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9
+ wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wbit code0 code1 code2 code3 code4 done

* Input bridges
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abridge_rail [vddg] [d_rail_ok] seq_adc
abridge_in [ pd_hold clk start we waddr3 waddr2 waddr1 waddr0 wdata cmp ]
+ [ d_pd_hold d_clk d_start d_we d_waddr3 d_waddr2 d_waddr1 d_waddr0 d_wdata d_cmp ] seq_adc

* Sequencer netlist in Icarus, the only clock-to-output delay
* The delay is the routed sequencer's latest output at ss_100C_1v60, rounded up to 0.1 ns.
.model seq_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pavic_seq_cosim.vvp"] delay=1.5n
acosim [ d_rail_ok d_pd_hold d_clk d_start d_we d_waddr3 d_waddr2 d_waddr1 d_waddr0 d_wdata d_cmp ]
+ [ d_rst d_row_en d_ofs d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0 d_wsel15 d_wsel14 d_wsel13 d_wsel12
+ d_wsel11 d_wsel10 d_wsel9 d_wsel8 d_wsel7 d_wsel6 d_wsel5 d_wsel4 d_wsel3 d_wsel2 d_wsel1 d_wsel0
+ d_wbit d_code4 d_code3 d_code2 d_code1 d_code0 d_done ] seq_netlist

* Output bridges, into the column's buffers on the gated rail
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
abridge_out [ d_rst d_row_en d_ofs d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0 d_wsel15 d_wsel14 d_wsel13
+ d_wsel12 d_wsel11 d_wsel10 d_wsel9 d_wsel8 d_wsel7 d_wsel6 d_wsel5 d_wsel4 d_wsel3 d_wsel2 d_wsel1
+ d_wsel0 d_wbit d_code4 d_code3 d_code2 d_code1 d_code0 d_done ]
+ [ rst row_en ofs ctl4 ctl3 ctl2 ctl1 ctl0 wsel15 wsel14
+ wsel13 wsel12 wsel11 wsel10 wsel9 wsel8 wsel7 wsel6 wsel5
+ wsel4 wsel3 wsel2 wsel1 wsel0 wbit code4 code3 code2 code1
+ code0 done ] seq_dac

.ends pavic_sequencer
