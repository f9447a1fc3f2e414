PAVIC core comparator error after reset
.option num_threads=1
* Gear integration ran each sample 1.6 times faster than trapezoidal, and moved the error by
* 0.008 step, the same as halving trapezoidal's step did. Device bypass takes about 13% off
* each transient and moved single trips by up to 0.0012 step, less than the 1/128-step grid.
.option method=gear bypass=1
.include spice/pavic_column.spice

* Bench driver: source resistance into a kit buffer on the gated rail
.subckt drive in out vddg vss
rsrc in a 1k
xbuf a vss vss vddg vddg out sky130_fd_sc_hd__buf_2
.ends

* Gated rail
vsupply vdd 0 {vdd}
rrail vdd vddg 1

* Test inputs in steps, one for each trial. The search below rewrites these levels with alter.
.param u1=0 u2=0

* Clock, 160 MHz, rising edges at 3.75 + k*6.25 ns after the buffer
vclk clk_src 0 pulse(0 {vdd} 3.61n 80p 80p 3.045n 6.25n)
xdclk clk_src clk vddg 0 drive

* Reset opens at 10 ns, closes for one period at 28.75 ns and opens again at 35 ns
vrst rst_src 0 pwl(0 {vdd} 9.86n {vdd} 9.94n 0 28.61n 0 28.69n {vdd} 34.86n {vdd} 34.94n 0
+ 53.61n 0 53.69n {vdd})
xdrst rst_src rst vddg 0 drive

* First trial comes after a low decision: cb4 falls at 16.25 ns and returns at 22.5 ns.
* The control and offset plates have the column's own plate drivers, because a kit buffer
* alone is too slow for the drawn 16-unit plate and would show as comparator error.
vbig big_src 0 pwl(0 {vdd} 16.11n {vdd} 16.19n 0 22.36n 0 22.44n {vdd})
xdc4 big_src ctl4 vddg 0 drive
xplate4 ctl4 cb4 vddg 0 pavic_platedrv

* Second trial comes after a high decision: 15 rows rise at 41.25 ns and fall at 47.5 ns
vrows rows_src 0 pwl(0 0 41.11n 0 41.19n {vdd} 47.36n {vdd} 47.44n 0)
xdb1 rows_src bp1 vddg 0 drive
xdb2 rows_src bp2 vddg 0 drive
xdb3 rows_src bp3 vddg 0 drive
xdb4 rows_src bp4 vddg 0 drive
xdb5 rows_src bp5 vddg 0 drive
xdb6 rows_src bp6 vddg 0 drive
xdb7 rows_src bp7 vddg 0 drive
xdb8 rows_src bp8 vddg 0 drive
xdb9 rows_src bp9 vddg 0 drive
xdb10 rows_src bp10 vddg 0 drive
xdb11 rows_src bp11 vddg 0 drive
xdb12 rows_src bp12 vddg 0 drive
xdb13 rows_src bp13 vddg 0 drive
xdb14 rows_src bp14 vddg 0 drive
xdb15 rows_src bp15 vddg 0 drive

* Row 0 is the test input. It rests at mid-rail, so the trip can be approached from both
* sides, and moves by u1 or u2 of the rail at each trial edge.
vin in_src 0 pwl(0 {0.5*vdd} 22.36n {0.5*vdd} 22.44n {(0.5+u1)*vdd} 28.61n {(0.5+u1)*vdd}
+ 28.69n {0.5*vdd} 47.36n {0.5*vdd} 47.44n {(0.5+u2)*vdd})
rin in_src bp0 1k

* Other plates rest in their reset state
vlow low_src 0 0
vhigh high_src 0 {vdd}
xdob low_src ofs vddg 0 drive
xplate_ofs ofs ob vddg 0 pavic_platedrv
xdc0 high_src ctl0 vddg 0 drive
xplate0 ctl0 cb0 vddg 0 pavic_platedrv
xdc1 high_src ctl1 vddg 0 drive
xplate1 ctl1 cb1 vddg 0 pavic_platedrv
xdc2 high_src ctl2 vddg 0 drive
xplate2 ctl2 cb2 vddg 0 pavic_platedrv
xdc3 high_src ctl3 vddg 0 drive
xplate3 ctl3 cb3 vddg 0 pavic_platedrv

* Wiring from the drivers to the core
xwires bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ cb0 cb1 cb2 cb3 cb4 ob 0 pavic_wires_core

xcore bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ cb0 cb1 cb2 cb3 cb4 ob rst clk cmp fg x1 vddg 0 pavic_core

.control
save v(fg) v(cmp) v(vddg) v(x1) v(xcore.x1.x2) v(xcore.x1.ck)
let supply = @vsupply[dc]
set supply = "$&supply"

* Search both trials at once on a 1/128-step grid inside +-5/16 step, guessing each trip
* from x1 - x2 just before the latch fires
set lo1 = -0.3125
set hi1 = 0.3125
set lo2 = -0.3125
set hi2 = 0.3125
set done1 = 0
set done2 = 0
set mid1 = 0
set mid2 = 0
set bias1 = 0
set bias2 = 0
set kick1 = 0.0078125
set kick2 = 0.0078125
set guess1 = 0
set guess2 = 0
set prev_u1 = 0
set prev_u2 = 0
set prev_eff1 = 9
set prev_eff2 = 9
set far1 = 0
set polarity_errors = 0
set weak_reads = 0
set pass = 0
repeat 12
  if $done1 = 0 | $done2 = 0

    let rest = 0.5 * $supply
    let in1 = (0.5 + $mid1) * $supply
    let in2 = (0.5 + $mid2) * $supply
    alter @vin[pwl] = [ 0 $&rest 22.36n $&rest 22.44n $&in1 28.61n $&in1 28.69n $&rest 47.36n $&rest 47.44n $&in2 ]

    if $done2 = 1
      tran 50p 28.7n
    else
      tran 50p 53.7n
    end
    meas tran before1 find v(cmp) at=22.4n
    meas tran read1 find v(cmp) at=28.65n
    meas tran trip find v(fg) at=9.9n
    meas tran fg_strobe find v(fg) at=26.3n
    meas tran rail find v(vddg) at=9.9n
    let halfv = 0.5 * rail
    set half = "$&halfv"
    let xdiff = v(x1) - v(xcore.x1.x2)
    meas tran ck1 when v(xcore.x1.ck)=$half rise=1 td=25n
    let t_late = ck1 - 50p
    let t_early = ck1 - 300p
    meas tran late1 find xdiff at=$&t_late
    meas tran early1 find xdiff at=$&t_early
    if $done2 = 0
      meas tran before2 find v(cmp) at=47.4n
      meas tran read2 find v(cmp) at=53.65n
      meas tran ck2 when v(xcore.x1.ck)=$half rise=1 td=50n
      let t_late = ck2 - 50p
      let t_early = ck2 - 300p
      meas tran late2 find xdiff at=$&t_late
      meas tran early2 find xdiff at=$&t_early
      echo offset: pass $pass u1 = $mid1 cmp $&read1, u2 = $mid2 cmp $&read2
    else
      echo offset: pass $pass u1 = $mid1 cmp $&read1
    end

    * Check the decision before each trial and the level of each read
    if before1 > 0.5 * rail
      set polarity_errors = 1
    end
    if $done2 = 0
      if before2 < 0.5 * rail
        set polarity_errors = 1
      end
    end
    if $done1 = 0
      if abs(read1 - 0.5 * rail) < 0.3 * rail
        set weak_reads = 1
      end
    end
    if $done2 = 0
      if abs(read2 - 0.5 * rail) < 0.3 * rail
        set weak_reads = 1
      end
    end

    * Take the step size from pass 0 and the trial-1 input farthest from 0
    if $pass = 0
      set fg_zero = "$&fg_strobe"
      set trip_v = "$&trip"
    else
      if abs($mid1) > $far1
        set far1 = "$mid1"
        let step = abs(fg_strobe - $fg_zero) / abs($mid1)
        set step = "$&step"
      end
    end

    * Trial 1: keep the part that holds the trip, then guess it from x1 - x2
    if $done1 = 0
      if read1 > 0.5 * rail
        set hi1 = $mid1
        let wrong = $guess1 gt $mid1
      else
        set lo1 = $mid1
        let wrong = $guess1 lt $mid1
      end
      if $pass > 0
        if wrong
          if read1 > 0.5 * rail
            let bias = $bias1 + $kick1
          else
            let bias = $bias1 - $kick1
          end
          let kick = 2 * $kick1
          set bias1 = "$&bias"
          set kick1 = "$&kick"
        end
      end
      let eff = late1 + 1.5 * (late1 - early1)
      let slope = -4.8
      if abs(eff) < 0.4 & abs($prev_eff1) < 0.4 & abs($mid1 - $prev_u1) > 0.01
        let slope = (eff - $prev_eff1) / ($mid1 - $prev_u1)
      end
      if slope > -3
        let slope = -3
      end
      if slope < -7
        let slope = -7
      end
      let guess = $mid1 - eff / slope - $bias1
      set guess1 = "$&guess"
      set prev_eff1 = "$&eff"
      set prev_u1 = "$mid1"
      let lo = $lo1
      let hi = $hi1
      echo offset: trial 1 eff $&eff slope $&slope bias $bias1 guess $&guess
    end

    * Trial 2 likewise
    if $done2 = 0
      if read2 > 0.5 * rail
        set hi2 = $mid2
        let wrong = $guess2 gt $mid2
      else
        set lo2 = $mid2
        let wrong = $guess2 lt $mid2
      end
      if $pass > 0
        if wrong
          if read2 > 0.5 * rail
            let bias = $bias2 + $kick2
          else
            let bias = $bias2 - $kick2
          end
          let kick = 2 * $kick2
          set bias2 = "$&bias"
          set kick2 = "$&kick"
        end
      end
      let eff = late2 + 1.5 * (late2 - early2)
      let slope = -4.8
      if abs(eff) < 0.4 & abs($prev_eff2) < 0.4 & abs($mid2 - $prev_u2) > 0.01
        let slope = (eff - $prev_eff2) / ($mid2 - $prev_u2)
      end
      if slope > -3
        let slope = -3
      end
      if slope < -7
        let slope = -7
      end
      let guess = $mid2 - eff / slope - $bias2
      set guess2 = "$&guess"
      set prev_eff2 = "$&eff"
      set prev_u2 = "$mid2"
      echo offset: trial 2 eff $&eff slope $&slope bias $bias2 guess $&guess
    end

    * Close each trial at one grid step
    if $hi1 - $lo1 < 0.008
      set done1 = 1
    end
    if $hi2 - $lo2 < 0.008
      set done2 = 1
    end

    * Pick the next input of each trial: an edge of the guessed cell inside the bracket,
    * or the middle of the bracket after six passes
    let next = $pass + 1
    set pass = "$&next"
    let g = min(max($guess1, $lo1 + 0.00390625), $hi1 - 0.00390625)
    let low_edge = floor(g * 128) / 128
    let high_edge = low_edge + 0.0078125
    let pick = low_edge
    if low_edge < $lo1 + 1e-6
      let pick = high_edge
    else
      if high_edge < $hi1 - 1e-6 & g - low_edge > high_edge - g
        let pick = high_edge
      end
    end
    if $pass > 5
      let pick = floor(($lo1 + $hi1) * 64 + 0.5) / 128
    end
    if $done1 = 0
      set mid1 = "$&pick"
    else
      let center = ($lo1 + $hi1) / 2
      set mid1 = "$&center"
    end
    let g = min(max($guess2, $lo2 + 0.00390625), $hi2 - 0.00390625)
    let low_edge = floor(g * 128) / 128
    let high_edge = low_edge + 0.0078125
    let pick = low_edge
    if low_edge < $lo2 + 1e-6
      let pick = high_edge
    else
      if high_edge < $hi2 - 1e-6 & g - low_edge > high_edge - g
        let pick = high_edge
      end
    end
    if $pass > 5
      let pick = floor(($lo2 + $hi2) * 64 + 0.5) / 128
    end
    if $done2 = 0
      set mid2 = "$&pick"
    else
      let center = ($lo2 + $hi2) / 2
      set mid2 = "$&center"
    end
  end
end

* Latch delay for inputs 0.05 step past each trip, rising in trial 1 and falling in trial 2
let rest = 0.5 * $supply
let in1 = (0.5 + ($lo1 + $hi1) / 2 + 0.05) * $supply
let in2 = (0.5 + ($lo2 + $hi2) / 2 - 0.05) * $supply
alter @vin[pwl] = [ 0 $&rest 22.36n $&rest 22.44n $&in1 28.61n $&in1 28.69n $&rest 47.36n $&rest 47.44n $&in2 ]
tran 50p 53.7n 0 100p
let half = 0.5 * v(vddg)[0]
set half = "$&half"
meas tran delay_rise trig v(xcore.x1.ck) val=$half td=25n rise=1 targ v(cmp) val=$half td=25n rise=1
meas tran delay_fall trig v(xcore.x1.ck) val=$half td=50n rise=1 targ v(cmp) val=$half td=50n fall=1

let error_after_low = ($lo1 + $hi1) / 2
let error_after_high = ($lo2 + $hi2) / 2
let error_lsb = max(abs(error_after_low), abs(error_after_high))

* Report a search that did not close as beyond the limit
if $done1 = 0 | $done2 = 0
  echo offset: search did not close within twelve passes
  let error_lsb = 1
end
let trip_v = $trip_v
let step_mv = 1000 * $step
let cmp_delay_ns = max(delay_rise, delay_fall) * 1e9
let polarity_errors = $polarity_errors
let weak_reads = $weak_reads
print error_after_low error_after_high error_lsb
print trip_v step_mv cmp_delay_ns polarity_errors weak_reads
.endc
.end
