Column layout
=============

The drawn core is one column: 16 bitcells, the precharge and equaliser, the write driver, the
latch-type sense amplifier and the output latch. ``layout/column.py`` draws it with klayout.db
into ``build/gds/column.gds`` (``make layout``). Devices are drawn directly (Activ, GatPoly,
Cont, pSD and NWell) under the ordinary logic rules, and the SRAM marker is never drawn. The
GDS is built, not committed.

The column is a tile of the bitcell pitch, 2.8 um wide, with a strap beside it. Tiles abut
side by side, and one strap serves each group of columns, so the macro's columns sit at the
bitcell pitch.

.. image:: column.png
   :width: 200px

The picture is rendered by ``layout/plot.py`` from the built GDS.

Floorplan
---------

The array sits on top and the periphery below it, both in the tile (x from 0 to 2.8 um). The
strap (x from 2.8 to 4.11 um) holds the substrate and n-well ties of the array and of every
periphery row, the vss and vdda straps, and the Metal4 spines of the nets that all columns
share.

Every bitcell is one instance of ``column_bitcell``. Even rows are upright and odd rows are
mirrored about their top edge, so a pair of rows shares one n-well band (vdda) and every vss rail
is shared by the two rows that meet on it. The pull-ups sit in the band and the n-type devices
in one diffusion strip below it (bit-line contact, access gate, storage node, pull-down, vss,
and the mirror image). The two access gates are joined by a poly word line under the cell. The
word lines (Metal2), row supplies and vss rails (Metal1) run from edge to edge of the tile and
across the strap.

In the strap, a substrate tie sits under every vss rail and an n-well tie in every band, 0.7 um
below the band's centre so that the two row supplies of the band pass above it on Metal1. Each
tie is stacked up to a vertical Metal3 strap (vdda at x = 3.37 um, vss at 3.78 um), because
Metal2 is taken by the word lines crossing the strap. Below the array the strap carries three
Metal4 spines: vdd at 2.96 um, from the isolation row down, vdda and then sae at 3.37 um, and vss
at 3.78 um. The vdd lane, next to the tile, is empty beside blb above the isolation row and lies
between saeb and sae below it.

The periphery is 23 device rows, each with a channel of Metal3 tracks below it. A row holds at
most one device on each side of the column centre (x = 1.4 um), so every device has its own
diffusion between x = 0.11 and 1.25 um or 1.55 and 2.69 um. Source, gate and drain each drop on
a Metal2 stub to a track. Where the same net has a contact at the same x in the next row, Metal2
runs straight down from one contact to the other over the diffusion, and the net needs no track
there. Nets that join rows further apart run on vertical Metal4 spines in lanes that are
symmetric about the centre.

.. list-table::
   :header-rows: 1

   * - lane x (um)
     - nets, top to bottom
   * - 0.255
     - bl, saeb, sout, dout
   * - 0.785
     - sl, qb
   * - 0.99
     - db
   * - 1.40
     - din
   * - 2.015
     - slb, q
   * - 2.545
     - blb, saeb, soutb

din changes at every clock edge, just after the precharge has ended and left the bit lines and
the latch floating, so it runs alone on the centre lane, 0.615 um from sl and slb on each side.
saeb runs on both outermost lanes, so that its fall at the sense instant couples into sl and slb
alike. preb needs no spine: its gate contacts in the precharge and equaliser rows stand one
above the other and are joined by Metal2.

Each latch pair is a 2 x 2 common centroid over two rows (a b over b a), with every device split
into two fingers as in the 12.2 um periphery. Along the channel, every latch finger has the
mirror twin of its own column on one side and the same finger of the neighbouring column on the
other, so no dummy is drawn.

.. list-table::
   :header-rows: 1

   * - rows
     - well
     - devices
   * - precharge, equaliser
     - p, vdda
     - bit-line precharge, equaliser in two fingers, one on each bit line's side
   * - data p
     - p, vdda
     - write-data inverter pull-up
   * - write enable, write data
     - n
     - write stacks on bl (left) and blb (right), the middle nodes joined by Metal2
   * - data n
     - n
     - write-data inverter pull-down
   * - isolation
     - p, vdd
     - isolation devices between the bit lines and the latch
   * - header
     - p, vdd
     - latch header, enable inverter pull-up
   * - latch p 1 and 2
     - p, vdd
     - latch pull-ups, a b over b a
   * - latch n 1 and 2
     - n
     - latch pull-downs, a b over b a
   * - foot
     - n
     - latch foot, enable inverter pull-down
   * - output p 1 and 2, output n 1 and 2
     - p, vdd and n
     - output stage
   * - nor p 1 and 2, nor n 1 and 2
     - p, vdd and n
     - output latch (two nor gates, one on each side of the centre)
   * - driver p, driver n
     - p, vdd and n
     - output driver, gated by the latch's qb

Abutment
--------

Tiles abut at a pitch of 2.8 um. The word lines, row supplies, vss rails and n-well bands of the
array, and in every periphery row the tracks of preb, wen, sae, vdd, vss and vdda, run to both
edges of the tile, so they join the neighbour's. The n-well and pSD of a p-type periphery row
reach 0.2 um past the tile's edges, into the same band of the neighbour. Every other shape keeps
at least 0.105 um from the edges. din and dout leave at the bottom edge on their spines.

A strap sits at each end of the array and after every eighth column, so a 16-column macro is
strap, 8 tiles, strap, 8 tiles, strap: 16 x 2.8 + 3 x 1.31 = 48.7 um. No N+ diffusion is then
more than about 12 um from a substrate tie (LU.b allows 20 um). The strap joins the shared nets'
tracks of all rows on its Metal4 spines (vss, vdd, and vdda or sae), and its ties hold the
wells and the substrate of the columns on both sides.

``layout/abut.py`` cuts the drawn column into its tile and strap and abuts four columns with a
strap at each end and between the pairs (``build/gds/column_array.gds``, built by ``make
layout``), so every kind of junction is drawn: strap to tile, tile to tile and tile to strap. A
strap with no tile on its left drops the slivers of the tile's implant overhang. The cell
``column_array`` in ``signoff/column.toml`` checks it against ``cells/column_array.sp``, four
columns that share every net but din and dout.

Dimensions
----------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - tile (array and periphery)
     - 2.800 um wide, plus 0.2 um of well and implant on each side that overlaps the neighbour's
   * - strap
     - 1.31 um wide
   * - column bounding box with its strap
     - 4.31 x 127.46 um
   * - column area (signoff's column.area_um2)
     - 549 um2
   * - bitcell pitch
     - 2.800 um (x) by 2.885 um (y)
   * - array
     - 2.8 x 46.16 um
   * - periphery
     - 2.8 x 81.05 um

Long nets
---------

``layout/nets.py`` prints these from the built GDS. Each merged shape of a net counts with the
longer side of its bounding box, so contact pads and stubs add a little to the long lines.
Shared nets are counted over one column with its strap.

.. list-table::
   :header-rows: 1

   * - net
     - Metal1 (um)
     - Metal2 (um)
     - Metal3 (um)
     - Metal4 (um)
     - note
   * - bl
     - 8.9
     - 14.2
     - 49.5
     - 22.7
     - Metal3 over the array (46.2 um), Metal4 spine through the top seven rows
   * - blb
     - 8.9
     - 15.5
     - 49.5
     - 23.1
     - as bl
   * - wl0 to wl15
     - 0.3
     - 4.1
     -
     -
     - across the tile and the strap, with 1.85 um of poly joining the access gates
   * - vv0 to vv15
     - 4.5
     -
     -
     -
     - Metal1 rail over the pull-ups of the row, across the tile and the strap
   * - preb
     - 1.7
     - 11.2
     - 8.2
     -
     - two tracks joined by Metal2 at the gates
   * - wen
     - 0.9
     - 2.6
     - 4.1
     -
     - one track, no spine
   * - sae
     - 2.1
     - 7.7
     - 12.3
     - 21.6
     - spine in the strap
   * - din
     - 1.3
     - 3.9
     - 3.0
     - 71.1
     - spine from the data rows to the bottom edge
   * - dout
     - 4.0
     - 5.6
     - 1.4
     - 3.9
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
     - word line, left end
   * - vv0 to vv15
     - Metal1
     - row supply rail, left end
   * - preb, wen
     - Metal3
     - their tracks in the precharge, equaliser and write enable rows, left end
   * - sae, vdd, vss, vdda
     - Metal4
     - top of their spines in the strap
   * - din, dout
     - Metal4
     - bottom of their spines, at the bottom edge

Verification
------------

``make layout`` followed by ``signoff run signoff/column.toml`` (configuration of kind analog,
the locked column limits, the four-column array and one row of the project's own) ended
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout decks
     - 0 errors on the column and on the four-column array (density rules are not run on these
       cells, antenna rules are not run)
   * - LVS of the column against cells/column.sp
     - match, 173 devices and 90 nets in netgen's count
   * - LVS of the array against cells/column_array.sp
     - match, 578 devices
   * - extraction (capacitance only)
     - column.wiring_fF = 204.9 fF
   * - LU.b and wide-line spacing, ``layout/rules.py``
     - violations = 0 on the column and on the array (no line is wide enough for the wide-line
       rules)
   * - planted fault ``tests/faults/layout_well_tie.patch``
     - caught by LVS (a floating well band)

Capacitance in ``build/extracted/column.spice``, wiring only (junctions are in the device
models):

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - largest parts (fF)
   * - bl
     - 12.0
     - vss 3.8, blb 1.7, preb 1.4
   * - blb
     - 15.3
     - vdda 4.6, vss 2.4, preb 1.9, bl 1.7
   * - sl
     - 23.1
     - slb 6.2, saeb 4.5, din 4.5
   * - slb
     - 22.2
     - sl 6.2, saeb 4.6, din 4.5
   * - saeb
     - 24.8
     - vdd 9.5, slb 4.6, sl 4.5, vss 3.0, sae 1.3
   * - din
     - 20.1
     - slb 4.5, sl 4.5, db 3.3
   * - sout, soutb
     - 5.5, 8.1
     -

The project's row is the bit-line split at the 50% point of sae, on the extracted column, from
``benches/column_split.sp``. The testbench writes row 0 to 0 and reads it, then writes it to 1
and reads it, in 10 ns cycles. Every control comes through an inverter from a source with
100 ps edges, the bit lines are precharged by the column's own precharge, the word line carries
15 fF for the other columns, and sae rises 0.58 to 0.59 ns after the word line and stays high
until the clock would fall. The smaller split of the two reads is reported, and dout is printed
after each read (dout0, dout1).

.. list-table::
   :header-rows: 1

   * - corner
     - split (mV, limit 100)
     - dout after the reads of 0 and 1
   * - tt
     - 718
     - 0, 1.20 V
   * - ss (-20 C)
     - 383
     - 0, 1.08 V
   * - ss at 85 C
     - 373
     - 0, 1.08 V
   * - ff
     - 929
     - 0, 1.32 V
   * - sf
     - 419
     - 0, 1.08 V
   * - fs
     - 570
     - 0, 1.08 V

All lines are from ``signoff run char/column.toml``, which adds the crossings of the ranges to
the column's configuration (the ss 85 C line is its ss_hot corner), on the netlist that the run
extracts. The sign-off run of ``signoff/column.toml`` gave the same figures at the five corners.
The 12.2 um wide periphery that this one replaced gave 699, 366, 357, 918, 404 and 551 mV,
although the bit lines now carry 0.5 and 1.6 fF more wire.

The macro with this extracted column (``signoff sim signoff/niadrowsy.toml BENCH --corner ss``):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 12.2 um periphery
     - 2.8 um periphery
   * - access_time, ss at -20 and 85 C (worse)
     - 5.0 ns
     - 3.329 ns
     - 3.460 ns (3.434 ns at 85 C)
   * - wake_time, ss
     - 8.0 ns
     - 7.139 ns
     - 7.406 ns

The figures for the wider periphery are from the results per corner (clean-clone CI run of
commit a409fa2), and a run of the same wake command on that column gave 7.139 ns again. The
macro's other blocks are schematics. The cold wake's read is still the slowest: its falling dout
comes 3.59 ns after the clock edge against 3.46 ns in the later wakes, because din still couples
4.5 fF into each of sl and slb.

Schematic changes for the layout
--------------------------------

The estimated bit-line wire capacitors (16 fF on each bit line) left ``cells/column.sp``,
because LVS refuses ideal elements. A macro netlist that keeps the schematic column must put
them back around it. The bitcell's junction areas and perimeters in ``cells/bitcell_half.sp``
are now those that the drawn cell extracts.

Open items
----------

Only the column is drawn. The macro's array of 16 columns and three straps, and the end cells
that would flank it, are not. The four-column array shows the junctions, but the row strip
beside the array has not been drawn against the word lines and row supplies that leave the
tile's left edge.

The latch fingers of a column next to a strap face the strap's tie on that side rather than
another column's finger.

At ss the macro with this column wakes in 7.41 ns and reads in 3.46 ns, 0.27 and 0.13 ns slower
than with the 12.2 um periphery, mostly because din still reaches sl and slb. A Metal4 shield
does not fit between them: a lane there would stand 0.2 um from both din and the sense node.
