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

The figures come from the CI run of `signoff run signoff/niadrowsy.toml` (`bash .ci/run` on a
clean clone of commit e2e3bf6) unless the run column says otherwise. Every figure is from the
schematic: no block is drawn yet, so nothing is extracted.

| row | limit | value | corner | netlist | run |
|---|---|---|---|---|---|
| function_tt (bits in error) | 0 | 0 | tt | schematic | CI |
| function (bits in error) | 0 | 0 at tt, ff, fs, sf; ss not finished in 45 min | all | schematic | CI |
| access_time (ns) | 5.0 | 2.98 (-20 C), 2.95 (85 C) | ss | schematic, not the extracted column | CI |
| wake_time (ns) | 8.0 | 2.57 at tt; sf operating point failed | all | schematic | CI |
| wake_vvdd_at_ready (%) | 90 | 100.0 at tt | all | schematic | CI |
| retention_checkerboard (bits) | 0 | 0 at tt, ff, fs and sf, code 0; ss did not finish in 50 min | all | schematic | CI |
| retention_inverse (bits) | 0 | 0 at tt, ff, fs and sf, code 0; ss did not finish in 50 min | all | schematic | CI |
| trim_errors_at_lowest (bits) | 0 | 0 at tt | all | schematic | CI |
| hold_snm (mV, 40 samples) | 60 | 46.5 at ss, 0.05 at ff (every sample at code 0, guard band 0) | ss, ff | schematic | CI |
| drowsy_leakage_ratio (%) | 45 | 30.5 (code 15, the worst) | ff | schematic | CI |
| drowsy_supply_current (uA) | 12 | 3.83 (code 15) | tt | schematic | CI |
| rail_phase_margin (deg) | 50 | 70.4 at tt | all | schematic | `signoff sim ... rail_ac --corner tt` |
| rail_startup (us) | 20 | not finished in 10 min at tt | all | schematic | `signoff sim ... startup --corner tt` |
| modes (bits) | 0 | 0 at tt | all | schematic | `signoff sim ... modes --corner tt` |
| rail_entry_settle (ns) | 100 | 400 (not settled in the window) at tt | all | schematic | `signoff sim ... rail_entry --corner tt` |
| rail_entry_dip (mV) | 10 | 235 at tt | all | schematic | `signoff sim ... rail_entry --corner tt` |
| switch_drop (mV) | 10 | 0.12 | fs | schematic | `signoff sim ... switch_drop --corner fs` |
| logic_bench, logic_reset | 0 | 0, 0 | (none) | RTL in Icarus | CI |
| qcrit_ratio (stretch) | 1.5 | not simulated | tt | | |
| model_leakage_agreement, flow rows | | not built | | | |

Rows that are not met at every corner, and the parts not built yet, are listed with their
reasons in `signoff/pending`. Figures marked `signoff sim ...` were made with
`signoff sim signoff/niadrowsy.toml BENCH --corner C` on the same netlists before the CI run.

Only the last line of `signoff run` says what is signed off, and only `SIGNOFF PASS` is a
sign-off. Every row that is not met, and every part that is not built yet, stands in
`signoff/pending` with its reason, and CI prints that list.

## Use

Two commands set the project up and run its main job, the whole macro writing and reading its
pattern at the typical corner:

    make setup
    make function

The tests of the project's own measurement code run with

    make test

and the whole sign-off, as CI runs it, with `make signoff` or `bash .ci/run`.

The project needs `signoff`, the sign-off command installed on this machine, which supplies the
kit's models per corner, runs every testbench and judges every figure against the
specification's limits in `signoff/niadrowsy.limits.toml`. It also needs ngspice, Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and Python 3.11 with numpy and pytest
(`make setup` installs them in `.venv`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `niadrowsy.sp` and `niadrowsy_core.sp` are generated by `scripts/gen_top.py` |
| benches/ | ngspice testbenches; the macro decks are generated by `scripts/gen_benches.py`, `evaluate.py` takes their figures |
| rtl/ | the trim search (`trim_search.sv`) and its simulation models |
| model/ | the Python model: butterfly SNM, read-back, waveforms, block runs and the trim and hold SNM benches |
| tests/ | pytest of the measurement code; `tests/cases/` holds the trim search's cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures and run cost |
