* EMBER-SCALP drawn core: the amplifier, its feedback network and its capacitors
* This is the schematic that the drawn core is matched against; xp, xn and the two
* pseudoresistor wells are brought out for probing and for ember_wells.
*
* Wiring capacitance of the drawn core on the nodes that set the figures, as Magic extracts
* layout/ember_core.tcl (read from the extracted netlist of signoff run signoff/ember.toml):
*   xn, xp   0.53 pF each in all: 0.20 pF to vss, 0.11 pF to their own electrode and 82 fF to
*            the other one, 38 to 39 fF to the OTA's tail and first-stage drain, 27 fF to vdd,
*            26 fF between them; against 40 pF of Cin this is the input divider's 1.3 %
*   Cf       0.70 fF from out to xn and 0.70 fF from vcm to xp, inside the 4 fF budget; and
*            1.17 fF from vcm to xn, which has no partner on xp (vcm is quiet, so it is left)
*   out      0.18 pF in all, 0.15 pF of it to vss, against 26 pF of CL
.include ember_ota.spice
.include ember_pseudo.spice
.include ember_settle.spice
.include ember_caps.spice

.subckt ember_core vdd vss inp inn xp xn out vcm ib settle c0 c1 wellp welln

* amplifier, inn is the feedback side
xota vdd vss xp xn out ib ember_ota
xcaps inp inn xp xn out vcm vss c0 c1 ember_caps

* feedback networks, their fast-settle switches and the switches' gate drive
xpseudon xn out welln swn vss ember_pseudo
xpseudop xp vcm wellp swp vss ember_pseudo
xsettlen settle swn vdd vss ember_settle
xsettlep settle swp vdd vss ember_settle
.ends ember_core
