* PAVIC header bench, power-down current of the block alone with the clock running
.option num_threads=1

* Supplies of the block
vvdd vdd 0 {vdd}
vvaon vaon 0 {vaon}

* pd held high and a 160 MHz clock, each through its source resistance
vpd pd_drive 0 {vdd}
rpd pd_drive pd 200
vclk clk_drive 0 pulse(0 {vdd} 1n 50p 50p 3.075n 6.25n)
rclk clk_drive clk 50

* Header, as after a long power-down
xheader vdd vddg pd clk pd_hold vaon 0 pavic_header
.ic v(vddg)=0

* Next stage of pd_hold on a supply of its own: 16 word-line clamps and six isolation gates
vload vaon_load 0 {vaon}
xclamp0 0 pd_hold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xiso0 pd_hold 0 0 0 vaon_load vaon_load iso0 sky130_fd_sc_hd__and2b_1
xiso1 pd_hold 0 0 0 vaon_load vaon_load iso1 sky130_fd_sc_hd__and2b_1
xiso2 pd_hold 0 0 0 vaon_load vaon_load iso2 sky130_fd_sc_hd__and2b_1
xiso3 pd_hold 0 0 0 vaon_load vaon_load iso3 sky130_fd_sc_hd__and2b_1
xiso4 pd_hold 0 0 0 vaon_load vaon_load iso4 sky130_fd_sc_hd__and2b_1
xiso5 pd_hold 0 0 0 vaon_load vaon_load iso5 sky130_fd_sc_hd__and2b_1

* Charge drawn from each rail, 0.1 fC a volt
* The clock kicks the block's nodes by mA-level currents at each edge, so the nA average must come
* from the simulator's own integration, which conserves charge step by step.
fqdd 0 qdd vvdd 1
cqdd qdd 0 1e-16
rqdd qdd 0 1e15
fqaon 0 qaon vvaon 1
cqaon qaon 0 1e-16
rqaon qaon 0 1e15
.ic v(qdd)=0 v(qaon)=0

* Average both rails over 16 clock periods, once the start-up has passed
.tran 50p 150n
.control
run
meas tran qdd_start find v(qdd) at=50n
meas tran qdd_end find v(qdd) at=150n
meas tran qaon_start find v(qaon) at=50n
meas tran qaon_end find v(qaon) at=150n
meas tran vddg_end find v(vddg) at=150n
let pd_current_na = -(qdd_end - qdd_start + qaon_end - qaon_start) * 1e-16 / 100e-9 * 1e9
let vddg_mv = vddg_end * 1e3
print pd_current_na vddg_mv
.endc
.end
