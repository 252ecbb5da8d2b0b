Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix.
Attempts are numbered within each block. Figures come from schematic runs (``signoff sim``
on the named bench) unless a line says otherwise.

OTA (``ember_ota``)
-------------------

1. Devices of L = 40 um gave "could not find a valid modelname". The combined models that
   signoff loads stop at L = 20.2 um for ``nfet_01v8`` and ``pfet_01v8_lvt``. Long devices are
   now series stacks of L = 20 um or less.
2. Gain was 58 dB and Gm 1.78 uS in ``blk_ota``. The NMOS cascode bias diode (0.42/20 at 25 nA)
   sat too low and the output mirrors were in triode. The diode became a stack of long devices.
3. Integrated input noise was 12.4 uVrms. The NMOS mirrors (0.8/20 at gm/ID 11) gave about
   6 uV of flicker each. They became stacks of five 1.7/20 devices at gm/ID 7.7, for 3.2 uVrms.
4. The ss runs stopped on ``nfet_01v8`` 0.42/20 with "Pclm = -0.0043 is not positive". W = 0.5
   is used for every long narrow NMOS (the DAC met the same trap).
5. Gm was 12 % below B gm1. The mirrors were at the edge of saturation and the pair had 0.17 V of
   Vsd. The cascode bias was raised and the pair widened.
6. The PMOS mirror went into triode once its cascodes moved to L = 8. Its bias diode became a
   stack of 0.5/20 devices.
7. Thermal noise was 136 nV/rtHz with a single 3/20 PMOS mirror. A 3/40 stack gave 131 nV/rtHz,
   against the 130 nV/rtHz budget.
8. In the assembled channel the inputs sat 170 mV (tt) to 270 mV (ss_cold) below vcm, because
   junction leakage of the floating nodes flowed through the pseudoresistors (see below). The
   pair left saturation, the upper corner fell from about 145 Hz to 87 Hz at tt, and the gain
   fell to 32 dB at ff_hot (``ac``). The pair's n-wells now sit on vdd, which adds about 0.25 V
   of Vsg through body effect, and the NMOS loads and mirrors are ``nfet_01v8_lvt`` stacks at
   gm/ID 9. ``blk_ota`` now holds every device in its region from vcm - 0.30 V to
   vcm + 0.05 V of input common mode at all four corners.
9. With the pair's wells on vdd, Cp rose to 2.49 pF. The pair went from 100 um to 60 um wide a
   unit, for Cp 1.50 pF and Gm 2.72 uS at tt.
10. The PMOS mirror left saturation once its gm/ID was lowered for noise, and the vbpc sink
    went into triode at 380 nA and 1.62 V. The vbpc diode became a 12-device stack, and the NMOS
    cascodes became low-Vt devices biased from a standard-Vt diode, so that the Vt difference
    sets the mirror's margin.
11. Gain at the top of the swing was 77.7 dB at ss_hot. A 4/80 PMOS mirror and 8/16 cascodes
    raised it to 86.8 dB.
12. The thermal noise budget of 130 nV/rtHz holds at tt (127.9) and ss_cold (118.9) but not at
    ss_hot (146.7) or ff_hot (143.8) in ``blk_ota``, because the pair's gm/ID falls when hot. It is
    left open: the integrated noise, which is the specification's row, is 3.55 uVrms at worst
    against 6.

Bias DAC and common-mode reference
----------------------------------

1. Units of L = 100 um gave "could not find a valid modelname" (the 20.2 um limit above).
   Each unit is a stack of fourteen 0.5/20 devices.
2. The input diode built from wider stacks gave a gain of 1.000 at tt and 1.023 at ss_cold,
   because narrow-width effects differ. The diode now uses exactly the unit geometry (five
   unit stacks and one stack of 39 segments, 5.359 units against 21.43/4 = 5.357).
3. The follower with an lvt PMOS load left 3.7 mV of systematic error at tt and 5.5 mV at
   ff_hot. A standard-Vt load puts the diode node near vcm, and the error is now at most 1.1 mV.
4. ``res_xhigh_po`` makes almost no noise in ngspice (1.3 % of 4kTR), because its body is a
   voltage-dependent behavioural resistor. ``blk_cmref`` injects the divider's noise itself and
   prints the model's own share. The channel's ``.noise`` therefore leaves the divider noise
   out, which is small because the pseudoresistor and Cin filter vcm at millihertz.
5. ``ibias`` and ``vbn`` are one net with two ports, which a subcircuit cannot short without an
   element, so a ``res_generic_po`` strap joins them.

Pseudoresistor and fast-settle switch
-------------------------------------

1. A single-finger pair gave only 1.2 Tohm at ff_hot. The drain-to-well junction of the middle
   node sets R near 0 V, through its oxide-isolated edge (``jsws``). Two fingers with a shared
   centre drain gave 2.12 Tohm, still under the 2.2 Tohm budget.
2. ``nf = 2`` with ``w = 0.42`` stopped BSIM4, because w is the total width. W is 0.84.
3. In the channel the floating nodes xp and xn settled 170 to 270 mV below vcm: 77 fA at 70 C
   (27 fA from the floating well, 50 fA from the settle switch's n+ junction) must flow through
   the pseudoresistor, whose own zero-bias current comes from the same kind of junction. At
   that bias its incremental resistance was about a third of its zero-bias value, and a
   floating-node testbench gave 0.71 Hz at ff_hot with Cf = 175 fF against the limit of 0.5 Hz.
4. Attempt 1 at the leakage: sources and one shared well on the middle node, a PMOS switch in
   the same well, symmetric. 1.67 Tohm at ff_hot (0.545 Hz). It cannot pass, because two
   isolated-edge junctions cap R near 2.1 Tohm.
5. Attempt 2: a p+ junction to vdd on the middle node to reverse-bias the driven half. It
   over-injects at 27 C, because the kit's pfet junction leaks 4.4 fA there against 0.54 fA for
   the nfet junction and 0.13 fA for the well diode, so the compensation does not track.
   Rejected. (``diode_pd2nw_05v5`` gives exactly zero current with its anode off ground, so it
   could not serve either.)
6. Attempt 3: the floating-node half and the switch as annular-gate devices enclosing the
   floating node. An enclosed drain has no isolated edge. 106 Tohm at ff_hot, shift 11 mV.
7. The present design: as attempt 3, with the switch in its own well on the driven end and a
   plain device for the driven half. R at the node's own operating point is 57.7 Tohm at
   ff_hot (0.016 Hz) and the node sits 7 to 25 mV below vcm. The price is an asymmetric I-V
   (27 % at 0.1 V at ff_hot), which misses the architecture's "symmetric I-V" budget. The
   specification's rows do not depend on it at the signal levels of EEG, but a large overload
   will rectify, and the settle switch is then the way back.
8. The settle switch's ports became ``a b settle vdd vss`` for its gate inverter, and
   ``ember_pseudo`` gained ``vss`` for its well diode. The top cell follows.
9. The channel's gain has a shelf of about 0.5 dB below the band: 39.30 dB at 0.1 Hz against
   39.76 dB at 5 Hz at tt (``make plots``, the ``ac`` deck at tt). From a hand estimate, not a
   device-by-device run, the cause is the pseudoresistor's own capacitance: the annular half's
   gate sits on the floating node and couples tens of femtofarads to the middle node, which the
   driven half ties to ``out`` only at low frequency. That is more than the 4 fF budget for
   parasitics on Cf. The shelf's frequency follows R, so it moves up towards the band when hot,
   and the gain at 20 Hz is 39.32 dB at ss_hot against 39.69 dB at tt. The gain rows still pass;
   the shelf is left open.
   With the series pair and Cf at 400 fF, on the extracted core, the shelf is not seen at tt:
   39.97 dB at 0.1 Hz, 39.96 dB at 1 Hz and 39.88 dB at 20 Hz, where the upper corner takes
   0.08 dB (the ``ac`` run of ``make plots``). Other corners were not looked at for it.

10. Drawing the annular half failed. Magic's full rules refuse a bent gate (poly.11, and 45
    degree poly too), so a square ring never passes DRC, although Magic extracts it. Four
    straight arms around a plus of diffusion passed DRC, but the arms had to be W 0.42, a bin
    that leaks 51 fA at ff and 70 C, and the corner notches still left 0.64 um of a's edge on
    field (poly.4). R was 0.37 Tohm at ff_hot.
11. Drawn attempt 1: a as a 0.28 um strip between two straight gates, the least that licon.11
    allows, with its two ends on field, and the settle switch in its own cell. DRC and LVS
    passed, but R at the node's own point was 0.59 Tohm at ff_hot (``blk_pseudo`` on the
    schematic with the extracted sizes), because the sidewall junction current (jsws) of every
    field edge on a flows to the well at zero bias and appears as a conductance. In a standalone
    ngspice check at ff and 70 C, the a half gave 38 Tohm with no field edge, 8.3 Tohm with
    0.1 um, 3.5 Tohm with 0.2 um and 1.18 Tohm with the 0.56 um that a strip must have. The
    switch's own strip on a put a second such conductance across the pair.
12. Drawn attempt 2 (schematic only): one strip in one well, ``well | Xa | a | Xs | b | Xb |
    well``, so that the switch shares a's strip and b's strip is as small as a's. R was 1.3 to
    1.5 Tohm at ff_hot and ss_hot. Every strip in the well on the middle node lies across its own
    half, so a pair can never be more than the sum of two strips' junction resistances.
13. Drawn attempt 3: a T-network. R1 (with the switch on a's strip) runs
    from a to the middle node, R2 from there to b, and R3, eight devices wide, from there to
    ref (vcm). The transresistance from b to a is R1 + R2 + R1 R2 / R3: 4.6 Tohm at ff_hot and
    ss_hot in ``blk_pseudo`` (``r_fb_tohm``), and the channel's ``ac`` deck gives f_low =
    0.17 Hz at ff_hot on the schematic. Only the middle well floats; R2's well sits on b and
    R3's on vcm. The cost is a DC gain of about 5 from the OTA's offset to ``out`` (the middle
    node follows ``out`` by 0.18 at ff_hot and 0.26 at tt), and the settle switch's gate drive
    (``ember_settle``) became a plain inverter, because the switch itself must sit on a's strip
    inside ``ember_pseudo``. The ports are now ``a b ref well sw vss`` and ``settle sw vdd vss``.

14. The T-network's DC point at 0 C was not robust. With the drawn core extracted, the ``ac``
    deck's op at ss_cold converged to ``out`` 82 mV below vcm, and the trim bench stopped at
    0 C and 1.62 V with ``out`` 100.4 mV below vcm, against 6 mV on the schematic. 50 aA put
    into one middle node moved ``out`` by tens of millivolts on the extracted core. At 0 C every
    device of the network carries attoamperes, each middle node is pulled down by about 70 aA
    through its well diode (ngspice's gmin of 1e-16 S across the diode at 0.7 V), R3 then runs
    in its easy direction and R2 in its hard one, and the gain from an imbalance between the
    two sides to ``out``, (R2 + R3) / R3, rises from about 5 at 70 C to over 100. Tried, each on
    the ``ac`` deck: R2 with an antiparallel device (``out`` 90 mV low on the extracted core);
    R2 and R3 as pfet_01v8_lvt (``out`` within 3 mV at ss_cold, but their channel leakage at
    ff_hot loaded ``out`` with tens of Mohm and the gain fell to 33.3 dB); R2 alone as lvt
    (f_low 0.82 Hz at ff_hot); R2 and R3 at L = 0.15 um (gain 37.5 dB at ff_hot) and at
    L = 0.5 um (``out`` 39 mV high at ss_cold); R3 of two or four devices (f_low 0.44 and
    0.35 Hz at ff_hot, ``xp`` 62 to 78 mV low at ss_cold). The last five are schematic runs.
15. The present design drops R3. R1 and R2 in series give a DC gain of 1 from an imbalance to
    ``out``, as the first pair did, and about 1.6 Tohm at ff_hot, which with the 200 fF Cf put
    f_low at 0.56 Hz (schematic). Cin and Cf are therefore doubled to 2 x 40 pF and
    2 x 400 fF, which keeps the gain at 100 and halves f_low. The cost is about 80 000 um2 of
    MIM area; the divider penalty on the input noise falls a little.

Testbenches and the trim procedure
----------------------------------

1. The first ``ota`` deck found the DC gain from a 301-point sweep, and every point needed gmin
   stepping (4 to 10 minutes a corner). The deck now closes a unity loop to find the offset and
   opens it for a five-point sweep 1 uV apart (98.9 dB at tt, the same as the long sweep).
2. The first ``stab`` deck ran past signoff's 30-minute time-out with a 5 us maximum step. A
   20 us step gives 15 s a run and the same overshoot figures.
3. With abstol at 1e-18 and default iteration limits, the channel's op fell back to the
   transient op at tt, 0 C. ``bench/chan_fixture.spice`` sets abstol to 1e-17 and itl1 to 1000.
4. With the enclosed-drain pseudoresistor the op still fails at 0 C with a 1.7 to 1.8 V supply
   (tt and ss), while every signoff corner converges. Sparse 1.3 loses its pivots on the
   floating nodes there and KLU converges, while at 27 C, 1.62 V the opposite happens, and from
   a poor start either solver can land on a point 270 mV off the loop's linear point. The trim
   procedure therefore retries from a reset circuit with the other solver, and keeps only an op
   that passes the linear-point check. The channel decks keep Sparse 1.3 at their corners.
5. While the old pseudoresistor was in place, the decks' xp window was widened to 350 mV below
   vcm to let the channel run. With the enclosed-drain design xp sits within 30 mV of vcm, and
   the window is back at the 100 mV of the plan.
6. ngspice's ``source`` reads a file as a new circuit, so a sourced measurement script replaced
   the deck's circuit. The scripts under ``bench/measure`` start with ``*ng_script``, which
   makes them plain command scripts.
7. The noise plot is not always named ``noise2``. The trim procedure reads ``inoise_total``
   from the current plot, which is the integrated one after ``noise``.
8. The first planted fault (wells on vdd) moved xp 160 mV off vcm, so every faulted ``ac`` run
   stopped on its op check, and signoff does not count an error as a catch. Minimum-length
   pseudoresistor devices are planted instead. Under that fault the band collapses at ff_hot and
   has no upper corner, and the band script's order checks used that figure, so the run was
   voided again. The checks were dropped (a collapsed band fails the ``f_low`` row anyway) and
   ``f_high_hz`` may fail without voiding the run.
9. The fine DAC alone ran out of range at the process corners: 140.7 Hz at ss with 0.7 x (code
   15) and 164.6 Hz at ff_hot with 1.3 x (code 0). CL now has three switched units, and the
   trim procedure steps the coarse setting when the fine search ends at a range end on the
   wrong side of 150 Hz. On the schematic (``signoff sim ... trim``) the search lands at c = 0,
   code 15 and 151.4 Hz at ss with 0.7 x, and at c = 3, code 1 and 151.9 Hz at ff_hot with
   1.3 x. In ``signoff run signoff/ember.toml`` on the extracted core the same searches land at
   149.09 Hz and 151.51 Hz.

10. ngspice's ``let`` reads ``>`` as output redirection, so ``let x = a > 10m`` wrote a file
    named ``10m`` and set x to a. The linear-point check uses ``gt``, starts at 0 so that a node
    it cannot read leaves it failed, and has tests on known levels in both directions.
11. An ``option klu`` inside a sourced script did not reach the circuit after ``reset`` (the
    log still said Sparse 1.3), while the same lines in the deck's own control section did.
    The solver ladder (Sparse 1.3, then KLU from a reset) therefore sits in each deck, and only
    the check is sourced.
12. On the extracted core the ``ota`` deck's op at ss_cold failed gmin and source stepping with
    both solvers, and the transient op left vcm at 50 mV, so the deck stopped with no figure.
    Nodesets on all 677 nodes, taken from a settled 10 ms power-up transient at the same point,
    did not help; Newton ran out of its default 100 iterations. With ``itl1`` and ``itl2`` at
    1000, as the channel fixture already had, the op converges from the nodesets on vcm and
    ``out`` alone (98.79 dB at ss_cold). The deck also got the solver ladder and a check that
    vcm and ``out`` are at their point.
13. The first ``make long-runs`` printed every mismatch figure as missing, while the runs
    themselves had finished. Its reader took a figure as one run of digits, dots and exponent
    letters, so ``147.1..153.3`` did not split into least and greatest, and signoff's mismatch
    lines end each range with ``(sigma s)``, which it did not expect. The reader now matches a
    number, an optional ``..`` and second number, and an optional sigma, and has tests on both
    forms and on a garbled sigma; the runs were made again.
14. The linear-point check that every channel deck sources judged xn, xp and ``out`` against
    vcm only, so an op in which the reference itself had collapsed and the loop followed it
    would have passed. The ``ota`` deck had grown its own check of vcm against 0.45 vdd for
    this (testbenches 12). The vcm term (within 20 mV of 0.45 v(vdd)) now sits in the shared
    check, with tests of a collapsed and of a high reference and of the supply it is judged
    against, and the ``ota`` deck sources the shared check; its figures at tt and ss_cold did
    not move (98.861 and 98.787 dB).
    The first CI run after it failed: the ``tran`` and ``stab`` decks ``.save`` only the nodes
    they measure, so v(vdd) was not there, the check could not read it and failed closed at
    every corner. Both decks now save v(vdd); their figures at tt did not move (39.938 dB,
    4.1575 %).
15. The ``power`` deck draws the bench current as an ideal 50 nA source from t = 0, so the DAC's
    gates are charged before vdd rises, and it judges ``xp`` to 5 mV but ``out`` only to 100 mV of
    ``vcm``. Neither shows whether the channel works after the release. The loop carries xp - xn at
    the release to ``out`` times (Cin + Cf)/Cf = 101, and the pseudoresistor then holds that error.
    ``bench/ds_power_up.sp`` starts from a chip that was off, with every node and both electrodes at
    0 V, and raises vdd, the bench current, the trim pins and ``settle`` together in 10 us. The
    slowest case run, ss_cold with a 0.7 x bench current (c 0, code 15), brought xn within 0.1 mV of
    xp 1.96 ms after the ramp began. The deck holds ``settle`` for 4 ms, about twice that. It checks
    that xp, xn, ``out`` and vcm are within 10 mV of 0 V at the run's first point and that xn is
    within 0.1 mV of xp at the release, then judges ``out`` against ``vcm`` (10 mV), the move of
    ``xp`` (5 mV) and ``vcm`` against 0.45 vdd (20 mV, the linear-point check's window, because the
    loop follows a collapsed reference) 5 ms later, and the datasheet states the hold.
16. The ``trim`` bench ran past its 10-minute time-out at ff_hot, both in ``bench/datasheet.py``
    beside three other trims and alone (``signoff sim signoff/ember.toml trim --corner ff_hot
    --samples 0``), where 7 of its 9 held points were done at 10 minutes. The same bench at tt
    took 7.9 minutes alone. Its time-out in ``signoff/ember.toml`` is now 20 minutes; the bench
    and its figures are unchanged.
17. The first ``ds_power_up`` deck ran its transient from ``uic`` on the shared fixture, and
    under ``uic`` ngspice takes the fixture's nodesets of 0.45 vdd as the starting voltages, and its
    electrodes were at 0.45 vdd as well: the deck's tt netlist, cut to a 6 us run, had xp, xn,
    ``out`` and vcm at 0.810 V (0.45 vdd) at the first point, and about 1 uV or less with the
    ``.ic`` below. Nothing in it checked the start. Its figures were too short: xn came within
    0.1 mV of xp 1.135 ms after the ramp at ss_cold and 1.505 ms there at 0.7 x, against 1.526 and
    1.961 ms from a chip that was off, so its 3 ms hold was 1.5 times the slowest case, not twice.
    The deck now gives those nodes 0 V with ``.ic``, which takes precedence over a nodeset, holds
    both electrodes at 0 V, fails when xp, xn, ``out`` or vcm is more than 10 mV from 0 V at the
    first point (with tests of each node started 50 mV off, in both signs), and holds ``settle`` for
    4 ms. ``bench/power.sp`` and the fixture are unchanged.

Layout
------

1. OTA: the first dummies had source and drain on ``tail`` and the gate on ``vdd``, and LVS
   counted one pfet_01v8_lvt too many. LVS drops a dummy only when every terminal but the
   body is on one net, so each dummy's gate now ties to its own tail contact.
2. OTA: Magic's full rules found latch-up spacing errors (LU.2, LU.3) that the in-script
   ``drc check`` count did not show: n-diffusion more than 15 um from a p-tap in the bias
   diode rows, and p-diffusion more than 15 um from an n-tap in the 30 um pair fingers and the
   PMOS rows. The pair is now two rows of 15 um fingers with n-taps between them, and the
   bias and mirror rows have taps of their own.
3. Capacitors: the nfet generator's top gate contact was under met1's minimum area (met1.6),
   and the m5 strips ended flush with their via4. The gate is contacted at the bottom only,
   and the strips run 0.5 um past the via.
4. Capacitors: a full m4 top plate extracted another 84 aF/um2 (about 4 %) on every unit,
   because Magic puts no shield between m4 and m3 inside a MIM cap. That put 8.9 fF from
   ``out`` to ``xn``, over the 4 fF budget on Cf, and 1.17 pF more on CL. Active units now
   have a small top contact, and only the dummies keep full plates.
5. Capacitors: via4 painted over a small MIM contact replaced it, which left a thin contact
   ring (185 DRC errors and LVS opens). The via4 now sits beside the contact on an m4 pad.
6. Capacitors: Cf contacted at its centre had 2.2 fF of wiring over its own bottom plate, which
   left 0.024 dB of margin on the ratio at ss_hot. It is now contacted at its upper edge.
7. The ``blk_caps`` testbench drove two nodes at once. On the extracted array ``inp`` couples
   41 fF to ``xn``, so each node is now driven alone.
8. Capacitors, doubled Cin: the 8 x 5 core was first filled as one checkerboard, which is not
   point-symmetric with an even column count, so the two sides' centroids fell one pitch
   apart. The left half is now a checkerboard and the right half its image through the core's
   centre; the two sides share one centroid and meet with a seam down the middle.
9. Capacitors, doubled Cf: the ratio Cin/Cf reads 0.07 dB low at ss and 0.07 dB high at ff on
   the extracted array (``blk_caps``), because the MIM model's perimeter term moves more over
   the corners than its area term and weighs more on the small Cf. It is left as it is: in
   ``signoff run signoff/ember_caps.toml`` the ratio is 39.952 dB at ss_hot, 0.15 dB above the
   39.8 dB that the gain budget asks.
10. The planted fault of minimum-length pseudoresistors was a patch to the schematic only. Once
    the channel runs on the extracted core, that patch no longer reaches the simulated circuit,
    and since the schematic must match the layout, the fault is now drawn: the patch sets the
    gate length to 0.15 um in the pseudoresistor's Magic script, moves the narrow gates' poly
    contacts onto pads beside them, and changes the schematic to match, so that the faulted
    cell stays DRC-clean and LVS-matched. In ``signoff run signoff/ember.toml`` on the
    extracted core it puts f_low at 14.2 Hz at ss_hot and outside the limit at three of the
    four corners, against 0.28 Hz at worst without it. A first try at L = 0.5 um moved f_low only to 0.31 Hz, inside the
    limit, so it would not have been caught, and was dropped.

The macro (``ember_chan``), with the DAC and the reference drawn
------------------------------------------------------------------

The corner was drawn to scale before the leaves' scripts (review finding W1). In the core's own
coordinates, which the macro keeps, the free top-right corner runs from the OTA's right edge at
x = 160 um to the vss spine at 438 um, and from the core's vss track at y = 296 um to its top
vss rail at 426 um, about 276 x 128 um. ``ember_dac`` was given 140 x 125 um at (162, 299) and
``ember_cmref`` 130 x 125 um at (305, 299), both wired on li, met1 and met2 only, so that the
macro's own wiring can cross them on met3 and met4. The DAC's folded strips came to
122.7 x 112.2 um and the reference to 129.0 x 110.0 um, so the macro keeps the core's outline,
443.5 x 434.4 um (0.193 mm2).

The macro's own wiring adds little on the nodes that set the figures. In Magic's extraction of
the macro (``signoff extract signoff/ember_chan.toml``), against the core's own: xp 532.4 fF
(528.1 in the core), xn 533.3 fF (529.6), out 183.9 fF (181.4), and out to xn 0.702 fF, the same
as in the core, so the Cf budget of 4 fF is untouched. The pins' lanes to the left edge run side
by side for about 40 um, which puts vcm to xn at 2.23 fF (1.17 in the core), xp to xn at
26.2 fF (25.7), and 11.1 and 16.7 fF on wellp and welln (3.2 in the core). vcm is an AC ground
for xn. A well's capacitance against half the pseudoresistor (0.71 Tohm at ff_hot) makes a pole
at 13 to 20 Hz, which changes the element's transfer impedance at f_low (0.28 Hz) by about 2 %;
the channel's rows in ``ember.toml`` run on the core's own extraction without these lanes, and
the macro's own configuration runs its gain at tt only. The bias wiring couples at most
0.65 fF onto xp or xn (``make wire-loads``), inside the 1 fF budget, and all of it lies inside
the core.

1. Reference: the divider strips' top heads had 264 met1 overlap errors (met1.5), because the
   mcon column ran to 2.075 um of the 2.16 um head. The mcon now runs from 0.09 to 2.07 um at
   both heads, as the kit's generator draws it.
2. Reference: the top tail row's right end was left off the tail track, and LVS found the tail
   net in two pieces. The track now runs to that column.
3. Reference: ``blk_cmref`` read the divider current from a device parameter, which the
   extraction renames (W5). It now takes the supply current of a second copy whose tail is off
   (vbn and vcm on vss). With the device vector gone from ``.save``, the last noise run had
   nothing to save and ngspice stopped with "no data saved for Noise analysis", so
   ``onoise_total`` is saved too.
4. Reference: Magic extracts a 0.35 um ``res_xhigh_po`` strip as ``res_xhigh_po_0p35`` with a
   length of the drawn body plus 0.16 um, and netgen keeps that apart from the generic device.
   The schematic now types each segment as two ``res_xhigh_po_0p35`` halves of 88 um, as drawn.
5. Macro, first configuration: ``ember_wells`` was listed with no layout beside the macro, and
   signoff judged the gain row "met on the schematic", which fails in a drawn-cell
   configuration. The wells' junctions stay out of the list, and the deck places them from
   their schematic, as ``ember_core``'s own configuration does.
6. Macro, LVS: the schematic top carried the estimated wire loads of its own nets as plain
   capacitors, and LVS refuses a schematic with ideal elements. ``make netlists`` writes the
   macro's LVS schematic under ``build/netlists`` without those lines (the layout draws the
   wires), and the decks keep the top with its loads, now read from the macro's extraction.
7. Macro script: the leaves' port reader took every ``.mag`` in 0.005 um units, which holds
   only under ``magscale 1 2``. A test cell without it put its pins at half their positions,
   so the reader now takes the unit from the file.

Verilog-A model (``ember_chan_va``)
-----------------------------------

Figures here come from ``signoff sim signoff/ember.toml model --corner C --samples 0``: the model
against the extracted core, with ember_wells, ember_dac and ember_cmref as schematics.

1. The first equation for the OTA, ``I_ota tanh(g vid / I_ota)`` with g = Gm/I, has a
   small-signal gain of Gm/I in 1/V, not Gm in siemens, which would have put f_H millions of
   times too high (review finding M4). The output current is ``I_max tanh(Gm vid / I_max)``,
   with Gm = (Gm/I) I_ota, Gm/I read from the core at the DAC's two ends and interpolated in
   log I, and I_max the output's short-circuit current at a 100 mV input, both from block runs.
2. A 2 q I shot noise on the pseudoresistor's net current vanishes at its own operating point,
   where the element carries 4 kT / R (review finding M5). Each exponential branch has its own
   shot noise, divided by its slope factor so that the two give 4 kT / R at 0 V. At tt the
   model's integrated input noise over 0.5-150 Hz is 3.125 uVrms against the transistors'
   3.173 uVrms from their own ``.noise`` run.
3. The load capacitance was first read at 10 Hz. At ff_hot an open CL switch leaks enough that
   its unit counts for more at 10 Hz than at the upper corner, and the straight-line check of
   CL against the coarse setting failed. CL is now read at 150 Hz.
4. The core's operating point at ss_cold, with every pin held by a source, failed Newton, gmin
   stepping and source stepping at the nominal current, and ngspice fell back on its transient
   op. That point had the cascode bias ``xota_vbpc`` at 1.26 V against 0.54 V at the DC
   solution, so the bench refuses a transient op. Attempt 1: 5000 Newton iterations in place of
   1000 solved that point by gmin stepping. Attempt 2: the next failure, vxp at vcm + 100 mV
   after the CL switches had moved, failed again from a ``dc`` sweep of vxp from its old value,
   and after ngspice's ``reset``; its transient op gave the output current as -33 nA against
   +182 nA at the DC solution. Whether a point converges there depends on the start and the
   solver: the same values in a fresh process failed with Sparse and converged with KLU, and
   setting the bias current to the value the deck already held turned a converging start into a
   failing one. Attempt 3, kept: on a fallback, a fresh process takes over with every option and
   source value set since, and tries Sparse, then KLU, then 1000 gmin steps.
5. Planted fault 2 (bit 3 of the DAC as 4 units) gives a current ratio of 27/16 at code 15,
   not the 23/16 that the plan expected, and f_H's span under the fault is (27/16)^0.92 =
   1.594 at tt, only 0.006 under the first lower bound of ``model_span`` (1.6). The span is the
   DAC's ratio raised to the slope of log f_H against log I, which the model bench measured at
   0.89 to 0.90 at the four corners. The row is now 1.7 to 1.94: it admits slopes from 0.80 to
   1 with a correct DAC, and no DAC whose ratio is under 1.7 passes at any slope up to 1 (weak
   inversion). In ``signoff run signoff/ember.toml`` the fault then gave 1.5857 (ss_cold) to
   1.602 (ff_hot): under the first bound the fault would have passed at ff_hot.

6. The THD record first started at 6 s and tripled, saving every point, up to 600 s. At ss_cold
   the pseudoresistor is 2200 Tohm at 0 V and the output's mean relaxes with Cf R near 1000 s:
   after 590 s the mean had moved 40 mV and was still moving, so the bench failed and took every
   model row at ss_cold with it. The record now runs six of these time constants (at least 6 s)
   and saves only its last 70 cycles, in which the mean must have stopped moving before THD is
   taken over 10 of them; the level before the step comes from the operating point.

7. The OTA's noise was first taken with the OTA closed in unity feedback through a 1e15 H
   inductor from ``out`` to ``xn``. At ss_cold that op had no Newton solution with Sparse, KLU,
   more iterations or more gmin or source steps, and its transient op latched ``out`` at 15 mV.
   The noise now runs on the block runs' deck, every pin held, with one line more: ``out``'s
   noise current, sensed by a current-controlled source, over Gm from ``xp``. At tt it gave the
   same fit as the loop (white 1.352e-14 V2/Hz, flicker 1.183e-12 V2). Putting that source into
   the block runs' own deck, so that one deck served both, moved which points converge at ss_cold:
   the op at vxp = vcm - 100 mV then failed with all three solvers. The noise deck is written by
   the same function with the extra line.
8. The long records (``make model-records``) first failed at every amplitude: run outside
   signoff, ngspice had no source path for the fixture's ``.include bench/tester_pins.spice``.
   ``model/records.py`` now writes a start-up file with the model bench's settings and the
   project's root on the source path.

9. Known start for the core deck. The block runs' deck held every pin of the core and let
   Newton start from ngspice's own guess. At ss_cold some points failed Newton, gmin and source
   stepping, and ngspice fell back on its transient op, whose point is no DC solution. The bench
   then retried in fresh processes with Sparse, KLU and 1000 gmin steps (model 4, attempt 3),
   which only relied on the solver's luck. Attempt 4, kept: the channel deck, which converges,
   solves its operating point at the nominal setting first, and every node inside the core, the
   bias input ``ib`` and both wells go into the core deck (and the noise deck) as ``.nodeset``
   at those levels. The solver ladder, the fresh processes and the raised itl1 and gmin steps
   are gone, and a fallback on the transient op is an error. At ss_cold all 114 core points
   then solved by Newton or gmin stepping with no transient op. At four cold crossings
   (tt 1.98 V low, ss 1.98 V high, sf 1.62 V low, fs 1.62 V low, all at 0 C) the core deck
   converged at every point, but the channel deck itself failed twice: at sf 1.62 V low its op
   at code 0 found no Newton point with Sparse, KLU or Sparse again, and at tt 1.98 V low the
   op of its noise run fell back on the transient op. Attempt 5, kept: the channel's own
   nominal point is solved first in a process of its own, and every node of it goes into the
   channel deck as ``.nodeset`` too, so the channel's later ops (other codes, settings and the
   noise run) start from it. sf 1.62 V low then gave every figure (fh_err_pct 1.064, fh_span
   1.8131, f_low_err_pct 6.523).
   At tt 1.98 V low 0 C the schematic pair's I-V sweep failed at -0.45 V: each point was
   a single op from nothing, and that one found no Newton, gmin or source-stepping point.
   Attempt 6, kept: the sweep is a DC sweep from 0 V out to each side in 10 mV steps, so each
   point starts from its converged neighbour.
10. f_low of the model. The model's f_low lay 29 % above the transistors' at ss_cold (model
   1.567e-4 Hz against 1.211e-4 Hz), because its pseudoresistor's conductance at 0 V was
   taken from the I-V sweep at 0 V, while in the channel the element rests far from 0 V: its
   well leaks to the substrate through both halves of the pair and xn has no other path, so
   xn rests 60 to 75 mV below out at ss_cold, where the element conducts far less than at
   0 V (2200 Tohm at 0 V, 2700 to 3000 Tohm at rest). Attempt 1: the sweep of the schematic
   pair centred on the channel's rest. The DC currents at the cold corners lie near the
   solver's abstol and the floating well's DC level moved from run to run (at tt the zero of
   the current came out at -5 mV in one run and -77 mV in the next), so the fit came out 93 %
   high at tt. Attempt 2, kept: the core deck holds xp, xn, out and vcm at the channel's own
   levels, and the feedback pseudoresistor's conductance is read from a 1 uHz AC point there
   (the real part of xn's current for 1 V on out). The fit holds that conductance exactly at
   0 V and keeps the shape of the I-V sweep. ss_cold: model 1.2637e-4 Hz against 1.2111e-4 Hz,
   +4.35 %. tt: model 2.4031e-3 Hz against 2.3983e-3 Hz, +0.20 %. The figure ``f_low_err_pct`` is held
   by the own row ``model_flow`` (at most 10 %).
11. Charge of the switched CL units. The load was ``ddt(cl V(out))`` with cl following the
   coarse pins, so a step of the setting turned the change of CL into charge on ``out``
   (about 0.2 V). Attempt 1, kept: each switched unit is its own capacitor from out to a
   bottom-plate node, with the plate's own capacitance to vss and a switch conductance to vss
   that its pin sets (on-resistance and open conductance from the core's AC plate voltages at
   150 Hz with the switches closed and open; 815 ohm and 0.65 pS at tt). No capacitance
   changes, so charge is kept. A model transient of c stepping from 1 to 0 (the bench's
   ``coarse_step_mv``) moves out by 0.0000 mV at tt. The drawn circuit, the whole channel with
   the extracted core at tt and the same step on c0 through the tester's 10 kohm, moved out by
   at most 0.0136 mV (20 ms transient, 2018 points, a one-off deck in the build folder).
   model_fh 0.538 % and model_span 1.8067 at tt are unchanged from before the change.

12. Settled THD of the transistors (``make thd-settled``). The first run stopped before any
   simulation: the script put ``trim/`` ahead of ``model/`` on its path, and both hold a
   ``bench.py``. ``model/`` now goes first, and a test checks which one is imported. The second
   run recorded 14.2 s at ss_hot and ff_hot (20 and 25 time constants Cf R(0)) and stopped at
   both corners, because the output's mean still drifted at the end of the record (0.039 and
   0.064 mV/s), and a drift that does not shrink never counts as settled in the model bench's
   test. A drift this slow at 20 time constants points at a slower mode than the feedback
   network's, such as ``xp`` relaxing through its own pseudoresistor against Cin + Cf + Cp
   (about 111 times slower), after the settle switch opens; ``xp`` was not saved, so this was
   not checked. The script now gives the figures over the last 10 cycles with the drift and
   marks the corner not settled (and exits non-zero): THD 0.30 % at ss_hot and 0.26 % at
   ff_hot, against 0.31 and 0.40 % from the model.

13. Crossings of the model bench (``make model-crossings``), first run: 31 of the 40 crossings
   gave every figure, and all 9 that failed were at 0 C. Three stopped on an op that fell back
   on the transient op. At tt, 1.62 V, 0 C, passives high it was the core deck's first op, with
   the pins at the channel's own levels and every node set from the channel's point. By hand
   there, the same op
   converged by Newton at once when the two pseudoresistor wells were held by sources at
   their nodesets, and failed without them: the wells are the nodes that hang on attoampere
   currents there. Attempt 7, kept: the core deck holds both wells at the channel's own
   levels, which are their DC solution when the pins sit at the channel's levels, and the
   feedback element's conductance at rest is built from its branches at the held well (each
   half's conductance and the well's total, G1 G2 / (G1 + G2 + Gj), from 1 uHz AC points).
   That crossing then gave every figure, and at the four corners ``model_flow`` came to
   0.21 to 0.75 % (3.42 % at ss_cold before). The second run of the crossings gave every
   figure at 33 of 40 and met every row there. The 7 left, all at 0 C and 1.98 V or fs at
   1.62 V, stop in decks that the change does not touch, and stay open: the channel deck's
   noise op falls back on the transient op (tt and fs, passives high), the pseudoresistor
   sweep's first op does the same with its well free (ss at 1.98 V both ways, fs at 1.62 V
   low), and at sf, 1.98 V the swept element's current at -10 mV comes out at +4.8e-18 A,
   below the solver's abstol, which the fit refuses as a wrong sign. The same known start as
   in the core deck does not serve the sweep, whose well must float to give the element's
   I-V, nor the channel's noise run, where the wells are the channel's own nodes.

Trim register (``ember_trimreg``)
---------------------------------

These record how the write deck (``bench/logic/write_deck.py``) is built round what ngspice's
``d_cosim`` and Icarus do; the reasons stand in the deck's own comments.

1. Icarus runs its design once in an ngspice process, so a separate ``op`` before the
   transient would use it up. The deck reads the loop's operating point from the transient's
   first point and fails if the loop is off its linear point there.
2. An ``adc_bridge`` with two thresholds hands Icarus an ``x`` on a ramp, which it takes as a
   second rising edge. The receiving bridges have one threshold at vdd/2.
3. Without a maximum step the 40.5 ms transient took 44,000 points; with a 10 us maximum step
   it takes about 9,300 (review finding M2). The deck prints the count and fails above 20,000.
4. Each tone window starts at least five time constants of the lower f_H after its write, so
   the second write is at 20.5 ms and its window at 30.5-40.5 ms.
5. A word shifted LSB first must move the tone the other way from a right one, or a reversed
   write could pass. The first code is c 3, code 0 (lowest f_H) and the second c 0, code 11;
   read LSB first they become c 0, code 3 and c 3, code 4.

Trim register flow
------------------

1. The flow repairs hold on its own parasitic estimate, while the flow bench extracts again at
   each corner's RC rules (``flow/corner_timing.tcl``); ``HOLD_SLACK_MARGIN`` keeps 0.1 ns in
   hand for that difference.
