* @TITLE@
.include "@MODELS@"
.temp @TEMP@

* RAILS
* Gate, source and bulk sit at the source rail, so the device stays off over
* the whole drain swing. The Miller current of the thesis' inverter flows
* before the device turns on, and the bulk then sees the junction alone.
vs s 0 @RAIL@
vd d 0 pwl(0 0 @UP@ 0 @UP_END@ @VDD@ @DOWN@ @VDD@ @DOWN_END@ 0)

* DEVICES
@DEVICES@

.control
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata capacitance v(d) @VECTORS@
echo "mercs done"
.endc
.end
