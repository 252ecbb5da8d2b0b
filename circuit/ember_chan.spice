* ember_chan: one EEG recording channel
.include ember_ota.spice
.include ember_pseudo.spice
.include ember_settle.spice
.include ember_caps.spice
.include ember_dac.spice
.include ember_cmref.spice

.subckt ember_chan vdd vss inp inn out ibias t0 t1 t2 t3 settle vcm

* bias
xdac vdd vss ibias t0 t1 t2 t3 ib vbn ember_dac
xcmref vdd vss vbn vcm ember_cmref

* amplifier, inn is the feedback side
xota vdd vss xp xn out ib ember_ota
xcaps inp inn xp xn out vcm vss ember_caps

* feedback resistors and fast-settle switches
xpseudon xn out vss ember_pseudo
xpseudop xp vcm vss ember_pseudo
xsettlen xn out settle vdd vss ember_settle
xsettlep xp vcm settle vdd vss ember_settle

* estimated wire loads
* Top-plate routing of the Cin arrays and the OTA gate wiring, about 1 mm of met4 each
cwxp xp vss 40f
cwxn xn vss 40f
* Cf's own wire from xn to out runs beside the array: 1 fF of coupling, within the 4 fF budget.
cwcf xn out 1f
cwout out vss 33f
cwvcm vcm vss 23f
* Bottom plates of the Cin units on the electrode side, which the kit's MIM model leaves out.
cwinp inp vss 180f
cwinn inn vss 180f
cwib ib vss 10f
cwvbn vbn vss 10f
.ends ember_chan
