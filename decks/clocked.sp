* @TITLE@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.param vdd=@VDD@ cload=@LOAD_FIRST@ hold=@HOLD_FIRST@

* SUPPLIES AND INPUTS
vvdd vdd 0 pwl(0 0 @VDD_RAMP@ {vdd})
vvss vss 0 0
@SOURCES@

* CELL AND LOAD
xdut @PORTS@ @CELL@
cload @OUTPUT@ load {cload}
vload load 0 0

.control
set wr_singlescale
set wr_vecnames
let tmax = @TMAX_COARSE@
let hold = @HOLD_FIRST@
let tstop = 0
let tstart = 0
let span = 0

* The first pass is a coarse run at the lightest load; it only sets the
* step and hold of the first real point and its data file is overwritten.
foreach cl @LOADS@
  alterparam cload = $cl
  alterparam hold = $&hold
  reset
  let tstop = @STOP_CONST@ + @STOP_HOLDS@ * hold
  let tstart = @START_CONST@ + @START_HOLDS@ * hold
  tran @TSTEP@ $&tstop $&tstart $&tmax uic
  echo "mercs point cload=$cl hold=$&hold tmax=$&tmax"
  wrdata point_$cl v(@INPUT@) v(@OUTPUT@) i(vload)

  * STEP AND HOLD OF THE NEXT POINT
  meas tran fall_delay trig v(@INPUT@) val=@IN_MID@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@OUT_MID_FALL@ fall=1
  meas tran fall_slew trig v(@OUTPUT@) val=@FALL_UPPER@ fall=1 targ v(@OUTPUT@) val=@FALL_LOWER@ fall=1
  meas tran rise_delay trig v(@INPUT@) val=@IN_MID@ @INPUT_EDGE@=2 targ v(@OUTPUT@) val=@OUT_MID_RISE@ rise=1
  meas tran rise_slew trig v(@OUTPUT@) val=@RISE_LOWER@ rise=1 targ v(@OUTPUT@) val=@RISE_UPPER@ rise=1
  let span = fall_delay + fall_slew
  if rise_delay + rise_slew > span
    let span = rise_delay + rise_slew
  end
  let hold = @HOLD_FACTOR@ * span
  if hold < @HOLD_MIN@
    let hold = @HOLD_MIN@
  end
  let tmax = fall_slew / 20
  if rise_slew < fall_slew
    let tmax = rise_slew / 20
  end
  destroy all
end
echo "mercs done"
.endc
.end
