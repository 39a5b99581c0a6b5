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

RUN_COST_TABLE

Each testbench's ``minutes`` in ``signoff/niadrowsy.toml`` is about three times its tt run
time, because the slow corners take longer.
