* PAVIC wake bench, pd released 0.625 ns before a falling clock edge
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_wakeedge.spice

.control
set wr_singlescale
set wr_vecnames
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdd) v(vddg) v(pd) v(clk) v(pd_hold)
run
wrdata wakeedge.dat v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vvdd) v(vddg) v(pd) v(clk) v(pd_hold)
.endc
.end
