.subckt ember_dac vss ib vbn
C0 ib vss 3f
C1 vbn vss 4f
.ends
