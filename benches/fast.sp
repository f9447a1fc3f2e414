* PAVIC fast bench, 200 MHz clock
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_fast.spice

.control
set wr_singlescale
set wr_vecnames
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vddg)
run
wrdata fast.dat v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vddg)
.endc
.end
