* DFFASRHQNx1 RESETN fall to QN rise at TT, slew 5 ps, 0.72 fF, CLK @CLK_LEVEL@
.include "@MODELS@"
.include "cell.sp"
.temp 25
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* D high is clocked in, so QN is low; CLK then stays @CLK_LEVEL@ while RESETN falls
vvdd vdd 0 pwl(0 0 200p 0.7)
vvss vss 0 0
vsetn setn 0 pwl(0 0 200p 0.7)
vresetn resetn 0 pwl(0 0 200p 0.7 1500p 0.7 1506.25p 0)
vd d 0 pwl(0 0 300p 0 320p 0.7)
vclk clk 0 @CLK_SOURCE@
xdut vss vdd clk d resetn setn qn DFFASRHQNx1_ASAP7_75t_R
cload qn load 0.72f
vload load 0 0

.control
set wr_singlescale
set wr_vecnames
tran 0.1p 2806p 1000p 1p uic
wrdata point v(resetn) v(qn)
echo "mercs done"
.endc
.end
