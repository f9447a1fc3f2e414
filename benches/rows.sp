PAVIC row bank, back-to-back writes and read-back at the row plates
.option num_threads=1

* Bench drivers: source resistance into the column's kit buffers on the gated rail
.subckt drive in out vddg vss
rsrc in a 1k
xbuf a vss vss vddg vddg out sky130_fd_sc_hd__buf_2
.ends
.subckt drive_one in out vddg vss
rsrc in a 1k
xbuf a vss vss vddg vddg out sky130_fd_sc_hd__buf_1
.ends
.subckt drive_eight in out vddg vss
rsrc in a 1k
xbuf a vss vss vddg vddg out sky130_fd_sc_hd__buf_8
.ends

* Supplies
vvdd vdd 0 {vdd}
rrail vdd vddg 1
vvaon vaon 0 {vaon}

* Clock at 160 MHz, rising edges at t0 + k*tclk at the source
.param tclk=6.25n t0=3.04n tr=80p
vclk clk_src 0 pulse(0 {vdd} 3n {tr} {tr} 3.045n {tclk})
xdclk clk_src clk vddg 0 drive

* Sequencer outputs change tco after each rising edge. 0.5 ns is earlier than the 1.5 ns of the
* column's modelled sequencer, so the word line must fall at the edge before wsel and wbit move.
.param tco=0.5n
.param s1={t0+1*tclk+tco} s2={t0+2*tclk+tco} s3={t0+3*tclk+tco} s4={t0+4*tclk+tco}
.param s5={t0+5*tclk+tco} s6={t0+6*tclk+tco} s7={t0+7*tclk+tco} s8={t0+8*tclk+tco}
.param s9={t0+9*tclk+tco} s11={t0+11*tclk+tco} s12={t0+12*tclk+tco} s13={t0+13*tclk+tco}
.param s14={t0+14*tclk+tco} s15={t0+15*tclk+tco} s16={t0+16*tclk+tco} s17={t0+17*tclk+tco}
.param s18={t0+18*tclk+tco} s19={t0+19*tclk+tco} s20={t0+20*tclk+tco}

* Word selects: rows 0 to 7 on edges 1 to 8, then again on edges 12 to 19
vwsel0 wsel0_src 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s2} {vdd} {s2+tr} 0 {s12} 0 {s12+tr} {vdd} {s13} {vdd} {s13+tr} 0)
vwsel1 wsel1_src 0 pwl(0 0 {s2} 0 {s2+tr} {vdd} {s3} {vdd} {s3+tr} 0 {s13} 0 {s13+tr} {vdd} {s14} {vdd} {s14+tr} 0)
vwsel2 wsel2_src 0 pwl(0 0 {s3} 0 {s3+tr} {vdd} {s4} {vdd} {s4+tr} 0 {s14} 0 {s14+tr} {vdd} {s15} {vdd} {s15+tr} 0)
vwsel3 wsel3_src 0 pwl(0 0 {s4} 0 {s4+tr} {vdd} {s5} {vdd} {s5+tr} 0 {s15} 0 {s15+tr} {vdd} {s16} {vdd} {s16+tr} 0)
vwsel4 wsel4_src 0 pwl(0 0 {s5} 0 {s5+tr} {vdd} {s6} {vdd} {s6+tr} 0 {s16} 0 {s16+tr} {vdd} {s17} {vdd} {s17+tr} 0)
vwsel5 wsel5_src 0 pwl(0 0 {s6} 0 {s6+tr} {vdd} {s7} {vdd} {s7+tr} 0 {s17} 0 {s17+tr} {vdd} {s18} {vdd} {s18+tr} 0)
vwsel6 wsel6_src 0 pwl(0 0 {s7} 0 {s7+tr} {vdd} {s8} {vdd} {s8+tr} 0 {s18} 0 {s18+tr} {vdd} {s19} {vdd} {s19+tr} 0)
vwsel7 wsel7_src 0 pwl(0 0 {s8} 0 {s8+tr} {vdd} {s9} {vdd} {s9+tr} 0 {s19} 0 {s19+tr} {vdd} {s20} {vdd} {s20+tr} 0)
xdwsel0 wsel0_src wsel0 vddg 0 drive_one
xdwsel1 wsel1_src wsel1 vddg 0 drive_one
xdwsel2 wsel2_src wsel2 vddg 0 drive_one
xdwsel3 wsel3_src wsel3 vddg 0 drive_one
xdwsel4 wsel4_src wsel4 vddg 0 drive_one
xdwsel5 wsel5_src wsel5 vddg 0 drive_one
xdwsel6 wsel6_src wsel6 vddg 0 drive_one
xdwsel7 wsel7_src wsel7 vddg 0 drive_one

* Write data: the pattern 0xA5 (row 0 first: 1 0 1 0 0 1 0 1), then its complement
vwbit wbit_src 0 pwl(0 0 {s1} 0 {s1+tr} {vdd} {s2} {vdd} {s2+tr} 0 {s3} 0 {s3+tr} {vdd}
+ {s4} {vdd} {s4+tr} 0 {s6} 0 {s6+tr} {vdd} {s7} {vdd} {s7+tr} 0 {s8} 0 {s8+tr} {vdd}
+ {s12} {vdd} {s12+tr} 0 {s13} 0 {s13+tr} {vdd} {s14} {vdd} {s14+tr} 0 {s15} 0 {s15+tr} {vdd}
+ {s17} {vdd} {s17+tr} 0 {s18} 0 {s18+tr} {vdd} {s19} {vdd} {s19+tr} 0)
xdwbit wbit_src wbit vddg 0 drive

* Activations rise after the first pattern and stay high. row_en rises half a period after
* them, as the plates do in a conversion, and falls for the second pattern.
.param h=3.125n
va a_src 0 pwl(0 0 {s9} 0 {s9+tr} {vdd})
xda0 a_src a0 vddg 0 drive
xda1 a_src a1 vddg 0 drive
xda2 a_src a2 vddg 0 drive
xda3 a_src a3 vddg 0 drive
xda4 a_src a4 vddg 0 drive
xda5 a_src a5 vddg 0 drive
xda6 a_src a6 vddg 0 drive
xda7 a_src a7 vddg 0 drive
vrow_en row_en_src 0 pwl(0 0 {s9+h} 0 {s9+h+tr} {vdd} {s11} {vdd} {s11+tr} 0 {s20+h} 0 {s20+h+tr} {vdd})
xdrow_en row_en_src row_en vddg 0 drive_eight

* Clamp gate held low from a buffer on the always-on rail
vpd pd_src 0 0
xdpd pd_src pd_hold vaon 0 drive

* Bank under test, each row plate loaded by one MIM unit and its wire to the core
xrows a0 a1 a2 a3 a4 a5 a6 a7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wbit clk row_en pd_hold
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vaon vddg 0 pavic_rows
xunit0 0 bp0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit1 0 bp1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit2 0 bp2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit3 0 bp3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit4 0 bp4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit5 0 bp5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit6 0 bp6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xunit7 0 bp7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
cwire0 bp0 0 4f
cwire1 bp1 0 4f
cwire2 bp2 0 4f
cwire3 bp3 0 4f
cwire4 bp4 0 4f
cwire5 bp5 0 4f
cwire6 bp6 0 4f
cwire7 bp7 0 4f

* Every cell starts holding the complement of the first pattern, so every write flips its cell
.ic v(xrows.xslice0.q)=0 v(xrows.xslice0.qb)={vaon}
.ic v(xrows.xslice1.q)={vaon} v(xrows.xslice1.qb)=0
.ic v(xrows.xslice2.q)=0 v(xrows.xslice2.qb)={vaon}
.ic v(xrows.xslice3.q)={vaon} v(xrows.xslice3.qb)=0
.ic v(xrows.xslice4.q)={vaon} v(xrows.xslice4.qb)=0
.ic v(xrows.xslice5.q)=0 v(xrows.xslice5.qb)={vaon}
.ic v(xrows.xslice6.q)={vaon} v(xrows.xslice6.qb)=0
.ic v(xrows.xslice7.q)=0 v(xrows.xslice7.qb)={vaon}

.control
save v(vddg) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7)
tran 20p 141n

* Read both patterns just before the edge two periods after row_en rises
compose first values 1 0 1 0 0 1 0 1
let second = 1 - first
let bit_errors = 0

* Count a read as right only within 10% of its rail. A measure that fails leaves the
* mid-rail value set before it, which counts as wrong.
let rail = 0
meas tran rail find v(vddg) at=70n
if (rail lt 1.5) or (rail gt 2.1)
  echo rows: the gated rail reads $&rail V, so every bit counts as wrong
  let bit_errors = 16
end
foreach read 1 2
  if $read = 1
    set at = 71.7n
    let want = first
  else
    set at = 140.45n
    let want = second
  end
  foreach k 0 1 2 3 4 5 6 7
    let level = rail / 2
    meas tran level find v(bp$k) at=$at
    let bit = want[$k]
    let wrong = (bit and (level lt 0.9 * rail)) or (not bit and (level gt 0.1 * rail))
    let bit_errors = bit_errors + wrong
    echo rows: read $read row $k wants $&bit, bp $&level V
  end
end
print bit_errors
.endc
.end
