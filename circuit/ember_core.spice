* EMBER-SCALP drawn core: the amplifier, its feedback network and its capacitors
* This is the schematic that the drawn core is matched against; xp, xn and the two
* pseudoresistor wells are brought out for probing and for ember_wells.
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
