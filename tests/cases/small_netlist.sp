* Two small cells in the kit's extracted form, for the conversion tests.

.subckt PM_INVTEST%A vss 3 1 2
c1 1 vss 0.0125f $X=0.081 $Y=0.135
c2 2 vss 0.0200f $X=0.081 $Y=0.135
r1 3 1 12.5 $w=1.3e-08 $l=2.3e-08 $layer=M1 $thickness=3.6e-08 $X=0.081
+ $Y=0.135 $X2=0.081 $Y2=0.158
r2 1 2 5.0 $a=3.24e-16 $layer=V0LISD $X=0.081 $Y=0.135
.ends

.subckt PM_INVTEST%Y vss 4 1 2
c1 1 vss 0.0300f $X=0.135 $Y=0.135
r1 4 1 8.0 $w=1.3e-08 $l=2.3e-08 $layer=M1 $X=0.135 $Y=0.135
r2 1 2 2.0 $w=8.1e-08 $l=2.5e-09 $layer=N_src_drn $X=0.135
+ $Y=0.135
.ends

.subckt INVTEST VSS VDD A Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PM_INVTEST%A vss A N_M0_g N_M1_g PM_INVTEST%A
x_PM_INVTEST%Y vss Y N_M0_d N_M1_d PM_INVTEST%Y
cc_1 N_M0_g N_M0_d 0.0042f $X=0.081 $Y=0.135
.ends

.subckt PM_OTHER%Z vss 2 1
c1 1 vss 0.01f
.ends

.subckt OTHER VSS VDD Z
M0 Z VSS VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
x_PM_OTHER%Z vss Z N_1 PM_OTHER%Z
.ends
