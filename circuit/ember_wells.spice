* EMBER-SCALP pseudoresistor wells' junctions to the substrate
* Magic extracts no well-to-substrate junction, so the drawn core brings the two floating
* pseudoresistor wells out as wellp and welln, and this schematic cell holds their junctions
* beside the extracted core. Area (um2) and perimeter (um) are those of the drawn n-well.
.subckt ember_wells wellp welln vss
Xwp vss wellp sky130_fd_pr__model__parasitic__diode_pd2nw area=4.719 perim=9.66
Xwn vss welln sky130_fd_pr__model__parasitic__diode_pd2nw area=4.719 perim=9.66
.ends ember_wells
