.subckt ember_core vdd vss ib vcm
C0 ib vss 8f
C1 ib xota_tail 4f
C2 vcm vss 20f
.ends
