* EMBER-SCALP channel capacitors
.subckt ember_caps inp inn xp xn out vcm vss c0 c1

* Sizes and plates
* The kit gives C = 2 fF/um2 (w + 0.15)(l + 0.15) at typical, so 31.1 x 31.85 um is 2.000 pF and
* 13.99 x 13.99 um is 399.9 fF. The 2 pF unit is above the 30 um that Magic's MIM generator
* accepts, so the layout script paints it (KLayout's capm.6 allows it).
* Cf is 400 fF rather than the 200 fF that the gain alone needs, so that the pseudoresistor's
* R can halve for the same lower corner. Cin follows at 40 pF to hold the gain at 100.
* The model's first terminal (c0) is the top plate and its second (c1) the metal3 bottom plate,
* which faces the electrode, out, vcm or vss.
* The model's perimeter term moves more over the cap corners than its area term, and it weighs
* more on the small Cf, so Cin/Cf reads 0.07 dB low at ss and 0.07 dB high at ff.
*
* Parasitics of the drawn cell, as Magic extracts layout/ember_caps.tcl:
*   inp, inn   0.50 pF each to vss and 0.25 pF between them (plates, strips and buses)
*   Cin        109 fF of wiring beside each side, and 82 fF from each electrode to the
*              other side's top plate, which costs 0.2 % of the differential gain
*   Cf         0.4 fF from out to xn and 0.4 fF from vcm to xp
*   xp, xn     0.19 pF each to vss and 13 fF between them
*   CL         0.12 pF from out to vss, and 19 fF from each switched unit's bottom plate to
*              vss, which an open switch leaves in series with the unit on out
* Magic puts no shield between m4 and m3 inside a MIM cap, so a full m4 top plate would
* extract another 84 aF/um2 (4 %) beside every unit. The drawn units have a small top
* contact instead.
* The 40 Cin units sit in an 8 x 5 common-centroid core inside a one-unit dummy ring,
* 70 sites with 30 dummies tied to vss.

* Cin, inp side
XCinp0 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp1 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp2 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp3 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp4 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp5 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp6 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp7 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp8 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp9 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp10 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp11 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp12 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp13 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp14 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp15 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp16 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp17 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp18 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinp19 xp inp sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85

* Cin, inn side
XCinn0 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn1 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn2 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn3 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn4 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn5 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn6 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn7 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn8 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn9 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn10 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn11 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn12 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn13 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn14 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn15 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn16 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn17 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn18 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCinn19 xn inn sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85

* Cf
XCfn xn out sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XCfp xp vcm sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* CL, 12 fixed units and 3 switched ones (c1 c0 = 0 to 3 switch in 0 to 3 units): 24 to 30 pF
* With Gm at 2.7 uS and Cp near 1.5 pF, the nominal setting c = 1 (13 units, 26 pF) puts f_H
* at 150 Hz at the nominal code 5; each unit moves f_H by about 7.5 %, enough to cover the
* MIM spread of -11 % and +12 % at the capacitor corners that the fine DAC cannot.
XCL0 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL1 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL2 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL3 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL4 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL5 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL6 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL7 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL8 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL9 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL10 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL11 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85

* Switched units: top plate on out, bottom plate on vss through an nfet_01v8.
* The unit's impedance at 150 Hz is 0.53 Gohm, so the switch's on-resistance (about 5 kohm at
* ss, 1.62 V) adds nothing; W = 1 um, L = 0.15 um keeps its drain junction (and the 20 fF the
* open unit leaves on out through its bottom plate) small. An open switch needs no low leakage:
* the bottom plate only floats near vss, with the unit in series with its own parasitic.
XCL12 out bl12 sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL13 out bl13 sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XCL14 out bl14 sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85
XS12 bl12 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13 bl13 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS14 bl14 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ember_caps
