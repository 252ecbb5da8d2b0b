* EMBER-SCALP MOS-bipolar pseudoresistor, a floating, b driven
.subckt ember_pseudo a b well vss

* Sources and the shared n-well on the middle node, brought out as well, so a carries no
* junction to the substrate and the well's own leakage returns through the b half only.
* The well's junction to the substrate is not in this cell: Magic extracts none, so it sits
* in ember_wells beside the drawn core. vss is the substrate under the cell.

* a half, annular gate with a as the enclosed drain
* The enclosed 0.29 um drain has no isolation edge, and that edge's saturation current
* (jsws) is what limits R in a straight device: 1.06 Tohm per half at ff and 70 C.
* W is the ring's mean perimeter, 4 x (0.29 + L).
Xa a a well well sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=0.0841 as=3.0 pd=5.2 ps=16.7

* b half, plain device with end diffusions
* The wide drain keeps its junction current well above the well's leakage, so well sits
* within about 10 mV of b at 70 C. R comes from the a half.
Xb b b well well sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ember_pseudo
