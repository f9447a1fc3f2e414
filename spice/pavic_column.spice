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

.subckt pavic_wires_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb vss
* word line, 10 um of poly and li1 across one cell
cwl0 wl0 vss 3f
cwl1 wl1 vss 3f
cwl2 wl2 vss 3f
cwl3 wl3 vss 3f
cwl4 wl4 vss 3f
cwl5 wl5 vss 3f
cwl6 wl6 vss 3f
cwl7 wl7 vss 3f
cwl8 wl8 vss 3f
cwl9 wl9 vss 3f
cwl10 wl10 vss 3f
cwl11 wl11 vss 3f
cwl12 wl12 vss 3f
cwl13 wl13 vss 3f
cwl14 wl14 vss 3f
cwl15 wl15 vss 3f
* bitlines, 16 cell pitches of met1 plus 16 access drains
cbl bl vss 20f
cblb blb vss 20f
.ends pavic_wires_array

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

* Bitline drivers
xbl wbit vss vss vddg vddg bl sky130_fd_sc_hd__buf_2
xblb wbit vss vss vddg vddg blb sky130_fd_sc_hd__inv_2

* Word lines, high only in the low phase of clk
xwl0 clk wsel0 vss vss vddg vddg wl0 sky130_fd_sc_hd__nor2b_1
xwl1 clk wsel1 vss vss vddg vddg wl1 sky130_fd_sc_hd__nor2b_1
xwl2 clk wsel2 vss vss vddg vddg wl2 sky130_fd_sc_hd__nor2b_1
xwl3 clk wsel3 vss vss vddg vddg wl3 sky130_fd_sc_hd__nor2b_1
xwl4 clk wsel4 vss vss vddg vddg wl4 sky130_fd_sc_hd__nor2b_1
xwl5 clk wsel5 vss vss vddg vddg wl5 sky130_fd_sc_hd__nor2b_1
xwl6 clk wsel6 vss vss vddg vddg wl6 sky130_fd_sc_hd__nor2b_1
xwl7 clk wsel7 vss vss vddg vddg wl7 sky130_fd_sc_hd__nor2b_1
xwl8 clk wsel8 vss vss vddg vddg wl8 sky130_fd_sc_hd__nor2b_1
xwl9 clk wsel9 vss vss vddg vddg wl9 sky130_fd_sc_hd__nor2b_1
xwl10 clk wsel10 vss vss vddg vddg wl10 sky130_fd_sc_hd__nor2b_1
xwl11 clk wsel11 vss vss vddg vddg wl11 sky130_fd_sc_hd__nor2b_1
xwl12 clk wsel12 vss vss vddg vddg wl12 sky130_fd_sc_hd__nor2b_1
xwl13 clk wsel13 vss vss vddg vddg wl13 sky130_fd_sc_hd__nor2b_1
xwl14 clk wsel14 vss vss vddg vddg wl14 sky130_fd_sc_hd__nor2b_1
xwl15 clk wsel15 vss vss vddg vddg wl15 sky130_fd_sc_hd__nor2b_1

* Word-line clamps on vaon, on while pd_hold is high
xclamp0 wl0 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp1 wl1 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp2 wl2 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp3 wl3 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp4 wl4 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp5 wl5 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp6 wl6 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp7 wl7 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp8 wl8 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp9 wl9 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp10 wl10 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp11 wl11 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp12 wl12 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp13 wl13 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp14 wl14 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp15 wl15 pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Weights
xcell0 wl0 bl blb q0 vaon vss pavic_bitcell
xcell1 wl1 bl blb q1 vaon vss pavic_bitcell
xcell2 wl2 bl blb q2 vaon vss pavic_bitcell
xcell3 wl3 bl blb q3 vaon vss pavic_bitcell
xcell4 wl4 bl blb q4 vaon vss pavic_bitcell
xcell5 wl5 bl blb q5 vaon vss pavic_bitcell
xcell6 wl6 bl blb q6 vaon vss pavic_bitcell
xcell7 wl7 bl blb q7 vaon vss pavic_bitcell
xcell8 wl8 bl blb q8 vaon vss pavic_bitcell
xcell9 wl9 bl blb q9 vaon vss pavic_bitcell
xcell10 wl10 bl blb q10 vaon vss pavic_bitcell
xcell11 wl11 bl blb q11 vaon vss pavic_bitcell
xcell12 wl12 bl blb q12 vaon vss pavic_bitcell
xcell13 wl13 bl blb q13 vaon vss pavic_bitcell
xcell14 wl14 bl blb q14 vaon vss pavic_bitcell
xcell15 wl15 bl blb q15 vaon vss pavic_bitcell

* Row drivers
xrow0 a0 q0 row_en bp0 vddg vss pavic_rowdrv
xrow1 a1 q1 row_en bp1 vddg vss pavic_rowdrv
xrow2 a2 q2 row_en bp2 vddg vss pavic_rowdrv
xrow3 a3 q3 row_en bp3 vddg vss pavic_rowdrv
xrow4 a4 q4 row_en bp4 vddg vss pavic_rowdrv
xrow5 a5 q5 row_en bp5 vddg vss pavic_rowdrv
xrow6 a6 q6 row_en bp6 vddg vss pavic_rowdrv
xrow7 a7 q7 row_en bp7 vddg vss pavic_rowdrv
xrow8 a8 q8 row_en bp8 vddg vss pavic_rowdrv
xrow9 a9 q9 row_en bp9 vddg vss pavic_rowdrv
xrow10 a10 q10 row_en bp10 vddg vss pavic_rowdrv
xrow11 a11 q11 row_en bp11 vddg vss pavic_rowdrv
xrow12 a12 q12 row_en bp12 vddg vss pavic_rowdrv
xrow13 a13 q13 row_en bp13 vddg vss pavic_rowdrv
xrow14 a14 q14 row_en bp14 vddg vss pavic_rowdrv
xrow15 a15 q15 row_en bp15 vddg vss pavic_rowdrv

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
xwires_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb vss pavic_wires_array

.ends pavic_column
