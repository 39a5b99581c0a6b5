Design review
=============

The plan was reviewed before design by reviewers who saw only the requirements and the plan, and
again in a second round of cases. Each entry gives the failing case, its severity, the fix that
the design carries (or the reason for none) and the run that covers it. Runs are named by their
testbench in ``signoff/niadrowsy.toml``. "Open" means the covering run exists but the row is not
yet met at every corner, and the row stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - All 16 rows enter drowsy at code 0 and dump about 0.5 pC into VRET, which the pass device
       cannot sink. VRET rises far above its level and the ladder drags it back for a large part
       of the dwell.
     - blocker
     - NMOS sink from VRET (``rail_pass``) that the OTA turns on only when VRET is high, with no
       static current; the pass gate is clamped by a diode-connected PMOS so the OTA does not
       saturate; 4.8 pF of MIM decoupling on VRET. The trim dwell starts after a settling time.
       Open: the sink is still too slow (see :doc:`failures`).
     - ``rail_entry`` (rows ``rail_entry_settle``, ``rail_entry_dip``)
   * - DR2
     - A Miller capacitor across the OTA's second stage alone needs about 18 pF, with its
       right-half-plane zero below the crossover.
     - blocker
     - Indirect compensation was tried and oscillated near 5 MHz (see :doc:`failures`). The loop
       is compensated instead by a series RC at the first stage's output, with the pass gate
       driven from a diode-connected PMOS that sets a low-impedance pole (``rail_ota``,
       ``rail_pass``).
     - ``rail_ac`` (row ``rail_phase_margin``)
   * - DR3
     - A whole trim search on transistors costs about 2,200 macro cycles a corner, past the CI
       budget.
     - blocker
     - The macro clock is held low through each dwell. In CI the search runs in Icarus against a
       behavioural macro that carries the model's retention per code, and the two patterns are
       then held on the transistor macro at the picked and the lowest code.
     - ``trim``; run cost table in :doc:`run_cost`
   * - DR4
     - The VRET switch works in weak inversion (gate at ground, source at 0.25 V). At fs 85 C
       code 0 a small switch leaves vvdd far below VRET, and at ss -20 C it settles slowly.
     - serious
     - The VRET switch sits in its own n-well tied to vvdd and is sized at fs 85 C code 0
       (``drowsy_switch``). The trim dwell counts from a settling time.
     - ``switch_drop`` (row ``switch_drop`` at fs); vvdd per code printed by ``trim``
   * - DR5
     - A footed inverter cannot report ready at 0.9 VDD at every corner.
     - serious
     - The detector trips near VDD/2, is footed by the drowsy bit and is followed by a delay of
       at least five header time constants (``wake_detect``).
     - ``wake`` (row ``wake_vvdd_at_ready``)
   * - DR6
     - A row that enters drowsy in the cycle of its own access is read while its vvdd collapses.
     - serious
     - The drowsy bit is latched while clk is low (``control``), so the switches change only
       after the access has ended, and the word-line enable is latched in the same way.
     - ``modes`` (row ``modes``)
   * - DR7
     - A symmetric cell below its retention voltage drifts towards its metastable point and still
       reads back correctly, so the search picks a code that is too low.
     - serious
     - A bit also counts as an error when its cell's abs(Q - QB) is under half of vvdd at the end
       of the dwell. The model's retention criterion is the butterfly's bistability at the
       code's vvdd.
     - ``trim`` (figures ``errors_checkerboard``, ``errors_inverse``, row
       ``trim_errors_at_lowest``)
   * - DR8
     - The drowsy leakage ratio at code 15, ff 85 C, has no room.
     - serious
     - Array n-well at VDD, bit lines floating in full drowsy (precharge off when every row
       sleeps), and the bench prints the current of each path.
     - ``leakage`` (row ``drowsy_leakage_ratio``)
   * - DR9
     - The trim rule's ends pass silently: a guard band that overflows, a failure at code 15, a
       wake_ready that never rises.
     - serious
     - The FSM raises ``fail`` in each case (``rtl/trim_search.sv``); the trim bench counts a
       failed search as 256 errors.
     - ``logic`` cases ``fails_at_code_15``, ``guard_overflow``, ``wake_timeout``,
       ``retains_to_code_0``
   * - DR10
     - Waking from code 15 is the easiest case; the product wakes from its shipped code, down to
       code 0.
     - minor
     - The wake bench wakes from code 0 and from code 15, with a second read 50 ns later that
       tells data lost in drowsy from a slow wake.
     - ``wake`` (row ``wake_time``)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 2.1
     - The code is trimmed at one temperature and supply but must hold at every corner. With the
       n-well at VDD, a die trimmed at 25 C and 1.20 V and used at 85 C and 1.32 V can need one
       or two codes more, and every bench searches again at its own corner.
     - serious
     - The guard band's tester part adds the model's rise of the lowest retaining code from
       1.20 V and 25 C to the worst of the supply and temperature extremes, at each process
       corner (1 code at fs, 0 elsewhere). One die's shipped code is not yet held on the
       transistor macro across the ranges.
     - ``model.guard.tester_part``; the transistor check is open, listed in ``signoff/pending``
   * - 2.2
     - The search tests only one stored state of each cell, so a cell that holds a 1 well and a
       0 badly passes the checkerboard.
     - serious
     - The FSM holds the checkerboard and its inverse at every code, so the lowest retaining code
       is the higher of the two patterns' codes.
     - ``logic`` cases ``weak_zero_state`` and ``weak_one_state``
   * - 2.3
     - A drowsy bit that changes during an access cuts a write short or opens a word line late.
     - serious
     - Each row's enable and drowsy state are latched while clk is low and held through the
       access (``control``); drowsy is entered only after the access ends.
     - ``modes`` (a write with drowsy rising on its edge, a wake just after the edge of a read)
   * - 2.4
     - hold_snm gives every sample its own guard band, so the row cannot fail.
     - serious
     - Each sample takes its own lowest retaining code, as the tester finds it, and one guard
       band for the whole corner.
     - ``hold_snm``
   * - 2.5
     - wake_ready can rise before the bit lines are precharged after a long full drowsy.
     - serious
     - Precharge starts when the first drowsy bit falls with clk low, and wake_ready waits for a
       precharge delay as well as every awake row (``control``).
     - ``wake``; a start with the bit lines at 0 V is not run yet and is listed

Review of the first landed macro
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV1
     - The rail OTA had one gain stage and no Miller capacitor.
     - serious
     - A two-stage Miller OTA: PMOS input pair on a 2.9 uA tail (tt), a common-source second
       stage with a current-source load that drives the pass gate directly, and Cc of 2 pF
       with Rz of 550 kOhm across it (``rail_ota``, ``rail_pass``).
     - ``rail_ac`` (row ``rail_phase_margin``, 76.9 deg worst at ff), ``rail_entry``, ``startup``
   * - RV2
     - The sink answered a large step slowly and never fired at code 15.
     - serious
     - The sink is fed by the second stage's own current beyond what the pass device takes, with
       a two-unit threshold as dead band, and the first stage's tail slews into Cc.
     - ``rail_entry`` (rows ``rail_entry_settle``, 81.4 ns worst at ff, and ``rail_entry_dip``, 4.15 mV worst at tt)
   * - RV3
     - rail_ac loaded the loop with a metastable array and reused a stale measure.
     - serious
     - Each storage node is held through the operating point by a choke; the deck prints one
       cell's split and stops with an error on any failed measure or unheld array.
     - ``rail_ac``
   * - RV4
     - A drowsy bit just after the clock edge cut an accepted write.
     - serious
     - The row latch stays transparent while clk is low. Its close time is 0.31 to 0.36 ns after
       the edge at ss, -20 C (``char/characterize.toml`` bench ``row_latch``), and the
       datasheet states a hold time of 0.6 ns. The modes part of the function bench raises the
       drowsy bits at that hold time for a read and for a write.
     - ``function`` (row ``modes``)
   * - RV5
     - Estimated wire loads were missing on most long nets.
     - serious
     - Every net longer than a cell carries its floorplan length times 0.2 fF/um
       (``scripts/floorplan.py``), written beside the capacitor. The column is drawn, so the
       macro simulates its extracted netlist instead of estimates.
     - every macro bench
   * - RV6
     - wake_ns stopped at the tester's clock edge, and a word lost at one code passed.
     - serious
     - wake_ns runs to dout valid of the first correct read, a lost word fails the bench, and a
       wake from bit lines at 0 V after full drowsy is part of the worst.
     - ``wake`` (row ``wake_time``)
   * - RV7
     - The retention criterion was a lobe above zero.
     - serious
     - A retention floor of 10 mV, about four times the kT/C noise of a 1 fF storage node at
       85 C, in ``model/blocks.py``; the search's behavioural macro and hold_snm use it.
     - ``trim``, ``hold_snm``, ``tests/test_hold_snm.py``
   * - RV8
     - The dwell did not start from a settled vvdd.
     - serious
     - The trim holds measure each vvdd within 5 mV, count 1 us from the last and fail a hold
       whose dwell from then is shorter; the FSM waits 2 us before its dwell.
     - ``trim`` (figures ``settle_ns``, ``dwell_ns``)
   * - RV9
     - Mutations of the measurement code passed every test.
     - moderate
     - Known answers, both orders where a worst is taken, and garbled inputs for every measure
       (``tests/``).
     - ``make test``
   * - RV10
     - The reset test and the read compare missed unknowns.
     - moderate
     - Outputs checked before the first edge and after a reset mid-run; the FSM compares with
       ``!==``.
     - ``logic`` cases ``unknown_word``, ``floating_word``, ``reset_mid_run``
   * - RV11
     - ``make trim-cosim`` passed silently.
     - moderate
     - The target runs the search through d_cosim against the transistor macro and prints the
       codes it picks; a run cut short by ``STOP_US`` prints no code. The whole search has not
       been run at any corner, and it stands in ``signoff/pending``.
     - ``make trim-cosim``, ``signoff/pending`` row ``trim_cosim``
   * - RV12
     - CI took 94 minutes and the slow corner did not finish.
     - serious
     - KLU, a 10 ns maximum step in quiet intervals, states set by initial conditions through
       the operating point, data by initial conditions where a row does not test writing, and
       modes merged into the function bench; the trim holds judge the cells at their own
       nodes, with both codes in one run a pattern. CI now measures about 320 CPU minutes, over
       the budget of 200; each macro run still pays an operating point by gmin stepping, and
       the remedies tried for it are in Design failures.
     - :doc:`run_cost`, open in ``signoff/pending`` (``run_cost``)
   * - RV13
     - The entering row's supply rose above VDD.
     - minor
     - Printed by rail_entry (1.351 V at ff, against 1.32 V); the gap between header off and
       VRET switch on is not shortened yet.
     - ``rail_entry`` figure ``entry_vvdd_peak_mv``

Review of the repaired plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RP1
     - Cc sized by a wrong rule, and the clamp was the second stage's load.
     - serious
     - Rz Cc is 1.1 us against 0.26 us needed at the fastest crossover (1.55 MHz, ff, code 0).
       The pass gate has no clamp. The sink feed device carries 17 to 184 nA in operation, which
       lowers the second stage's gain to 7.5 to 19, and the margins still hold.
     - ``rail_ac``
   * - RP2
     - A separate sink comparator cannot share the loop's set point.
     - serious
     - The sink is driven from the OTA's own output stage; each hold_snm sample prints its static
       sink current.
     - ``rail_entry``, ``hold_snm`` (figure ``sink_ua``)
   * - RP3
     - Drowsy bits registered on an edge never act in a dwell.
     - serious
     - Transparent-low row latch, as RV4.
     - ``function`` (row ``modes``), ``wake``
   * - RP4
     - The run-cost budget did not close.
     - serious
     - As RV12; not met yet.
     - :doc:`run_cost`
   * - RP5
     - hold_snm judged each sample at its own lowest code.
     - serious
     - Every sample is judged at the corner's code: the lower median of the lowest retaining code
       over both states of 16 cells drawn apart in the same sample, plus the guard band. Its
       mismatch part, 5 codes, comes from 120 samples a corner on seed 2 (3 codes at ss, 5 at
       ff). At those 5 codes 40 samples a corner of seed 2 held 67.5 mV at worst on the earlier rail,
       and the judged draw of the clean-clone CI run held 65.7 mV. In that run (commit 23d2c9c,
       extracted column in the trim testbench, schematic cells in hold_snm) the nominal code of
       every sample was 0 at ss and at ff, equal to the trim testbench's lowest retaining code
       at both corners, so hold_snm judged code 5, the code that the trim search now ships. The
       clean-clone CI run of commit 12e48aa gave the same: nominal code 0 in all 80 samples,
       lowest retaining code 0 and shipped code 5 in the trim testbench at ss and ff, and
       70.0 mV at worst.
     - ``hold_snm`` (row ``hold_snm``)
   * - RP6
     - A model-moving fault caught by the agreement row cannot fail.
     - moderate
     - The planted fault drops the unit suffix of the bitcell pull-down's drain area. The
       model's lowest retaining code rises from 0 to 10 at ss and from 0 to 16 (none retains)
       at ff, and hold_snm, a fixed limit that the model's code feeds, reads 0 mV at ff in all
       40 samples (schematic cells, ``signoff sim signoff/niadrowsy.toml hold_snm --corner
       ss,ff -j 3`` on a patched clone).
     - ``[[fault]]`` ``pulldown_drain_area_unit`` (row ``hold_snm``)

Review of the built macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RW1
     - wake_ready pulses high while a row is still waking, when one row's bit falls about as
       the others become ready.
     - serious
     - Every awake row that is not ready pulls a wired node in the row strip low at once, and
       only a weak device raises it. wake_ready is that node gated by the precharged flag,
       which now charges only while the precharge is on. A falling bit pulls wake_ready low
       within the blocking time, 0.5 ns, which the datasheet states with the wake's conditions
       (``control``). The case itself is recorded in :doc:`failures`. wake_vvdd_at_ready is
       taken where wake_ready is first high from the blocking time after the fall, and a pulse
       inside the blocking time is counted apart (``pulses_in_blocking``).
     - ``wake`` at every corner (rows ``wake_early_edges``, ``wake_blocking``,
       ``wake_vvdd_at_ready`` and ``wake_time``), with row 5 alone and late by 0 to 3 ns, on
       commit 5a80164: no early edge at any corner, wake time 7.44 ns at ss;
       ``tests/test_evaluate.py`` for the early-edge count
   * - RW2
     - A 240 mV supply edge in 1 ns kicked VRET by about a code, and VRET came back within
       5 mV only after 2 us (ff) to 4 us (ss). After 16 rows entered at the shipped code it came
       back only after 216 to 248 ns.
     - serious
     - The pass gate follows VDD: a copy of the Miller network from VDD into the first stage's
       mirror diode carries the charge that a supply step moves on Cc (``rail_ota``).
       A 240 mV edge now kicks VRET by at most 8.5 mV (ff), and VRET is back within 5 mV in
       at most 694 ns (fs) and within 2.5 mV of its level (ss) at every code, supply and load.
       The entry of 16 rows at code 9 or 10 still takes 191.6 to 344.4 ns against 100 ns, open
       (see :doc:`failures`).
     - ``rail_supply`` (rows ``rail_supply_kick``, ``rail_supply_recover``,
       ``rail_supply_level``); ``rail_entry`` at codes 9 and 10 (row ``rail_entry_settle``),
       open
   * - RW3
     - The slow corner's access time is taken with typical wiring capacitance: the interconnect
       corner switches only the kit's MIM and device models, and neither the extracted column's
       wiring nor the estimated loads are scaled.
     - serious
     - Not mended yet: access at ss with the column's extraction and the estimated loads raised by
       the kit's worst-case interconnect factor, through a netlist that the project scales.
     - open, ``signoff/pending`` row ``access_worst_wiring``
   * - RW4
     - The guard band's mismatch part is a typed constant per corner that no CI run re-derives,
       counted from the nominal cell's lowest code.
     - serious
     - Not mended yet: the part derived in CI at every corner from a draw that is not the judged
       one, with a row that fails when the judged draw needs more codes than the band carries.
     - open, ``signoff/pending`` row ``guard_mismatch_derived``
   * - RW5
     - The wake limit holds only for a clock held low, and the datasheet does not say so.
     - serious
     - A falling drowsy bit acts at once: each row's sleep signal is its latched bit gated by
       the pin, so rising bits still wait for the latch. The datasheet gives the wake's
       conditions and the wake with a free-running 10 ns clock in cycles and ns.
     - ``function`` (row ``modes``, 0 at ss and sf on commit 5a80164); ``wake_free_clock`` in
       ``char/macro.toml``, outside CI (first read on the first edge after the fall, dout valid
       11.82 ns after it at tt and 13.31 ns at ss)
   * - RW6
     - A code can read back after a 1 us dwell and still lose data later (fs, 1.32 V, 85 C, code
       1: twelve bits flip at 30 us), so the tester's lowest code can sit one code low.
     - moderate
     - Not mended yet: the tester's dwell set from the decay time at the first non-retaining code.
       CI's holds keep the specification's 1 us.
     - open, ``signoff/pending`` row ``tester_dwell``
   * - RW7
     - The datasheet's area gives the row strip 24 um, which its devices and the VRET switch's
       own n-well (NW.b1) do not fit.
     - moderate
     - Not mended yet: the row strip drawn, and the area and wire loads taken from it.
     - open, ``signoff/pending`` row ``row_strip``
   * - RW8
     - The pin table and the trim text quote figures of earlier runs, and DR1, DR2 and RP5
       describe the first rail.
     - moderate
     - The README's results table and ``doc/results.rst`` are typed from one named run by
       ``scripts/results_table.py``. The pin table is not typed by it yet.
     - open, ``signoff/pending`` row ``figures_one_run``
   * - RW9
     - The active array current contains the awake rows' VRET-switch off-leakage into VRET, and
       ``switch_drop`` set no state on its 16 cells, so its row leakage was not that of held
       cells.
     - moderate
     - The leakage testbench prints the switch path on its own (``switch_leak_ua``, 100.4 nA of
       712.5 nA at ff, code 15). It stays in the active current, because the array current
       counts the row supplies through both switches, and the datasheet says so.
       ``switch_drop`` starts its row drowsy with the cells held in the checkerboard by initial
       conditions and prints each cell's split: every cell held at fs and ss.
     - ``leakage`` at ff on commit 26add2a (row ``drowsy_leakage_ratio``); ``switch_drop`` at fs
       and ss on commit 343a00a (row ``switch_drop``, 0.087 mV at fs); tests in
       ``tests/test_evaluate.py``
   * - RW10
     - A whole search through d_cosim costs about 20 CPU hours a corner.
     - moderate
     - Not mended yet: tester waits that cost no time points, and a start code as a parameter.
     - open, ``signoff/pending`` row ``trim_cosim``
   * - RW11
     - Row supplies rise above VDD: 40 to 46 mV on an entering row as its header turns off, and
       22 to 31 mV on a row being read at each word-line edge.
     - minor
     - Printed where a testbench sees them. ``rail_entry`` prints the entering row's peak
       (``entry_vvdd_peak_mv``). ``function`` probes all 16 row supplies and prints their highest
       level over the run (``vvdd_peak_mv``, 1237.9 mV at tt, rows 0 to 7 entering drowsy) and
       the highest supply of a row being read while clk is high (``read_vvdd_peak_mv``,
       1228.4 mV). The switch's gate edges are unchanged.
     - ``function`` at tt with the deck of commit 26add2a, errors 0 and modes_errors 0;
       ``rail_entry``; tests in ``tests/test_evaluate.py``
   * - RW12
     - The model's PBTI is half of NBTI at equal overdrive, not at equal gate voltage (0.445 to
       0.544 across corners at equal gate voltage).
     - minor
     - Not mended yet: the model's documentation to say which equal stress it means.
     - open, ``signoff/pending`` row ``pbti_stress_basis``
   * - RW13
     - The leakage testbench's code windows were not settled, so every code but the first read
       low (25.3% at code 9) and the curve fell with the code.
     - serious
     - Every row drowsy from set states at code 0, the code stepped up once a microsecond, and
       each code's window judged settled when its two halves differ by less than 5%, or the
       testbench fails. Each code's settling is printed, and the datasheet's table and curve
       come from those figures (38.6% at code 15, 36.4% at code 9, every code within 0.25%).
     - ``leakage`` at ff on commit 26add2a, every code (row ``drowsy_leakage_ratio``); tests in
       ``tests/test_evaluate.py``
   * - RW14
     - The drowsy array draws 29 to 31% of its active current straight from VDD at ff, 85 C,
       whatever the code, so drowsy_leakage_ratio cannot fall below that.
     - moderate
     - Not mended yet. The leakage testbench prints the drowsy current drawn from VDD at each
       code (``vdd_code{c}_ua``, 202 to 205 nA at ff on commit 26add2a), not yet path by path,
       and the largest path is not cut.
     - open, ``signoff/pending`` row ``drowsy_vdd_share``
   * - RW15
     - The datasheet said the trim search changes the code at least 2 us before an entry; it
       enters 33 tester cycles after each code step.
     - minor
     - Section Operation gives the search's own timing.
     - no testbench measures that spacing
