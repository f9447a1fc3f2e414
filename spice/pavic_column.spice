* PAVIC column

* Estimated wiring from the drivers to the edge of the drawn core
.subckt pavic_wires_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 cb0 cb1 cb2 cb3 cb4 ob vss
* row plates, 40 um of met2 from the row driver
cbp0 bp0 vss 4f
cbp1 bp1 vss 4f
cbp2 bp2 vss 4f
cbp3 bp3 vss 4f
cbp4 bp4 vss 4f
cbp5 bp5 vss 4f
cbp6 bp6 vss 4f
cbp7 bp7 vss 4f
cbp8 bp8 vss 4f
cbp9 bp9 vss 4f
cbp10 bp10 vss 4f
cbp11 bp11 vss 4f
cbp12 bp12 vss 4f
cbp13 bp13 vss 4f
cbp14 bp14 vss 4f
cbp15 bp15 vss 4f
* control and offset plates, 20 um of met2 from the plate driver
ccb0 cb0 vss 2f
ccb1 cb1 vss 2f
ccb2 cb2 vss 2f
ccb3 cb3 vss 2f
ccb4 cb4 vss 2f
cob ob vss 2f
.ends pavic_wires_core

.subckt pavic_column vdd vaon vss pd clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 wsel_in0 wsel_in1 wsel_in2 wsel_in3 wsel_in4 wsel_in5 wsel_in6 wsel_in7 wsel_in8 wsel_in9 wsel_in10 wsel_in11 wsel_in12 wsel_in13 wsel_in14 wsel_in15 wbit_in rst_in row_en_in ofs_in ctl_in0 ctl_in1 ctl_in2 ctl_in3 ctl_in4 code_in0 code_in1 code_in2 code_in3 code_in4 done_in cmp pd_hold code0 code1 code2 code3 code4 done vddg fg x1

* Header, gate driver, pd_hold flops and decap
xheader vdd vddg pd clk pd_hold vaon vss pavic_header

* Buffers after the sequencer's bridges, on the gated rail
xbuf_rst rst_in vss vss vddg vddg rst sky130_fd_sc_hd__buf_2
* row_en fans out to 16 row drivers and their wiring, ctl and ofs to one plate driver each
xbuf_row_en row_en_in vss vss vddg vddg row_en sky130_fd_sc_hd__buf_8
xbuf_ofs ofs_in vss vss vddg vddg ofs sky130_fd_sc_hd__buf_2
xbuf_ctl0 ctl_in0 vss vss vddg vddg ctl0 sky130_fd_sc_hd__buf_2
xbuf_ctl1 ctl_in1 vss vss vddg vddg ctl1 sky130_fd_sc_hd__buf_2
xbuf_ctl2 ctl_in2 vss vss vddg vddg ctl2 sky130_fd_sc_hd__buf_2
xbuf_ctl3 ctl_in3 vss vss vddg vddg ctl3 sky130_fd_sc_hd__buf_2
xbuf_ctl4 ctl_in4 vss vss vddg vddg ctl4 sky130_fd_sc_hd__buf_2
xbuf_wsel0 wsel_in0 vss vss vddg vddg wsel0 sky130_fd_sc_hd__buf_1
xbuf_wsel1 wsel_in1 vss vss vddg vddg wsel1 sky130_fd_sc_hd__buf_1
xbuf_wsel2 wsel_in2 vss vss vddg vddg wsel2 sky130_fd_sc_hd__buf_1
xbuf_wsel3 wsel_in3 vss vss vddg vddg wsel3 sky130_fd_sc_hd__buf_1
xbuf_wsel4 wsel_in4 vss vss vddg vddg wsel4 sky130_fd_sc_hd__buf_1
xbuf_wsel5 wsel_in5 vss vss vddg vddg wsel5 sky130_fd_sc_hd__buf_1
xbuf_wsel6 wsel_in6 vss vss vddg vddg wsel6 sky130_fd_sc_hd__buf_1
xbuf_wsel7 wsel_in7 vss vss vddg vddg wsel7 sky130_fd_sc_hd__buf_1
xbuf_wsel8 wsel_in8 vss vss vddg vddg wsel8 sky130_fd_sc_hd__buf_1
xbuf_wsel9 wsel_in9 vss vss vddg vddg wsel9 sky130_fd_sc_hd__buf_1
xbuf_wsel10 wsel_in10 vss vss vddg vddg wsel10 sky130_fd_sc_hd__buf_1
xbuf_wsel11 wsel_in11 vss vss vddg vddg wsel11 sky130_fd_sc_hd__buf_1
xbuf_wsel12 wsel_in12 vss vss vddg vddg wsel12 sky130_fd_sc_hd__buf_1
xbuf_wsel13 wsel_in13 vss vss vddg vddg wsel13 sky130_fd_sc_hd__buf_1
xbuf_wsel14 wsel_in14 vss vss vddg vddg wsel14 sky130_fd_sc_hd__buf_1
xbuf_wsel15 wsel_in15 vss vss vddg vddg wsel15 sky130_fd_sc_hd__buf_1
xbuf_wbit wbit_in vss vss vddg vddg wbit sky130_fd_sc_hd__buf_2
xbuf_code0 code_in0 vss vss vddg vddg code_g0 sky130_fd_sc_hd__buf_1
xbuf_code1 code_in1 vss vss vddg vddg code_g1 sky130_fd_sc_hd__buf_1
xbuf_code2 code_in2 vss vss vddg vddg code_g2 sky130_fd_sc_hd__buf_1
xbuf_code3 code_in3 vss vss vddg vddg code_g3 sky130_fd_sc_hd__buf_1
xbuf_code4 code_in4 vss vss vddg vddg code_g4 sky130_fd_sc_hd__buf_1
xbuf_done done_in vss vss vddg vddg done_g sky130_fd_sc_hd__buf_1

* Weight rows, two drawn banks of eight: rows 0 to 7 along the core's bottom edge, 8 to 15 along its top
xrows0 a0 a1 a2 a3 a4 a5 a6 a7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wbit clk row_en pd_hold
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vaon vddg vss pavic_rows
xrows1 a8 a9 a10 a11 a12 a13 a14 a15 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wbit clk row_en pd_hold
+ bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 vaon vddg vss pavic_rows

* Plate drivers
xplate0 ctl0 cb0 vddg vss pavic_platedrv
xplate1 ctl1 cb1 vddg vss pavic_platedrv
xplate2 ctl2 cb2 vddg vss pavic_platedrv
xplate3 ctl3 cb3 vddg vss pavic_platedrv
xplate4 ctl4 cb4 vddg vss pavic_platedrv
xplate_ofs ofs ob vddg vss pavic_platedrv

* Capacitor array and comparator
xcore bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 cb0 cb1 cb2 cb3 cb4 ob rst clk cmp fg x1 vddg vss pavic_core

* Isolation of code and done on vaon
xiso0 pd_hold code_g0 vss vss vaon vaon code0 sky130_fd_sc_hd__and2b_1
xiso1 pd_hold code_g1 vss vss vaon vaon code1 sky130_fd_sc_hd__and2b_1
xiso2 pd_hold code_g2 vss vss vaon vaon code2 sky130_fd_sc_hd__and2b_1
xiso3 pd_hold code_g3 vss vss vaon vaon code3 sky130_fd_sc_hd__and2b_1
xiso4 pd_hold code_g4 vss vss vaon vaon code4 sky130_fd_sc_hd__and2b_1
xiso_done pd_hold done_g vss vss vaon vaon done sky130_fd_sc_hd__and2b_1

* Wire loads
xwires_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 cb0 cb1 cb2 cb3 cb4 ob vss pavic_wires_core

.ends pavic_column
