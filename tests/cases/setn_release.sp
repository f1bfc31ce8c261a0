* DFFASRHQNx1 SETN fall then rise with RESETN held low, at TT, 0.72 fF
* A second simulation of the clear with RESETN low and of SETN's release,
* written apart from the product's async deck. CLK high, D low.
.include "@MODELS@"
.include "cell.sp"
.temp 25
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* RESETN low holds QN high until SETN falls; with both low QN is low, and
* SETN's release lets RESETN raise QN again
vvdd vdd 0 pwl(0 0 200p 0.7)
vvss vss 0 0
vclk clk 0 pwl(0 0 200p 0.7)
vd d 0 0
vresetn resetn 0 0
vsetn setn 0 pwl(0 0 200p 0.7 1000p 0.7 {1000p+@RAMP@} 0 2000p 0 {2000p+@RAMP@} 0.7)
xdut vss vdd clk d resetn setn qn DFFASRHQNx1_ASAP7_75t_R
cload qn load 0.72f
vload load 0 0

.control
set wr_singlescale
set wr_vecnames
tran 0.1p 3000p 800p 1p uic
wrdata point v(setn) v(qn)
echo "mercs done"
.endc
.end
