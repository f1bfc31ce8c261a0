* @TITLE@
.include "@MODELS@"
.temp @TEMP@

* BIAS
* For pmos both sources point from the device's source to its terminal, so
* the swept values are |VGS| and |VDS| for either type.
vgs @GATE_NODES@ 0
vds @DRAIN_NODES@ 0

* DEVICES
@DEVICES@

.control
set wr_singlescale
set wr_vecnames

* GRID
dc vds @VDS_START@ @VDD@ @VDS_STEP@ vgs @VGS_START@ @VDD@ @VGS_STEP@
let gate = @SIGN@*v(g)
let drain = @SIGN@*v(d)
@CURRENTS@
wrdata grid gate drain @VECTORS@

* BIAS MIDPOINTS
dc vds @MID_VDS_START@ @MID_VDS_STOP@ @VDS_STEP@ vgs @MID_VGS_START@ @MID_VGS_STOP@ @VGS_STEP@
let gate = @SIGN@*v(g)
let drain = @SIGN@*v(d)
@CURRENTS@
wrdata midpoints gate drain @VECTORS@
echo "mercs done"
.endc
.end
