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

* feedback resistors and fast-settle switches
xpseudon xn out welln vss ember_pseudo
xpseudop xp vcm wellp vss ember_pseudo
xsettlen xn out settle vdd vss ember_settle
xsettlep xp vcm settle vdd vss ember_settle
.ends ember_core
