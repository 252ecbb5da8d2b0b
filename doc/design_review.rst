Design review
=============

The plan was reviewed before any circuit was designed, and its findings are R1 to R16. A second
review of the plan added S1 to S4. Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and the result now. Unless a row says otherwise,
the results come from one ``signoff run signoff/ember.toml`` on the schematic (transistors, kit
devices, estimated wire loads), at the corners tt, ss_hot, ss_cold and ff_hot, with the mismatch
samples that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - result now
   * - R1
     - critical
     - A ``pfet_01v8`` pair at vcm = 0.45 vdd leaves its tail in triode at 1.62 V, ss, 0 C.
     - Every OTA PMOS is ``pfet_01v8_lvt``; the pair's n-wells sit on vdd so that the pair
       keeps its Vsd when leakage pulls the inputs low.
     - ``ota_headroom`` (own row), ``ota_gain``, ``function``, ``fh_held``
     - Tail margin 349 mV at ss_cold; A0 98.8 dB or more; transient gain 39.27 to 39.75 dB.
   * - R2
     - high
     - f_H without the finite loop gain is 5 to 11 % off.
     - A0 target 80 dB, Gm within 4 %, 1 pF on ``out`` in every channel bench.
     - ``trim_0p7``, ``trim_1p0``, ``trim_1p3``, ``ota_gain``
     - 149.07 to 150.35 Hz after trim at tt; A0 98.8 dB. ``model_fh`` not yet (no model).
   * - R3
     - high
     - ``xp`` relaxes over minutes after power-up, and ``power`` would measure a channel that
       is not recording.
     - ``settle`` pin and two switches; ``power`` ramps the supply with ``settle`` high and
       checks that xp has stopped moving.
     - ``power``, ``settle_time`` (own row), ``supply_current``
     - xp within 5 mV after 0.38 to 0.65 ms; 0.841 uA at tt.
   * - R4
     - high
     - The model cannot read Cp from the netlist.
     - The model bench measures Cp, Gm and A0 in its own block runs.
     - ``model_fh``
     - Not yet: the model is the next step.
   * - R5
     - high
     - A failed op silently becomes a 10 us transient and the figures come out wrong.
     - Nodesets at vcm for xn, xp and the pseudoresistor midpoints; every channel deck sources
       ``bench/measure/linear_point.ctl`` and stops with an error off the linear point; the
       trim procedure checks every op and retries from a reset with the other solver.
     - every channel deck at every corner; ``trim``
     - Every deck passes its check at all four corners. During design the check caught a
       transient-op fallback at 0 C and 1.8 V (design notes, testbenches 4).
   * - R6
     - high
     - The flicker budget counted the pair and the NMOS loads only.
     - All six devices budgeted; every mirror device at gm/ID 12 /V or less.
     - ``noise``; ``blk_ota`` breakdown
     - 3.09 to 3.55 uVrms (limit 6); mirror gm/ID 9.0 and 6.3 /V at tt.
   * - R7
     - high
     - The noise total was a tt figure.
     - Budget at the hot corners.
     - ``noise`` at every corner
     - Worst 3.55 uVrms at ff_hot.
   * - R8
     - high
     - 1.6 Tohm gives 0.57 Hz with Cf at its low corner and 0.66 Hz with mismatch.
     - R of at least 2.2 Tohm at ff_hot.
     - ``f_low``, ``f_low_mm``; ``blk_pseudo``
     - 57.7 Tohm at the floating node's own operating point (``blk_pseudo``, ff_hot);
       f_low 0.0149 Hz at ff_hot, 0.0163 Hz worst of 20 samples.
   * - R9
     - medium
     - A sweep from 10 mHz finds no lower corner at ss_cold.
     - ``ac`` sweeps from 1 uHz and prints R from f_low.
     - ``f_low`` at ss_cold
     - 0.14 mHz at ss_cold. There R is about 5600 Tohm, which is of the order that the
       simulator's gmin of 1e-16 S on each junction sets, so the cold figure is gmin-bound.
   * - R10
     - high
     - The untrimmed f_H must sit at 150 Hz within 3 % for the range to reach both ends.
     - Centre at code 5.43; strong-inversion DAC units of sigma at most 1 %; mismatch rows at
       0.7, 1.0 and 1.3 x; the trim bench prints each code and flags one at 0 or 15.
     - ``trim_mm_0p7``, ``trim_mm_1p0``, ``trim_mm_1p3``
     - Untrimmed f_H at code 5 is 150.37 Hz at tt (``ac``); 146.89 to 152.93 Hz over 10
       samples. At tt the 1.3 x search ends at code 0 (149.07 Hz), so the range has no margin
       at that end.
   * - R11
     - low
     - A base of 16.07 units cannot be built.
     - Base of 16 units; I(ib) = 4 Ibias (16 + code) / 21.43.
     - ``blk_dac``
     - Law error 0.002 % between adjacent codes, monotonic at every corner.
   * - R12
     - medium
     - At 60 dB of A0 and a 39.5 dB ratio the gain is 38.42 dB at ss_hot.
     - A0 target 80 dB; ratio at least 39.8 dB.
     - ``gain`` at ss_hot; ``ota_gain``; ``blk_caps``
     - 39.32 dB at ss_hot; capacitor ratio 39.888 dB at the high corner. A 0.5 dB shelf below the band,
       likely from the pseudoresistor's own capacitance, is open (design notes, pseudoresistor 9).
   * - R13
     - high
     - ``inp`` on the inverting node would invert the output and could latch the loop.
     - ``inn`` is the feedback side.
     - ``function_phase`` (own row), ``tran``
     - Output phase -4.1 to -2.3 degrees against v(inp) - v(inn).
   * - R14
     - high
     - Leakage in the feedback network flows through R and shifts the output.
     - Floating nodes carry no well and no substrate junction (enclosed-drain pseudoresistor
       half, PMOS settle switch in a well on the driven end); junction areas on every device.
     - ``leak_shift`` (own row) at every corner
     - -19.4 to +0.5 mV. The planned fault (wells on vdd) pushes xp 160 mV above vcm, so
       every ``ac`` run stops on its op check, which signoff does not count as a catch; the
       planted fault is now minimum-length pseudoresistor devices, which moves ``f_low``.
   * - R15
     - medium
     - Overshoot read against a late value sees the high-pass decay.
     - Overshoot against ``out`` 11 ms after the step.
     - ``stab_amp``
     - 0 to 1.93 %.
   * - R16
     - low
     - THD near 1 % at 4 mVpp.
     - R of at least 2.2 Tohm.
     - ``model_thd`` (stretch)
     - Not yet: the model is the next step. The pseudoresistor's I-V is now asymmetric, which
       will add even harmonics for large swings.
   * - S1
     - high
     - The pseudoresistor's floating n-well leaks to the substrate, and no simulation has the
       junction.
     - The well-to-substrate diode (``model__parasitic__diode_pd2nw``) is placed on each well
       and on the settle switch's well, through a new ``vss`` port. The floating nodes no longer
       carry a well at all.
     - ``ac``, ``blk_pseudo``
     - Fixed for the schematic. The extracted netlist does not exist yet, and the rule that it
       keeps these diodes is in the pending list.
   * - S2
     - high
     - The drawn leaves are never assembled, so routing between them is not checked.
     - An ``ember_core`` cell that places and routes the leaves, with DRC, LVS and extraction.
     - none yet
     - Not built yet; listed in ``signoff/pending``.
   * - S3
     - high
     - The trim range runs out at the process corners for 0.7 and 1.3 x.
     - None in this step. The locked trim rows hold at tt only, and so do their mismatch
       samples, so they are not at risk. The shortfall itself is real: a coarse CL trim would
       change the architecture and needs its own review.
     - ``trim_corner_0p7``, ``trim_corner_1p3`` (own rows, pending)
     - 140.7 Hz at ss (code 15) and 164.6 Hz at ff_hot (code 0). ``fh_held`` with the 0.7 and
       1.3 x codes was not added, because it tripled the trim bench's run time.
   * - S4
     - medium
     - ``le`` can be read as a strobe or as a clocked enable.
     - ``le`` is sampled on the rising edge of ``clk``; the write sequence and a daisy chain
       go under test.
     - the logic bench, when built
     - Not built yet; the rule is in the pending list.

Crossings of the ranges
-----------------------

Each block's own testbench was run once outside CI (``make crossings``, configuration
``bench/crossings.toml``) at the crossings that the ranges allow: slow and cold (ss, 1.62 V,
0 C), fast and hot at low supply (ff, 1.62 V, 70 C), and the passives against the transistors
(ss with resistors and capacitors low, ff with them high, both at 1.8 V and 27 C). The figures
are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - block
     - result
     - action
   * - ``ember_dac``
     - Monotonic, law error at most 0.003 % at every crossing.
     - none
   * - ``ember_cmref``
     - vcm within 1.1 mV of 0.45 vdd, overshoot at most 2.2 %.
     - none
   * - ``ember_pseudo``
     - f_low at the floating node's own point at most 0.016 Hz (ff, 1.62 V, 70 C).
     - none
   * - ``ember_caps``
     - Ratio 39.888 to 40.114 dB.
     - none
   * - ``ember_ota``
     - Passes at three crossings. At ff, 1.62 V, 70 C the input pair leaves saturation with
       I(ib) at 380 nA and the input common mode at vcm - 0.30 V.
     - Listed, not mended. 380 nA occurs only during the trim search at 27 C and 1.8 V, and
       with the enclosed-drain pseudoresistor the inputs sit within 30 mV of vcm, so the
       channel never meets this point. The testbench keeps it as a stress point.
   * - ``ember_settle``
     - Passes at three crossings. At ff with the passives high (1.8 V, 27 C) the testbench's op
       falls back to the transient op with Sparse 1.3 and stops on its check; with KLU it
       converges (shift -3.5 mV, settling 83 us), while KLU fails at tt instead.
     - Listed: a solver failure on the femtoampere node, not a circuit failure (design notes,
       testbenches 4). The trim procedure retries with the other solver; the block testbench
       does not.
