* @TITLE@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=@TRTOL@ abstol=@ABSTOL@
.param vdd=@VDD@ cload=@LOAD_FIRST@ hold=@HOLD_FIRST@
+ delay1=0 spacing1=@SPACING_FIRST@ delay2=0 spacing2=@SPACING_FIRST@ gridshift=1

* SUPPLIES AND INPUTS
vvdd vdd 0 pwl(0 0 @VDD_RAMP@ {vdd})
vvss vss 0 0
@SOURCES@

* CELL AND LOAD
xdut @PORTS@ @CELL@
cload @OUTPUT@ load {cload}
vload load 0 0
@SAVES@

* STEP GRIDS
* Every PWL corner is a breakpoint, so these idle sources bound the step
* around each measured input crossing and output edge, while the maximum
* step elsewhere stays coarse.
@INPUT_GRID@
vgridout gridout 0 pwl(0 0 @OUTPUT_GRID@)
rgridout gridout 0 1k

.control
set wr_singlescale
set wr_vecnames
let hold = @HOLD_FIRST@
let delay1 = 0
let spacing1 = @SPACING_FIRST@
let delay2 = 0
let spacing2 = @SPACING_FIRST@
let tstop = 0
let tstart = 0
let first = 0
let second = 0
let span = 0
let load_before = 0
let fall_delay_before = 0
let fall_slew_before = 0
let rise_delay_before = 0
let rise_slew_before = 0
let span_next = 0

* Point -1 is a coarse run at the lightest load with the grids shifted past
* its end; it only places the grids and sets the hold of point 0, and writes
* no data.
* The trailing 0 keeps a single load a vector; ngspice will not index a
* scalar.
compose loads values @LOADS@ 0
let count = length(loads) - 1
let point = -1
while point < count
  let coarse = 0
  let cl = loads[0]
  if point < 0
    let coarse = 1
  else
    let cl = loads[point]
  end
  alterparam cload = $&cl
  alterparam gridshift = $&coarse
  let tries = 0
  let again = 1
  while again > 0
    alterparam hold = $&hold
    alterparam delay1 = $&delay1
    alterparam spacing1 = $&spacing1
    alterparam delay2 = $&delay2
    alterparam spacing2 = $&spacing2
    reset
    let tstop = @STOP_CONST@ + @STOP_HOLDS@ * hold
    let tstart = @START_CONST@ + @START_HOLDS@ * hold
    if coarse > 0
      tran @TSTEP@ $&tstop $&tstart @TMAX_COARSE@ uic
    else
      tran @TSTEP@ $&tstop $&tstart @TMAX@ uic
    end
    rusage tranpoints
    let first = @FIRST_CONST@ + @FIRST_HOLDS@ * hold
    let second = @SECOND_CONST@ + @SECOND_HOLDS@ * hold
    meas tran fall_delay trig v(@INPUT1@) val=@IN_MID1@ @INPUT_EDGE1@=1 td=$&first targ v(@OUTPUT@) val=@OUT_MID_FALL@ fall=1 td=$&first
    meas tran fall_upper when v(@OUTPUT@)=@FALL_UPPER@ fall=1 td=$&first
    meas tran fall_lower when v(@OUTPUT@)=@FALL_LOWER@ fall=1 td=$&first
    meas tran rise_delay trig v(@INPUT2@) val=@IN_MID2@ @INPUT_EDGE2@=1 td=$&second targ v(@OUTPUT@) val=@OUT_MID_RISE@ rise=1 td=$&second
    meas tran rise_lower when v(@OUTPUT@)=@RISE_LOWER@ rise=1 td=$&second
    meas tran rise_upper when v(@OUTPUT@)=@RISE_UPPER@ rise=1 td=$&second
    let fall_slew = fall_lower - fall_upper
    let rise_slew = rise_upper - rise_lower

    * GRID CHECK
    * An output edge outside its grid is run again once, with grids placed
    * from this run.
    let first_mid = @FIRST_MID_CONST@ + @FIRST_MID_HOLDS@ * hold
    let second_mid = @SECOND_MID_CONST@ + @SECOND_MID_HOLDS@ * hold
    let window1_low = first_mid + delay1 - @HALF_COUNT@ * spacing1
    let window1_high = first_mid + delay1 + @HALF_COUNT@ * spacing1
    let window2_low = second_mid + delay2 - @HALF_COUNT@ * spacing2
    let window2_high = second_mid + delay2 + @HALF_COUNT@ * spacing2
    let again = 0
    if coarse < 1
      if (fall_upper < window1_low) | (fall_lower > window1_high) | (rise_lower < window2_low) | (rise_upper > window2_high)
        if tries < 1
          let again = 1
          let delay1 = fall_delay
          let spacing1 = fall_slew / @SLEW_DIVISOR@
          let delay2 = rise_delay
          let spacing2 = rise_slew / @SLEW_DIVISOR@
        end
      end
    end
    let tries = tries + 1
  end
  if coarse < 1
    echo "mercs point $&point cload=$&cl hold=$&hold tries=$&tries window1=$&window1_low,$&window1_high window2=$&window2_low,$&window2_high"
    wrdata point_$&point @VECTORS@ v(@OUTPUT@) i(vload)
  end

  * HOLD AND GRIDS OF THE NEXT POINT
  * Delay and transition are extrapolated linearly in load from the last
  * two real points; the first real point takes the coarse run's values.
  * The hold covers the extrapolated span too, for loads far apart.
  let span = fall_delay + fall_slew
  if rise_delay + rise_slew > span
    let span = rise_delay + rise_slew
  end
  let hold = @HOLD_FACTOR@ * span
  if hold < @HOLD_MIN@
    let hold = @HOLD_MIN@
  end
  let fall_delay_next = fall_delay
  let fall_slew_next = fall_slew
  let rise_delay_next = rise_delay
  let rise_slew_next = rise_slew
  if (load_before > 0) & (point + 1 < count)
    let ratio = (loads[point + 1] - cl) / (cl - load_before)
    let fall_delay_next = fall_delay + ratio * (fall_delay - fall_delay_before)
    let fall_slew_next = fall_slew + ratio * (fall_slew - fall_slew_before)
    let rise_delay_next = rise_delay + ratio * (rise_delay - rise_delay_before)
    let rise_slew_next = rise_slew + ratio * (rise_slew - rise_slew_before)
  end
  let span_next = fall_delay_next + fall_slew_next
  if rise_delay_next + rise_slew_next > span_next
    let span_next = rise_delay_next + rise_slew_next
  end
  if @HOLD_NEXT_FACTOR@ * span_next > hold
    let hold = @HOLD_NEXT_FACTOR@ * span_next
  end
  let delay1 = fall_delay_next
  let spacing1 = fall_slew_next / @SLEW_DIVISOR@
  let delay2 = rise_delay_next
  let spacing2 = rise_slew_next / @SLEW_DIVISOR@
  if coarse < 1
    let load_before = cl
    let fall_delay_before = fall_delay
    let fall_slew_before = fall_slew
    let rise_delay_before = rise_delay
    let rise_slew_before = rise_slew
  end
  let point = point + 1
  destroy all
end
echo "mercs done"
.endc
.end
