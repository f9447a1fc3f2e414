* PAVIC wake bench, a conversion 10 ns after power-down
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_wake.spice

.control
set wr_singlescale
set wr_vecnames
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdd) v(vddg)
run
wrdata wake.dat v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdd) v(vddg)
.endc
.end
