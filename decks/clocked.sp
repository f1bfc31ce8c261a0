* @TITLE@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=@TRTOL@ abstol=@ABSTOL@
.param vdd=@VDD@ hold=@STATE_HOLD@

* STATE RUN
* Power-up, the setting edges and both measured edges, once, at the lightest
* load and a long hold, without step grids. The node voltages before each
* measured edge start that edge's runs, and its delays and transitions place
* the first point's grids.
vvdd vdd 0 pwl(0 0 @VDD_RAMP@ {vdd})
vvss vss 0 0
@STATE_SOURCES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ load @LOAD_FIRST@
vload load 0 0
.save @STATE_SAVES@

.control
set wr_singlescale
set wr_vecnames
let hold = 0
let delay_fall = 0
let spacing_fall = 0
let delay_rise = 0
let spacing_rise = 0
let kept_delay_fall = 0
let kept_slew_fall = 0
let kept_delay_rise = 0
let kept_slew_rise = 0
let fall_low = 0
let fall_high = 0
let rise_low = 0
let rise_high = 0
let tries_fall = 0
let tries_rise = 0
let tries = 0
let again = 0
let tstop = 0
let edge_time = 0
let mid = 0
let cl = 0
let span = 0
let span_next = 0
let ratio = 0
let load_before = 0
let fall_delay_before = 0
let fall_slew_before = 0
let rise_delay_before = 0
let rise_slew_before = 0
let fall_delay_next = 0
let fall_slew_next = 0
let rise_delay_next = 0
let rise_slew_next = 0

* STATE
* The stops fall in the settled stretch before each measured edge; the
* node voltages written there hold every node of the circuit and none of
* the devices' internal nodes.
stop when time > @FALL_SAVE@
tran @TSTEP@ @STATE_STOP@ 0 @STATE_TMAX@ uic
wrnodev fall.ic
delete all
stop when time > @RISE_SAVE@
resume
wrnodev rise.ic
delete all
resume
rusage tranpoints
meas tran fall_delay trig v(@INPUT1@) val=@IN_MID1@ @INPUT_EDGE1@=1 td=@STATE_FIRST@ targ v(@OUTPUT@) val=@OUT_MID_FALL@ fall=1 td=@STATE_FIRST@
meas tran fall_start when v(@OUTPUT@)=@FALL_UPPER@ fall=1 td=@STATE_FIRST@
meas tran fall_end when v(@OUTPUT@)=@FALL_LOWER@ fall=1 td=@STATE_FIRST@
meas tran rise_delay trig v(@INPUT2@) val=@IN_MID2@ @INPUT_EDGE2@=1 td=@STATE_SECOND@ targ v(@OUTPUT@) val=@OUT_MID_RISE@ rise=1 td=@STATE_SECOND@
meas tran rise_start when v(@OUTPUT@)=@RISE_LOWER@ rise=1 td=@STATE_SECOND@
meas tran rise_end when v(@OUTPUT@)=@RISE_UPPER@ rise=1 td=@STATE_SECOND@
let kept_delay_fall = fall_delay
let kept_slew_fall = fall_end - fall_start
let kept_delay_rise = rise_delay
let kept_slew_rise = rise_end - rise_start
destroy all

* EDGE CIRCUITS
* Each measured edge runs on its own circuit, started from its saved state.
* Circuit 2 is the fall's and circuit 1 the rise's, the last one read being
* number 1. Their sources and grids are rewritten by alter before each run,
* because a reset would reload the circuits.
source fall.cir
source rise.cir

* Point -1 only takes the state run's figures at the lightest load.
* The trailing 0 keeps a single load a vector; ngspice will not index a
* scalar.
compose loads values @LOADS@ 0
let count = length(loads) - 1
let point = -1
let cl = loads[0]
while point < count
  if point > -1
    let cl = loads[point]
@FALL_RUN@
@RISE_RUN@
    let tries = tries_fall
    if tries_rise > tries
      let tries = tries_rise
    end
    echo "mercs point $&point cload=$&cl hold=$&hold tries=$&tries window1=$&fall_low,$&fall_high window2=$&rise_low,$&rise_high"
  end

  * HOLD AND GRIDS OF THE NEXT POINT
  * Delay and transition are extrapolated linearly in load from the last
  * two real points; the first real point takes the state run's values.
  * The hold covers the extrapolated span too, for loads far apart.
  let span = kept_delay_fall + kept_slew_fall
  if kept_delay_rise + kept_slew_rise > span
    let span = kept_delay_rise + kept_slew_rise
  end
  let hold = @HOLD_FACTOR@ * span
  if hold < @HOLD_MIN@
    let hold = @HOLD_MIN@
  end
  let fall_delay_next = kept_delay_fall
  let fall_slew_next = kept_slew_fall
  let rise_delay_next = kept_delay_rise
  let rise_slew_next = kept_slew_rise
  if (load_before > 0) & (point + 1 < count)
    let ratio = (loads[point + 1] - cl) / (cl - load_before)
    let fall_delay_next = kept_delay_fall + ratio * (kept_delay_fall - fall_delay_before)
    let fall_slew_next = kept_slew_fall + ratio * (kept_slew_fall - fall_slew_before)
    let rise_delay_next = kept_delay_rise + ratio * (kept_delay_rise - rise_delay_before)
    let rise_slew_next = kept_slew_rise + ratio * (kept_slew_rise - rise_slew_before)
  end
  let span_next = fall_delay_next + fall_slew_next
  if rise_delay_next + rise_slew_next > span_next
    let span_next = rise_delay_next + rise_slew_next
  end
  if @HOLD_NEXT_FACTOR@ * span_next > hold
    let hold = @HOLD_NEXT_FACTOR@ * span_next
  end
  let delay_fall = fall_delay_next
  let spacing_fall = fall_slew_next / @SLEW_DIVISOR@
  let delay_rise = rise_delay_next
  let spacing_rise = rise_slew_next / @SLEW_DIVISOR@
  if point > -1
    let load_before = cl
    let fall_delay_before = kept_delay_fall
    let fall_slew_before = kept_slew_fall
    let rise_delay_before = kept_delay_rise
    let rise_slew_before = kept_slew_rise
  end
  let point = point + 1
end

* A circuit's timepoints add up over its runs.
setcirc 2
rusage tranpoints
setcirc 1
rusage tranpoints
echo "mercs done"
.endc
.end
