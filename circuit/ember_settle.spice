* EMBER-SCALP fast-settle switch, a floating, b driven
.subckt ember_settle a b settle vdd vss

* Gate drive, minimum inverter
Xn gate settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp gate settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switch, annular gate with a as the enclosed diffusion, in its own well on b
* The enclosed diffusion has no isolation edge and faces a well at b, which sits within
* a few mV of a, so the switch adds neither a leak to the substrate nor a real conductance.
* An nfet here leaked 50 fA from a to vss at 70 C.
Xs a gate b b sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.0841 as=1.0 pd=1.8 ps=6.5

* The switch's well sits on the driven end b, where its junction to the substrate draws its
* leakage from a low-impedance node and does not matter; it is left out, as Magic extracts none.

.ends ember_settle
