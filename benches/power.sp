* PAVIC power bench, 20 MS/s at 160 MHz
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cells.spice
.include benches/column_top.spice
.include tests/cases/stimulus_power.spice

.control
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvaon) i(vsequencer) v(vddg) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
run
wrdata power.dat i(vvdd) i(vvaon) i(vsequencer) v(vddg) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
