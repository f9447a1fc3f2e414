PAVIC core reset settling and stability
.option num_threads=1
.include spice/pavic_column.spice

* Bench driver: source resistance into a kit buffer on the gated rail
.subckt drive in out vddg vss
rsrc in a 1k
xbuf a vss vss vddg vddg out sky130_fd_sc_hd__buf_2
.ends

* Gated rail
vsupply vdd 0 {vdd}
rrail vdd vddg 1

* Start state of fg as a share of the rail, changed between runs
.param fgstart=0
.ic v(fg)={fgstart*vdd}

* Clock, 160 MHz, rising edges at 3.75 + k*6.25 ns after the buffer
vclk clk_src 0 pulse(0 {vdd} 3.61n 80p 80p 3.045n 6.25n)
xdclk clk_src clk vddg 0 drive

* Reset: 10 ns from the start state, then one period after each residual, then held
vrst rst_src 0 pwl(0 {vdd} 9.86n {vdd} 9.94n 0 22.36n 0 22.44n {vdd}
+ 28.61n {vdd} 28.69n 0 34.86n 0 34.94n {vdd} 41.11n {vdd} 41.19n 0 47.36n 0 47.44n {vdd})
xdrst rst_src rst vddg 0 drive

* Rows and offset plate: up at F0 for +16.5 steps, down at F4 for -16.5 steps
vrows rows_src 0 pwl(0 0 12.985n 0 13.065n {vdd} 31.735n {vdd} 31.815n 0)
xdb1 rows_src bp1 vddg 0 drive
xdb2 rows_src bp2 vddg 0 drive
xdb3 rows_src bp3 vddg 0 drive
xdb4 rows_src bp4 vddg 0 drive
xdb5 rows_src bp5 vddg 0 drive
xdb6 rows_src bp6 vddg 0 drive
xdb7 rows_src bp7 vddg 0 drive
xdb8 rows_src bp8 vddg 0 drive
xdb9 rows_src bp9 vddg 0 drive
xdb10 rows_src bp10 vddg 0 drive
xdb11 rows_src bp11 vddg 0 drive
xdb12 rows_src bp12 vddg 0 drive
xdb13 rows_src bp13 vddg 0 drive
xdb14 rows_src bp14 vddg 0 drive
xdb15 rows_src bp15 vddg 0 drive
xdob rows_src ob vddg 0 drive

* Row 0 also steps one unit up and down with the reset closed
vrow0 row0_src 0 pwl(0 0 12.985n 0 13.065n {vdd} 31.735n {vdd} 31.815n 0
+ 72.36n 0 72.44n {vdd} 84.86n {vdd} 84.94n 0)
xdb0 row0_src bp0 vddg 0 drive

* Control plates stay high
vctl ctl_src 0 {vdd}
xdc0 ctl_src cb0 vddg 0 drive
xdc1 ctl_src cb1 vddg 0 drive
xdc2 ctl_src cb2 vddg 0 drive
xdc3 ctl_src cb3 vddg 0 drive
xdc4 ctl_src cb4 vddg 0 drive

* Wiring from the drivers to the core
xwires bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ cb0 cb1 cb2 cb3 cb4 ob 0 pavic_wires_core

xcore bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ cb0 cb1 cb2 cb3 cb4 ob rst clk cmp fg x1 vddg 0 pavic_core

.control
save v(fg)
option interp

* Start from fg at the rail
echo reset: fg starting at vddg
alterparam fgstart = 1
reset
tran 10p 10.2n
meas tran fg_rail_start find v(fg) at=20p
meas tran fg_rail find v(fg) at=9.9n
set rail_start = "$&fg_rail_start"
set rail_end = "$&fg_rail"

* Start from fg at 0 V, then the residuals and the unit steps
echo reset: fg starting at 0 V
alterparam fgstart = 0
reset
tran 10p 97.5n
meas tran fg_zero_start find v(fg) at=20p
meas tran fg_zero find v(fg) at=9.9n
meas tran fg_open find v(fg) at=13n
meas tran fg_high find v(fg) at=22.4n
meas tran fg_res_up find v(fg) at=28.65n
meas tran fg_res_down find v(fg) at=41.15n
meas tran trip find v(fg) at=72.4n
echo reset: fg started at $rail_start V and $&fg_zero_start V

* Step from the 16.5-step swing with the reset open
let step = (fg_high - fg_open) / 16.5
let err_zero = abs(fg_zero - trip) / step
let err_rail = abs($rail_end - trip) / step
let err_res_up = abs(fg_res_up - trip) / step
let err_res_down = abs(fg_res_down - trip) / step

* Overshoot after a unit step each way, against the same clock phase before the step
* Skip the first 0.5 ns because the plate buffer's own edge bump is not loop overshoot
let fgu = v(fg)
let up = fgu[7250,8490] - fgu[6000,7240]
let up_late = fgu[7300,8490] - fgu[6050,7240]
let down = fgu[8500,9740] - fgu[6000,7240]
let down_late = fgu[8550,9740] - fgu[6050,7240]
let over_up = -vecmin(up_late) / vecmax(up)
let over_down = vecmax(down_late) / -vecmin(down)

let trip_v = trip
let step_mv = 1000 * step
let settle_zero_lsb = err_zero
let settle_rail_lsb = err_rail
let settle_residual_lsb = max(err_res_up, err_res_down)
let settle_lsb = max(max(err_zero, err_rail), settle_residual_lsb)
let overshoot_pct = 100 * max(max(over_up, over_down), 0)
print trip_v step_mv settle_zero_lsb settle_rail_lsb settle_residual_lsb
print settle_lsb overshoot_pct
.endc
.end
