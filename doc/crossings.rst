Crossings of the ranges
=======================

The specification's five corners pair each process corner with one end of the supply and
temperature ranges. The runs below take each block's shortest testbench to the crossings of
those ranges, which the five corners do not reach. They run outside CI, from configurations in
``char/`` that add these corners to the specification's:

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 12 44

   * - corner
     - transistors
     - supply (V)
     - temperature (C)
     - resistors, capacitors, HBT
   * - ss_hot
     - ss
     - 1.08
     - 85
     - worst case
   * - ff_low_hot
     - ff
     - 1.08
     - 85
     - best case
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - worst case
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - best case

The res and cap settings switch only the kit's resistor and MIM capacitor models. The drawn
column's extracted wiring capacitance is not scaled with them, so on the column alone ff_wcs
equals ff and ss_bcs equals ss. The rail generator's rhigh resistors and MIM capacitors do
follow them.

Column
------

``signoff run char/column.toml -j 1`` (the drawn column, extracted, with ``column_split``), commit
6d1687b. Every read returned the right value. The limit of the column's own row is 100 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - corner
     - bit-line split at sae (mV)
     - note
   * - ss (for reference)
     - 365.9
     -
   * - ss_hot
     - 357.0
     - the least of all corners
   * - ff_low_hot
     - 576.2
     -
   * - ff_wcs
     - 917.6
     - equal to ff
   * - ss_bcs
     - 365.9
     - equal to ss

Row latch
---------

``signoff sim char/characterize.toml row_latch --corner ss_hot,ff_low_hot,ff_wcs,ss_bcs``
(control, timer, decoder and wake detector on the schematic), commit b07295a. The testbench
raises a row's drowsy bit at offsets from the clock edge on a 0.05 to 0.1 ns grid; the latch
closes between the last offset that blocks the access and the first that lets it through.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - last offset that blocks (ns)
     - first offset that passes (ns)
     - against the stated hold time
   * - ss_hot
     - 0.307
     - 0.358
     - within 0.6 ns
   * - ff_low_hot
     - 0.156
     - 0.206
     - within 0.6 ns
   * - ff_wcs
     - 0.105
     - 0.155
     - within 0.6 ns
   * - ss_bcs
     - 0.307
     - 0.358
     - within 0.6 ns

Input registers
---------------

``signoff sim char/characterize.toml input_register --corner tt``, ``--corner ss``,
``--corner ss_hot`` and ``--corner ff_cold`` (ff, 1.32 V, -20 C, the fastest logic), commit
6486257, on the same blocks
as the row latch. Each cycle moves a0, d0 and we together at an offset from the clock edge, on a
25 ps grid from -0.5 to 0.5 ns, and the register's output shows which level it took. The three
inputs gave the same figures at every corner. A negative set-up means that the input may still
move after the edge at the pin.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - set-up (ns)
     - hold (ns)
     - against 0.2 ns set-up and 0.6 ns hold
   * - tt
     - -0.189
     - 0.222
     - within both
   * - ss
     - -0.290
     - 0.368
     - within both
   * - ss_hot
     - -0.288
     - 0.369
     - within both
   * - ff_cold
     - -0.089
     - 0.174
     - within both

Read path and control
---------------------

``signoff sim char/macro.toml access --corner ff_low_hot,ff_wcs,ss_bcs`` (the whole macro with the
extracted column), commit b07295a. ss_hot is the access row's own ss corner at 85 C, which CI
runs. Every read returned the right word.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - corner
     - access time (ns)
     - limit (ns)
   * - ff_low_hot
     - 1.904
     - 5.0
   * - ff_wcs
     - 1.386
     - 5.0
   * - ss_bcs
     - 3.184
     - 5.0

The same runs on the read path before it was resized (commit 314c5aa) gave 2.448, 1.775 and
4.219 ns.

Retention rail
--------------

``signoff sim char/characterize.toml BENCH --corner ss_hot,ff_low_hot,ff_wcs,ss_bcs -j 1`` for
rail_entry, rail_ac and startup (rail generator with five decoupling plates, schematic), the
runs that closed the rail's resizing before commit dfcadb2. Limits: settle at most 100 ns, dip at
most 10 mV, phase margin at least 50 degrees, start-up at most 20 us. A settle of 0 means that VRET
never left its 5 mV band.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 12 18 22

   * - corner
     - entry settle, code 15 / code 0 (ns)
     - dip (mV)
     - peak (mV)
     - phase margin, worst (deg)
     - start-up, code 0 / code 15 (us)
   * - ss_hot
     - 0 / 64.4
     - 3.42
     - 32.1
     - 79.33
     - 11.05 / 12.07
   * - ff_low_hot
     - 0 / 51.8
     - 4.53
     - 40.2
     - 76.64
     - 10.05 / 10.81
   * - ff_wcs
     - 89.5 / 84.4
     - 3.07
     - 45.2
     - 79.76
     - 11.35 / 12.23
   * - ss_bcs
     - 0 / 53.9
     - 4.83
     - 33.2
     - 78.92
     - 10.13 / 11.29

With four plates ff_wcs missed the entry row at 105.4 ns. The fifth plate mended it, and the
mend was rechecked at the five corners (worst settle 81.4 ns at ff, code 15).

Drowsy switch
-------------

``signoff sim char/macro.toml switch_drop --corner C -j 1`` at each corner, commit 36e3fc4
(schematic), with the row drowsy from the start and its cells held in the checkerboard. Limit
10 mV. The earlier figures (commit dfcadb2) left the cells to the operating point and brought
the row in from VDD.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - corner
     - VRET to vvdd drop (mV)
     - earlier, cells unset (mV)
   * - fs (for reference)
     - 0.087
     - 0.121
   * - ss_hot
     - 0.016 (vvdd above VRET)
     - 0.006
   * - ff_low_hot
     - 0.026
     - 0.026
   * - ff_wcs
     - 0.022
     - 0.022
   * - ss_bcs
     - 0.0003
     - 0.207

With the cells held, fs gives the largest drop, where the row leaks most, and every cell holds
at every corner. The cold slow corner's earlier 0.207 mV was the entry still draining the high
nodes into vvdd (Design failures, section Testbenches). The switch_drop row is judged at ss as
well as at fs.
