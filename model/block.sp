PAVIC model block runs
.option num_threads=1
.include @HEADER@

@STAGE@

* Gated rail
vsupply vddg 0 {vdd}

* One unit and a double-sided unit, for the unit capacitance and the grown side
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
vunit unit 0 dc 0 ac 1
xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vwide wide 0 dc 0 ac 1

* Input stage with the reset closed, which finds the trip point
xclosed afg ax1 ax2 amid vddg 0 0 vddg vddg 0 pavic_stage
vamid amid 0 0

* Input stage with the reset open, fg and x1 held at the trip point
xheld bfg bx1 bx2 bmid 0 vddg 0 vddg vddg 0 pavic_stage
vbfg bfg 0 dc 0.9 ac 1
vbx1 bx1 0 dc 0.9 ac 0
vbmid bmid 0 dc 0 ac 0

* Input stage with the reset open and x1 free
xopen cfg cx1 cx2 cmid 0 vddg 0 vddg vddg 0 pavic_stage
vcfg cfg 0 dc 0.9 ac 1
vcmid cmid 0 0

.control
* Find the trip point with the reset closed and hold the other copies there
op
let trip = v(afg)
set trip = "$&trip"
alter vbfg dc = $trip
alter vbx1 dc = $trip
alter vcfg dc = $trip
op
@GM@

* Drive fg with x1 held: fg's own capacitance and inv1's transconductance
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_unit = -imag(i(vunit)) / omega
let c_wide = -imag(i(vwide)) / omega
let c_gate = -imag(i(vbfg)) / omega
let gm = -real(i(vbx1))
let gain_open = -real(v(cx1))
let gain_chain = real(v(cx2))
print c_unit c_wide c_gate gm gain_open gain_chain

* Drive x1 with fg held: fg's charge per volt on x1 (the Miller capacitance) and inv1's output conductance
alter vbfg ac = 0
alter vbx1 ac = 1
ac lin 1 1meg 1meg
let c_gate_drain = imag(i(vbfg)) / (2 * pi * 1e6)
let gds = -real(i(vbx1))
print c_gate_drain gds

* Drive mid: the holding device's capacitance
alter vbx1 ac = 0
alter vbmid ac = 1
ac lin 1 1meg 1meg
let c_mid_device = -imag(i(vbmid)) / (2 * pi * 1e6)
print c_mid_device

* Transfer of inv1 and inv2 around the trip point
let low = $trip - 0.1
let high = $trip + 0.1
set low = "$&low"
set high = "$&high"
dc vcfg $low $high 0.5m
wrdata stage_dc.txt v(cfg) v(cx1) v(cx2)

* Noise of inv1 and inv2 at the trip point, seen by the latch between x1 and x2.
* KLU refuses .noise, so this analysis switches to the sparse solver.
option sparse
noise v(cx1,cx2) vcfg dec 20 1k 100g
let noise_out = onoise_total
print noise_out
echo block: trip $trip
.endc
.end
