# niadrowsy

niadrowsy is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2 (sg13_lv devices, one
supply of 1.08 to 1.32 V, -20 to 85 C) for an image-sensor chip. It holds per-row calibration and
defect-map data that readout fetches in bursts, and between frames each row can sit in a drowsy
state in which its cells are held from a retention rail VRET instead of VDD. VRET is set by a 4-bit
trim code to 0.250 + 0.025 x code volts. The production trim ships not the lowest code that retains
data but the lowest that keeps hold margin after ten years of BTI.

```
 clk addr[3:0] din[15:0] we            drowsy[15:0]        code[3:0]  vref
   |     |         |      |                 |                   |       |
 +-v-----v---------v------v--+   +----------v---------+   +-----v-------v------+
 | control: input registers, |   | drowsy_switch x16  |<--| rail_generator     |
 | latches, clock phases     |   | VDD or VRET -> vvdd|   | OTA, pass, sink,   |
 +--+-----------+---------+--+   +----+---------+-----+   | ladder, tap mux    |
    |  timer    |         |           | vvdd[r] | ready[r]+--------------------+
 +--v--------+  |   +-----v-----------v--+      |
 | row_decoder|-wl->| 16 x column        |  +---v--------+
 | + wl driver|     | 16 bitcells, pre-  |  | wake_detect |--> wake_ready
 +-----------+      | charge, write drv, |  +------------+
                    | sense amp, latch   |--> dout[15:0]
                    +--------------------+
```

## Results

Every figure below is from the clean-clone CI run of commit d5a4698 (`bash .ci/run`, 2080 s on
8 cores). It ended SIGNOFF PASS for the drawn column (`signoff/column.toml`) and SIGNOFF OPEN for
the macro (`signoff/niadrowsy.toml`), whose one failing row, rail_entry_settle, is listed in
`signoff/pending`. Each row gives its worst figure at each corner it is run at. hold_snm is the
worst of 40 mismatch samples, access_time the worse of -20 and 85 C. The macro's testbenches
simulate the drawn column from its extracted netlist and every other block from its schematic.
The table is typed out by `scripts/results_table.py`, as is `doc/results.rst`.

| row | limit | unit | tt | ss | ff | sf | fs | netlist |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 0 | bits | 0 |  |  |  |  | macro, extracted column |
| function | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| access_time | at most 5 | ns |  | 3.46 |  |  |  | macro, extracted column |
| wake_time | at most 8 | ns | 4.583 | 7.439 | 3.349 | 5.559 | 6.014 | macro, extracted column |
| retention_checkerboard | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| retention_inverse | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| hold_snm | at least 60 | mV |  | 152.2 | 125.6 |  |  | schematic |
| drowsy_leakage_ratio | at most 45 | % |  |  | 38.54 |  |  | macro, extracted column |
| drowsy_supply_current | at most 12 | uA | 7.837 |  |  |  |  | macro, extracted column |
| qcrit_ratio (stretch) | at least 1.5 |  | 3.465 |  |  |  |  | schematic row of cells, switch and rail |
| rail_phase_margin | at least 50 | deg | 79.45 | 80.89 | 76.56 | 80.02 | 78.06 | schematic |
| rail_startup | at most 20 | us | 9.624 | 10.19 | 8.033 | 9.182 | 10.17 | schematic |
| model_leakage_agreement | at most 25 | % | 12.36 |  |  |  |  | model against the macro |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL in Icarus |
| flow_setup_slow | at least 0 | ns | 1.426 |  |  |  |  | routed trim logic |
| flow_hold_slow | at least 0 | ns | 0.4281 |  |  |  |  | routed trim logic |
| flow_setup_fast | at least 0 | ns | 2.988 |  |  |  |  | routed trim logic |
| flow_hold_fast | at least 0 | ns | 0.1791 |  |  |  |  | routed trim logic |
| flow_routing | at most 0 |  | 0 |  |  |  |  | routed trim logic |
| modes | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| rail_entry_settle | at most 100 | ns | 311.2 | 344.4 | 240.5 | 260 | 216.5 | schematic |
| rail_entry_dip | at most 10 | mV | 4.151 | 3.963 | 3.767 | 3.747 | 4.369 | schematic |
| rail_supply_kick | at most 25 | mV | 6.586 | 5.683 | 8.513 | 6.113 | 7.298 | schematic |
| rail_supply_recover | at most 1000 | ns | 496.8 | 352.8 | 649.6 | 263.9 | 694.5 | schematic |
| rail_supply_level | at most 5 | mV | 0.952 | 2.475 | 1.431 | 0.908 | 1.289 | schematic |
| wake_vvdd_at_ready | at least 90 | % | 100 | 100 | 99.99 | 100 | 100 | macro, extracted column |
| wake_early_edges | at most 0 | edges | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| wake_blocking | at most 0.5 | ns | 0.2639 | 0.4339 | 0.1872 | 0.3605 | 0.3291 | macro, extracted column |
| trim_errors_at_lowest | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| trim_shift | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | macro, extracted column |
| guard_band_covers | at most 0 | codes | -3 | -4 | -2 | -7 | 0 | model from schematic block runs |
| sense_offset_model | at most 25 | % | 19.49 |  |  |  |  | model against schematic block runs |
| switch_drop | at most 10 | mV |  | 0.0001636 |  |  | 0.0869 | schematic |

The drawn column alone (`signoff/column.toml`, extracted) gave DRC 0 and an LVS match, for
the column and for four columns abutted at the 2.8 um bitcell pitch with their straps, and a
bit-line split of 383 mV at ss (row bitline_split, at least 100 mV) in the same run, and all
four planted faults were caught: the Miller capacitor past the nulling resistor
(rail_phase_margin), the pull-down's drain area without its unit (hold_snm), the lowest
retaining code off by one in the search (logic_bench) and the missing well tie in the layout
(the column's LVS).

The shipped code is the lowest retaining code plus a guard band of 9 codes: code 9 at tt, ss,
ff and sf and 10 at fs in that run. wake_ready never rose early in any of the eight wakes at any
corner, including one row waking while the others are awake and one row falling 0.5 to 3 ns
after the others. A 240 mV supply edge in 1 ns moves VRET by at most 8.5 mV, and VRET is back
within 5 mV in at most 694 ns. The datasheet (`doc/datasheet.rst`) gives the pin timing, the
wake's conditions, the guard band and its parts, and the curves against code and corner. The
tester procedure is in `doc/tester_procedure.rst`. The crossings of the supply, temperature
and process ranges are in `doc/crossings.rst`, and the cost of each run in `doc/run_cost.rst`.

What is not done is listed with its reason in `signoff/pending`. After 16 rows enter drowsy at
the shipped code VRET needs 217 to 344 ns, against 100 ns, to come back within 5 mV of its level
(row rail_entry_settle, schematic). No whole trim search through d_cosim has yet finished at any
corner. CI took 35 minutes on 8 cores against an aim of 30. A drowsy row's supply follows its
neighbours' when they wake or enter, by up to 170 mV at code 1 in a one-off run, and no
testbench of the project holds it yet. The later work listed there
(worst-case wiring for access, the guard band's mismatch part derived in CI, the tester's dwell,
the drawn row strip) is not started.

## Use

Two commands set the project up and run its main job, the whole macro writing and reading its
pattern at the typical corner:

    make setup
    make function

The tests of the project's own measurement code run with

    make test

and the whole sign-off, as CI runs it, with `make signoff` or `bash .ci/run`.

The whole trim search through d_cosim against the transistor macro runs outside CI, one corner
after another, each for about 20 CPU hours:

    make trim-cosim

`COSIM_CORNERS=tt` limits it to some corners, and `STOP_US=0.4` ends each run at that simulated
time, which is enough to see the first writes reach the cells.

The datasheet's plots are drawn from a sign-off run and the access runs of `char/macro.toml` with
`make plots SPEC=... CHAR=... RUN="..." CHAR_RUN="..."`. `LEAKAGE=... LEAKAGE_RUN="..."` takes the
leakage curve from a run of the leakage testbench of its own.

The project needs `signoff`, the sign-off command installed on this machine, which supplies the
kit's models per corner, runs every testbench and judges every figure against the
specification's limits in `signoff/niadrowsy.limits.toml`. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending`. The project also needs ngspice, Icarus Verilog, the IHP SG13G2 PDK
under `$PDK_ROOT`, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, and
Python 3.11 with numpy, pytest and matplotlib (`make setup` installs them in `.venv`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `niadrowsy.sp` and `niadrowsy_core.sp` are generated by `scripts/gen_top.py` |
| benches/ | ngspice testbenches; the macro decks are generated by `scripts/gen_benches.py`, `evaluate.py` takes their figures; the trim and hold SNM command benches |
| rtl/ | the trim search (`trim_search.sv`) and its simulation models and d_cosim wrapper |
| flow/ | the trim search through the kit's stock OpenROAD flow (`run.py`), its SDC and settings |
| model/ | the Python model: butterfly SNM, read-back, waveforms, block runs, the BTI aging law, the guard band |
| layout/ | the drawn column (`column.py`, run by `$PYTHON_EXE`) and the project's own rule script (`rules.py`) |
| char/ | configurations run outside CI: the row latch's timing, every block's shortest testbench at the crossings of the ranges, and the trim search through d_cosim (`cosim.toml`, `make trim-cosim`) |
| tests/ | pytest of the measurement code; `tests/cases/` holds the trim search's cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, run cost, crossings of the ranges, column layout |
