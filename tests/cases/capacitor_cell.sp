* A cell whose inputs are plain capacitors to VSS, for the pin capacitance test.

.subckt CAPCELL VSS VDD A B Y
ca A VSS 0.5f
cb B VDD 0.8f
ry Y VSS 1k
.ends
