* ember_chan: one EEG recording channel
.include ember_core.spice
.include ember_wells.spice
.include ember_dac.spice
.include ember_cmref.spice

.subckt ember_chan vdd vss inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm

* bias
xdac vdd vss ibias t0 t1 t2 t3 ib vbn ember_dac
xcmref vdd vss vbn vcm ember_cmref

* the core and its pseudoresistor wells' junctions to the substrate
xcore vdd vss inp inn xp xn out vcm ib settle c0 c1 wellp welln ember_core
xwells wellp welln vss ember_wells

* estimated wire loads of the nets that join the core to the DAC and the reference
cwvcm vcm vss 23f
cwib ib vss 10f
cwvbn vbn vss 10f
.ends ember_chan
