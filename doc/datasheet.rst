niadrowsy datasheet
===================

niadrowsy is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv
devices on one supply (VDD, 1.08 to 1.32 V, -20 to 85 C). Each row can be held in a drowsy
state from a retention rail VRET, which a 4-bit trim code sets to 0.250 + 0.025 x code volts.
The code that a die ships with is found on the tester: the lowest code that retains a
checkerboard and its inverse, plus a guard band of 9 codes that keeps the worst cell's hold
margin at 60 mV after ten years of BTI across the supply and temperature ranges.

Every figure in this datasheet comes from ngspice on the kit's sg13_lv models, with the drawn
column's extracted netlist in the macro and every other block as its schematic, unless it says
that it comes from the model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - the rising edge samples addr, din and we and starts one access
   * - addr[3:0]
     - in
     - word (row) address
   * - din[15:0]
     - in
     - write data
   * - we
     - in
     - 1 writes din, 0 reads
   * - drowsy[15:0]
     - in
     - one a row; 1 holds the row from VRET and blocks its word line. A rising bit acts through
       the row latch, a falling bit at once
   * - code[3:0]
     - in
     - retention trim code, static during a drowsy interval
   * - vref
     - in
     - 0.25 V reference, a gate input
   * - dout[15:0]
     - out
     - read data, held until the next read
   * - wake_ready
     - out
     - 1 when every row whose drowsy bit is 0 is at full VDD and the bit lines have been
       precharged, valid from the blocking time after a drowsy bit falls
   * - vdd, vss
     - supply
     - single supply; the substrate is vss

In the SPICE view (``cells/niadrowsy.sp``) the buses are flat: ``a0..a3``, ``d0..d15``,
``dr0..dr15``, ``c0..c3`` and ``q0..q15``.

Pin timing
----------

Times are at 50% of VDD at the macro's pins, with inputs driven through an inverter of
2/1 um with 100 ps edges and every data output loaded with 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - parameter
     - min
     - max
     - measured worst (run)
   * - clk period
     - 10 ns
     -
     - every testbench runs at 10 ns
   * - clk high, clk low
     - 5 ns
     -
     - as above
   * - addr, din, we set-up to clk rising
     - 0.2 ns
     -
     - -0.09 ns at ff, 1.32 V, -20 C (1)
   * - addr, din, we hold after clk rising
     - 0.6 ns
     -
     - 0.37 ns at ss, 1.08 V, -20 C and 85 C (1)
   * - drowsy[r] rising, to block the access of that cycle
     - 0 ns before clk rising
     -
     - (2)
   * - drowsy[r] hold after clk rising
     - 0.6 ns
     -
     - 0.36 ns at ss (2)
   * - clk rising to dout valid (access)
     -
     - 5.0 ns
     - 3.46 ns at ss, -20 C (results)
   * - drowsy[r] falling to wake_ready low (blocking time)
     -
     - 0.5 ns
     - 0.43 ns at ss (3)
   * - drowsy[r] falling to dout valid of the first read (wake), clk held low from the fall and
       the read's rising edge issued on wake_ready
     -
     - 8.0 ns
     - 7.44 ns at ss (3)
   * - wake with a free-running 10 ns clock, drowsy[r] falling 0.2 ns after clk rising, a read
       on every cycle
     -
     -
     - 1 cycle, dout valid 11.82 ns after the fall at tt and 13.31 ns at ss (4)
   * - code change to a row entering drowsy
     - 2 us
     -
     - row supplies settle within 5 mV in at most 1.10 us, at ss (trim testbench in the
       clean-clone CI run of commit 6e1d7e8, schematic); the trim search follows its own timing
       (section Operation)
   * - VDD ramp to VRET within 5 mV of its level
     -
     - 20 us
     - 10.19 us at ss (results)

(1) ``signoff sim char/characterize.toml input_register --corner tt,ss,ss_hot,ff_cold``, the control
block with the timer, the decoder and the detectors, in 25 ps steps of the input's edge. The
register takes its input between 0.09 ns (ff, -20 C) and 0.37 ns (ss) after the clock edge at
the pin, because the clock reaches the registers through two buffer stages. At tt the window
is 0.19 to 0.22 ns after the edge.

(2) ``signoff sim char/characterize.toml row_latch`` (section Operation).

(3) The wake testbench in the clean-clone CI run of commit d5a4698 (schematic control, extracted column), the worst over the
wakes of row 5 (section Wake).

(4) ``signoff sim char/macro.toml wake_free_clock --corner tt,ss`` on commit 93aabd3 (schematic
control, extracted column), from every row drowsy at code 0 with the bit lines at 0 V (section
Wake).

Timing diagram
--------------

A write of row 3, a read of row 3, row 3 entering drowsy while clk is low with the other rows
awake, its wake, and a read of it. dout changes only on a read. The clock may stop low while
rows sit drowsy.

::

                 write        read          drowsy entry          wake          read
               _____        _____                                              _____
   clk   _____|     |______|     |____________________________________________|     |____
         __ ______________ ___________________________________________________________
   addr  __X_____3________X_____3_____________________________________________________
         __ ______________
   din   __X_____D________X__________________________________________________________
            ______________
   we    __|              |__________________________________________________________
                                         ________________________
   drowsy[3] ___________________________|                        |____________________
                                 __________________________________________________ __
   dout  _______________________X_____D____________________________________________X_D
         _________________________________                          __________________
   vvdd[3]                                \______ VRET ____________/
         ________________________________________________________       ______________
   wake_ready                                                    |_____|

                               |<-access->|                      |<--- wake time --->|

wake_ready ignores a drowsy row. It falls when a row's bit falls and rises again when that row
is back at VDD and the bit lines have been precharged, so a read issued on the first clock edge
after wake_ready rises returns the stored word. The wake time runs from the bit's fall to that
read's valid dout. With every row drowsy, wake_ready is low.

Operation
---------

A read or a write takes one clock cycle. While clk is low the bit lines are precharged. On the
rising edge the inputs are registered, the addressed word line rises, and a timer fires the
sense amplifiers and ends the word line. dout changes only on a read.

Each row's drowsy bit passes a latch that is transparent while clk is low and holds while clk is
high, so a row never changes its supply during an access. A drowsy bit that rises at or before
the rising clock edge blocks that cycle's access to its row. A bit that changes at least 0.6 ns
after the rising edge acts once clk has fallen and leaves the access whole. Between the two it
may do either, so the drowsy bits must not rise there. The latch closes 0.31 to 0.36 ns after
the edge at ss, at -20 C and at 85 C, and 0.16 to 0.21 ns at ff with a 1.08 V supply, from
``signoff sim char/characterize.toml row_latch`` on the schematic (Crossings of the ranges), so
the stated hold time carries 0.24 ns of margin. A falling bit acts at once, also while clk is
high, because the row's sleep signal is the latched bit gated by the pin itself. The row's
latched ready signal keeps its word line low until vvdd is restored. The word-line enable of
each row is latched from its ready signal in the same way. A row enters drowsy when its latched
bit rises: its header from VDD turns off before its VRET switch turns on, and its charge flows
into VRET, where the rail's sink removes it. When every row is drowsy the precharge turns off
and the bit lines float. A row wakes when its bit falls: the VRET switch turns off, the header
restores vvdd, and the row's detector raises ready after a delay. Precharge restarts with the
first clk low after the first row wakes, and the precharged flag times its delay only while the
precharge is on. Every awake row that is not ready pulls a wired node in the row strip low at
once, and only a weak device raises it, so a falling bit always outruns a ready that rises at
the same time. wake_ready rises once that node is high and the flag is set. A read of a drowsy
row returns no defined data and leaves the row unchanged.

The code may change only while every row is awake. The trim search steps it down by one then,
and raises the drowsy bits after the 16 writes of the next pattern (33 tester cycles, 165 ns at
its 5 ns clock), so the rows may enter while VRET is still moving to the new level. Its 2 us
wait before the dwell covers the settling.

Wake
----

The wake time holds when clk is held low from the fall of the drowsy bit and the read's rising
edge is issued on wake_ready. A falling bit pulls wake_ready low within the blocking time
(0.5 ns), whatever the state of the other rows. A bit that falls less than the blocking time
before wake_ready would rise cannot hold that edge back, so wake_ready may then be high until the
blocking time after the fall. A host must therefore not read wake_ready within the blocking time
after it lowers a drowsy bit. Outside that window wake_ready never rises while an awake row is
below 90% of VDD or the precharged flag is low, whatever the order and spacing of the falling
bits.

The wake testbench checks this at every corner. Row 5 is read on wake_ready after each of these
wakes:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - wake
     - start
   * - cold
     - every row drowsy at code 0 with the bit lines at 0 V, all bits falling together
   * - code0, code15
     - every row drowsy and settled at that code, all bits falling together
   * - alone
     - row 5 drowsy and settled at code 0, the other rows awake
   * - late0p5 to late3
     - every row drowsy and settled at code 0, row 5 falling 0.5, 1, 2 or 3 ns after the others

Every rising edge of wake_ready in the run is counted as early when a row whose bit fell more
than the blocking time before is below 90% of VDD, or when the precharged flag is low.
The figures below are from (3).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - figure
     - limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - wake time (ns)
     - at most 8
     - 4.58
     - 7.44
     - 3.35
     - 5.56
     - 6.01
   * - lowest awake vvdd at wake_ready (% of VDD)
     - at least 90
     - 100.00
     - 100.00
     - 99.99
     - 100.00
     - 100.00
   * - early wake_ready edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rises inside the blocking time
     -
     - 0
     - 0
     - 0
     - 0
     - 1
   * - blocking time (ns)
     - at most 0.5
     - 0.26
     - 0.43
     - 0.19
     - 0.36
     - 0.33
   * - highest row supply above VDD (mV)
     -
     - 38
     - 42
     - 43
     - 38
     - 33

A rise of wake_ready inside the blocking time comes from the other rows' readiness just as
row 5's bit falls, and it is not taken as ready for row 5. In that run it happened at fs.

With a free-running clock a falling bit acts at once, also while clk is high. From every row
drowsy at code 0 with the bit lines at 0 V, and every bit falling 0.2 ns after a rising edge of a
10 ns clock, the first read that returns the stored word is the one on the first rising edge
after the fall. Its dout is valid 11.82 ns after the fall at tt and 13.31 ns at ss (4).
wake_ready rose 6.67 and 7.74 ns after the fall, later than with the clock held low, because
the precharge and its flag start only when clk falls.

Retention rail
--------------

VRET comes from a two-stage Miller OTA that compares vref with a tap of an rhigh ladder
(feedback fraction 10/(10 + code)) and drives the gate of a PMOS pass device from VDD. The
OTA's output stage also drives an NMOS sink from VRET once the pass device is off, so the charge
of rows entering drowsy is removed by the same loop, with a dead band between pass and sink.
VRET carries 12 pF of MIM decoupling. The rail draws 7.8 uA at tt, code 15, and the loop's
phase margin is at least 76.5 degrees at every corner, with and without the array's leakage
(``rail_ac``, schematic). The crossings of the ranges gave at least 76.6 degrees before the
supply feed-forward below was added, and have not been run since.

The pass gate follows VDD through a supply step, because a copy of the Miller network from VDD into
the OTA's first stage carries the charge that the step moves on the Miller capacitor. A 240 mV step
of VDD in 1 ns moves VRET by at most 8.5 mV, and VRET is back within 5 mV of its level within 694
ns and settles within 2.5 mV of 0.250 + 0.025 x code, at codes 0, 9, 10 and 15, with every row
drowsy or every row awake, at every corner (``rail_supply`` in the clean-clone CI run of commit
d5a4698, schematic). Sixteen rows waking lift VRET by up to 31 mV (ff, code 15) as their switch gates rise,
and sixteen rows entering at code 0 by up to 54 mV (ff), in the same run. After the entry at code 9 or 10 VRET is back within 5 mV only after 217 to 344
ns (``rail_entry`` in the clean-clone CI run of commit d5a4698), longer than at codes 0 and 15
(at most 81 ns).

Trim and guard band
-------------------

The trim search (``rtl/trim_search.sv``) runs on the tester, which is described in the tester
procedure. It writes the checkerboard (0x5555 on even rows, 0xAAAA on odd rows), sets every
drowsy bit, and steps the code down from 15. At each code it holds the checkerboard and then its
inverse in drowsy for a dwell of 1 us after a settling time of 2 us (400 cycles of the 5 ns
tester clock), wakes the array, waits for wake_ready and reads all 16 words. The first code at
which a word reads back wrong ends the search, and the lowest retaining code is the one above
it. The shipped code is the lowest retaining code plus the guard band. The FSM raises ``fail``
when code 15 does not retain, when the lowest retaining code plus the guard band exceeds 15, or
when wake_ready does not rise within 64 tester cycles.

The guard band is 9 codes, the worst over the corners of the sum of three parts, and the tester
programs the same band into every die. The model bench prints the parts at each corner and the
row guard_band_covers holds the band that every die gets against them.

.. list-table:: Guard band parts in codes (model bench on schematic blocks, CI run of commit b81ff0e)
   :header-rows: 1

   * - corner
     - lowest retaining code
     - mismatch
     - aging
     - tester condition
     - band
   * - tt
     - 0
     - 4
     - 2
     - 0
     - 6
   * - ss
     - 0
     - 3
     - 2
     - 0
     - 5
   * - ff
     - 0
     - 5
     - 2
     - 0
     - 7
   * - sf
     - 0
     - 0
     - 2
     - 0
     - 2
   * - fs
     - 1
     - 6
     - 2
     - 1
     - 9

The mismatch part is the number of codes above a corner's nominal lowest retaining code at which
the worst cell's hold static noise margin reaches 60 mV. It comes from the hold_snm testbench on
seed 2, which is not the judged draw (``signoff sim signoff/niadrowsy.toml hold_snm --corner
ss,ff --seed 2 --samples 120`` and ``--corner tt,sf,fs --seed 2 --samples 40``).

The aging part is the number of codes above the lowest retaining code plus the mismatch part
at which the nominal cell, aged by ten years of BTI, has the hold SNM that the fresh cell has at
that lower code. The threshold shift follows the long-term reaction-diffusion form
(Reliability- and Process-Variation Aware Design of Integrated Circuits, Sec. II.B) in the form
of BTI and Leakage Aware Dynamic Voltage Scaling for Reliable Low Power Cache Memories, Sec. II
and III.A. It grows as t\ :sup:`1/6` and with the square root of the gate overdrive, PBTI is half
of NBTI at equal stress, and ten years of DC NBTI at 1.32 V and 85 C give 40 mV. The cell is
taken to hold one value for its whole life at 1.32 V and 85 C, awake for half of it (an upper
bound for a sensor whose frame readout takes at most half of the frame period) and drowsy at the
shipped code's vvdd for the rest. Its on pull-up then shifts by 34 to 37 mV and the on pull-down
of the other half by 17 to 18 mV, which costs 15 to 20 mV of hold SNM, 2 codes at every corner.

The tester part is the rise of the model's lowest retaining code from the tester's condition
(1.20 V, 25 C) to the worst of 1.08 V and 1.32 V at -20 C and 85 C, for the same process. Only
fs moves, from code 1 to code 2 at 1.32 V and either temperature.
The model bench recomputes the aging and tester parts at every corner in CI, from block runs at
that corner, and gave the table above in the CI run of commit b81ff0e. The shifts quoted here
come from ``signoff sim scripts/guard_parts.toml guard_parts --corner tt,ss,ff,sf,fs -j 3``,
which prints the figures behind the parts.

The trim is made at the tester's condition, 1.20 V and 25 C. In the trim testbench the code
that the search picks there is held, checkerboard and inverse for 1 us each, on the transistor
macro at the supply and temperature of the range at which the model retains worst for that
process (row trim_shift). At fs this is 1.32 V and 85 C, at the other corners the corner's own
condition. In the CI run of commit b81ff0e the search picked code 9 at tt, ss, ff and sf and
code 10 at fs, at the tester's condition and at the corner's own alike, and both patterns held
with no error at that code, at the worst condition and at the lowest retaining code (0, and 1
at fs).

The band falls by one code at some corners for a lifetime under ten years, because the aging
part grows as t\ :sup:`1/6` (model bench, CI run of commit b81ff0e).

.. image:: plots/guard_vs_lifetime.png

Trim logic
~~~~~~~~~~

The search goes through the kit's stock OpenROAD flow on sg13g2_stdcell (``flow/``, run by
``flow/run.py``) with a 5 ns clock, the tester's. Inputs and outputs are given a fifth of the
period on each side, and every path is timed with a 5% derate (0.95 early, 1.05 late). The routed
design is timed again, one corner at a time, from its own extraction scaled by 1.12 at the slow
corner (1.08 V, 125 C) and 0.88 at the fast corner (1.32 V, -40 C).

.. list-table:: Trim logic through the stock flow (``signoff sim signoff/niadrowsy.toml flow``)
   :header-rows: 1

   * - figure
     - value
   * - route violations
     - 0
   * - setup slack, slow
     - 1.426 ns
   * - hold slack, slow
     - 0.428 ns
   * - setup slack, fast
     - 2.988 ns
   * - hold slack, fast
     - 0.179 ns

The logic testbench runs the search in Icarus against a behavioural macro for every lowest
retaining code from 0 to 15, a weak bit in either state, a failure at code 15, a guard band that
overflows, a wake time-out, words that read back X or Z, and a reset in the middle of a search.

The whole search can also run through d_cosim against the transistor macro (``make
trim-cosim``), outside CI, on the schematic macro with the extracted column and a guard band
of 9. No whole search has finished at any corner. One pattern at one code, its writes, settling,
dwell, wake and reads over 3.35 us, costs about 40 CPU minutes, so a search to code 0, 32 holds
or about 107 us, takes about 20 CPU hours a corner. The search writes each step to
``progress.txt`` in its run folder as it goes.

Five runs, one a corner, were started side by side at the lowest priority on a shared 8-core
machine with the column as drawn before its periphery was narrowed to the bitcell pitch, and
were stopped after 2.1 hours (about 7,040 CPU seconds each) to restart them on the present
column. Every corner had held the checkerboard and its inverse at code 15 and the checkerboard
at code 14, and read each back whole, so the search stepped down as it does only when every word
reads right. tt, sf, ff and fs had reached 12.2 to 13.2 us and ss 10.2 us, in the inverse's hold
at code 14. Each hold took 15 ns (three tester cycles) from the falling drowsy bits to the first
read.

Five runs on commit b81ff0e (``signoff sim char/cosim.toml trim_cosim --corner C -j 1``, one a
corner, side by side) had each used about 42 CPU minutes when this datasheet was written. Every
corner had held the checkerboard at code 15 and read all 16 words back, at 3.36 us, and had
begun to write the inverse. The runs were left going.

A run at tt on commit 2bd03ce (``nice -n 19 make trim-cosim COSIM_CORNERS=tt``), on the
control and rail before the changes to wake_ready and to the rail's supply feed-forward, had used
3.1 CPU hours when this datasheet was written. It had held the checkerboard and its inverse at
codes 15, 14 and 13 and read every word back, held the checkerboard at code 12 and read it back,
and was writing the inverse at code 12, at 23.4 us. It did not finish.

Before those runs the tester clock was changed (Design failures, section Trim logic). Its pulse
edges had set breakpoints that cost 26 time points a quiet tester cycle, and a sample of the
clock inside the bridge's unknown band counted as two rising edges.

Results per corner
------------------

The rows of the specification and of the project, with their limits and the worst figure at
each corner, are in the results table (Results per corner, ``doc/results.rst``), typed out by
``scripts/results_table.py`` from the values of the clean-clone CI run of commit d5a4698. That
run ended SIGNOFF PASS for the drawn column and SIGNOFF OPEN for the macro, whose one failing
row, rail_entry_settle, is listed in ``signoff/pending``.

Drowsy current and leakage against code
---------------------------------------

The drowsy array current rises with the code, because vvdd rises. The model's current, fitted
to block runs of one column and one row switch at the same corner, is compared with the
transistor macro at every code at tt (row model_leakage_agreement): 3.10 to 4.39 nA against
2.90 to 4.02 nA, 12.4% apart at worst (code 4), in the clean-clone CI run of commit d5a4698.
The plot's curves at tt are from ``signoff sim signoff/niadrowsy.toml model --corner tt`` on
commit b7bbe8a, which gave 12.2% on the rail before its supply feed-forward.

The drowsy leakage ratio is the drowsy array current over the active array current at ff,
1.32 V, 85 C (row drowsy_leakage_ratio, limit 45% at the worst code). The drowsy array current
is the array supply's current from VDD plus the rail's current into the array, with every row
drowsy. The active array current is the array supply's current with every row awake at code 15.
It includes the off-leakage of the sixteen VRET switches from the awake row supplies into VRET,
100.4 nA of 712.4 nA, because the array current counts the row supplies through both switches.

The leakage testbench starts with every row drowsy at code 0 and the bit lines at 0 V, near the
level that they float to in a long drowsy interval, and steps the code up once a microsecond.
Each code's current is averaged over 200 ns ending 20 ns before the next step, and a code whose
current changes by 5% or more between the two halves of its window fails the testbench. The
ratio rises from 33.9% at code 1 to 38.5% at code 15, and is 36.4% at the shipped code 9.
Code 0 reads 34.1%, above code 1, because the bit lines are still rising from 0 V in the first
microsecond. The part drawn from VDD (202 to 205 nA) is 28.4 to 28.8% of the active current at
every code, before the rail supplies anything.

After each step up, VRET sits a few millivolts above its level and falls by 0.2 to 0.6 mV across
the window while the array's leakage discharges it. The array's own capacitance (1.25 to
1.62 pF, from the charge of each step as in the model bench) then supplies 1.2 to 4.7 nA of the
drowsy current, so each ratio below reads low by up to 0.66 points (code 15).

The table is from the leakage testbench of the clean-clone CI run of commit d5a4698 (the macro
with the drawn column's extracted netlist). The ratio curve is from ``signoff sim
signoff/niadrowsy.toml leakage --corner ff -j 1`` on commit 26add2a, on the rail before its
supply feed-forward, whose ratios are within 0.04 points of the table's.

.. list-table::
   :header-rows: 1

   * - code
     - VRET (V)
     - from VDD (nA)
     - from VRET (nA)
     - ratio (%)
     - settling (%)
   * - 0
     - 0.250
     - 204.3
     - 38.5
     - 34.08
     - 0.25
   * - 1
     - 0.275
     - 205.3
     - 36.2
     - 33.89
     - 0.03
   * - 2
     - 0.300
     - 205.3
     - 37.9
     - 34.13
     - 0.09
   * - 3
     - 0.325
     - 205.1
     - 40.2
     - 34.43
     - 0.11
   * - 4
     - 0.350
     - 204.9
     - 42.6
     - 34.74
     - 0.12
   * - 5
     - 0.375
     - 204.7
     - 45.1
     - 35.06
     - 0.13
   * - 6
     - 0.400
     - 204.4
     - 47.6
     - 35.38
     - 0.14
   * - 7
     - 0.425
     - 204.2
     - 50.1
     - 35.70
     - 0.14
   * - 8
     - 0.450
     - 204.0
     - 52.7
     - 36.02
     - 0.14
   * - 9
     - 0.475
     - 203.8
     - 55.2
     - 36.36
     - 0.13
   * - 10
     - 0.500
     - 203.6
     - 57.9
     - 36.70
     - 0.12
   * - 11
     - 0.525
     - 203.3
     - 60.6
     - 37.05
     - 0.12
   * - 12
     - 0.550
     - 203.1
     - 63.4
     - 37.40
     - 0.10
   * - 13
     - 0.575
     - 202.9
     - 66.2
     - 37.77
     - 0.09
   * - 14
     - 0.600
     - 202.7
     - 69.1
     - 38.15
     - 0.07
   * - 15
     - 0.625
     - 202.4
     - 72.1
     - 38.54
     - 0.06

.. image:: plots/leakage_vs_code.png

The whole macro draws 7.8 uA in drowsy at tt with every row drowsy at code 15 and the clock
stopped (row drowsy_supply_current, limit 12 uA), most of it the rail generator's own
current.

Hold SNM against code
---------------------

The nominal cell's hold SNM at each code's vvdd, fresh and after ten years of BTI at 1.32 V
and 85 C (model, from the half-cell butterflies with the threshold shifts applied as gate
offsets, CI run of commit b81ff0e). At the shipped code 9 the nominal cell keeps 129.6 mV fresh
and 110.6 mV aged at fs, the lowest of the five corners. The hold_snm row judges 40 mismatch
samples at ss and ff at the shipped code: the worst cell held 152.2 mV at ss and 125.6 mV at
ff, fresh (clean-clone CI run of commit d5a4698).

Critical charge
---------------

A double-exponential current pulse (20 ps rise, 200 ps fall) drawn from the high node of a cell
in a row held by its switch and the rail generator flips the cell at 1.000 fC at the shipped
code 9 and at 0.289 fC at the lowest retaining code 0, a ratio of 3.47 (trim testbench at tt,
schematic row, CI run of commit b81ff0e).

.. image:: plots/snm_vs_code.png

Access time against corner
--------------------------

The slow corner's figures (3.46 ns at -20 C, 3.43 ns at 85 C) are from the CI run of commit
b81ff0e. The others are from ``signoff sim char/macro.toml access --corner tt,ff,sf,fs``
(commit b81ff0e): 2.01 ns at tt, 1.38 ns at ff, 2.62 ns at sf and 2.58 ns at fs.

.. image:: plots/access_vs_corner.png

Sense amplifier offset
----------------------

The offset of the latch-type sense amplifier is 7.1 mV rms from the kit's mismatch coefficient
(A\ :sub:`VT` of 3.9 mV um for the NMOS pair) and the input pair's size, against 8.8 mV rms over
40 amplifiers with their own mismatch draw at tt (model bench, row sense_offset_model). The
model leaves out the latch's PMOS pair. The bit-line split at the sense instant is at least
383 mV (column bench at ss, extracted column), forty times the measured offset.

Area
----

.. list-table::
   :header-rows: 1

   * - item
     - area
     - basis
   * - column (16 bitcells, precharge, write driver, sense amplifier, output latch) with its strap
     - 549 um\ :sup:`2`
     - drawn, signoff's column.area_um2 (4.31 x 127.46 um: a 2.8 um tile, a 1.31 um strap and
       0.2 um of well that overlaps the next tile)
   * - 16 columns
     - 6,210 um\ :sup:`2`
     - 16 drawn tiles at the bitcell pitch with a strap at each end and one in the middle
       (48.7 x 127.5 um)
   * - row strip (decoder, word-line drivers, row latches, switches, detectors)
     - 1,110 um\ :sup:`2`
     - estimate, 24 um beside the 46.2 um array
   * - control corner and rail generator (OTA, bias, ladder, tap multiplexer)
     - 4,800 um\ :sup:`2`
     - estimate, 24 x 81 um beside the periphery, 40 x 40 um for the rail's devices and
       1,330 um\ :sup:`2` for the 2 pF MIM of the OTA's supply feed-forward
   * - decoupling of VRET, 12 pF MIM
     - none of its own
     - 8,000 um\ :sup:`2` at 1.5 fF/um\ :sup:`2`, between Metal5 and TopMetal1, which the column
       does not use: over the 16 columns and the row strip, and 700 um\ :sup:`2` of the control
       corner
   * - macro
     - about 12,200 um\ :sup:`2` (0.012 mm\ :sup:`2`)
     - estimate from the rows above

Only the column is drawn. Its tile is 2.8 um wide, the bitcell pitch, and the columns abut
without a gap, with a strap of ties and shared-net spines at each end of the array and after
the eighth column (Column layout, section Abutment).
