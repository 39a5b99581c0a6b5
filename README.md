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

Every figure below is from the clean-clone CI run of commit 12e48aa (`bash .ci/run`, 2383 s on
8 cores, ended SIGNOFF OPEN for the macro and SIGNOFF PASS for the column) unless the run column
says otherwise. The macro's testbenches simulate the drawn column from its extracted netlist;
every other block is its schematic.

| row | limit | value | corner | netlist | run |
|---|---|---|---|---|---|
| function_tt, function (bits in error) | 0 | 0 at every corner | all | extracted column | CI |
| access_time (ns) | 5.0 | 3.33 (-20 C), 3.31 (85 C) | ss | extracted column | CI |
| wake_time (ns) | 8.0 | 4.45 at tt, 7.14 at ss, 3.28 at ff, 5.42 at sf, 5.84 at fs | all | extracted column | CI |
| wake_vvdd_at_ready (%) | 90 | 100 | all | extracted column | CI |
| retention_checkerboard, retention_inverse (bits) | 0 | 0 at every corner, at the shipped code (5; 6 at fs) | all | extracted column | CI |
| trim_errors_at_lowest (bits) | 0 | 0 at every corner, at the lowest retaining code (0; 1 at fs) | all | extracted column | CI |
| hold_snm (mV, 40 samples) | 60 | 119.8 worst of ss and ff at code 9 (149.2 at ss) | ff, ss | schematic | `signoff sim signoff/niadrowsy.toml hold_snm --corner ss,ff` |
| drowsy_leakage_ratio (%) | 45 | 36.4 | ff | extracted column | CI |
| drowsy_supply_current (uA) | 12 | 7.83 | tt | extracted column | CI |
| rail_phase_margin (deg) | 50 | 76.9 worst (ff) | all | schematic | CI |
| rail_startup (us) | 20 | 12.55 worst | ss | schematic | CI |
| rail_entry_settle (ns) | 100 | 81.4 worst | ff | schematic | CI |
| rail_entry_dip (mV) | 10 | 4.15 worst | tt | schematic | CI |
| switch_drop (mV) | 10 | 0.21 | ss, fs | schematic | CI |
| modes (bits) | 0 | 0 at every corner, drowsy edges at the 0.6 ns hold time | all | extracted column | CI |
| bitline_split (mV, column alone) | 100 | 366 | ss | extracted | CI, `signoff/column.toml` |
| logic_bench, logic_reset | 0 | 0, 0 | (none) | RTL in Icarus | CI |
| flow_setup_slow, flow_hold_slow (ns) | 0 | 1.426, 0.428 | slow (1.08 V, 125 C) | routed trim logic | `signoff sim signoff/niadrowsy.toml flow`, commit 75e9c30 |
| flow_setup_fast, flow_hold_fast (ns) | 0 | 2.988, 0.179 | fast (1.32 V, -40 C) | routed trim logic | same run |
| flow_routing (violations) | 0 | 0 | | routed trim logic | same run |
| qcrit_ratio (stretch), model_leakage_agreement | | not built | | | |

The crossings of the supply, temperature and process ranges are in `doc/crossings.rst`, and the
cost of each run in `doc/run_cost.rst`.

Rows that are not met at every corner, and the parts not built yet, are listed with their
reasons in `signoff/pending`.

## Use

Two commands set the project up and run its main job, the whole macro writing and reading its
pattern at the typical corner:

    make setup
    make function

The tests of the project's own measurement code run with

    make test

and the whole sign-off, as CI runs it, with `make signoff` or `bash .ci/run`.

The whole trim search through d_cosim against the transistor macro runs outside CI, one corner
after another, each for many CPU hours (a whole run has not been timed yet):

    make trim-cosim

`COSIM_CORNERS=tt` limits it to some corners, and `STOP_US=0.4` ends each run at that simulated
time, which is enough to see the first writes reach the cells.

The datasheet's plots are drawn from a sign-off run and the access runs of `char/macro.toml` with
`make plots SPEC=... CHAR=... RUN="..." CHAR_RUN="..."`.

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
