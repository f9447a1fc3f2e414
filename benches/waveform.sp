* PAVIC conversion waveforms for the datasheet
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_waveform.spice

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(start) v(done) v(fg) v(x1) v(cmp) v(xcolumn.rst) v(xcolumn.cb4) v(xcolumn.cb3) v(xcolumn.bp0) v(code0) v(code3)
run
wrdata waveform.dat v(clk) v(start) v(done) v(fg) v(x1) v(cmp) v(xcolumn.rst) v(xcolumn.cb4) v(xcolumn.cb3) v(xcolumn.bp0) v(code0) v(code3)
.endc
.end
