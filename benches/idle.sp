* PAVIC idle bench, awake with the reset closed after a wake-up
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_idle.spice

.control
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvaon) v(vddg) v(done) v(xcolumn.rst)
run
wrdata idle.dat i(vvdd) i(vvaon) v(vddg) v(done) v(xcolumn.rst)
.endc
.end
