* @TITLE@

* CURRENT INTO THE LOAD
iout 0 out pwl(
@SOURCE@
+ )
cload out 0 @LOAD@ ic=@START@

.control
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
wrdata replay v(out)
echo "mercs done"
.endc
.end
