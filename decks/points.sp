* @TITLE@, @NAME@ edge from its saved state
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=@TRTOL@ abstol=@ABSTOL@ noinit

* SUPPLIES AND INPUTS
* The control block rewrites every PWL source of this circuit before each
* run, from the point's hold and expected delay and transition; the values
* here are those of the state run's hold, @STATE_HOLD@ s.
vvdd vdd 0 @VDD@
vvss vss 0 0
@SOURCES@

* CELL AND LOAD
xdut @PORTS@ @CELL@
cload @OUTPUT@ load @LOAD_FIRST@
vload load 0 0
.save @SAVES@

* STEP GRIDS
* Every PWL corner is a breakpoint, so these idle sources bound the step
* around the input crossing of a slow ramp and around the output edge,
* while the maximum step elsewhere stays coarse.
@INPUT_GRID@
vgridout gridout 0 @OUTPUT_GRID@
rgridout gridout 0 1k

* SAVED STATE
.include "@STATE@"
.end
