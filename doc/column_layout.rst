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
tie is stacked up to a vertical Metal3 strap (vss at x = 3.37 um, vdda at 3.78 um), because
Metal2 is taken by the word lines crossing the strap.

The periphery is 23 device rows, each with a channel of Metal3 tracks below it. A row holds at
most one device on each side of the column centre (x = 1.4 um), so every device has its own
diffusion between x = 0.11 and 1.25 um or 1.55 and 2.69 um. Source, gate and drain each drop on
a Metal2 stub to a track. Where the same net has a contact at the same x in the next row, Metal2
runs straight down from one contact to the other over the diffusion, and the net needs no track
there. Nets that join rows further apart run on vertical Metal4 spines in five lanes that are
symmetric about the centre.

.. list-table::
   :header-rows: 1

   * - lane x (um)
     - nets, top to bottom
   * - 0.58
     - bl, saeb, sout, dout
   * - 0.99
     - db, sl, qb
   * - 1.40
     - din
   * - 1.81
     - slb, q
   * - 2.22
     - blb, saeb, soutb

sl and slb have din (quiet during a read) between them and saeb outside both, which runs on two
spines so that its fall at the sense instant couples into both alike. The latch pairs form a
2 x 2 common centroid in each of their two rows (a b over b a). The column's own mirror twin and
the same device of the neighbouring column flank every latch finger, so no dummy is drawn.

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
tracks of all rows on its Metal4 spines (vss, vdd or vdda, and preb or sae), and its ties hold
the wells and the substrate of the columns on both sides.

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
     - 49.9
     - 22.7
     - Metal3 over the array (46.2 um), Metal4 spine through the top seven rows
   * - blb
     - 8.9
     - 15.5
     - 49.9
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
     - 5.2
     - 8.2
     - 3.8
     -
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
     - column.wiring_fF = 223.8 fF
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
     - 13.4
     - vss 3.7, blb 1.8
   * - blb
     - 15.4
     - vss 5.8, bl 1.8
   * - sl
     - 29.4
     - din 8.7, saeb 7.1, slb 5.7
   * - slb
     - 28.4
     - din 8.7, saeb 7.1, sl 5.7
   * - saeb
     - 24.7
     - slb 7.1, sl 7.1, vss 3.4
   * - sout, soutb
     - 6.0, 6.5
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
     - 666
     - 0, 1.20 V
   * - ss (-20 C)
     - 351
     - 0, 1.08 V
   * - ff
     - 885
     - 0, 1.32 V
   * - sf
     - 383
     - 0, 1.08 V
   * - fs
     - 530
     - 0, 1.08 V

All lines are from ``signoff run signoff/column.toml`` on the netlist that the run extracts.
The 12.2 um wide periphery that this one replaced gave 699, 366, 918, 404 and 551 mV; the bit
lines now carry 1.9 and 1.7 fF more wire, because their spines run down to the isolation row
through the precharge and write rows.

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
     - ACCESS_NEW
   * - wake_time, ss
     - 8.0 ns
     - 7.139 ns
     - WAKE_NEW

The figures for the wider periphery are from the results per corner (clean-clone CI run of
commit a409fa2).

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
