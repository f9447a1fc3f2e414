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
save i(vvdd) i(vvaon) v(vddg) v(xcolumn.q0) v(xcolumn.xcell0.qb) v(xcolumn.q1) v(xcolumn.xcell1.qb) v(xcolumn.q2) v(xcolumn.xcell2.qb) v(xcolumn.q3) v(xcolumn.xcell3.qb) v(xcolumn.q4) v(xcolumn.xcell4.qb) v(xcolumn.q5) v(xcolumn.xcell5.qb) v(xcolumn.q6) v(xcolumn.xcell6.qb) v(xcolumn.q7) v(xcolumn.xcell7.qb) v(xcolumn.q8) v(xcolumn.xcell8.qb) v(xcolumn.q9) v(xcolumn.xcell9.qb) v(xcolumn.q10) v(xcolumn.xcell10.qb) v(xcolumn.q11) v(xcolumn.xcell11.qb) v(xcolumn.q12) v(xcolumn.xcell12.qb) v(xcolumn.q13) v(xcolumn.xcell13.qb) v(xcolumn.q14) v(xcolumn.xcell14.qb) v(xcolumn.q15) v(xcolumn.xcell15.qb)
run
wrdata powerdown.dat i(vvdd) i(vvaon) v(vddg) v(xcolumn.q0) v(xcolumn.xcell0.qb) v(xcolumn.q1) v(xcolumn.xcell1.qb) v(xcolumn.q2) v(xcolumn.xcell2.qb) v(xcolumn.q3) v(xcolumn.xcell3.qb) v(xcolumn.q4) v(xcolumn.xcell4.qb) v(xcolumn.q5) v(xcolumn.xcell5.qb) v(xcolumn.q6) v(xcolumn.xcell6.qb) v(xcolumn.q7) v(xcolumn.xcell7.qb) v(xcolumn.q8) v(xcolumn.xcell8.qb) v(xcolumn.q9) v(xcolumn.xcell9.qb) v(xcolumn.q10) v(xcolumn.xcell10.qb) v(xcolumn.q11) v(xcolumn.xcell11.qb) v(xcolumn.q12) v(xcolumn.xcell12.qb) v(xcolumn.q13) v(xcolumn.xcell13.qb) v(xcolumn.q14) v(xcolumn.xcell14.qb) v(xcolumn.q15) v(xcolumn.xcell15.qb)
.endc
.end
