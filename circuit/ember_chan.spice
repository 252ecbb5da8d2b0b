* ember_chan: one EEG recording channel, the drawn macro's schematic
* ember_wells is left to the decks, because Magic extracts no well junction: a deck places it
* on wellp and welln beside this cell. xp and xn are probe pins that a user leaves open.
.include ember_core.spice
.include ember_wells.spice
.include ember_dac.spice
.include ember_cmref.spice

.subckt ember_chan vdd vss inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm xp xn wellp welln

* bias
xdac vdd vss ibias t0 t1 t2 t3 ib vbn ember_dac
xcmref vdd vss vbn vcm ember_cmref

* the core
xcore vdd vss inp inn xp xn out vcm ib settle c0 c1 wellp welln ember_core

* Wire loads of the top's own nets, for decks that run the extracted leaves under this top
* Each is the net's capacitance in Magic's extraction of the drawn macro less what the
* leaves' own extractions hold on it, as make wire-loads prints it (layout/top_wire_loads.py).
* The macro's LVS drops these lines (make netlists), because the layout draws the wires.
cwib ib vss 8.67f
cwvbn vbn vss 12.09f
cwvcm vcm vss 7.86f
.ends ember_chan
