.subckt ember_cmref vss vbn vcm
C0 vbn vss 2f
C1 vcm vss 5f
.ends
