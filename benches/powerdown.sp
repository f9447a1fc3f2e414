* PAVIC power-down bench, clock running
.option num_threads=1
.include spice/pavic_column.spice
.include benches/column_alone.spice
.include tests/cases/stimulus_powerdown.spice

* Charge drawn from each rail, 0.1 fC a volt
* The clock kicks the column's nodes by mA-level currents at each edge, so the nA average must come
* from the simulator's own integration, which conserves charge step by step. An average of the
* sampled currents read -7.6 nA at ff, where this reads 18.7 nA.
fqdd 0 qdd vvdd 1
cqdd qdd 0 1e-16
rqdd qdd 0 1e15
fqaon 0 qaon vvaon 1
cqaon qaon 0 1e-16
rqaon qaon 0 1e15
.ic v(qdd)=0 v(qaon)=0

.control
set wr_singlescale
set wr_vecnames
save v(qdd) v(qaon) v(vddg) v(xcolumn.xrows0.xslice0_q) v(xcolumn.xrows0.xslice0_qb) v(xcolumn.xrows0.xslice1_q) v(xcolumn.xrows0.xslice1_qb) v(xcolumn.xrows0.xslice2_q) v(xcolumn.xrows0.xslice2_qb) v(xcolumn.xrows0.xslice3_q) v(xcolumn.xrows0.xslice3_qb) v(xcolumn.xrows0.xslice4_q) v(xcolumn.xrows0.xslice4_qb) v(xcolumn.xrows0.xslice5_q) v(xcolumn.xrows0.xslice5_qb) v(xcolumn.xrows0.xslice6_q) v(xcolumn.xrows0.xslice6_qb) v(xcolumn.xrows0.xslice7_q) v(xcolumn.xrows0.xslice7_qb) v(xcolumn.xrows1.xslice0_q) v(xcolumn.xrows1.xslice0_qb) v(xcolumn.xrows1.xslice1_q) v(xcolumn.xrows1.xslice1_qb) v(xcolumn.xrows1.xslice2_q) v(xcolumn.xrows1.xslice2_qb) v(xcolumn.xrows1.xslice3_q) v(xcolumn.xrows1.xslice3_qb) v(xcolumn.xrows1.xslice4_q) v(xcolumn.xrows1.xslice4_qb) v(xcolumn.xrows1.xslice5_q) v(xcolumn.xrows1.xslice5_qb) v(xcolumn.xrows1.xslice6_q) v(xcolumn.xrows1.xslice6_qb) v(xcolumn.xrows1.xslice7_q) v(xcolumn.xrows1.xslice7_qb)
run
wrdata powerdown.dat v(qdd) v(qaon) v(vddg) v(xcolumn.xrows0.xslice0_q) v(xcolumn.xrows0.xslice0_qb) v(xcolumn.xrows0.xslice1_q) v(xcolumn.xrows0.xslice1_qb) v(xcolumn.xrows0.xslice2_q) v(xcolumn.xrows0.xslice2_qb) v(xcolumn.xrows0.xslice3_q) v(xcolumn.xrows0.xslice3_qb) v(xcolumn.xrows0.xslice4_q) v(xcolumn.xrows0.xslice4_qb) v(xcolumn.xrows0.xslice5_q) v(xcolumn.xrows0.xslice5_qb) v(xcolumn.xrows0.xslice6_q) v(xcolumn.xrows0.xslice6_qb) v(xcolumn.xrows0.xslice7_q) v(xcolumn.xrows0.xslice7_qb) v(xcolumn.xrows1.xslice0_q) v(xcolumn.xrows1.xslice0_qb) v(xcolumn.xrows1.xslice1_q) v(xcolumn.xrows1.xslice1_qb) v(xcolumn.xrows1.xslice2_q) v(xcolumn.xrows1.xslice2_qb) v(xcolumn.xrows1.xslice3_q) v(xcolumn.xrows1.xslice3_qb) v(xcolumn.xrows1.xslice4_q) v(xcolumn.xrows1.xslice4_qb) v(xcolumn.xrows1.xslice5_q) v(xcolumn.xrows1.xslice5_qb) v(xcolumn.xrows1.xslice6_q) v(xcolumn.xrows1.xslice6_qb) v(xcolumn.xrows1.xslice7_q) v(xcolumn.xrows1.xslice7_qb)
.endc
.end
