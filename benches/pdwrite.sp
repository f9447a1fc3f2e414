* PAVIC power-down after a write
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_pdwrite.spice

.control
set wr_singlescale
set wr_vecnames
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vddg)
run
wrdata pdwrite.dat v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vddg)
.endc
.end
