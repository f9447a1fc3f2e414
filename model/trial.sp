PAVIC core step at a fixed trial
.option num_threads=1
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pavic_column.spice

* Bench driver: source resistance into a kit buffer on the gated rail
.subckt drive in out vddg vss
rsrc in a 1k
xbuf a vss vss vddg vddg out sky130_fd_sc_hd__buf_2
.ends

* Gated rail
vsupply vdd 0 {vdd}
rrail vdd vddg 1

* Row 7 is low for N = 7 and high for N = 8
.param step_row=0

* Clock held high, so the latch stays in precharge and never kicks fg
vclk clk_src 0 {vdd}
xdclk clk_src clk vddg 0 drive

* Reset opens at 1 ns
vrst rst_src 0 pwl(0 {vdd} 0.96n {vdd} 1.04n 0)
xdrst rst_src rst vddg 0 drive

* Rows 0 to 6, row 7 and the offset plate rise at F0 (2 ns), rows 8 to 15 stay low
vrows rows_src 0 pwl(0 0 1.96n 0 2.04n {vdd})
vstep step_src 0 pwl(0 0 1.96n 0 2.04n {vdd*step_row})
vlow low_src 0 0
xdb0 rows_src bp0 vddg 0 drive
xdb1 rows_src bp1 vddg 0 drive
xdb2 rows_src bp2 vddg 0 drive
xdb3 rows_src bp3 vddg 0 drive
xdb4 rows_src bp4 vddg 0 drive
xdb5 rows_src bp5 vddg 0 drive
xdb6 rows_src bp6 vddg 0 drive
xdb7 step_src bp7 vddg 0 drive
xdb8 low_src bp8 vddg 0 drive
xdb9 low_src bp9 vddg 0 drive
xdb10 low_src bp10 vddg 0 drive
xdb11 low_src bp11 vddg 0 drive
xdb12 low_src bp12 vddg 0 drive
xdb13 low_src bp13 vddg 0 drive
xdb14 low_src bp14 vddg 0 drive
xdb15 low_src bp15 vddg 0 drive
xdob rows_src ofs vddg 0 drive
xplate_ofs ofs ob vddg 0 pavic_platedrv

* Trial of bit 4 at E1 (4 ns), dropped at E2 (10.25 ns) for the trial of bit 3, so T = 8
vbit4 bit4_src 0 pwl(0 {vdd} 3.96n {vdd} 4.04n 0 10.21n 0 10.29n {vdd})
vbit3 bit3_src 0 pwl(0 {vdd} 10.21n {vdd} 10.29n 0)
vhigh high_src 0 {vdd}
xdc4 bit4_src ctl4 vddg 0 drive
xplate4 ctl4 cb4 vddg 0 pavic_platedrv
xdc3 bit3_src ctl3 vddg 0 drive
xplate3 ctl3 cb3 vddg 0 pavic_platedrv
xdc2 high_src ctl2 vddg 0 drive
xplate2 ctl2 cb2 vddg 0 pavic_platedrv
xdc1 high_src ctl1 vddg 0 drive
xplate1 ctl1 cb1 vddg 0 pavic_platedrv
xdc0 high_src ctl0 vddg 0 drive
xplate0 ctl0 cb0 vddg 0 pavic_platedrv

* Wiring from the drivers to the core
xwires bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ cb0 cb1 cb2 cb3 cb4 ob 0 pavic_wires_core

xcore bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ cb0 cb1 cb2 cb3 cb4 ob rst clk cmp fg x1 vddg 0 pavic_core

.control
save v(fg) v(x1) v(vddg)

* Run N = 7, then N = 8, and read fg just before the strobe of bit 3 (F2 + 0.7 ns)
foreach rows 7 8
  let high = $rows - 7
  set high = "$&high"
  alterparam step_row = $high
  reset
  tran 50p 14n
  meas tran trip find v(fg) at=0.9n
  meas tran opened find v(fg) at=1.9n
  meas tran bit4 find v(fg) at=9.9n
  meas tran fg_trial find v(fg) at=13.8n
  meas tran rail find v(vddg) at=13.8n
  echo trial: rows $rows trip $&trip opened $&opened bit4 $&bit4 fg $&fg_trial rail $&rail
end
.endc
.end
