* EMBER-SCALP fast-settle gate drive: sw is low, closing the switch in ember_pseudo, while settle is high
.subckt ember_settle settle sw vdd vss
* Minimum devices, W = 0.42 um and L = 0.15 um: the load is three 1 x 0.15 um gates in
* ember_pseudo (the switch and two dummies), a few femtofarads, and the settle time is set
* by the pseudoresistors' capacitors over milliseconds, so the drive needs no strength.
Xn sw settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp sw settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ember_settle
