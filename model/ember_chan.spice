* ember_chan as its Verilog-A model, pin for pin with circuit/ember_chan.spice
* The deck loads build/model/ember_chan.osdi (`make model`) with .pre_osdi or osdi in its control.
.subckt ember_chan vdd vss inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm xp xn wellp welln
nchan vdd vss inp inn out ibias t0 t1 t2 t3 c0 c1 settle vcm xp xn wellp welln ember_chan_model
.ends ember_chan

.model ember_chan_model ember_chan_va
