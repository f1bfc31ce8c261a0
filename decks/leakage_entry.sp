* @TITLE@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=@ABSTOL@
.param vdd=@VDD@

* SUPPLIES AND INPUTS
* The state is entered by the cell's own inputs from power-up; only the end
* of the run is kept, as the start of the settled run.
vvdd vdd 0 pwl(0 0 @VDD_RAMP@ {vdd})
vvss vss 0 0
@SOURCES@

* CELL
xdut @PORTS@ @CELL@

.control
set wr_singlescale
set wr_vecnames
stop after @POINTS@
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@ uic
wrdata entry all
echo "mercs done"
.endc
.end
