* PAVIC power bench, 20 MS/s at 160 MHz
.option num_threads=1
.include spice/pavic_column.spice
.include spice/pavic_seq_cosim.spice
.include benches/column_top.spice
.include tests/cases/stimulus_power.spice

.control
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvaon)
run
wrdata power.dat i(vvdd) i(vvaon)
.endc
.end
