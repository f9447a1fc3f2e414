* Extracted-style core for the model bench's parser tests
.subckt pavic_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 cb0 cb1 cb2 cb3 cb4 ob rst clk cmp fg x1 vddg vss
X0 vss fg x1 vss sky130_fd_pr__nfet_01v8 ad=0.319 pd=2.78 as=0.319 ps=2.78 w=1.1 l=0.15
X1 vddg fg x1 vddg sky130_fd_pr__pfet_01v8 ad=0.957 pd=7.18 as=0.957 ps=7.18 w=3.3 l=0.15
X2 x1 x1_rsti fg vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 x1 x1_rstb fg vddg sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 vss x1 x1_x2 vss sky130_fd_pr__nfet_01v8 ad=0.319 pd=2.78 as=0.319 ps=2.78 w=1.1 l=0.15
X5 x1_x2 x1 vddg vddg sky130_fd_pr__pfet_01v8 ad=0.957 pd=7.18 as=0.957 ps=7.18 w=3.3 l=0.15
X6 x1_pb x1 x1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 x1_pa x1_x2 x1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 xdac_mid rst vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 fg bp0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X10 fg cb0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X11 fg xdac_mid sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X12 xdac_mid ob sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X13 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 bp0 fg 3e-16
Cw1 cb0 fg 2e-16
Cw2 fg ob 5e-17
Cw3 fg vss 1e-14
Cw4 fg vddg 2e-15
Cw5 fg x1 1e-15
Cw6 fg x1_x2 2.5e-16
Cw7 fg xdac_mid 6e-16
Cw8 ob xdac_mid 1.5e-16
Cw9 vss xdac_mid 1e-15
Cw10 cb1 xdac_mid
+ 2e-16
Cw11 x1 vss 8e-15
Cw12 x1 x1_x2 1e-15
Cw13 vss x1_x2 2e-15
.ends pavic_core
