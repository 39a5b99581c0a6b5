Run cost
========

The whole macro holds about 2,600 sg13_lv transistors, PSP models loaded through OSDI, and the
drawn column's extracted capacitors. ngspice spends nearly all of its time evaluating the
transistors. A transient iteration costs about 38 ms of CPU with KLU, and an operating-point
iteration about 0.12 s, most of it spent pinning the nodes held by initial conditions. A clock
cycle of the function testbench takes about 110 accepted time points, 4.4 iterations each, or
about 20 CPU seconds, and every macro run first pays an operating point of one to two CPU
minutes, which ngspice reaches only by gmin stepping (Design failures, section Testbenches). A
quiet interval costs almost nothing once the maximum step is long.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - setting
     - where
     - check
   * - KLU (``[spice] options = "method=gear klu"``)
     - every deck (no ``.noise`` deck exists)
     - identical waveforms on the function testbench at tt; the leakage testbench at ff gave
       30.535% with either solver, in 4.2 CPU minutes with KLU against 7.2
   * - 10 ns maximum step, 20 ps output step
     - function, wake, leakage, drowsy_current, trim holds
     - function at tt against a 1 ns maximum step: dout edges within 0.02 ps, row supplies
       within 0.7 mV over the whole run, errors equal; leakage at ff with 5 ns gave 31.082%
       against 31.081%
   * - 50 ps maximum step
     - access
     - 1 ns moved access_ns by 20 ps at ss -20 C, so 50 ps stays
   * - breakpoints every 0.5 ns for 80 ns after each wake
     - wake
     - the tester's clock comes from a behavioural source that sets no breakpoint
   * - every storage loop held by ``.ic`` through the operating point
     - every macro deck
     - operating point at tt from 816 to 251 iterations on the schematic column; no node moves
       at the first time point
   * - one node held of each loop that holds at time 0, the rest left to the operating point
     - every macro deck
     - an operating-point iteration from 0.32 to 0.12 s, since ngspice pins each held node by
       a pass over all 16,096 equations; the function testbench's operating point at tt from
       567 iterations and 182 CPU s to 539 and 65 s, every node within 0.001 mV
   * - data and drowsy states by initial conditions
     - access, wake, trim holds, leakage, drowsy_current
     - access_ns and drowsy_current unchanged; the leakage ratio moved because the earlier state
       was wrong (Design failures, section Testbenches)
   * - modes merged into function
     - function (figure ``function.modes_errors``)
     - the function part's waveforms are those of the function testbench alone
   * - trim holds judged at the cells' own nodes, both codes in one run a pattern
     - trim
     - the 16 reads after each hold are gone, and the hold at the lowest code follows the hold at
       the shipped code in the same run after a wake, so each pattern pays one operating point
       for both codes; 0 errors at tt and ss as before

Tried and not kept: ``uic`` from set initial conditions (storage nodes jump), source stepping
alone, a stored ``.nodeset``, ``noopiter``, ``optran`` (Design failures, section Testbenches),
and looser tolerances on the function testbench. With ``trtol=14`` or ``reltol=2e-3`` the function
testbench at tt took 1100 and 1069 CPU seconds against 1283, with errors equal, but dout edges
moved by up to 49 ps and the row supplies by up to 36 mV, so neither is kept.

Measured runs
-------------

Every figure is the user CPU time of one run,
``/usr/bin/time signoff sim signoff/niadrowsy.toml BENCH --corner C -j 1 --out build/...``, on
the machine shared with other simulations, with the drawn column extracted as the configuration
gives it. Before is the state at the start of this change (commit 910e9cd, the clean-clone CI
run of commit 23d2c9c for wall times); after is commit dfcadb2 or the commit named. A command
bench whose holds run side by side counts the CPU time of both. The total takes every run of a
bench at the cost of the measured corners, and the slowest where a corner was not measured.

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 16 16 10 22

   * - testbench
     - slowest corner
     - runs in CI
     - before (CPU min, slowest corner)
     - after (CPU min, slowest corner)
     - after, all runs (CPU min)
     - figures of the after run
   * - function (with modes)
     - ss
     - 5
     - 23.2 (ss, commit 314c5aa)
     - 24.8 (tt 21.4)
     - 115
     - errors 0, modes_errors 0
   * - wake
     - sf
     - 5
     - 11.0 (ss)
     - 11.2 (ss 10.4, tt 10.6, ff 10.8, fs 9.7)
     - 53
     - wake_ns 7.153 at ss
   * - access
     - ss, -20 and 85 C
     - 2
     - 15.6 (schematic column)
     - 17.2 (both temperatures)
     - 17
     - access_ns 3.329 and 3.313
   * - trim
     - fs
     - 5
     - 12.3 (tt; ss 10.7, commit 314c5aa)
     - 20.2 (fs, with the hold at the tester's code at 1.32 V and 85 C in runs of its own, commit
       868ec44); tt 11.4 with Qcrit
     - 68
     - code 10, errors 0, 0, 0 at lowest code 1 and 0 at the tester's code
   * - model
     - tt
     - 5
     - not run
     - 11.0 (tt, with the macro's leakage at 16 codes, the offset run and the guard band, commit
       a409fa2); about 3 at the other corners
     - 23
     - leak_error_pct 11.47, offset_error_pct 19.49, guard_shortfall_codes -3
   * - leakage
     - ff
     - 1
     - 4.3 (schematic column)
     - 5.5
     - 6
     - ratio_pct 36.171
   * - drowsy_current
     - tt
     - 1
     - 3.0 (schematic column)
     - 6.1 (four plates)
     - 6
     - idd_ua 7.83
   * - rail_entry
     - ss
     - 5
     - not timed alone (1.6 wall at tt in CI)
     - 1.8
     - 9
     - settle_ns 75.1 at ss
   * - rail_ac
     - the slowest of five
     - 5
     - not timed alone (3.6 wall at fs in CI)
     - 2.9
     - 14
     - pm_deg 76.9 worst (ff)
   * - startup
     - ss
     - 5
     - not timed alone (2.3 wall at tt in CI)
     - 2.8 (``reltol=1e-4``)
     - 14
     - settle_us 12.55 at ss
   * - switch_drop
     - ss and fs
     - 2
     - 0.07 (fs)
     - 0.05
     - 0.1
     - drop_mv 0.206 at ss
   * - hold_snm, 40 samples at ss and ff
     - ss
     - 80
     - 0.16 a sample
     - 0.14 a sample (two samples, ``--samples 2``)
     - 12
     - snm_mv 107.4 (ss) and 77.9 (ff) for those samples
   * - logic
     - (none)
     - 1
     - 0.02
     - 0.03
     - 0
     - failures 0, unknowns 0
   * - flow (stock OpenROAD flow and timing at slow and fast)
     - (none)
     - 1
     - not run
     - 2.9 (2.5 wall on 2 cores, commit 75e9c30)
     - 3
     - route violations 0, worst slack 0.179 ns (hold, fast)
   * - planted logic fault (logic)
     - (none)
     - 1
     - not run
     - 0.03
     - 0
     - failures 19
   * - planted circuit fault (rail_ac at every corner)
     - as rail_ac
     - 5
     - not timed alone (218 s wall for the faults check in CI)
     - 2.9
     - 14
     - phase margin below 50 degrees
   * - planted model fault (hold_snm, 40 samples at ss and ff)
     - as hold_snm
     - 80
     - (none)
     - not timed alone (about 4 minutes wall at ``-j 3``)
     - 12
     - snm_mv 0 at ff in every sample
   * - signoff/column.toml (DRC, LVS, extraction, column_split at five corners, layout fault)
     - (whole run)
     - 1
     - 1.0
     - 1.0 (commit 67ec27d)
     - 1
     - SIGNOFF PASS

The total after this change is about 320 CPU minutes, against about 390 before (trim 105,
function 115, wake 55 and the rest as above). It is over the budget of 200 CPU minutes. The
clean-clone CI run of commit 12e48aa took 2383 s (39.7 minutes) on 8 cores, of which the
macro's testbenches took 2151 s, against the aim of 30 minutes; the run before this change
(commit 23d2c9c) took 2550 s and its landing run, on a busier machine, 3065 s with two runs past
their time limits. A second clean-clone run, of commit a942879 (documents and the pending list
changed since 12e48aa), took 2148 s (35.8 minutes), also over the aim. The longest single run, function at ss (about 25 CPU minutes alone), fits
within either. The planted pull-down drain-area fault adds a second hold_snm run at ss and ff, about
12 CPU minutes, so the total was then about 332 CPU minutes.

The model bench, the hold at the tester's code and the flow bring the total to about 370 CPU
minutes. The clean-clone CI run of commit a409fa2 took 2858 s (47.6 minutes) on 8 cores: the
macro's rows 2434 s and the three planted faults 384 s. With about 370 CPU minutes on 8 cores
the run is bound by the sum of its CPU time, not by its longest testbench. The item stands in
``signoff/pending`` as ``run_cost``.

The remaining cost is in clock cycles and operating points: 24 macro runs paid about 80 CPU
minutes of operating point together while both sides of every loop were held, about a third of
that now, and the function testbench's 45 cycles cost about 15 CPU minutes a corner. Cutting
further needs an operating point that ngspice finds without gmin stepping, or fewer corners for
the long testbenches, which the specification's rows set.

The operating point was examined again at commit 9ca3a4d (Design failures, section
Testbenches, Operating point in gmin stepping). No setting of ngspice or of the decks found it
without gmin stepping, but most of its time was the pinning of held nodes, and the decks now
hold fewer. The runs below use the same command with the drawn column extracted. Before is
commit 9ca3a4d, after is this change. The machine was shared with other simulations, which
moves CPU times by 10% or more between runs of the same deck.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - testbench and corner
     - before (CPU s)
     - after (CPU s)
     - figures, before and after
   * - function, tt
     - 1118
     - 918
     - errors 0 and modes_errors 0; every dout and probe waveform unchanged (0.000 ps, 0.000 mV)
   * - function, ss
     - 1349
     - 1031
     - errors 0 and modes_errors 0; every node of the operating point within 0.05 mV, every
       waveform edge within 0.001 ps
   * - wake, ss
     - 662
     - 438
     - wake_ns 7.139 before and 7.145 after, the read after the first wake, whose drowsy cells
       then started from their settled high level; with both nodes of each drowsy cell held, as
       the decks now do, that read is within 0.08 ps of the old run (Design failures, section
       Testbenches); the wakes at codes 0 and 15 within 0.1 ps, wake_ready within 0.03 ps, every
       row supply's edge within 0.01 ps
   * - leakage, ff
     - 335
     - 171
     - ratio_pct 36.41 and every code's ratio unchanged
   * - drowsy_current, tt
     - not run
     - 110
     - idd_ua 7.833, as in the clean-clone CI run of commit a409fa2
   * - access, ss at -20 and 85 C
     - not run
     - 648 (both temperatures, run side by side)
     - access_ns 3.3285 and 3.3126, as 3.329 and 3.313 in the earlier table

Two more were measured after the column was redrawn at the bitcell pitch (commit b81ff0e,
the same command): trim at fs took 677 CPU seconds against 1212 (20.2 minutes) before, with
code 10, lowest code 1 and 0 errors in every hold as before, and model at tt 733 s against 660
(11.0 minutes). Its leak_error_pct of 14.32 against 11.47 came partly from the bit lines, which
that deck no longer held while every row starts drowsy (Design failures, section Testbenches).
With them held again (commit e604253) the model bench at tt took 839 CPU seconds and gave
12.21% on the present column, and 11.47% on the earlier one as before. The earlier table stands
for the other testbenches until they are run again.

The leakage testbench now holds every code for 1 us after a step up and wakes the array for
1.3 us at the end, 17.3 us in all against 5.4 us, and ``switch_drop`` starts its row drowsy with
its cells held. Both were measured with ``/usr/bin/time signoff sim signoff/niadrowsy.toml BENCH
--corner C -j 1``, before on commit 2bd03ce and after on commits 26add2a (leakage, function) and
343a00a (switch_drop). The function testbench changed only in saving all 16 row supplies.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - testbench and corner
     - before (CPU s)
     - after (CPU s)
     - figures, before and after
   * - leakage, ff
     - 159
     - 232
     - ratio_pct 37.644 from unsettled windows, then 38.575 with every code settled within 0.25%
   * - switch_drop, fs
     - 3.1
     - 4.1
     - drop_mv 0.121 with the cells left to the operating point, then 0.087 with every cell held
   * - switch_drop, ss
     - 4.8
     - 4.0
     - drop_mv 0.206, then 0.0002
   * - function, tt
     - not run
     - 847
     - errors 0 and modes_errors 0

The wake testbench went from three wakes to eight when the alone and late wakes were added
(commit 5a80164, same command). At sf it took 440 CPU seconds before (commit 2bd03ce) and 1194
after, and 1210 at ss and 1197 at ff. Each added wake costs about 150 CPU seconds, nearly all of
it in its 80 paced nanoseconds and two reads, while its 1.5 us in drowsy costs little at the
10 ns maximum step. The function testbench at ss took 1021 CPU seconds on the same commit, with
errors 0 and modes_errors 0. Those wake runs wrote their pin edges past 10 us with five digits,
which collapsed them (Design failures, section Testbenches). With eight digits (commit e3e085c)
the wake testbench at ss took 957 CPU seconds, with wake_ns 7.4395, so the added wakes cost
about 50 CPU minutes over the five corners.

Tried and not kept: pacing only the two windows of the tester's reads (0 to 25 ns and 45 to
70 ns after each wake) instead of the whole 80 ns. At ss it took 835 CPU seconds against 957,
and at tt, ff, sf and fs 855, 800, 800 and 786, but the late wake at 2 ns moved by 1.1 ps
(wake_late2_ns 7.0249 against 7.0238), because every later wake starts from a state reached by
other time steps.

With the figures of this change the whole of CI costs an estimated 325 CPU minutes (wake about
78, function about 72, trim about 50, the rail testbenches about 47, the planted faults about 26,
model 22, hold_snm 11, access 11 and the rest under 10), summed from single runs and not
measured as a whole. The clean-clone CI run of commit d5a4698 took 2080 s (34.7 minutes) on
8 cores, of which the macro's rows took 1747 s and the three planted faults 304 s, with one
trim search through d_cosim running beside it at the lowest priority. The run of commit b81ff0e
took 2523 s (42.0 minutes), beside five such searches. A second clean-clone run, of commit
6336cc9 (documents and one generator change since d5a4698, with every deck the same), gave
the same values in every row and took 2373 s (39.6 minutes), with two more macro simulations
beside it. Both are over the 30-minute aim, and the
estimate is over the 200-minute budget, so ``run_cost`` stays listed in ``signoff/pending``.
Three ways to avoid the operating point's gmin stepping and several more are recorded with
their figures (Design failures, section Testbenches); none found it by plain Newton iterations
on the whole macro. The rest is the clock cycles of the function, wake and trim testbenches at
the corners that the specification's rows set.

Each testbench's ``minutes`` in ``signoff/niadrowsy.toml`` is two to four times its single run
time, because the run beside seven others on 8 cores takes about twice as long as alone.

The rail's supply feed-forward and its supply testbench were timed with the same command at
each testbench's slowest corner, on the schematic. Before is commit 2bd03ce, and for
``rail_supply`` its first commit f462ec6 on the earlier rail (1.5 us after each event). After
is commit f8df156 with this change's decks (2 us after each supply event, and the entries at
codes 10 and 9 added to ``rail_entry``). Four to six other simulations shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - testbench and corner
     - before (CPU s)
     - after (CPU s)
     - figures, before and after
   * - rail_supply, sf (ss before)
     - 125 (ss), 109 (ff)
     - 163 (tt 161, ss 143, ff 136, fs 131)
     - kick_mv 30.7 (ss) and 35.4 (ff) with VRET unsettled after 1.5 us, then 8.5 at worst
       (ff), recover_ns 694 (fs), level_error_mv 2.5 (ss)
   * - rail_entry, ss
     - 73
     - 104
     - settle_ns 75.1 at codes 0 and 15, then 344.4 with codes 9 and 10 (79.1 at code 0)
   * - rail_ac, fs
     - 120
     - 183 (179 in a second run)
     - pm_deg 78.27, then 78.06; every operating point now falls back to source stepping, two
       of the four before
   * - startup, ss
     - 115
     - 120
     - settle_us 12.55, then 10.19

The supply testbench adds about 12 CPU minutes to CI over its five corners, and the two more
entries about half a minute a corner to ``rail_entry``.
