* EMBER-SCALP pseudoresistor, a series pair with its fast-settle switch, a floating and b driven
.subckt ember_pseudo a b well sw vss

* a joins b through R1 and R2 in series, and their middle node is brought out as well.
* Every resistor is a diode-connected pfet_01v8 with its source and well on the middle node
* side. Every strip whose junction joins two different nodes lies between two gates and is
* 0.28 um long, so only its two ends are on field. Junctions are split between the two
* gates on each strip, as Magic extracts them.

* Sizes
* R1, R2: W = 1 um, L = 1 um. R is set at zero bias by the junctions on each strip, not by L
* alone: with L = 1 um the pair gives 1.42 Tohm at ff_hot (signoff/ember_pseudo.toml), over
* the 1.1 Tohm that f_low asks with Cf at 400 fF, while L = 0.5 um left f_low at 0.31 Hz
* and L = 0.15 um at 14 Hz (design notes, layout 10). W = 1 um keeps the devices out of the
* narrow 0.42 um bin, which leaks 51 fA at ff and 70 C (design notes, pseudoresistor 10).
* Xs and the dummies: W = 1 um, the strip's own width, and L = 0.15 um, the least gate over
* the floating strip; the switch's on-resistance is of no concern at the millisecond settle.

* R1 and the switch in the well on the middle node: well | R1 | a | Xs | b | dummy | well
* The switch shares a's strip, so it adds no field edge on a; a switch of its own put
* another 0.56 um there.
XR1 a a well well sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.14 as=0.3 pd=1.28 ps=2.6
Xs a sw b well sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 as=0.14 pd=1.28 ps=1.28

* R2 in a well on b: b | R2 | well | dummy | b
XR2 well well b b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.14 as=0.29 pd=1.28 ps=2.58

* Dummies on sw beyond the b strip of the switch and the well strip of R2, off while the
* switch is open
* Each turns an end strip into an inner one. An end strip's outer 1 um of field edge leaks
* between b and well, in parallel with R2.
Xdummy_s b sw well well sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 as=0.3 pd=1.28 ps=2.6
Xdummy_r2 well sw b b sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 as=0.3 pd=1.28 ps=2.6

* The middle well's junction to the substrate is not in this cell: Magic extracts none, so it
* sits in ember_wells beside the drawn core. The well on b sits on a driven node. vss is the
* substrate under the cell.
.ends ember_pseudo
