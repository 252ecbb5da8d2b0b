Design review
=============

The plan was reviewed before any circuit was designed, and its findings are R1 to R16. A second
review of the plan added S1 to S4, a review of the coarse trim added C1 and C2, a review of
the plan for the model, the trim register and its flow added M1 to M5, and a review of the plan
to draw the whole channel added W1 to W5. P1 is a later finding on power-up, whose figures come
from ``make datasheet``. Each row gives the failing case, its severity, the fix
or the reason for none, the test or run that covers it, and the result now. Unless a row says
otherwise, the results come from one ``signoff run signoff/ember.toml`` in which ``ember_core``,
``ember_dac`` and ``ember_cmref`` are their drawn layouts as Magic extracts them (devices and
wiring capacitance, no wire resistance) under the schematic top, and ``ember_wells`` is its
schematic, at the corners tt, ss_hot, ss_cold and ff_hot, with the mismatch samples that the
rows name. Rows R1 to M5 were first closed with the DAC and the reference as schematics; their
figures below are from the run with the leaves drawn where the row says so. Figures of a drawn
cell's own configuration come from one ``signoff run`` of it, on that cell's extracted layout.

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
     - Tail margin 348 mV at ss_cold; A0 98.58 dB or more; transient gain 39.86 to 39.96 dB.
   * - R2
     - high
     - f_H without the finite loop gain is 5 to 11 % off.
     - A0 target 80 dB, Gm within 4 %, 1 pF on ``out`` in every channel bench.
     - ``trim_0p7``, ``trim_1p0``, ``trim_1p3``, ``ota_gain``
     - 147.28 to 148.58 Hz after trim at tt; A0 98.58 dB or more. ``model_fh`` not yet (no
       model).
   * - R3
     - high
     - ``xp`` relaxes over minutes after power-up, and ``power`` would measure a channel that
       is not recording.
     - ``settle`` pin and two switches; ``power`` ramps the supply with ``settle`` high and
       checks that xp has stopped moving.
     - ``power``, ``settle_time`` (own row), ``supply_current``
     - xp within 5 mV after 0.54 to 0.89 ms; 0.841 uA at tt.
   * - R4
     - high
     - The model cannot read Cp from the netlist.
     - The model bench measures Cp, Gm and A0 in its own block runs.
     - ``model_fh``
     - Not yet: the model is the next step.
   * - R5
     - high
     - A failed op silently becomes a 10 us transient and the figures come out wrong.
     - Nodesets at vcm for xn, xp, out, vcm and the pseudoresistor wells; every channel deck
       sources ``bench/measure/linear_check.ctl`` after its op (vcm at 0.45 vdd, xn with xp,
       and xp and out near vcm), tries Sparse 1.3 and then KLU
       from a reset, and stops with an error when neither lands at the linear point; the
       ``ota`` deck sources the same check for its unity loop, with 1000 Newton iterations; the trim
       procedure checks every op and retries from a reset with the other solver.
     - every channel deck at every corner; ``trim``; the channel at the crossings
     - Every deck passes its check at all four corners. During design the check caught a
       transient-op fallback at 0 C and 1.8 V (design notes, testbenches 4) and the ``ota``
       deck's off-point op at ss_cold (testbenches 12).
   * - R6
     - high
     - The flicker budget counted the pair and the NMOS loads only.
     - All six devices budgeted; every mirror device at gm/ID 12 /V or less.
     - ``noise``; ``blk_ota`` breakdown
     - 3.01 to 3.46 uVrms (limit 6); mirror gm/ID 9.0 and 6.3 /V at tt (``blk_ota`` breakdown
       on the schematic, an earlier run, not made again).
   * - R7
     - high
     - The noise total was a tt figure.
     - Budget at the hot corners.
     - ``noise`` at every corner
     - Worst 3.46 uVrms at ff_hot.
   * - R8
     - high
     - 1.6 Tohm gives 0.57 Hz with Cf at its low corner and 0.66 Hz with mismatch.
     - R of at least 2.2 Tohm at ff_hot against 200 fF; with Cf doubled to 400 fF the same
       corner needs R of at least 1.1 Tohm.
     - ``f_low``, ``f_low_mm``; ``pseudo_r`` in ``signoff/ember_pseudo.toml``; 100 samples in
       the longer runs
     - 1.418 Tohm at ff_hot (``pseudo_r``, extracted leaf); f_low 0.279 Hz at ff_hot and
       0.281 Hz worst of 20 samples (extracted core); 0.277 to 0.281 Hz over 100 samples at
       ff_hot (``make long-runs``).
   * - R9
     - medium
     - A sweep from 10 mHz finds no lower corner at ss_cold.
     - ``ac`` sweeps from 1 uHz and prints R from f_low.
     - ``f_low`` at ss_cold
     - 0.12 mHz, the least of the four corners (cold). There R is of the order that the
       simulator's gmin of 1e-16 S on each junction sets, so the cold figure is gmin-bound.
       At 0 C and 1.98 V the input nodes rest up to 84.5 mV below vcm (sf, passives low, in
       the channel crossings), 15 mV inside the decks' 100 mV window; that point is also
       gmin-bound.
   * - R10
     - high
     - The untrimmed f_H must sit at 150 Hz within 3 % for the range to reach both ends.
     - Centre at code 5.43; strong-inversion DAC units of sigma at most 1 %; mismatch rows at
       0.7, 1.0 and 1.3 x; the trim bench prints each code and flags one at 0 or 15.
     - ``trim_mm_0p7``, ``trim_mm_1p0``, ``trim_mm_1p3``
     - f_H at code 5 and c = 1 is 148.58 Hz at tt (``trim``); 146.01 to 153.73 Hz over 10
       samples at each bench current. At tt the 1.3 x search ends at code 0 (147.28 Hz), so
       the fine range has no margin at that end.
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
     - Gain 39.80 dB least; capacitor ratio 39.952 dB least, at ss_hot (``cap_ratio``,
       extracted leaf). The 0.5 dB shelf below the band that the design had with Cf at 200 fF
       (design notes, pseudoresistor 9) is not seen at tt on the extracted core (39.97 dB at
       0.1 Hz, 39.88 dB at 20 Hz, in the ac run of ``make plots``); other corners were not
       looked at for it.
   * - R13
     - high
     - ``inp`` on the inverting node would invert the output and could latch the loop.
     - ``inn`` is the feedback side.
     - ``function_phase`` (own row), ``tran``
     - Output phase -4.15 to -2.34 degrees against v(inp) - v(inn).
   * - R14
     - high
     - Leakage in the feedback network flows through R and shifts the output.
     - Floating nodes carry no well and no substrate junction (enclosed-drain pseudoresistor
       half, PMOS settle switch in a well on the driven end); junction areas on every device.
     - ``leak_shift`` (own row) at every corner
     - -3.40 to +0.32 mV. The planned fault (wells on vdd) pushes xp 160 mV above vcm, so
       every ``ac`` run stops on its op check, which signoff does not count as a catch; the
       planted fault is minimum-length pseudoresistor devices, drawn in the layout script,
       and it is caught: ``f_low`` 14.2 Hz at ss_hot.
   * - R15
     - medium
     - Overshoot read against a late value sees the high-pass decay.
     - Overshoot against ``out`` 11 ms after the step.
     - ``stab_amp``
     - 0 to 0.52 %.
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
     - Magic extracts no well-to-substrate junction, so the diodes sit in the schematic cell
       ``ember_wells`` on the core's ``wellp`` and ``welln`` ports, and every run of the
       channel on the extracted core includes them.
   * - S2
     - high
     - The drawn leaves are never assembled, so routing between them is not checked.
     - An ``ember_core`` cell that places the leaves and wires them by hand
       (``layout/ember_core.tcl``), with DRC, LVS and extraction.
     - ``signoff/ember_core.toml`` (DRC, LVS, ``core_gain``); every row of
       ``signoff/ember.toml``; planted fault 3 (one Cin unit left out) on LVS
     - DRC no violation; LVS 191 devices and 14 ports match; closed-loop gain 39.80 to
       39.94 dB; the planted fault fails LVS. 443.5 x 434.4 um.
   * - S3
     - high
     - The trim range runs out at the process corners for 0.7 and 1.3 x.
     - A coarse trim of CL: 12 fixed 2 pF units and 3 switched ones (c0 one, c1 two), each
       through an ``nfet_01v8`` on its bottom plate; the search steps c off a fine range end
       (C1).
     - ``trim_corner_0p7``, ``trim_corner_1p3`` (own rows)
     - Met at every corner: 0.7 x 148.58 to 150.13 Hz, 1.3 x 147.28 to 151.51 Hz. ss 0.7 x
       takes c = 0, code 15 (149.09 Hz); ff 1.3 x takes c = 3, code 1 (151.51 Hz). ``fh_held``
       with the 0.7 and 1.3 x codes was not added, because it tripled the trim bench's run
       time.
   * - C1
     - high
     - The coarse step was worked from the plan's old CL of 25 pF and seemed too small; with
       the built 26 pF it is x1.077, but the margin is a few percent once the off units and
       mismatch count.
     - The search steps against 150 Hz, keeps the setting closest to it, and stops with an
       error only when the best is outside 142.5-157.5 Hz; the trim bench prints the coarse
       setting for each bench current.
     - ``trim_corner_0p7``, ``trim_corner_1p3`` at every corner; known-answer tests of the
       coarse step (``tests/test_trim.py``); 10 mismatch samples of the trim at ss_hot and
       ff_hot for 0.7, 1.0 and 1.3 x in the longer runs
     - Both rows met at every corner (S3). In ``make long-runs`` (``doc/long_runs.rst``,
       extracted core), 10 samples each: at ss_hot 0.7 x keeps c = 0, code 15 and gives 144.2
       to 150.8 Hz, 1.0 x 147.7 to 152.5 Hz, 1.3 x 146.4 to 150.7 Hz; at ff_hot 0.7 x 148.4 to
       151.8 Hz, 1.0 x 149.0 to 153.0 Hz, and 1.3 x takes c = 2 or 3 and gives 148.1 to
       153.1 Hz. No sample ran out of settings.
   * - C2
     - medium
     - Planted fault 2 (DAC bit 3 drawn as 4 units) escapes ``trim_0p7`` once the coarse step
       can land it inside the window.
     - An own row ``dac_span`` on ``blk_dac``: I(ib) at code 15 over code 0 is 31/16 within
       1 %, at every corner.
     - ``dac_span``; the ``[[fault]]`` ``tests/faults/dac_bit3_four_units.patch``
     - 1.9375 to 1.9376 (limit 1.918 to 1.957) on the drawn DAC as extracted; the fault,
       drawn too, gives 1.6876 and is caught.
   * - S4
     - medium
     - ``le`` can be read as a strobe or as a clocked enable.
     - ``le`` is sampled on the rising edge of ``clk``; the write sequence and a daisy chain
       go under test.
     - ``logic_bench`` (the Verilator testbench's writes with ``le`` pulses, ``le`` held for
       several edges, and two registers chained); ``logic_reset``
     - 0 of 166,458 checks failed and 0 unknown bits after reset, in the ``logic`` bench of
       ``signoff run signoff/ember.toml`` (RTL). Planted fault 4 (the word shifted LSB first)
       gave ``failures`` = 99,283 and is caught, in the same run.
   * - M1
     - high
     - Planted fault 2 (bit 3 of the DAC as 4 units) moves both sides of ``model_fh``
       together, since the model reads its DAC weights from the same faulted DAC, so no
       circuit fault moves a model row.
     - The model bench prints the model's span f_H(code 15) / f_H(code 0) at c = 1, held by
       the own row ``model_span``; a second ``[[fault]]`` with the same patch names it. The
       plan's bound of 1.6 rested on a faulted ratio of 23/16; the fault gives 27/16, and
       its span came out at 1.594, so the row is 1.7 to 1.94 (design notes, model 5).
     - ``model_span`` at every corner; the ``[[fault]]`` ``dac_bit3_in_the_model``
     - Span 1.7949 (ss_cold) to 1.8136 in the ``signoff run signoff/ember.toml`` of the final
       ``.ci/run``, with the leaves drawn, where the fault gave 1.5766 (ss_cold) to 1.5991,
       under the row at every corner, and is caught. (Before the DAC was drawn: 1.7951 to 1.8176, the fault 1.5857 to
       1.602.)
   * - M2
     - medium
     - Nanosecond edges held over 40 ms of tone make millions of points in the write deck.
     - The clock is a PWL burst that stops after the ``le`` edge; the transient's maximum
       step is 10 us; the deck prints its point count and fails above 20,000.
     - the ``logic`` bench's write deck
     - 9,335 points, 0 failures, in the ``logic`` bench of ``signoff run
       signoff/ember.toml``; the deck's comment gives 44,000 points without the maximum step.
   * - M3
     - medium
     - In a daisy chain ``sdi`` is the upstream ``sdo``, which moves just after its clock;
       a downstream clock a little late takes the new bit.
     - ``sdo`` is launched on the falling edge of ``clk``; the SDC sets the minimum input delay
       of ``sdi`` to 0 and times ``sdo`` against the rising edge; the datasheet states the
       skew that a chain allows.
     - ``slack_fast`` and ``slack_slow`` (hold and setup, 5 % derate); the chain of two
       registers in the Verilator testbench
     - Worst hold slack 0.310 ns at the fast corner and 1.001 ns at the slow one (``sdi`` to
       the first shift flop, ``sdi`` taken at the edge itself); ``sdo``'s earliest change
       25.51 ns after the rising edge at the fast corner. The datasheet's chain skew follows
       from these reports of the ``flow`` bench.
   * - M4
     - low
     - ``I_ota tanh(g vid / I_ota)`` with g = Gm/I has a gain of Gm/I in 1/V, which would put
       the model's f_H millions of times too high.
     - i_out = I_max tanh(Gm vid / I_max), Gm = (Gm/I) I_ota, both from block runs of the
       extracted core.
     - ``model_fh`` at every corner
     - Worst f_H difference over the six settings 0.501 to 0.841 % (ss_cold), at most 5 %,
       in the ``signoff run signoff/ember.toml`` of the final ``.ci/run``, leaves drawn.
   * - M5
     - low
     - A 2 q I shot noise on the pseudoresistor's net current vanishes at 0 V, where the
       element carries 4 kT / R.
     - Each exponential branch has its own shot noise, divided by its slope factor, which
       gives 4 kT / R at 0 V; the bench prints the model's noise beside the transistors'.
     - the model bench's ``noise_uvrms`` and ``chan_noise_uvrms``
     - Model against transistors, 0.5-150 Hz at code 5, c = 1: 3.125 / 3.173 uVrms (tt),
       3.524 / 3.477 (ss_hot), 2.997 / 3.036 (ss_cold), 3.512 / 3.412 (ff_hot), from the
       same runs as M4.
   * - W1
     - high
     - No unit stack of 14 series 0.5/20 devices (280 um of gate), nor the diode's 39-segment
       stack (780 um), fits the core's free corner of about 278 x 129 um; placed beside the
       core, the DAC's strips widen the macro to about 0.21 mm2.
     - Every stack is folded into strips of one common length (a unit as 5 + 5 + 4, the long
       stack as eight strips), a divider segment is drawn as two series halves, and the corner
       was drawn to scale before the scripts (design notes, the macro). The area is held by a
       ``[[goal]]`` on ``ember_chan.area_um2``.
     - ``signoff run signoff/ember_chan.toml`` (area figure and goal)
     - The DAC is 122.7 x 112.2 um and the reference 129.0 x 110.0 um, both inside the corner;
       the macro keeps the core's outline, 192,656 um2 (goal at most 200,000), SIGNOFF PASS.
   * - W2
     - high
     - Once a parent's GDS is what is simulated, a fault that redraws only its leaf leaves the
       parent stale, so the fault is missed or the run errors; fault 2 on the schematic alone
       never reaches a drawn DAC.
     - Each fault in a drawn leaf patches its schematic and its layout script, and builds with
       ``make layout``, which draws the leaf and every cell above it (``ember_chan`` after its
       leaves).
     - the ``faults`` check of ``ember.toml``, ``ember_dac.toml``, ``ember_core.toml``,
       ``ember_caps.toml`` and ``ember_chan.toml``
     - In ``signoff run signoff/ember.toml`` with the leaves drawn: fault 1 put f_low at
       14.24 Hz at ss_hot (outside at three corners), fault 2 gave a span of 1.6876 on the
       drawn DAC and 1.5766 to 1.5991 on ``model_span`` (final ``.ci/run``), all caught. ``ember_dac.toml`` caught
       fault 2 at 1.6876, and ``ember_core.toml``, ``ember_caps.toml`` and ``ember_chan.toml``
       caught the missing Cin unit by LVS.
   * - W3
     - high
     - With only the macro listed, the benches that place a leaf alone (``ota`` places
       ``ember_core``, ``model`` meters the DAC's ``ib``, ``trim`` types the top) would run on
       schematics.
     - ``ember.toml`` lists the drawn leaves ``ember_core``, ``ember_dac`` and ``ember_cmref``
       with their layouts and ``ember_wells`` as a schematic; the decks include the schematic
       top, whose nets ``ib``, ``vbn`` and ``vcm`` carry wire loads read from the macro's
       extraction (``make wire-loads``). The macro is judged in its own configuration.
     - every row of ``ember.toml``; signoff's notes there
     - SIGNOFF PASS, 32 of 32 rows at every corner; signoff's notes name ``ember_wells`` as
       the only cell simulated from a schematic, beside the top that the decks include.
   * - W4
     - low
     - A dummy strip at each end of the DAC is a series stack whose inner nodes LVS cannot
       merge away, so LVS fails unless the schematic holds it.
     - The dummy stacks are typed into the DAC's schematic, gates and ends on ``vss``. Each
       dummy is one strip of five devices, so ten devices in all.
     - LVS of ``ember_dac`` and ``ember_chan``
     - LVS matched in ``signoff run signoff/ember_dac.toml`` (559 devices, 9 ports) and
       ``signoff run signoff/ember_chan.toml``.
   * - W5
     - low
     - ``blk_cmref`` read the divider current from a device parameter and guarded the false
       divider point through inner nodes, which the extraction renames or merges, so the run
       would be void.
     - The divider current is the supply current of a second copy whose tail is off, and
       ``vref`` and the chain's nodes are labelled in the layout, where the guard reads them.
     - ``cmref_level`` and ``cmref_divider`` in ``ember_cmref.toml``, at every corner
     - vcm - 0.45 vdd from -1.09 mV (ss_cold) to +1.15 mV (ff_hot), within 10 mV; divider
       current 54.3 to 89.8 nA, at most 100 nA; SIGNOFF PASS on the extracted cell.
   * - P1
     - high
     - 1 ms ``settle`` hold from 0 V: ``out`` at the rail (ss_cold); ``power`` missed it.
     - ``ds_power_up`` from 0 V, start checked; 4 ms hold stated.
     - ``ds_power_up``
     - xn within 0.1 mV of xp by 1.96 ms; ``out`` within 1.40 mV.

Crossings of the ranges
-----------------------

Each block's own testbench was run once outside CI (``make crossings``, configuration
``bench/crossings.toml``) at the crossings that the ranges allow: slow and cold (ss, 1.62 V,
0 C), fast and hot at low supply (ff, 1.62 V, 70 C), and the passives against the transistors
(ss with resistors and capacitors low, ff with them high, both at 1.8 V and 27 C). The drawn
pseudoresistor, settle switch, capacitor array and core were simulated as extracted from their
layouts; the OTA's own testbench probes its devices by name, so it ran on the OTA's schematic
(the extracted OTA runs inside ``blk_core``). The DAC and the reference ran as extracted from
their layouts in a later run of ``blk_dac`` and ``blk_cmref`` alone at the same four crossings
(``signoff sim bench/crossings.toml``); the other rows are from the earlier run, before the DAC
and the reference were drawn.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - block
     - result
     - action
   * - ``ember_dac``
     - Extracted: monotonic, law error at most 0.0026 %, span 1.9375 to 1.9376 at every
       crossing.
     - none
   * - ``ember_cmref``
     - Extracted: vcm within 1.1 mV of 0.45 vdd (-1.09 mV at ss_cold), divider current 54.3
       to 81.6 nA, overshoot at most 2.6 %.
     - none
   * - ``ember_pseudo``
     - R at the floating node's point 1.58 Tohm at ff, 1.62 V, 70 C (f_low of the block
       0.32 Hz); the floating node 61.6 mV below vcm at ss_cold, where R is 2700 Tohm, inside
       the testbench's 100 mV window.
     - none. In the channel the loop holds the feedback node, and the output shift at the
       channel's crossings is at most 10.4 mV.
   * - ``ember_settle``
     - Settling 121 to 545 us at every crossing. The earlier failure at ff with the passives
       high (an op fallback on the schematic with Sparse 1.3) did not recur on the extracted
       cell.
     - none
   * - ``ember_caps``
     - Ratio 39.952 to 40.084 dB; CL at c = 1 from 23.2 to 29.3 pF.
     - none
   * - ``ember_core``
     - Closed-loop gain 39.80 to 39.96 dB, untrimmed f_H 138.0 to 166.6 Hz at c = 1 with an
       ideal 200 nA bias, output shift -4.9 to +0.9 mV.
     - none
   * - ``ember_ota``
     - Passes at three crossings. At ff, 1.62 V, 70 C the input pair leaves saturation with
       I(ib) at 380 nA and the input common mode at vcm - 0.30 V.
     - Listed, not mended. 380 nA occurs only during the trim search at 27 C and 1.8 V, and
       with the enclosed-drain pseudoresistor the inputs sit within 30 mV of vcm, so the
       channel never meets this point. The testbench keeps it as a stress point.

Whole channel at the crossings
------------------------------

``make channel-crossings`` (``bench/chan_crossings.py``) ran the ``ac`` and ``power`` benches at
every combination of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V), temperature (0, 70 C)
and passives (both low or both high), 80 points, and the ``trim`` bench at every process with
each passive setting at 27 C and 1.8 V, 10 points, on the extracted core, outside CI. The table,
failures included, is ``doc/channel_crossings.rst``. All 90 runs gave their figures and met every
limit: gain 39.762 dB (sf, 1.62 V, 70 C, high) to 39.974 dB (fs, 1.98 V, 70 C, low); f_low at most
0.290 Hz (fs, 1.98 V, 70 C, low); output shift -10.4 to +8.9 mV; xp settled within 0.54 to
0.90 ms; supply current 0.818 to 0.870 uA; after trim f_H 148.32 to 152.64 Hz at every process
and passive setting for 0.7, 1.0 and 1.3 x, the held code 134.45 to 162.82 Hz over 0 to 70 C and
1.62 to 1.98 V, and noise 3.11 to 3.25 uVrms.

At four cold points (tt 1.98 V low, ss 1.98 V high, sf 1.62 V low, fs 1.62 V low, all at 0 C)
the ``ac`` deck's first op, with Sparse 1.3, failed gmin and source stepping, and its transient op
landed off the loop's linear point (at tt: out 24 mV, vcm 136 mV). The deck's check caught it,
and KLU from a reset circuit found the point, so the deck gave its figures (design notes,
testbenches 4 and 11). The trim procedure retries its op in the same way inside its ngspice process and
logs no line for it, so how often it needed the second solver at these points was not counted.


The model bench ran at the 40 crossings of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V),
temperature (0, 70 C) and passives (both low or both high) in ``make model-crossings``
(``model/crossings.py``), outside CI, with the drawn leaves extracted; the table, failures
included, is ``doc/model_crossings.rst``. It gave every figure at 33 crossings and met every row
there. The 7 others, all at 0 C, stopped on an operating point in the transistors' runs (the
channel's noise run at two, the pseudoresistor sweep at three) or on the sweep's current at
-10 mV, which lies below the solver's abstol at sf, 1.98 V (two); design notes, model 13. The
logic bench has no corner, and the flow bench times the register at the kit's slow and fast
libraries only.
