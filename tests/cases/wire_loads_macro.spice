* extracted macro, capacitors only
.subckt ember_chan vdd vss ib vbn vcm xp xn
C0 ib vss 20f
C1 xcore_xota_tail ib 4e-15
C2 ib xn 0.6f
C3 xp ib 0.2f
C4 vbn vss 9e-15
C5 vcm vss 30f
C6 vcm vdd 5f
C7 t2 xp 0.05f
.ends
