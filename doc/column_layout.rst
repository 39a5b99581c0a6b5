Column layout
=============

The drawn core is one column: 16 bitcells, the precharge and equaliser, the write driver, the
latch-type sense amplifier and the output latch. ``layout/column.py`` draws it with klayout.db
into ``build/gds/column.gds`` (``make layout``). Devices are drawn directly (Activ, GatPoly,
Cont, pSD and NWell) under the ordinary logic rules, and the SRAM marker is never drawn. The
GDS is built, not committed.

.. image:: column.png
   :width: 200px

The picture is rendered by ``layout/plot.py`` from the built GDS.

Floorplan
---------

The array sits on top and the periphery below it.

Every bitcell is one instance of ``column_bitcell``. Even rows are upright and odd rows are
mirrored about their top edge, so a pair of rows shares one n-well band (vdda) and every vss rail
is shared by the two rows that meet on it. The pull-ups sit in the band and the n-type devices
in one diffusion strip below it (bit-line contact, access gate, storage node, pull-down, vss,
and the mirror image). The two access gates are joined by a poly word line under the cell.

A tie strip on the right of the array holds a substrate tie under every vss rail and an n-well
tie in every band, with a vss and a vdda strap on Metal2.

The periphery is eleven device rows, each with a channel of Metal3 tracks below it. Every device
is a single gate with its own diffusion. Source, gate and drain each drop on a Metal2 stub to the
track of their net. Nets that join rows, or leave the column, run on vertical Metal4 spines over
the rows. Each row is mirrored about the column centre, so every net on the bl side has its twin
on the blb side at the same distance. The spines of bl and blb continue the bit lines straight
down, sl, saeb and slb sit between them, and sout and soutb lie outside them. The sense latch
pairs are interleaved a b b a about the centre, with the header and the enable inverter between
the two halves and shorted dummies outside. In the sense rows the tracks of sl and slb have the
head or foot track between them and a supply track on their other side, so sae and saeb couple
into both alike.

.. list-table::
   :header-rows: 1

   * - row
     - devices
   * - precharge (p, vdda well)
     - bit-line precharge, equaliser in two fingers, write-data inverter pull-up
   * - write (n)
     - write stacks on bl and blb, write-data inverter pull-down
   * - isolation (vdd well)
     - isolation devices between the bit lines and the latch
   * - sense p (vdd well)
     - latch header, enable inverter pull-up, latch pull-ups, dummies
   * - sense n
     - latch foot, enable inverter pull-down, latch pull-downs, dummies
   * - output p (vdd well)
     - output stage pull-ups
   * - output n
     - output stage pull-downs
   * - latch p and n (vdd well)
     - output latch (two nor gates, one on each side of the centre)
   * - driver p and n (vdd well)
     - output driver, gated by the latch's qb

Dimensions
----------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - column bounding box
     - 12.23 x 97.37 um
   * - column area (signoff's column.area_um2)
     - 1191 um2
   * - bitcell pitch
     - 2.800 um (x) by 2.885 um (y)
   * - array with its tie strip
     - 4.11 x 46.16 um
   * - periphery
     - 12.23 x 50.8 um

Long nets
---------

``layout/nets.py`` prints these from the built GDS. Each merged shape of a net counts with the
longer side of its bounding box, so contact pads and stubs add a little to the long lines.

.. list-table::
   :header-rows: 1

   * - net
     - Metal1 (um)
     - Metal2 (um)
     - Metal3 (um)
     - Metal4 (um)
     - note
   * - bl
     - 9.1
     - 14.2
     - 49.8
     - 12.7
     - Metal3 over the array (46.2 um), Metal4 spine through three periphery rows
   * - blb
     - 9.1
     - 17.5
     - 49.8
     - 12.7
     - as bl
   * - wl0 to wl15
     - 0.3
     - 2.7
     -
     -
     - across one column, with 1.85 um of poly joining the access gates
   * - vv0 to vv15
     - 3.2
     -
     -
     -
     - Metal1 rail over the pull-ups of the row
   * - preb
     - 1.7
     - 6.8
     - 4.4
     -
     -
   * - wen
     - 0.9
     - 4.2
     - 1.7
     -
     -
   * - sae
     - 2.1
     - 8.1
     - 8.9
     - 8.3
     -
   * - din
     - 1.3
     - 8.4
     - 2.4
     - 5.5
     -
   * - dout
     - 4.0
     - 5.1
     - 2.8
     - 3.8
     -

Ports
-----

Every port is labelled in the top cell with text of datatype 25 on its metal.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - where
   * - wl0 to wl15
     - Metal2
     - word-line strap across the array, left end
   * - vv0 to vv15
     - Metal1
     - row supply rail, left end
   * - preb, wen
     - Metal3
     - their tracks in the precharge and write rows
   * - din, sae, dout, vdd, vss, vdda
     - Metal4
     - top of their spines

Verification
------------

``make layout`` followed by ``signoff run signoff/column.toml`` (configuration of kind analog,
the locked column limits and one row of the project's own) ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout decks
     - 0 errors (density rules are not run on this cell, antenna rules are not run)
   * - LVS against cells/column.sp
     - 133 devices and 40 ports match
   * - extraction (capacitance only)
     - column.wiring_fF = 182.6 fF
   * - LU.b and wide-line spacing, ``layout/rules.py``
     - violations = 0 (no line on the column is wide enough for the wide-line rules)
   * - planted fault ``tests/faults/layout_well_tie.patch``
     - caught by LVS (a floating well band)

Bit-line capacitance in ``build/extracted/column.spice``, wiring only (junctions are in the
device models):

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to vss (fF)
     - to the other bit line (fF)
   * - bl
     - 11.5
     - 3.2
     - 1.6
   * - blb
     - 13.7
     - 5.3
     - 1.6

The project's row is the bit-line split at the 50% point of sae, on the extracted column, from
``benches/column_split.sp``. The testbench writes row 0 to 0 and reads it, then writes it to 1
and reads it, in 10 ns cycles. Every control comes through an inverter from a source with
100 ps edges, the bit lines are precharged by the column's own precharge, the word line carries
15 fF for the other columns, and sae rises 0.58 to 0.59 ns after the word line and stays high until the
clock would fall. The smaller split of the two reads is reported, and dout is printed after each
read (dout0, dout1).

.. list-table::
   :header-rows: 1

   * - corner
     - split (mV, limit 100)
     - dout after the reads of 0 and 1
   * - tt
     - 699
     - 0, 1.20 V
   * - ss (-20 C)
     - 366
     - 0, 1.08 V
   * - ss at 85 C
     - 357
     - 0, 1.08 V
   * - ff
     - 918
     - 0, 1.32 V
   * - sf
     - 404
     - 0, 1.08 V
   * - fs
     - 551
     - 0, 1.08 V

All lines are from ``signoff run char/column.toml``, which adds the crossings of the ranges to
the column's configuration (the ss 85 C line is its ss_hot corner), on the netlist that the run
extracts. The sign-off run of ``signoff/column.toml`` gave the same 366 mV at ss.

Schematic changes for the layout
--------------------------------

The estimated bit-line wire capacitors (16 fF on each bit line) left ``cells/column.sp``,
because LVS refuses ideal elements. A macro netlist that keeps the schematic column must put
them back around it. The bitcell's junction areas and perimeters in ``cells/bitcell_half.sp``
are now those that the drawn cell extracts.

Open items
----------

The periphery is 12.2 um wide while the array with its tie strip is 4.11 um wide, so the column
does not yet pitch-match its neighbours in a 16-column macro.

At ss (-20 C) the extracted column takes 0.95 ns from sae to a rising dout and 1.18 ns to a
falling one, against 0.65 ns for the schematic before the output stage was resized (the cold
wake of the wake testbench, cut to 150 ns and run by hand with the column's inner nodes saved).
The sense nodes sl and slb carry 26 and 28 fF of wire (5 fF of it between them) and saeb 14 fF,
so the sense output still rises about 0.6 ns after sae.

The macro testbenches set initial conditions on the column's inner nodes by their schematic
names (``xcol0.xc0.q``, ``xcol0.xol.q``). In the extracted netlist those nodes are ``xc0_q`` and
``xol_q``, so with the extracted column signoff voids the run (an initial condition on a node
that does not exist), and at ss -20 C the operating point failed. The access row on the
extracted column has no signed-off figure yet. The access testbench's deck from ``signoff sim``
(with the column given its layout), run by hand with ngspice after renaming those initial
conditions, gave an access time of 4.40 ns at ss -20 C and 4.35 ns at ss 85 C with no read
error, against 2.98 and 2.95 ns for the schematic column and a limit of 5.0 ns.
