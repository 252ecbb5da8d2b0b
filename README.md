# EMBER-SCALP

EMBER-SCALP is one trimmed EEG recording channel on SKY130 (sky130A, `sky130_fd_pr` devices) for a
wearable or implantable sleep and seizure monitor. It is a capacitive-feedback amplifier with a gain
of 100 around a symmetrical OTA, with MOS-bipolar pseudoresistors in the feedback paths, a 4-bit bias
DAC that mirrors the tester's bench current, and a 0.45 vdd common-mode reference. It runs from
1.62 to 1.98 V over 0 to 70 C. A production trim at 27 C sets the upper corner to 150 Hz.

```
 inp o-[10k]-||Cin 40p-- xp --+------------------(+)\
                              +-[pseudo]--+          ember_ota >--+-- out --||CL 24-30p-- vss
                              +-||Cf 400f-+ vcm   +--(-)/    ^ ib |   (12 fixed 2 pF units,
                              +-[settle]--+       |          |    |    3 switched by c1 c0)
 inn o-[10k]-||Cin 40p-- xn --+-------------------+          |    |
                              +-[pseudo]----------------------------+
                              +-||Cf 400f---------------------------+
                              +-[settle]----------------------------+
 ibias (bench current) --> ember_dac --> ib          t3..t0 --> ember_dac
 ember_dac vbn --> ember_cmref --> vcm (0.45 vdd)    settle --> both settle switches
 ember_chan (drawn): ember_core (ember_ota, ember_caps, both ember_pseudo, both ember_settle),
            ember_dac and ember_cmref
 ember_wells: the two pseudoresistor wells' junctions to the substrate, which Magic does not extract
```

In the pass band `out = vcm + 100 (v(inp) - v(inn))`. The upper corner is set by the OTA's Gm
against CL, and Gm follows the DAC current, so the trim code moves it. The fine trim is the 4-bit
code `t3..t0`; the coarse trim `c1 c0` switches in 0 to 3 of CL's switched units (c0 one unit, c1
two), so CL is 24 to 30 pF, and the nominal setting c = 1 gives 26 pF. The trim runs the fine
search at c = 1 and steps c down from code 15 or up from code 0 when the range runs out there,
keeping the setting closest to 150 Hz. The lower corner is set by the feedback pseudoresistor
against Cf. The `settle` switches short both pseudoresistors, for power-up and for overload
recovery. At power-up `settle` must be held high for at least 4 ms after vdd and the bench current
are up. From a chip that was off, a 1 ms hold at ss_cold leaves `out` at the rail and the 20 Hz
gain far below the specification's 38.5 dB, and a start without `settle` leaves the gain below
38.5 dB at tt and ss_cold; neither case is among the runs here. Such an error leaks away only through
the pseudoresistors, whose small-signal Cf R is 66 s at tt and 22 minutes at ss_cold. The power-up
deck `bench/ds_power_up.sp` starts with every node and both electrodes at 0 V. With the 4 ms hold,
xn came within 0.1 mV of xp at most 1.96 ms after the supply ramp began (ss_cold with a 0.7 x bench
current), and `out` was at most 1.40 mV from `vcm` at every corner. These figures come from the
deck on the extracted leaves, and the datasheet's Function section gives its runs.

## Results

Every figure below comes from one `signoff run signoff/ember.toml` (SIGNOFF PASS: all 32 rows met at every
corner and all four planted faults caught, in 25.5 min on 8 cores while other runs shared them), at the corner
named, except the four model rows and the model's fault figures, which come from the same command in the
final `.ci/run` (SIGNOFF PASS, made after the model bench's last change; the whole of that CI run took
25.1 min on 8 cores). `signoff/pending` still holds the capacitor deviation below, a departure from the
specification's values that no row of this run judges.
In that run the drawn leaves `ember_core`, `ember_dac` and `ember_cmref` are simulated from their
layouts as Magic extracts them (devices and wiring capacitance; wire resistance is not
extracted), under the schematic top `circuit/ember_chan.spice`, whose own nets carry the wire
loads read from the drawn macro's extraction; `ember_wells` is a schematic. The column
"netlist" says which. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 70 C), ss_cold (ss,
1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C), the ss corners with the passives high and ff_hot
with them low.

| row | limit | worst | where | least to greatest | netlist |
|---|---|---|---|---|---|
| Midband gain at 20 Hz (`ac`) | 38.5 to 40.5 dB | 39.93 dB | ff_hot | 39.80 to 39.93 dB | extracted leaves |
| Lower -3 dB corner (`ac`) | at most 0.5 Hz | 0.279 Hz | ff_hot | 0.00012 to 0.279 Hz | extracted leaves |
| Lower corner, 20 mismatch samples (`ac`) | at most 0.5 Hz | 0.280 Hz | ff_hot | 0.278 to 0.280 Hz | extracted leaves |
| Input-referred noise 0.5-150 Hz after trim (`trim`) | at most 6 uVrms | 3.46 uVrms | ff_hot | 3.01 to 3.46 uVrms | extracted leaves |
| Upper corner after trim, 0.7 / 1.0 / 1.3 x (`trim`) | 142.5 to 157.5 Hz | 148.58 / 148.57 / 147.27 Hz | tt | c = 1, codes 14 / 5 / 0 | extracted leaves |
| Same, 10 mismatch samples each (`trim`) | 142.5 to 157.5 Hz | 146.21 Hz (1.3 x) | tt | 146.21 to 153.79 Hz | extracted leaves |
| Upper corner, 27 C code held over 0-70 C, 1.62-1.98 V (`trim`) | 110 to 195 Hz | 134.14 Hz | tt, 70 C, 1.62 V | 134.14 to 162.46 Hz | extracted leaves |
| Whole channel in transient, 10 Hz 1 mVpp (`tran`, tt alone) | 38.5 to 40.5 dB | 39.94 dB | tt | | extracted leaves |
| Transient gain at every corner (`tran`) | 38.5 to 40.5 dB | 39.96 dB | ff_hot | 39.86 to 39.96 dB | extracted leaves |
| Supply current, bench current included (`power`) | at most 1.4 uA | 0.841 uA | tt | | extracted leaves |
| OTA open-loop DC gain (`ota`) | at least 60 dB | 98.57 dB | ff_hot | 98.57 to 98.86 dB | extracted leaves |
| Overshoot, 100 uV input step (`stab`) | at most 10 % | 0.52 % | ff_hot | 0 to 0.52 % | extracted leaves |
| Overshoot of vcm, 50 mV supply step (`stab`) | at most 10 % | 5.81 % | ss_cold | 2.90 to 5.81 % | extracted leaves |
| Output DC shift from leakage (own row, `ac`) | -50 to 50 mV | 1.48 mV | ss_cold | -0.73 to 1.48 mV | extracted leaves |
| Output phase against the input (own row, `tran`) | -20 to 20 deg | -4.15 deg | ss_cold | -4.15 to -2.34 deg | extracted leaves |
| Settling of xp to 5 mV of its final value, `settle` high, bench current flowing before vdd rises (own row, `power`; not the channel's settling, which needs the 4 ms hold above) | at most 1 ms | 0.89 ms | ss_cold | 0.53 to 0.89 ms | extracted leaves |
| OTA tail margin (own row, `ota`) | at least 50 mV | 348 mV | ss_cold | 348 to 761 mV | extracted leaves |
| Upper corner after trim at every corner, 0.7 x (own row, `trim`) | 142.5 to 157.5 Hz | 148.58 Hz | tt | 148.58 to 150.13 Hz | extracted leaves |
| Upper corner after trim at every corner, 1.3 x (own row, `trim`) | 142.5 to 157.5 Hz | 147.27 Hz | tt | 147.27 to 151.52 Hz | extracted leaves |
| DAC span, I(ib) at code 15 over code 0 (own row, `blk_dac`) | 1.918 to 1.957 | 1.9376 | tt | 1.9375 to 1.9376 | extracted DAC alone |
| Model against the transistors: worst f_H difference over six trim settings (`model`) | at most 5 % | 0.841 % | ss_cold | 0.501 to 0.841 % | model and extracted leaves |
| Model's f_H span, code 15 over code 0 at c = 1 (own row, `model`) | 1.7 to 1.94 | 1.7949 | ss_cold | 1.7949 to 1.8136 | model |
| Model against the transistors: f_low difference at code 5, c = 1 (own row, `model`) | at most 10 % | 0.751 % | ss_cold | 0.207 to 0.751 % | model and extracted leaves |
| Model: THD of 4 mVpp at 10 Hz after a 50 mV electrode step (`model`, stretch) | at most 1 % | 0.399 % | ff_hot | 0.0002 to 0.399 % | model |
| Trim register: failed checks of its three benches (`logic`) | 0 | 0 | | 0 of 166,458 testbench checks; write deck 9,315 points | RTL, and the model |
| Trim register: unknown bits after reset, Icarus (`logic`) | 0 | 0 | | | RTL |
| Trim register: worst setup or hold slack, slow corner (`flow`) | at least 0 | 1.001 ns | hold | setup 10.728 ns | routed, sky130hd |
| Trim register: worst setup or hold slack, fast corner (`flow`) | at least 0 | 0.310 ns | hold | setup 11.887 ns | routed, sky130hd |
| Trim register: routed DRC and antenna violations (`flow`) | 0 | 0 | | 57 cells, core 1,506 um² | routed, sky130hd |

The trim sets, in the same run (full code as c, fine code, f_H at 27 C on that corner's process):

| corner | 0.7 x | 1.0 x | 1.3 x |
|---|---|---|---|
| tt | c 1, 14: 148.58 Hz | c 1, 5: 148.57 Hz | c 1, 0: 147.27 Hz |
| ss (passives high) | c 0, 15: 149.08 Hz | c 1, 8: 151.71 Hz | c 1, 2: 148.32 Hz |
| ff (passives low) | c 1, 11: 150.13 Hz | c 1, 3: 150.81 Hz | c 3, 1: 151.52 Hz |

At tt 1.3 x and at ss 0.7 x the best lies at a range end of the fine code (the trim bench warns),
and at ss 0.7 x the coarse trim has no further step down. The planted faults of that run:
pseudoresistor devices drawn at minimum length push `f_low` to 14.24 Hz at ss_hot, and DAC bit 3
drawn as 4 units, in the schematic and the layout script alike, gives a span of 1.6876, outside
`dac_span`.

The model rows compare the Verilog-A model (`model/ember_chan.va`), with parameters from the model
bench's own block runs of the extracted leaves at the same corner, against the extracted channel;
the model is never fitted to the channel's f_H. The logic rows come from RTL simulation (Verilator
and Icarus) and from the register writing two codes into the model through ngspice's `d_cosim`;
the flow rows from the stock OpenROAD flow on sky130hd, re-timed at each corner from parasitics
extracted at that corner's RC, with a 5 % derate. Planted fault 2 (DAC bit 3 as 4 units) is caught
on both `dac_span` (1.6876 at every corner) and `model_span` (1.5766 to 1.5991, under 1.7 at every
corner), and planted fault 4 (the word shifted LSB first) on `logic_bench` (99,283 failures).

What stays open is listed, with its reason, in `signoff/pending`, which CI prints.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives what a user of the channel may rely
on at the four corners, before and after trim, with the run and netlist behind each figure.

Two runs outside CI add to these, both made on the extracted core before the DAC and the
reference were drawn, with those two as schematics. `make long-runs` writes `doc/long_runs.rst`:

| run | corner | result |
|---|---|---|
| Trim, 10 mismatch samples, 0.7 / 1.0 / 1.3 x | ss_hot | 144.2-150.8 / 147.7-152.5 / 146.4-150.7 Hz; 0.7 x keeps c 0, code 15 |
| Trim, 10 mismatch samples, 0.7 / 1.0 / 1.3 x | ff_hot | 148.4-151.8 / 149.0-153.0 / 148.1-153.1 Hz; 1.3 x takes c 2 or 3 |
| Lower corner, 100 mismatch samples | ff_hot | 0.277-0.281 Hz (at most 0.5) |
| f_H with the 27 C code held, 0 to 70 C in 10 C steps, 1.8 V | tt / ss (passives high) / ff (low) | 157.2-135.7 / 160.7-138.4 / 159.4-138.3 Hz (110 to 195) |

`make channel-crossings` writes `doc/channel_crossings.rst`: `ac` and `power` at all 80
combinations of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V), temperature (0, 70 C) and
passives (low, high), and `trim` at every process with each passive setting, 10 points. All 90
runs met every limit: gain 39.76 to 39.97 dB, f_low at most 0.290 Hz, f_H after trim 148.3 to
152.6 Hz, the held code 134.5 to 162.8 Hz, noise at most 3.25 uVrms. At four cold points the
`ac` deck's first solver missed the operating point and the second one found it.

Two more runs outside CI are on the drawn leaves. `make model-crossings` ran the model bench
at the same 40 crossings of process, supply, temperature and passives (`doc/model_crossings.rst`):
33 gave every figure and met every row, and 7, all at 0 C, stopped on an operating point or a
current below the solver's resolution in the transistors' runs, as the design notes (model 13)
give. `make thd-settled` recorded the extracted channel for 14.2 s after a 50 mV electrode step
and a 1 ms settle pulse (`doc/thd_settled.rst`): 4 mVpp at 10 Hz gives 0.30 % THD at ss_hot and
0.26 % at ff_hot, against the model's 0.31 % and 0.40 %, with the output's mean 61.8 and 55.8 mV
above its rest. The mean was still drifting by 0.04 and 0.06 mV/s at the end, so neither corner
counts as settled by the model bench's own test.

![Gain from inn at tt](doc/plots/ac_tt.png)
![Output for a 10 Hz, 1 mVpp input at tt](doc/plots/tran_tt.png)

The plots are made by `make plots` (`doc/plots.py`) from the `ac` and `tran` decks at tt, with the
drawn core extracted and the DAC and the reference as schematics (before they were drawn), at
c = 1 and code 5. In that ac run the gain is 39.97 dB at 0.1 Hz, 39.96 dB
at 1 Hz and 39.88 dB at 20 Hz, so the shelf of about 0.5 dB below 1 Hz that the design had with
Cf at 200 fF (design notes, pseudoresistor 9) is not seen at tt; other corners were not looked at
for it.

## The drawn macro

![The macro ember_chan, from its GDS](doc/plots/chan_layout.png)

`ember_chan` is the whole channel as one Magic cell, 443.5 x 434.4 um (192,656 um² as signoff
measures it), the outline of the drawn core. The core's capacitor array fills the bottom, the OTA
sits over it upside down so that its pins face the array, and the feedback networks and their gate
drives sit in the channel between. The bias DAC and the common-mode reference fill the core's
top-right corner, the DAC beside the OTA's bias input and the reference next to the core's vcm
track. Every wire is placed by hand in the layout scripts (`layout/ember_core.tcl` for the core,
`layout/ember_chan.tcl` for the macro). `make lef` writes the macro's abstract,
`build/lef/ember_chan.lef`, with Magic, and the pins below lie on the macro's edges. The picture
is made from the GDS by `make layout-png` (`doc/layout_png.py`, KLayout's Python module), which
also draws the core alone as `doc/plots/core_layout.png`.

Each drawn cell has its own configuration, and each gave SIGNOFF PASS in one `signoff run` of it:

| cell | configuration | DRC | LVS | its row | area |
|---|---|---|---|---|---|
| `ember_ota` | `signoff/ember_ota.toml` | no violation | 117 devices, 6 ports match | DC gain 98.86 dB worst (at least 80) | 15,194 um² |
| `ember_caps` | `signoff/ember_caps.toml` | no violation | 60 devices, 9 ports match | Cin/Cf 39.95 dB worst (at least 39.8) | 117,300 um² |
| `ember_pseudo` | `signoff/ember_pseudo.toml` | no violation | 5 devices, 5 ports match | R 1.42 Tohm worst, ff_hot (at least 1.1) | 34.8 um² |
| `ember_settle` | `signoff/ember_settle.toml` | no violation | 2 devices, 4 ports match | settling 541 us worst (at most 1000) | 8.2 um² |
| `ember_core` | `signoff/ember_core.toml` | no violation | 191 devices, 14 ports match | closed-loop gain 39.80 to 39.94 dB | 192,656 um² |
| `ember_dac` | `signoff/ember_dac.toml` | no violation | 559 devices, 9 ports match | span 1.9375 to 1.9376 (1.918 to 1.957) | 13,772 um² |
| `ember_cmref` | `signoff/ember_cmref.toml` | no violation | 63 devices extracted, 4 ports match | vcm - 0.45 vdd -1.09 to +1.15 mV (within 10); divider 89.8 nA worst (at most 100) | 14,190 um² |
| `ember_chan` | `signoff/ember_chan.toml` | no violation | whole macro matches, 18 ports; LEF checked | closed-loop gain 39.89 dB at tt (38.5 to 40.5) | 192,656 um² (goal at most 200,000) |

The rows of these configurations run on each cell's extracted layout. The DAC's 37 unit stacks
are folded into strips of five 0.5/20 gates on five shared gate bands, the bits and the diode
spread about the block's centre, with a dummy strip at each end. The reference's twenty divider
segments are drawn as two 88 um halves each, the 9 lower ones interleaved with the 11 upper
ones, with a dummy segment at each end. A planted fault that leaves one Cin unit out of the
caps script fails LVS in `ember_caps`, `ember_core` and `ember_chan`, and the DAC's planted
fault (bit 3 drawn as 4 units) moves the span out of its row in `ember_dac.toml` as in
`ember.toml`. DRC here is signoff's KLayout and Magic runs; density and antenna rules are not
run.

The channel's own rows in `signoff/ember.toml` run on the drawn leaves (`ember_core`,
`ember_dac`, `ember_cmref`) as extracted, under the schematic top `circuit/ember_chan.spice`.
That top gives its own nets `ib`, `vbn` and `vcm` wire loads of 8.67, 12.09 and 7.86 fF, read
from the macro's extraction by `make wire-loads` (`layout/top_wire_loads.py`), which also
prints the coupling of the bias wiring onto `xp` and `xn`: 0.65 fF at worst (`ib` to `xp`,
inside the core), under the 1 fF budget. What is not drawn is the placement of the trim
register beside the macro (the register is routed as a block of its own) and the wells'
junctions to the substrate, which Magic does not extract and which every deck places from the
schematic `ember_wells` on the macro's `wellp` and `welln` pins.

## Deviation from the specification

The specification gives Cin as 20 pF and Cf as 200 fF. The channel has 40 pF and 400 fF on each
side, the same ratio and so the same gain of 100. With the specification's values the drawn
pseudoresistor pair (1.42 Tohm at ff_hot, extracted) gave f_low 0.56 Hz at ff_hot on the
schematic, over the 0.5 Hz limit; the doubled pair gives 0.279 Hz on the extracted core (design
notes, pseudoresistor 10 to 15). The deviation stays open in `signoff/pending` as
`cin_cf_doubled`, and the datasheet states it.

## Commands

    make          # the main job: the channel's typical-corner characterisation, with the trim procedure
    make test     # the test command: builds the netlists, the layout and the model, runs signoff on every configuration, and the own tests

Both install what a package manager serves (ngspice, Magic, Icarus Verilog, Verilator and pytest,
when missing) and stop with a message naming what is missing otherwise. The project needs:

- `signoff`, the sign-off command installed on the machine (read `signoff help`). A run is
  signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`; `SIGNOFF OPEN`
  means that every failure is on the pending list.
- the sky130A kit under `$PDK_ROOT`;
- OpenVAF, which compiles the Verilog-A model for ngspice's OSDI loader;
- Icarus Verilog with ngspice's co-simulation library `ivlng.so`, and Verilator, for the trim
  register's benches;
- Yosys with `read_slang`, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`, for the register's
  flow.

Other targets, all outside CI: `make datasheet` (the datasheet's runs at the four corners, into
`doc/datasheet_results.rst` and the curves in `doc/plots`), `make model-records` (the model's long
THD records, into `doc/model_records.rst`), `make model-defaults` (the model's default parameters
from a model bench run at tt), `make long-runs`, `make crossings`, `make channel-crossings`,
`make plots`, `make layout-png`, `make flow-png`, `make lef` (the macro's abstract), `make
wire-loads` (the top's wire loads from the macro's extraction), `make model-crossings` (the model
bench at 40 crossings of the ranges, into `doc/model_crossings.rst`) and `make thd-settled` (THD
of the extracted channel at the hot corners once its mean has settled, into
`doc/thd_settled.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one subcircuit a file; `ember_chan.spice` is the top, `ember_core.spice` the drawn core's schematic. Files with a `_gen.py` script beside them are generated by it. |
| `layout/` | one Magic Tcl script a drawn cell (`ember_chan.tcl` places and wires the macro), `draw.tcl` with the painting, placing and wiring helpers they share, `devices.tcl` with the device-row helpers of the transistor cells, the LEF script, and `top_wire_loads.py`, which reads the top's wire loads from the extraction; `make layout` runs the scripts and writes GDS under `build/gds` only |
| `bench/` | plain ngspice testbenches: the channel decks (`ac`, `tran`, `power`, `ota`, `stab`), block decks (`blk_*`), the shared fixture, the measurement scripts in `bench/measure/`, and the scripts of the runs outside CI (`chan_crossings.py`, `long_runs.py`) |
| `trim/` | the production trim procedure (`ember_trim.py`, with the serial word for one channel or a chain) and the `trim` bench that drives it |
| `model/` | the channel's Verilog-A model (`ember_chan.va`, its wrapper `ember_chan.spice` and its generated defaults), the `model` bench and its fits, the long records (`records.py`) and an example deck for plain ngspice (`example.sp`) |
| `rtl/` | the trim register in SystemVerilog |
| `bench/logic/` | the register's Verilator testbench, its Icarus reset test, the deck that writes into the model, and the `logic` bench that runs the three |
| `flow/` | the register's OpenROAD flow (`run.sh`, `config.mk`, the SDC), the per-corner timing script and the `flow` bench |
| `gmid/` | gm/ID tables of the kit's devices at 27 C, made by `make gmid` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | own tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table, the tables of the runs outside CI, and the plots and the core's picture with their scripts |

## Pins of `ember_chan`

| pin | direction | edge, layer | function |
|---|---|---|---|
| `vdd` | supply | left, met1 | 1.62 to 1.98 V |
| `vss` | supply | right, met3 (the vss spine, full height) | ground |
| `inp`, `inn` | input | bottom, met3 | electrodes; `inn` is the feedback side |
| `out` | output | right, met4 | vcm + 100 (v(inp) - v(inn)) |
| `ibias` | input | top, met2 | bench current, 50 nA nominal (0.7 to 1.3 times), sunk to vss |
| `t0`..`t3` | input | top, met2 | fine trim code; I(ib) = 4 Ibias (16 + code) / 21.43 |
| `c0`, `c1` | input | bottom, met1 | coarse trim; c0 switches in one 2 pF CL unit and c1 two, so CL = 24 pF + 2 pF (c0 + 2 c1) |
| `settle` | input | left, met3 | high shorts both pseudoresistors; hold high for at least 4 ms at power-up, after vdd and the bench current are up |
| `vcm` | output | left, met3 | 0.45 vdd reference |
| `xp`, `xn` | probe | left, met3 | the OTA's inputs; leave open |
| `wellp`, `welln` | probe | left, met3 | the pseudoresistors' middle wells, for the wells' junctions (`ember_wells`) in a simulation; leave open on silicon |

