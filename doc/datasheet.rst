EMBER-SCALP: datasheet
======================

One trimmed EEG recording channel on SKY130 (sky130A) for a wearable or implantable sleep and
seizure monitor: a capacitive-feedback amplifier with a gain of 100 (40 dB), a pass band from
below 0.5 Hz to a trimmed 150 Hz, and a serial trim register.

Every figure here names the run that made it and what was simulated:

- **extracted leaves** (also "extracted core" in the tables): the drawn leaves ``ember_core``,
  ``ember_dac`` and ``ember_cmref`` as Magic extracts them (devices and wiring capacitance; wire
  resistance is not extracted), under the schematic top whose own nets carry the wire loads
  read from the drawn macro's extraction, with ``ember_wells`` as a schematic;
- **model**: the Verilog-A model ``model/ember_chan.va``, with parameters from the model bench's
  block runs of the extracted leaves at the same corner;
- **RTL** and **routed**: the trim register in simulation, and after the stock OpenROAD flow on
  sky130hd.

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 70 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot
(ff, 1.98 V, 70 C); the ss corners have the resistors and capacitors high, ff_hot low. Minimum and
maximum are over these four corners; typical is tt. "Trimmed" means the full code that the trim
procedure found for that corner's process at 27 C and 1.8 V with the 50 nA bench current;
"untrimmed" means the reset code (c = 1, code 5).

The runs behind the figures:

- ``signoff run signoff/ember.toml``: the specification's rows (gain, f_low, noise, trim, supply
  current, stability, the model, the register and its flow), on the extracted leaves (the
  model rows of that run came before the model bench's last change, and the model's figures here
  are from ``make datasheet``);
- ``make datasheet``: ``bench/datasheet.py`` runs the ``trim`` and ``model`` benches and the plain
  decks ``bench/ds_rejection.sp``, ``ds_noise.sp``, ``ds_thd.sp``, ``ds_recovery.sp``, ``power.sp``,
  ``ds_power_up.sp`` and ``ac.sp`` through ``signoff sim`` at each corner on the extracted leaves,
  and writes every figure, and any run that failed, to ``doc/datasheet_results.rst`` (45 runs, none
  failed);
  ``model/records.py`` writes the model's long records to ``doc/model_records.rst``;
  ``doc/datasheet_plots.py`` draws the curves.

Function
--------

In the pass band ``out = vcm + 100 (v(inp) - v(inn))``. Both inputs are AC-coupled through
Cin = 40 pF, so an electrode's DC offset is blocked and the output rests at ``vcm``. The lower
corner is set by a MOS-bipolar pseudoresistor against Cf = 400 fF on each side, the upper corner
by the OTA's Gm against the load capacitance CL. Gm follows the bias current, which a 4-bit DAC
makes from the tester's bench current, so the fine code moves the upper corner; the coarse
setting switches 0 to 3 units of CL. Two ``settle`` switches short the pseudoresistors for
power-up and for recovery from an overload.

``settle`` must be held high at power-up for at least 4 ms after vdd and the bench current are up.
While it is high, the switches pull ``xp`` and ``xn`` to ``vcm`` and the loop brings ``out`` there,
once the bench current has charged the DAC's gates and the biases are up. At the release the loop
carries what is left of xp - xn to ``out`` a hundred times over ((Cin + Cf)/Cf = 101), and the
pseudoresistor then holds that error, so xn has to be within about 0.1 mV of xp by then. The
``ds_power_up`` deck starts from a chip that was off: every node is at 0 V when the run begins, the
electrodes stay at 0 V (a body at vss, which the AC-coupled inputs allow), and vdd, the bench
current, the trim pins and ``settle`` rise together in 10 us. With the 4 ms hold it meets its checks
at every corner (electrical characteristics below). The slowest case run, ss_cold with a 0.7 x bench
current and its trim (c 0, code 15; the ``ss_cold_trimmed_i0p7`` column of the deck's datasheet
runs), brought xn within 0.1 mV of xp 1.96 ms after the ramp began, so the hold is about twice that.

A shorter hold, or no ``settle`` pulse, leaves the channel off its point. From a chip that was off,
a 1 ms hold at ss_cold leaves ``out`` at the rail and the 20 Hz gain far below the specification's
38.5 dB, and a start without ``settle`` leaves the gain below 38.5 dB at tt and ss_cold. Neither
case is among the datasheet's runs; in the deck's ss_cold run at 1.0 x, xn came within 0.1 mV of xp
for good only 1.53 ms after the ramp began. Such an error leaks away only through the
pseudoresistors, whose small-signal Cf R is about 66 s at tt and 22 minutes at ss_cold (from the
lower corners of 2.4 and 0.12 mHz); that recovery was not simulated.

::

     inp o-[electrode]-||Cin 40p-- xp --+----------------(+)\
                                        +-[pseudo]--+        ember_ota >--+-- out --||CL 24-30p
                                        +-||Cf 400f-+ vcm  +-(-)/   ^ ib  |
                                        +-[settle]--+      |        |     |
     inn o-[electrode]-||Cin 40p-- xn --+------------------+        |     |
                                        +-[pseudo]------------------------+
                                        +-||Cf 400f-------------------------+
                                        +-[settle]--------------------------+
     ibias (bench current) --> ember_dac --> ib        t3..t0 (fine code) --> ember_dac
     ember_dac --> ember_cmref --> vcm (0.45 vdd)      c1 c0 (coarse) --> CL units
     clk rst_n sdi le --> ember_trimreg --> c1 c0 t3..t0, sdo to the next channel

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - ``inp``, ``inn``
     - input
     - electrodes; ``inn`` is the feedback side
   * - ``out``
     - output
     - vcm + 100 (v(inp) - v(inn)); drives 1 pF
   * - ``vcm``
     - output
     - 0.45 vdd reference
   * - ``ibias``
     - input
     - bench current, 50 nA nominal, 0.7 to 1.3 times it, sunk to vss
   * - ``t3`` .. ``t0``
     - input
     - fine trim code; I(ib) = 4 Ibias (16 + code) / 21.43
   * - ``c1``, ``c0``
     - input
     - coarse trim; c0 switches in one 2 pF unit of CL, c1 two
   * - ``settle``
     - input
     - high shorts both pseudoresistors; hold high at power-up for at least 4 ms after vdd and
       the bench current are up (Function)
   * - ``xp``, ``xn``
     - probe
     - the OTA's inputs; leave open
   * - ``wellp``, ``welln``
     - probe
     - the pseudoresistors' middle wells, where a simulation places their junctions to the
       substrate (``ember_wells``); leave open
   * - ``clk``, ``rst_n``, ``sdi``, ``le``, ``sdo``
     - register
     - serial write of the trim code (below); ``rst_n`` low puts c = 1, code 5 on the pins

The channel's pins ``t3..t0``, ``c1``, ``c0`` are the register's ``trim[3:0]``, ``trim[5:4]``.
On the macro, ``ibias`` and ``t0`` to ``t3`` leave at the top edge (met2), ``inp``, ``inn``
(met3), ``c0`` and ``c1`` (met1) at the bottom, ``out`` (met4) and ``vss`` (met3, the full
height) at the right, and ``vdd`` (met1), ``settle``, ``vcm``, ``xp``, ``xn``, ``wellp`` and
``welln`` (met3) at the left.

Serial write
------------

The register (``rtl/ember_trimreg.sv``) holds a 6-bit shift register and a 6-bit holding
register. On each rising edge of ``clk`` with ``le`` low the shift register takes ``sdi`` at its
LSB, so a word goes in MSB first: c1, c0, t3, t2, t1, t0. A rising edge with ``le`` high copies the
shift register to the holding register, which drives the trim pins, and the shift register holds.
An asynchronous ``rst_n`` low puts both at c = 1, code 5. ``sdo`` is the shift register's MSB,
retimed on the falling edge of ``clk``; it feeds the next channel's ``sdi``. Writing N chained
channels is 6 N edges with ``le`` low, the last channel's word first, then one edge with ``le``
high. ``serial_word`` and ``serial_chain`` in ``trim/ember_trim.py`` give these bit sequences.

Timing, from the ``flow`` bench of ``signoff run signoff/ember.toml`` (routed on sky130hd, each
corner re-timed from parasitics extracted at its own RC, with a 5 % derate on cell and net
delays; slow is ss, 100 C, 1.60 V and fast ff, -40 C, 1.95 V). The SDC takes a 50 ns clock
(20 MHz), inputs and ``trim`` outputs at a quarter period, the earliest ``sdi`` at the clock edge
itself, and ``sdo`` against the rising edge at which the next channel takes it.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack (``sdo`` to the next channel, 12.5 ns budget)
     - 10.728 ns
     - 11.887 ns
   * - worst hold slack (``sdi`` at the edge, to the first shift flop)
     - 1.001 ns
     - 0.310 ns
   * - ``sdi`` hold slack with ``sdi`` at the edge
     - 1.117 ns
     - 0.374 ns
   * - ``sdo``: earliest change after the rising edge
     - 26.52 ns
     - 25.51 ns
   * - ``sdo``: latest change after the rising edge (50 ns less 12.5 ns less the setup slack)
     - 26.77 ns
     - 25.61 ns
   * - ``sdi``: latest arrival after the rising edge that still meets setup
     - 48.27 ns
     - 49.47 ns
   * - routed DRC and antenna violations
     - 0
     -
   * - cells, die, core area
     - 57 cells, 50 x 50 um die, 1,506 um² core
     -

Clock skew in a chain: with both registers at the same corner and no wiring delay between them,
the downstream register's clock may be late by up to the upstream ``sdo``'s earliest change plus
the downstream ``sdi`` hold slack, 25.51 + 0.374 = 25.9 ns at the fast corner (27.6 ns at the
slow one), and early by up to the latest allowed ``sdi`` arrival less the upstream ``sdo``'s
latest change, 48.27 - 26.77 = 21.5 ns at the slow corner (23.9 ns at the fast one). Wiring
between channels adds to the late margin and takes from the early one. These figures are read
from the flow's timing reports; no two-register netlist was timed with skew.

.. image:: plots/trimreg_routed.png
   :width: 240

The routed register, drawn from the flow's GDS by ``make flow-png`` (``doc/trimreg_png.py``).

Trim procedure
--------------

The tester drives the bench current (50 nA) and, at 27 C and 1.8 V, measures the gain drop from
20 Hz to 150 Hz with two tones. At c = 1 it searches the fine code for a 3 dB drop (a binary
search, then the neighbour closest to 3 dB), and measures f_H there. When the search ends at
code 15 below 150 Hz it steps c down, or at code 0 above 150 Hz it steps c up, and keeps the
setting closest to 150 Hz; the result must lie within 142.5 to 157.5 Hz. The code found is then
written through the serial register. The procedure is ``trim()`` in ``trim/ember_trim.py``; the
``trim`` bench runs it on the extracted core.

Electrical characteristics
--------------------------

Electrode 10 kohm on each input, ``out`` loaded by 1 pF, bench current 50 nA. "ds" rows come from
``make datasheet`` (``doc/datasheet_results.rst``, the bench named), "row" figures from
``signoff run signoff/ember.toml``. All are from the extracted core unless marked model.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 8 20

   * - parameter
     - trim
     - min
     - typ (tt)
     - max
     - unit
     - source
   * - Midband gain at 20 Hz
     - untrimmed
     - 39.80
     - 39.88
     - 39.93
     - dB
     - row ``gain`` (limit 38.5 to 40.5)
   * - Gain at 50 Hz, from the ``inn`` electrode
     - trimmed
     - 39.35
     - 39.48
     - 39.48
     - dB
     - ds ``ds_rejection``
   * - Lower -3 dB corner
     - untrimmed
     - 0.00012
     - 0.0024
     - 0.279
     - Hz
     - row ``f_low`` (at most 0.5); 0.281 Hz worst of 20 mismatch samples at ff_hot
   * - Upper -3 dB corner, untrimmed, 0.7 to 1.3 x bench current
     - untrimmed
     - 88.9
     - 148.6
     - 193.9
     - Hz
     - ds ``ac`` (12 runs: 0.7 / 1.0 / 1.3 x at each corner)
   * - Upper corner after trim, at 27 C and 1.8 V, each process, 0.7 to 1.3 x
     - trimmed
     - 147.27
     - 148.57
     - 151.71
     - Hz
     - ds ``trim``; rows ``trim_*`` (142.5 to 157.5)
   * - Upper corner with the 27 C code held, 0 to 70 C, 1.62 to 1.98 V
     - trimmed
     - 134.14
     -
     - 162.46
     - Hz
     - row ``fh_held`` (110 to 195)
   * - Input noise density at 1 Hz
     - trimmed
     - 1318
     - 1351
     - 1473
     - nV/rtHz
     - ds ``ds_noise``
   * - Input noise density at 10 Hz
     - trimmed
     - 360
     - 374
     - 404
     - nV/rtHz
     - ds ``ds_noise``
   * - Input noise density at 100 Hz
     - trimmed
     - 147
     - 164
     - 188
     - nV/rtHz
     - ds ``ds_noise``
   * - Input noise, 0.5 to 150 Hz
     - trimmed
     - 3.01
     - 3.17
     - 3.46
     - uVrms
     - row ``noise`` (at most 6)
   * - CMRR at 50 Hz, electrodes of 10 and 11 kohm
     - trimmed
     - 81.6
     - 82.5
     - 83.2
     - dB
     - ds ``ds_rejection``
   * - PSRR at 50 Hz, on ``out - vcm``
     - trimmed
     - 55.3
     - 56.1
     - 56.6
     - dB
     - ds ``ds_rejection``
   * - Input impedance at 50 Hz, ``inn`` (feedback side)
     - trimmed
     - 73.1
     - 82.4
     - 93.8
     - Mohm
     - ds ``ds_rejection``
   * - Input impedance at 50 Hz, ``inp`` (capacitive, -91 deg)
     - trimmed
     - 1060
     - 1104
     - 1157
     - Mohm
     - ds ``ds_rejection``
   * - Output DC level, ``out - vcm``, AC-coupled inputs
     - trimmed
     - -7.52
     - -0.73
     - 0.01
     - mV
     - ds ``ds_rejection``; -0.73 to 1.48 mV at the reset code (row ``leak_shift``)
   * - ``vcm``
     - trimmed
     - 0.728
     - 0.810
     - 0.892
     - V
     - ds ``ds_rejection`` (0.45 vdd)
   * - THD, 4 mVpp at 10 Hz, short record (0.5 s, last 3 periods)
     - trimmed
     -
     - 0.023
     -
     - %
     - ds ``ds_thd`` at tt; at the hot corners the output's mean still moves in this record
       (1.06 % at ss_hot, 0.99 % at ff_hot), so the hot corners come from the longer record
       below
   * - THD, 4 mVpp at 10 Hz, 14.2 s after a 50 mV electrode step and a 1 ms settle pulse
     - c = 1, code 5
     - 0.26
     -
     - 0.30
     - %
     - ``make thd-settled`` (``doc/thd_settled.rst``), extracted leaves, ss_hot 0.30 % and
       ff_hot 0.26 %, over the last 10 cycles of the record; DC shift 61.8 and 55.8 mV. The
       mean still drifts by 0.04 and 0.06 mV/s there, so it has not settled by the model
       bench's test; the model gives 0.31 and 0.40 % at the same corners
   * - THD, 4 mVpp at 10 Hz, after a 50 mV electrode step, mean settled (model)
     - c = 1, code 5
     - 0.0002
     - 0.0037
     - 0.40
     - %
     - model bench ``thd_pct`` (stretch row ``model_thd``, at most 1); DC shift 54.6 to 65.7 mV
   * - Recovery from a 50 mV electrode step, settle pulsed 1 ms: back within 10 mV of vcm
     - trimmed
     - 0.180
     - 0.180
     - 0.195
     - ms
     - ds ``ds_recovery``; peak 294 to 324 mV, before settle is asserted
   * - Hold of ``settle`` at power-up, after vdd and the bench current are up
     -
     - 4
     -
     -
     - ms
     - Function; ds ``ds_power_up``
   * - Power-up from a chip that was off (every node and both electrodes at 0 V), vdd, bench
       current, trim pins and ``settle`` rising together in 10 us: ``xn`` within 0.1 mV of ``xp``,
       from the start of the ramp
     - trimmed
     - 1.254
     - 1.281
     - 1.526
     - ms
     - ds ``ds_power_up``; 1.961 ms at ss_cold with a 0.7 x bench current (c 0, code 15)
   * - The same, ``out - vcm`` 5 ms after ``settle`` is released at the end of the 4 ms hold
     - trimmed
     - -0.045
     - 0.395
     - 1.398
     - mV
     - ds ``ds_power_up`` (within 10 mV)
   * - Settling of ``xp`` to 5 mV of its final value with ``settle`` high, the bench current
       flowing before vdd rises (not the channel's settling, see the hold above)
     - trimmed
     - 0.532
     - 0.699
     - 0.885
     - ms
     - ds ``power``; row ``settle_time`` (at most 1)
   * - Supply current, bench current included
     - trimmed
     - 0.804
     - 0.841
     - 0.919
     - uA
     - ds ``power``; row ``supply_current`` at tt (at most 1.4)
   * - Macro area (``ember_chan``, drawn)
     -
     -
     - 192,656
     -
     - um²
     - ``signoff run signoff/ember_chan.toml``; 443.5 x 434.4 um

The lower corner's minimum is at ss_cold, where the pseudoresistor is 3300 to 3400 Tohm; below about
0.001 Hz the channel is in effect DC-coupled through Cin for minutes after a disturbance, which
``settle`` clears. The ``ds_noise`` deck's own gain sweep starts at 1 mHz and so found no lower corner
at ss_cold; the row's ``ac`` deck sweeps from 1 uHz. The untrimmed spread of f_H (88.9 to
193.9 Hz) is what the trim takes out: after trim every process and bench current lands at 147.27
to 151.71 Hz at 27 C and 1.8 V, and temperature and supply then move it by the held-code range.
The trimmed decks at each corner hold the code found at 27 C and 1.8 V, so their f_H is that of
the held code at the corner's own temperature and supply: 148.6 Hz (tt), 136.9 Hz (ss_hot),
158.8 Hz (ss_cold) and 139.8 Hz (ff_hot), from ``ds_noise``.

Curves
------

All curves are drawn by ``doc/datasheet_plots.py`` and ``model/records.py`` from the runs of
``make datasheet``; the layout pictures by ``make layout-png`` and ``make flow-png``.

.. image:: plots/ds_gain.png

Gain from the ``inn`` electrode at each corner, trimmed at 1.0 x, extracted core (``ds_noise``).
The lower corner moves with the pseudoresistor's leakage, by three decades from ss_cold to
ff_hot; the upper corner is that of the code found at 27 C and 1.8 V, held at the corner.

.. image:: plots/ds_noise.png

Input-referred noise density, trimmed, extracted core (``ds_noise``, ``.noise`` referred to the
``inn`` electrode).

.. image:: plots/ds_fh_code.png

f_H against the fine code at c = 1 (and code 5 at c = 0 and c = 3), model and extracted core,
untrimmed, 50 nA (model bench).

.. image:: plots/model_records.png

THD and the output's DC shift against the tone's amplitude, from the model at tt and ff_hot, each
record after a 50 mV electrode step and run until the output's mean has stopped moving
(``make model-records``, ``doc/model_records.rst``). At tt THD stays under 0.004 % up to 4 mVpp
and is 0.11 % at 10 mVpp; at ff_hot, where the lower corner is 0.3 Hz and the pseudoresistor
carries more of the signal, it rises from 0.02 % at 0.1 mVpp to 0.44 % at 4 mVpp and 5.1 % at
10 mVpp (1 Vpp at the output). The DC shift grows from under 0.1 mV at 0.1 mVpp to 62 mV at
4 mVpp at both corners, and to 65 mV (tt) and 72 mV (ff_hot) at 10 mVpp.

.. image:: plots/chan_layout.png
   :width: 400

``ember_chan`` as drawn, 443.5 x 434.4 um: the OTA above the capacitor array, the feedback
networks between, the bias DAC and the common-mode reference in the top-right corner. The pins
lie on the macro's edges (the table of pins gives each edge), and ``make lef`` writes the
abstract for placing it.

The Verilog-A model
-------------------

``model/ember_chan.va`` models the channel pin for pin (``model/ember_chan.spice`` wraps it as the
subcircuit ``ember_chan``). ``make model`` compiles it with OpenVAF into
``build/model/ember_chan.osdi``, and ``model/example.sp`` shows how to load it in plain ngspice
(``pre_osdi``, then the wrapper): run from the project's root, it printed a gain of 39.98 dB,
f_H = 145.2 Hz (20 points a decade, both electrodes driven) and 3.13 uVrms of input noise over
0.5-150 Hz at c = 1, code 5, 27 C. Its default parameters are the tt figures of a model bench
run, written into ``model/ember_chan_defaults.vams`` by ``make model-defaults``; parameters of
another corner come from that corner's ``model_params.json`` in a model bench run, and can be
given on the ``.model`` line. The model has no mismatch and no supply dependence beyond vcm =
0.45 vdd and the clipping levels.

The model against the extracted leaves, from the model bench of ``make datasheet``, bench
current 50 nA:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - f_H at c = 1, code 5: model / transistors (Hz)
     - 147.42 / 148.57
     - 120.88 / 121.42
     - 139.85 / 140.93
     - 151.99 / 152.85
   * - worst f_H difference over six settings (%, row ``model_fh``, at most 5)
     - 0.83
     - 0.50
     - 0.84
     - 0.64
   * - f_H span, code 15 over code 0: model / transistors (row ``model_span``, 1.7 to 1.94)
     - 1.8065 / 1.8078
     - 1.8046 / 1.8043
     - 1.7949 / 1.7939
     - 1.8136 / 1.8141
   * - model's midband gain (dB)
     - 39.92
     - 39.82
     - 39.84
     - 39.97
   * - f_low at code 5: model / transistors (Hz)
     - 0.002410 / 0.002397
     - 0.2155 / 0.2151
     - 0.0001219 / 0.0001228
     - 0.2798 / 0.2790
   * - f_low difference (%, row ``model_flow``, at most 10)
     - 0.52
     - 0.21
     - 0.75
     - 0.26
   * - input noise 0.5-150 Hz: model / transistors' ``.noise`` (uVrms)
     - 3.125 / 3.173
     - 3.513 / 3.478
     - 2.979 / 3.038
     - 3.496 / 3.412
   * - THD of 4 mVpp at 10 Hz after the 50 mV step, mean settled (%)
     - 0.0037
     - 0.31
     - 0.0002
     - 0.40
   * - output DC shift from the rectified tone (mV)
     - 61.1
     - 65.7
     - 54.6
     - 59.6

The model's pseudoresistor holds the conductance of the drawn element where it rests in the
channel, tens of millivolts off 0 V at the cold corners, and keeps the shape of its I-V sweep
over +-0.5 V, so its f_low lies within 1 % of the transistors' at every corner. The output's DC
shift comes from the pseudoresistors' unequal conduction in their two directions; ``make
model-records`` gives it, with THD, from 0.1 to 10 mVpp at tt and ff_hot
(``doc/model_records.rst``, a run made before the pseudoresistor's fit held its conductance at
rest). At the 40 crossings of process, supply, temperature and passives (``make
model-crossings``, ``doc/model_crossings.rst``) the model bench gave its figures at 33 and met
every row there; the 7 others, all at 0 C, stopped in the transistors' runs (the design notes
give each).

Deviation from the specification
--------------------------------

The specification gives Cin as 20 pF and Cf as 200 fF. The channel has 40 pF and 400 fF on each
side, the same ratio, so the gain stays at 100. With the specification's values the drawn
pseudoresistor pair (1.42 Tohm at ff_hot, extracted) gave f_low = 0.56 Hz at ff_hot on the
schematic, over the 0.5 Hz limit; the doubled pair gives 0.279 Hz on the extracted core. The
price is area (the capacitor array is 117,300 um²) and a larger input capacitance. The deviation
stays open in the project's pending list as ``cin_cf_doubled``.

What is not drawn
-----------------

The whole channel is one drawn macro, ``ember_chan``, 443.5 x 434.4 um (192,656 um², from
``signoff run signoff/ember_chan.toml``), the outline of the drawn core with the DAC and the
reference in its top-right corner. Left out of it are:

- the wells' junctions to the substrate of the two pseudoresistors, which Magic does not extract;
  every deck places them from the schematic ``ember_wells`` on the macro's ``wellp`` and
  ``welln`` pins;
- the trim register's placement: the register is a routed block of its own (the picture above),
  to be placed beside the macro, whose trim pins it drives;
- wire resistance, which is not extracted, and the density and antenna rules, which were not run
  (DRC here is signoff's KLayout and Magic runs).
