* A cell for the receiver capacitance tests. Pin A is a reverse-biased
* junction to VSS whose capacitance falls as A rises (1 fF at 0 V, built-in
* 0.35 V, grading 0.5, nominal at 25 C so that no temperature scaling
* applies), and pin B is 0.8 fF to VDD.

.subckt VARCELL VSS VDD A B Y
.model junction d(cjo=1f vj=0.35 m=0.5 is=1e-18 tnom=25)
da VSS A junction
cb B VDD 0.8f
ry Y VSS 1k
.ends
