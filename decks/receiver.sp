* @TITLE@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=@ABSTOL@
.param vdd=@VDD@

* SUPPLIES AND INPUTS
vvdd vdd 0 pwl(0 0 @VDD_RAMP@ {vdd})
vvss vss 0 0
@SOURCES@

* CELL
xdut @PORTS@ @CELL@

* STEP GRID
@GRID@

.control
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
wrdata receiver @VECTORS@
* MEASURES
echo "mercs done"
.endc
.end
