Run cost
========

The whole macro holds about 2,600 sg13_lv transistors, PSP models loaded through OSDI, and
ngspice spends nearly all of its time evaluating them. One Newton iteration of a transient costs
about 30 ms of CPU with KLU, and one of the operating point about 0.3 s, presumably because
ngspice bypasses devices whose terminals did not move only in the transient. A 10 ns clock
cycle takes about 80 time points and 20 CPU seconds at tt, so the cost of a macro testbench is
set by its clock cycles and its operating point. A quiet interval costs almost nothing once the
maximum step is long.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - setting
     - where
     - check
   * - KLU (``[spice] options = "method=gear klu"``)
     - every deck (no ``.noise`` deck exists)
     - identical waveforms on the function testbench at tt (Notes on signoff, ngspice and the
       kit, section ngspice); the committed leakage testbench at ff gave 30.535% with either
       solver, in 4.2 CPU minutes with KLU against 7.2
   * - 10 ns maximum step, 20 ps output step
     - function, wake, leakage, drowsy_current, trim holds
     - function at tt against the committed function testbench with KLU (1 ns maximum step,
       same writes and reads): dout edges within 0.02 ps, row supplies within 0.7 mV over the
       whole run, errors equal; leakage at ff with 5 ns gave 31.082% against 31.081%
   * - 50 ps maximum step
     - access
     - 1 ns moved access_ns by 20 ps at ss -20 C, so 50 ps stays
   * - breakpoints every 0.5 ns for 80 ns after each wake
     - wake
     - the tester's read edges come from a behavioural source and set no breakpoint
   * - set state held through the operating point (``.ic`` on every bit cell, output latch,
       register master and slave, row latch, switch gate, detector and word-line driver)
     - every macro deck
     - operating point at tt from 816 to 251 iterations (158 to 95 s); no node moves at the
       first time point
   * - data and drowsy states by initial conditions
     - access, wake, trim holds, leakage, drowsy_current
     - access_ns and drowsy_current as in the table below; the leakage ratio moved because the
       committed state was wrong (Design failures, section Testbenches)
   * - modes merged into function
     - function (figure ``function.modes_errors``)
     - the function part's waveforms are those of the function testbench alone

A transient with ``uic`` instead of the operating point was tried and not kept: the OSDI
devices' internal nodes start at 0 V, and the set nodes jump at the first time point (see
Design failures, section Testbenches).

Measured runs
-------------

Every figure below is the user and system CPU time of one run,
``/usr/bin/time -v signoff sim signoff/niadrowsy.toml BENCH --corner C -j 1 --out build/...``,
on the schematic netlists of commit 16f22f2 (before) and of this change (after), on the 8-core
machine shared with other simulations. Before is the committed testbench with ngspice's default
Sparse solver; a run that reached signoff's 45-minute limit or was stopped is given as a lower
bound. The trim testbench runs its two holds side by side, so its CPU time is that of both.

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 14 12 12 26

   * - testbench
     - slowest corner
     - runs in CI
     - before (CPU min)
     - after (CPU min)
     - after, all runs (CPU min)
     - after, figures at tt and at the slowest corner
   * - function (with modes)
     - ss
     - 5
     - over 38 (signoff's 45-minute limit)
     - 19.8 (tt 17.7)
     - 99
     - errors 0 and 0; modes_errors 0 at tt, 14 at ss (Design failures, Modes lost at ss)
   * - modes
     - ss
     - in function
     - not measured (7.1 at tt in the previous table)
     - in function
     -
     -
   * - wake
     - ss
     - 5
     - over 37 (signoff's 45-minute limit)
     - 8.1 (tt 8.4)
     - 41
     - wake_ns 4.310 at tt, 7.237 at ss (the cold wake at both); vvdd_at_ready_pct 100 and 100
   * - access
     - ss, -20 C and 85 C
     - 2
     - 23.9 (-20 C)
     - 15.6 (both temperatures)
     - 16
     - access_ns 2.978 at -20 C (before 2.978), 2.949 at 85 C
   * - trim
     - ss
     - 5
     - over 56 (stopped with both holds at 28 min)
     - 20.9 (tt 17.9)
     - 105
     - code 0 at both; at ss settle_ns 1248 and errors 0, 0 and 0; at tt the supplies settled
       after 2229 ns, so the bench fails its dwell (Design failures, Trim dwell shorter than 1 us
       at ss)
   * - leakage
     - ff
     - 1
     - 7.2 (KLU alone 4.2)
     - 4.3
     - 4
     - ratio_pct 31.081 (before 30.535)
   * - drowsy_current
     - tt
     - 1
     - 8.1
     - 3.0
     - 3
     - idd_ua 3.831 (before 3.829)
   * - rail_entry
     - ss
     - 5
     - 2.6 (not changed here)
     - 2.6
     - 13
     - settle_ns 400 (not settled), dip_mv 8.705 at ss
   * - rail_ac
     - ss
     - 5
     - 8.8 (not changed here)
     - 8.8
     - 44
     - pm_deg 72.4 at ss
   * - startup
     - not measured here
     - 5
     - over 10 at tt in the previous table
     -
     - over 50
     -
   * - switch_drop
     - fs
     - 1
     - 0.07 (not changed here)
     - 0.07
     - 0
     - drop_mv 0.121
   * - hold_snm, 40 samples at ss and ff
     - ss
     - 80
     - 0.16 a sample (two samples, ``--samples 2``)
     - 0.16 a sample
     - 13
     - snm_mv 64.3 and 67.6 for the two samples
   * - logic
     - (none)
     - 1
     - 0.02
     - 0.02
     - 0
     - failures 0, unknowns 0 (eleven cases)
   * - column DRC, LVS and extraction
     -
     -
     - measured by the integrator
     -
     -
     -
   * - planted faults
     -
     -
     - measured by the integrator
     -

     - rail, switches and array, 3.3 us
     - 1.5
     -
   * - rail_ac
     - two rail generators, one with the held array, four loop-gain cases
     - 2.0
     -
   * - startup
     - rail generator and array from 0 V, 10 us supply ramp, two codes
     - 2.0
     -
     -

Total and wall time
-------------------

Each testbench's ``minutes`` in ``signoff/niadrowsy.toml`` is about twice the wall time of its
slowest run above (function 40, trim 22, wake 17, access 16 a temperature, leakage 9,
drowsy_current 6).


The macro testbenches after this change add up to about 270 CPU minutes over the runs that CI
makes (function 99, trim 105, wake 42, access 16, leakage 4, drowsy_current 3), taking every
corner at the cost of the slowest. With rail_entry, rail_ac, switch_drop, the 80 hold_snm
samples and the logic bench the measured total is about 340 CPU minutes, before startup (over
50), the column's DRC, LVS and extraction and the planted faults. That is over the budget of
200 CPU minutes. On 8 cores the expected wall time is at least 340 / 8, about 43 minutes, and
more with startup and the faults, against the aim of 30 minutes. The longest single run
(function at ss, about 20 minutes) fits within either.

The remaining cost is in clock cycles and operating points. The function testbench has 45
cycles (16 writes, 16 reads and 13 accesses of the mode changes) at about 20 CPU seconds each,
and every macro run still pays its operating point, about 1.5 minutes at tt. The trim holds
spend most of their time in their 16 reads and two operating points. Cutting further needs
fewer corners for the long testbenches, which the specification's rows set, or an operating
point that ngspice finds without gmin stepping.

Each testbench's ``minutes`` in ``signoff/niadrowsy.toml`` is two to four times its single run
time at tt, because the slow corners and a loaded machine take longer.

Drawn column
------------

``signoff run -j 1 signoff/column.toml`` (DRC, LVS, extraction, the column split testbench at
five corners on the extracted column, and the planted layout fault) took 62 s of wall time and
60 s of CPU, with a load average of 16 on the machine. ``make layout`` takes under a second.
