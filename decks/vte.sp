* @TITLE@
.include "@MODELS@"
.temp @TEMP@

* BIAS
vgs @GATE_NODES@ 0
vds @DRAIN_NODES@ @VDS@

* DEVICE
vm d d1 0
n1 d1 g 0 0 @MODEL@ L=@LENGTH@ nfin=@NFIN@

.control
set wr_singlescale
set wr_vecnames
dc vgs 0 @VDD@ @VGS_STEP@
let gate = @SIGN@*v(g)
let id = @SIGN@*i(vm)
wrdata vte gate id
echo "mercs done"
.endc
.end
