Run cost
========

The whole macro holds about 2,600 PSP transistors, and ngspice spends nearly all of its time
loading the device models: one Newton iteration of the whole macro costs about 47 ms of CPU on
this machine. The figures below are CPU times of single-threaded ngspice runs at tt, schematic.

Solver settings
---------------

A 100 ns run of the function testbench (the operating point, then the first eight clock
cycles) was made with both tolerances, as ``ngspice -b run.sp`` on the deck that
``signoff sim signoff/niadrowsy.toml function --corner tt`` writes, cut to 100 ns and with
``rusage everything``:

.. list-table::
   :header-rows: 1

   * - options
     - time points
     - transient iterations
     - CPU seconds
   * - ``method=gear reltol=1e-4``
     - 2,709
     - 10,264
     - 429
   * - ``method=gear reltol=1e-3``
     - 1,016
     - 4,421
     - 258

The project runs with ngspice's default ``reltol`` (1e-3) and gear integration. Going straight
to source stepping for the operating point (``noopiter gminsteps=0``) saved about a minute at
tt but failed at ss -20 C, so the default sequence is kept. At 47 ms an iteration and about
45 iterations a nanosecond of clocked operation, one 10 ns macro cycle costs about 20 CPU
seconds at tt.

Testbenches at tt
-----------------

Single runs were made with ``signoff sim signoff/niadrowsy.toml BENCH --corner tt -j 1`` while
three to five other simulations shared the machine. The CI column is the wall time of the same
run inside the CI run of commit e2e3bf6, where eight or more simulations share the eight cores.

.. list-table::
   :header-rows: 1

   * - testbench
     - what it simulates
     - single run at tt (min)
     - in CI at tt (min)
   * - function
     - whole macro, 16 writes, 1.2 us drowsy, 16 reads
     - 12.6
     - 16
   * - wake
     - whole macro, two writes, drowsy at codes 0 and 15, tester reads
     - 14.4
     - 33
   * - modes
     - whole macro, 13 accesses and 1.2 us of mode changes
     - 7.1
     -
   * - access
     - whole macro, 4 writes and 7 reads (ss, 85 C)
     - 12.6
     - 10 (ss, 85 C), 21 (ss, -20 C)
   * - trim
     - block runs, the search in Icarus, and two macro runs side by side
     - 12.2
     - 20
   * - leakage
     - whole macro, clock stopped, 16 codes (ff)
     - 2.8
     -
   * - drowsy_current
     - whole macro, clock stopped, codes 15 and 0
     - 2.3
     -
   * - rail_entry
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
   * - hold_snm
     - one sample: row levels and butterflies
     - about 1
     -

The function testbench did not finish at ss (1.08 V, -20 C) within its 45 minutes in CI, and the
wake testbench's operating point failed at sf. The whole CI run, with every testbench at every
corner, takes well over an hour on eight cores, against an aim of 30 minutes. The whole-macro
testbenches are the cause: each costs 15 to 45 minutes of CPU a corner, and five of them run at
five corners.

Each testbench's ``minutes`` in ``signoff/niadrowsy.toml`` is two to four times its single run
time at tt, because the slow corners and a loaded machine take longer.

Drawn column
------------

``signoff run -j 1 signoff/column.toml`` (DRC, LVS, extraction, the column split testbench at
five corners on the extracted column, and the planted layout fault) took 62 s of wall time and
60 s of CPU, with a load average of 16 on the machine. ``make layout`` takes under a second.
