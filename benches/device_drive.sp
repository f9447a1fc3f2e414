* One nfet and one pfet at fixed bias
.option num_threads=1

* Saturation at 1.8 V on both devices, W/L = 1/0.15
vdrain_n drain_n 0 1.8
vgate_n gate_n 0 1.8
vsource_p source_p 0 1.8
vgate_p gate_p 0 0
vdrain_p drain_p 0 0
xn drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp drain_p gate_p source_p source_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let nfet_ua = -i(vdrain_n) * 1e6
let pfet_ua = -i(vsource_p) * 1e6
print nfet_ua pfet_ua
.endc
.end
