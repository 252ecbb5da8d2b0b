.subckt ember_dac vss ib vbn
C0 ib vss three
.ends
