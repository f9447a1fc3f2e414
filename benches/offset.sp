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

* Search both trials at once on a 1/128-step grid inside +-5/16 step, with cmp read 0.1 ns
* before the sampling edge. A trip beyond 5/16 ends in the outer cell and reads 0.309 step,
* so it still fails the 0.3-step limit. Every pass guesses each trip from x1 - x2 just before
* the latch fires and tests an edge of the guessed cell, so the decisions alone still place
* the trip. See "Offset bench search" in doc/design_notes.rst.
set lo1 = -0.3125
set hi1 = 0.3125
set lo2 = -0.3125
set hi2 = 0.3125
set done1 = 0
set done2 = 0
set mid1 = 0
set mid2 = 0
set guess1 = 0
set guess2 = 0
set prev_u1 = 0
set prev_u2 = 0
set prev_eff1 = 9
set prev_eff2 = 9

* The zero of x1 - x2 lies above the trip by a median of 0.7 to 0.9 grid step in trial 2 at
* tt, ff and sf, so trial 2 starts with a bias of 0.6 grid step. Each decision that
* contradicts a guess moves the bias by one grid step, doubled while it keeps going the same way.
set bias1 = 0
set bias2 = 0.0046875
set kick1 = 0.0078125
set kick2 = 0.0078125
set turn1 = 0
set turn2 = 0
set far1 = 0
set polarity_errors = 0
set weak_reads = 0
set pass = 0
repeat 12
  if $done1 = 0 | $done2 = 0

    * Step the test plate with alter, because a reset would parse the whole deck again
    let rest = 0.5 * $supply
    let in1 = (0.5 + $mid1) * $supply
    let in2 = (0.5 + $mid2) * $supply
    alter @vin[pwl] = [ 0 $&rest 22.36n $&rest 22.44n $&in1 28.61n $&in1 28.69n $&rest 47.36n $&rest 47.44n $&in2 ]

    * Stop after trial 1 once trial 2 is found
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
    let half = 0.5 * rail
    set half = "$&half"
    let xdiff = v(x1) - v(xcore.x1.x2)
    meas tran clock1 when v(xcore.x1.ck)=$half rise=1 td=25n
    let late = clock1 - 50p
    let early = clock1 - 300p
    meas tran late1 find xdiff at=$&late
    meas tran early1 find xdiff at=$&early
    if $done2 = 0
      meas tran before2 find v(cmp) at=47.4n
      meas tran read2 find v(cmp) at=53.65n
      meas tran clock2 when v(xcore.x1.ck)=$half rise=1 td=50n
      let late = clock2 - 50p
      let early = clock2 - 300p
      meas tran late2 find xdiff at=$&late
      meas tran early2 find xdiff at=$&early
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

      * Take the slope of x1 - x2 near the trip from the supply. It is about -4.5 V per step at
      * 1.62 and 1.8 V and -2.65 at ff's 1.98 V.
      set nominal = -4.5
      if rail > 1.9
        set nominal = -2.8
      end
    else
      if abs($mid1) > $far1
        let far = abs($mid1)
        set far1 = "$&far"
        let step = abs(fg_strobe - $fg_zero) / abs($mid1)
        set step = "$&step"
      end
    end

    * Keep the part of trial 1 that holds the trip, and correct the bias of a wrong guess.
    * Comparisons go in if, because > and < in let redirect the output.
    if $done1 = 0
      if read1 > 0.5 * rail
        set hi1 = $mid1
        let wrong = $guess1 gt $mid1
        let turn = 1
      else
        set lo1 = $mid1
        let wrong = $guess1 lt $mid1
        let turn = -1
      end
      if $pass > 0
        if wrong
          if turn * $turn1 < 0
            set kick1 = 0.0078125
          end
          let bias = $bias1 + turn * $kick1
          let kick = 2 * $kick1
          set bias1 = "$&bias"
          set kick1 = "$&kick"
          set turn1 = "$&turn"
        end
      end

      * Guess the trip from x1 - x2, extrapolated 0.375 ns ahead for the slow recovery of x2.
      * The slope comes from the last two passes when they lie within four grid steps of each
      * other inside the linear range, because a longer chord is flattened by saturation.
      let eff = late1 + 1.5 * (late1 - early1)
      let slope = $nominal
      if abs(eff) < 0.4 & abs($prev_eff1) < 0.4 & abs($mid1 - $prev_u1) > 0.0078 & abs($mid1 - $prev_u1) < 0.032
        let slope = (eff - $prev_eff1) / ($mid1 - $prev_u1)
      end
      if slope > -1.5
        let slope = -1.5
      end
      if slope < -8
        let slope = -8
      end
      let guess = $mid1 - eff / slope - $bias1
      set guess1 = "$&guess"
      set prev_eff1 = "$&eff"
      set prev_u1 = "$mid1"
    end

    * Trial 2 likewise
    if $done2 = 0
      if read2 > 0.5 * rail
        set hi2 = $mid2
        let wrong = $guess2 gt $mid2
        let turn = 1
      else
        set lo2 = $mid2
        let wrong = $guess2 lt $mid2
        let turn = -1
      end
      if $pass > 0
        if wrong
          if turn * $turn2 < 0
            set kick2 = 0.0078125
          end
          let bias = $bias2 + turn * $kick2
          let kick = 2 * $kick2
          set bias2 = "$&bias"
          set kick2 = "$&kick"
          set turn2 = "$&turn"
        end
      end
      let eff = late2 + 1.5 * (late2 - early2)
      let slope = $nominal
      if abs(eff) < 0.4 & abs($prev_eff2) < 0.4 & abs($mid2 - $prev_u2) > 0.0078 & abs($mid2 - $prev_u2) < 0.032
        let slope = (eff - $prev_eff2) / ($mid2 - $prev_u2)
      end
      if slope > -1.5
        let slope = -1.5
      end
      if slope < -8
        let slope = -8
      end
      let guess = $mid2 - eff / slope - $bias2
      set guess2 = "$&guess"
      set prev_eff2 = "$&eff"
      set prev_u2 = "$mid2"
    end
    echo offset: guesses $guess1 $guess2

    * Close each trial at one grid step
    if $hi1 - $lo1 < 0.008
      set done1 = 1
    end
    if $hi2 - $lo2 < 0.008
      set done2 = 1
    end
    let next = $pass + 1
    set pass = "$&next"

    * Pick the next input of trial 1: the untested edge of the guessed cell, a step in from
    * the bracket's edge when the guess lies outside it, or the middle after six passes
    let g = min(max($guess1, $lo1 + 0.00390625), $hi1 - 0.00390625)
    let low_edge = floor(g * 128) / 128
    let high_edge = low_edge + 0.0078125
    let middle = floor(($lo1 + $hi1) * 64 + 0.5) / 128
    let pick = low_edge
    if low_edge < $lo1 + 1e-5
      let pick = high_edge
    else
      if high_edge < $hi1 - 1e-5 & g - low_edge > high_edge - g
        let pick = high_edge
      end
    end
    if $guess1 > $hi1 - 0.00390625
      let pick = max($hi1 - $kick1, middle)
    end
    if $guess1 < $lo1 + 0.00390625
      let pick = min($lo1 + $kick1, middle)
    end
    if $pass > 5
      let pick = middle
    end
    let pick = floor(pick * 128 + 0.5) / 128
    if $done1 = 0
      set mid1 = "$&pick"
    else
      let center = ($lo1 + $hi1) / 2
      set mid1 = "$&center"
    end

    * Pick the next input of trial 2 likewise
    let g = min(max($guess2, $lo2 + 0.00390625), $hi2 - 0.00390625)
    let low_edge = floor(g * 128) / 128
    let high_edge = low_edge + 0.0078125
    let middle = floor(($lo2 + $hi2) * 64 + 0.5) / 128
    let pick = low_edge
    if low_edge < $lo2 + 1e-5
      let pick = high_edge
    else
      if high_edge < $hi2 - 1e-5 & g - low_edge > high_edge - g
        let pick = high_edge
      end
    end
    if $guess2 > $hi2 - 0.00390625
      let pick = max($hi2 - $kick2, middle)
    end
    if $guess2 < $lo2 + 0.00390625
      let pick = min($lo2 + $kick2, middle)
    end
    if $pass > 5
      let pick = middle
    end
    let pick = floor(pick * 128 + 0.5) / 128
    if $done2 = 0
      set mid2 = "$&pick"
    else
      let center = ($lo2 + $hi2) / 2
      set mid2 = "$&center"
    end
  end
end

* Latch delay for inputs 0.05 step past each trip, rising in trial 1 and falling in trial 2.
* This pass runs with a 100 ps step cap, which takes a third off its time. Its inputs are far
* from the trips, and the interpolated crossings move the delay by up to about 60 ps.
let rest = 0.5 * $supply
let in1 = (0.5 + ($lo1 + $hi1) / 2 + 0.05) * $supply
let in2 = (0.5 + ($lo2 + $hi2) / 2 - 0.05) * $supply
alter @vin[pwl] = [ 0 $&rest 22.36n $&rest 22.44n $&in1 28.61n $&in1 28.69n $&rest 47.36n $&rest 47.44n $&in2 ]
tran 50p 53.7n 0 100p
let half = 0.5 * v(vddg)[0]
set half = "$&half"
meas tran delay_rise trig v(xcore.x1.ck) val=$half td=25n rise=1 targ v(cmp) val=$half td=25n rise=1
meas tran delay_fall trig v(xcore.x1.ck) val=$half td=50n rise=1 targ v(cmp) val=$half td=50n fall=1

* Print exact grid values, because the bracket's edges pass through six-digit strings
let error_after_low = (floor($lo1 * 128 + 0.5) + floor($hi1 * 128 + 0.5)) / 256
let error_after_high = (floor($lo2 * 128 + 0.5) + floor($hi2 * 128 + 0.5)) / 256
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
