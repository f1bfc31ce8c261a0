* Small cells in the kit's extracted form, for the output stage finder.

* NOPATH: both drains sit on the output's parasitic subcircuit, but no
* resistor joins them to the port pin.
.subckt PM_NOPATH%A vss 3 1 2
c1 1 vss 0.0125f $X=0.081 $Y=0.135
r1 3 1 12.5 $w=1.3e-08 $l=2.3e-08 $layer=M1
r2 1 2 5.0 $a=3.24e-16 $layer=V0LISD
.ends

.subckt PM_NOPATH%Y vss 4 1 2
c1 1 vss 0.0300f $X=0.135 $Y=0.135
c2 4 vss 0.0100f $X=0.135 $Y=0.135
r1 1 2 2.0 $w=8.1e-08 $l=2.5e-09 $layer=N_src_drn
.ends

.subckt NOPATH VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PM_NOPATH%A vss A N_M0_g N_M1_g PM_NOPATH%A
x_PM_NOPATH%Y vss Y N_M0_d N_M1_d PM_NOPATH%Y
.ends

* NODEVICE: the output's subcircuit holds wiring nodes only, and the
* drains are on another node.
.subckt PM_NODEVICE%A vss 3 1 2
r1 3 1 12.5
r2 1 2 5.0
.ends

.subckt PM_NODEVICE%Y vss 4 1
c1 1 vss 0.0300f
r1 4 1 8.0
.ends

.subckt PM_NODEVICE%5 vss 1 2 3
c1 3 vss 0.0200f
r1 1 3 2.0
r2 2 3 2.0
.ends

.subckt NODEVICE VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_NODEVICE%A vss A N_M0_g N_M1_g PM_NODEVICE%A
x_PM_NODEVICE%Y vss Y N_Y_1 PM_NODEVICE%Y
x_PM_NODEVICE%5 vss N_M0_d N_M1_d N_5_3 PM_NODEVICE%5
.ends

* SWAPPED: the extractor names the output side of the nmos its source.
.subckt PM_SWAPPED%A vss 3 1 2
r1 3 1 12.5
r2 1 2 5.0
.ends

.subckt PM_SWAPPED%Y vss 4 1 2
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
.ends

.subckt SWAPPED VSS VDD A Y
M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_SWAPPED%A vss A N_M0_g N_M1_g PM_SWAPPED%A
x_PM_SWAPPED%Y vss Y N_M0_s N_M1_d PM_SWAPPED%Y
.ends

* SPLIT: the two nmos on the output have their gates on different nodes.
.subckt PM_SPLIT%A vss 3 1 2 5
r1 3 1 12.5
r2 1 2 5.0
r3 2 5 5.0
.ends

.subckt PM_SPLIT%B vss 3 1
r1 3 1 12.5
.ends

.subckt PM_SPLIT%Y vss 4 1 2 3
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
r3 2 3 2.0
.ends

.subckt SPLIT VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=2
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_SPLIT%A vss A N_M0_g N_M2_g N_A_5 PM_SPLIT%A
x_PM_SPLIT%B vss B N_M1_g PM_SPLIT%B
x_PM_SPLIT%Y vss Y N_M0_d N_M1_d N_M2_d PM_SPLIT%Y
.ends

* STACKED: the nmos on the output is the top of a two-high stack.
.subckt PM_STACKED%A vss 3 1 2
r1 3 1 12.5
r2 1 2 5.0
.ends

.subckt PM_STACKED%Y vss 4 1 2
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
.ends

.subckt STACKED VSS VDD A B Y
M0 N_M0_d N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2
M1 N_M0_s B VSS VSS nmos_rvt L=2e-08 nfin=2
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_STACKED%A vss A N_M0_g N_M2_g PM_STACKED%A
x_PM_STACKED%Y vss Y N_M0_d N_M2_d PM_STACKED%Y
.ends

* OPEN: an open-drain output with no pmos.
.subckt PM_OPEN%A vss 3 1
r1 3 1 12.5
.ends

.subckt PM_OPEN%Y vss 4 1
c1 1 vss 0.0300f
r1 4 1 8.0
.ends

.subckt OPEN VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
x_PM_OPEN%A vss A N_M0_g PM_OPEN%A
x_PM_OPEN%Y vss Y N_M0_d PM_OPEN%Y
.ends

* MIXED: the two pmos on the output use different models.
.subckt PM_MIXED%A vss 3 1 2 5
r1 3 1 12.5
r2 1 2 5.0
r3 2 5 5.0
.ends

.subckt PM_MIXED%Y vss 4 1 2 3
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
r3 2 3 2.0
.ends

.subckt MIXED VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
M2 N_M2_d N_M2_g VDD VDD pmos_lvt L=2e-08 nfin=2
x_PM_MIXED%A vss A N_M0_g N_M1_g N_M2_g PM_MIXED%A
x_PM_MIXED%Y vss Y N_M0_d N_M1_d N_M2_d PM_MIXED%Y
.ends

* GATETWO: the nmos gate net lies on the subcircuits of nodes A and B.
.subckt PM_GATETWO%A vss 3 1 2
r1 3 1 12.5
r2 1 2 5.0
.ends

.subckt PM_GATETWO%B vss 3 1
r1 3 1 12.5
.ends

.subckt PM_GATETWO%Y vss 4 1 2
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
.ends

.subckt GATETWO VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_GATETWO%A vss A N_M0_g N_M1_g PM_GATETWO%A
x_PM_GATETWO%B vss B N_M0_g PM_GATETWO%B
x_PM_GATETWO%Y vss Y N_M0_d N_M1_d PM_GATETWO%Y
.ends

* COUPLETWO: the far net of a coupling capacitor from the output lies on
* the subcircuits of nodes A and B.
.subckt PM_COUPLETWO%A vss 3 1 2 5
r1 3 1 12.5
r2 1 2 5.0
r3 2 5 5.0
.ends

.subckt PM_COUPLETWO%B vss 3 1
r1 3 1 12.5
.ends

.subckt PM_COUPLETWO%Y vss 4 1 2
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
.ends

.subckt COUPLETWO VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3
cc_1 N_M0_d N_X_5 0.0042f
x_PM_COUPLETWO%A vss A N_M0_g N_M1_g N_X_5 PM_COUPLETWO%A
x_PM_COUPLETWO%B vss B N_X_5 PM_COUPLETWO%B
x_PM_COUPLETWO%Y vss Y N_M0_d N_M1_d PM_COUPLETWO%Y
.ends

* SAMETWO: both gate nets lie on two instances of the subcircuit of node
* A, and the pmos gate net is also the far net of a coupling capacitor.
.subckt PM_SAMETWO%A vss 3 1 2
r1 3 1 12.5
r2 1 2 5.0
.ends

.subckt PM_SAMETWO%Y vss 4 1 2
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
.ends

.subckt SAMETWO VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3
cc_1 N_M0_d N_M1_g 0.0042f
x_PM_SAMETWO%A_1 vss A N_M0_g N_M1_g PM_SAMETWO%A
x_PM_SAMETWO%A_2 vss N_A_5 N_M0_g N_M1_g PM_SAMETWO%A
x_PM_SAMETWO%Y vss Y N_M0_d N_M1_d PM_SAMETWO%Y
.ends

* UNASKED: a net of another node lies on the subcircuits of nodes A and
* B, but it is neither a gate of the stage nor coupled to the output.
.subckt PM_UNASKED%A vss 3 1 2 5
r1 3 1 12.5
r2 1 2 5.0
r3 2 5 5.0
.ends

.subckt PM_UNASKED%B vss 3 1
r1 3 1 12.5
.ends

.subckt PM_UNASKED%Y vss 4 1 2
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
.ends

.subckt UNASKED VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3
cc_1 N_M0_g N_X_5 0.0042f
x_PM_UNASKED%A vss A N_M0_g N_M1_g N_X_5 PM_UNASKED%A
x_PM_UNASKED%B vss B N_X_5 PM_UNASKED%B
x_PM_UNASKED%Y vss Y N_M0_d N_M1_d PM_UNASKED%Y
.ends

* GROUPS: three nmos on the output with gates on node A, N0 and N2 on one
* gate net (spelled differently) and N1 on another.
.subckt PM_GROUPS%A vss 3 1 2 5
r1 3 1 12.5
r2 1 2 5.0
r3 2 5 5.0
.ends

.subckt PM_GROUPS%Y vss 4 1 2 3 5
c1 1 vss 0.0300f
r1 4 1 8.0
r2 1 2 2.0
r3 2 3 2.0
r4 3 5 2.0
.ends

.subckt GROUPS VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=3
M2 N_M2_d n_m0_g VSS VSS nmos_rvt L=2e-08 nfin=2
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_GROUPS%A vss A N_M0_g N_M1_g N_M3_g PM_GROUPS%A
x_PM_GROUPS%Y vss Y N_M0_d N_M1_d N_M2_d N_M3_d PM_GROUPS%Y
.ends
