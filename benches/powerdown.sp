* PAVIC power-down bench, clock running
.option num_threads=1
* Tighten reltol, because the clock kicks vddg by about 5 mV at each edge through the column's
* clock loads, and at ff the average read -10 nA at 1e-4 and +20 nA at 1e-5, steady over the window
.option reltol=1e-5
.include spice/pavic_column.spice
.include benches/column_alone.spice
.include tests/cases/stimulus_powerdown.spice

.control
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvaon) v(vddg) v(xcolumn.xrows0.xslice0_q) v(xcolumn.xrows0.xslice0_qb) v(xcolumn.xrows0.xslice1_q) v(xcolumn.xrows0.xslice1_qb) v(xcolumn.xrows0.xslice2_q) v(xcolumn.xrows0.xslice2_qb) v(xcolumn.xrows0.xslice3_q) v(xcolumn.xrows0.xslice3_qb) v(xcolumn.xrows0.xslice4_q) v(xcolumn.xrows0.xslice4_qb) v(xcolumn.xrows0.xslice5_q) v(xcolumn.xrows0.xslice5_qb) v(xcolumn.xrows0.xslice6_q) v(xcolumn.xrows0.xslice6_qb) v(xcolumn.xrows0.xslice7_q) v(xcolumn.xrows0.xslice7_qb) v(xcolumn.xrows1.xslice0_q) v(xcolumn.xrows1.xslice0_qb) v(xcolumn.xrows1.xslice1_q) v(xcolumn.xrows1.xslice1_qb) v(xcolumn.xrows1.xslice2_q) v(xcolumn.xrows1.xslice2_qb) v(xcolumn.xrows1.xslice3_q) v(xcolumn.xrows1.xslice3_qb) v(xcolumn.xrows1.xslice4_q) v(xcolumn.xrows1.xslice4_qb) v(xcolumn.xrows1.xslice5_q) v(xcolumn.xrows1.xslice5_qb) v(xcolumn.xrows1.xslice6_q) v(xcolumn.xrows1.xslice6_qb) v(xcolumn.xrows1.xslice7_q) v(xcolumn.xrows1.xslice7_qb)
run
wrdata powerdown.dat i(vvdd) i(vvaon) v(vddg) v(xcolumn.xrows0.xslice0_q) v(xcolumn.xrows0.xslice0_qb) v(xcolumn.xrows0.xslice1_q) v(xcolumn.xrows0.xslice1_qb) v(xcolumn.xrows0.xslice2_q) v(xcolumn.xrows0.xslice2_qb) v(xcolumn.xrows0.xslice3_q) v(xcolumn.xrows0.xslice3_qb) v(xcolumn.xrows0.xslice4_q) v(xcolumn.xrows0.xslice4_qb) v(xcolumn.xrows0.xslice5_q) v(xcolumn.xrows0.xslice5_qb) v(xcolumn.xrows0.xslice6_q) v(xcolumn.xrows0.xslice6_qb) v(xcolumn.xrows0.xslice7_q) v(xcolumn.xrows0.xslice7_qb) v(xcolumn.xrows1.xslice0_q) v(xcolumn.xrows1.xslice0_qb) v(xcolumn.xrows1.xslice1_q) v(xcolumn.xrows1.xslice1_qb) v(xcolumn.xrows1.xslice2_q) v(xcolumn.xrows1.xslice2_qb) v(xcolumn.xrows1.xslice3_q) v(xcolumn.xrows1.xslice3_qb) v(xcolumn.xrows1.xslice4_q) v(xcolumn.xrows1.xslice4_qb) v(xcolumn.xrows1.xslice5_q) v(xcolumn.xrows1.xslice5_qb) v(xcolumn.xrows1.xslice6_q) v(xcolumn.xrows1.xslice6_qb) v(xcolumn.xrows1.xslice7_q) v(xcolumn.xrows1.xslice7_qb)
.endc
.end
