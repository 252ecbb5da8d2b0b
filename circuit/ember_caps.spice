* EMBER-SCALP channel capacitors
.subckt ember_caps inp inn xp xn out vcm vss

* Sizes and plates
* The kit gives C = 2 fF/um2 (w + 0.15)(l + 0.15) at typical, so 31.1 x 31.85 um is 2.000 pF and
* 9.85 x 9.85 um is 200.0 fF. The 2 pF unit is above the 30 um that Magic's MIM generator
* accepts by default, so the layout script must raise wmax and lmax (KLayout's capm.6 allows it).
* c0 is the top plate and c1 the metal3 bottom plate, which faces the electrode, out, vcm or vss.
*
* Bottom-plate parasitic to substrate, from Magic's metal3 figures (12.37 aF/um2, 40.99 aF/um)
* on the plate plus its 0.14 um enclosure, wiring excluded:
*   Cin  10 x 17.7 fF = 0.18 pF on each of inp and inn
*   Cf   2.9 fF on out and 2.9 fF on vcm
*   CL   0.23 pF on vss, which shorts it
* The 20 Cin units sit in a 4 x 5 common-centroid core inside a one-unit dummy ring,
* 42 sites with 22 dummies tied to vss.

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

* Cf
XCfn xn out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCfp xp vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* CL, 13 units (26 pF)
* With Gm at 2.7 uS and Cp near 1.5 pF, this puts f_H at 150 Hz at the nominal code 5.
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
XCL12 out vss sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.85

.ends ember_caps
