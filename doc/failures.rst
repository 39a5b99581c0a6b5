Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from schematic
simulations.

Column
------

Sense amplifier offset too high
   A StrongARM sense amplifier with its inputs near VDD referred the latch NMOS mismatch to the
   input at 1.6 times, for a sigma of 22 mV. It was replaced by an isolated cross-coupled latch
   with a 1.5/0.40 um NMOS pair, and sigma fell to 7.6 mV at tt.

Bit lines held high in full drowsy
   The sense latch pull-ups held the floating bit lines at VDD, outside the array supply, which
   undid the saving of floating bit lines. A long PMOS header (0.6/0.25 um) gated by the inverse of
   sae now cuts the latch off while it is idle.

Precharge off current
   Precharge PMOS at L = 0.13 um fed the floating bit lines, which sat at 0.2 to 0.5 V. At
   L = 0.18 um the bit lines float near 0.05 V and the column's drowsy ratio at ff, code 15, fell
   to 32%.

Output latch held metastable by the operating point
   The NOR latch's operating point is its metastable point, and the gear transient keeps it there
   at about 80 uA of crowbar current per column. Widening one device did not remove that point, so
   every macro testbench sets an initial condition on the latch (and on every bit cell and
   register slave) for the operating point.

Timer too slow
   The first timer fired SAE 1.2 ns after the word line at ss 85 C, with about 1 V of split. Its
   delay capacitors were reduced, and wlen to SAE is now 0.79 ns at ss.

A longer pull-down raised leakage
   A 0.48/0.20 um pull-down raised the cell's leakage three to four times (the lv NMOS has its
   lowest off current near minimum length) and lowered the SNM. The pull-down stays at
   L = 0.13 um and the pull-up was lengthened to 0.20 um instead.

No retention at 0.25 V at fs 85 C
   With its n-well at VDD, the pull-up is too weak against the fast NMOS leakage, and the hold SNM
   at vvdd = 0.25 V is about 0 at fs 85 C. Not fixed in the cell: the trim must pick at least
   about 0.35 V (code 4) at that corner, which is what the trim search is for.

sae glitch from a late read qualifier
   Changing we while saet was still high glitched sae in the column bench. The read qualifier must
   change only while saet is low.

Column layout
-------------

Figures in this section are from the drawn column: DRC and LVS through signoff, capacitance from
its extraction, and split and output from the column testbench on the extracted netlist.

Close vias merged into one by the extractor
   Magic reads an array of vias by growing each via by 105 nm and shrinking it back, so vias
   220 nm apart (the V1.b minimum) became one via. The source, gate and drain stubs of every
   periphery device were 410 nm apart, which shorted them, and LVS found every port on the
   substrate net. The stubs are now 420 nm apart, which leaves 230 nm between vias of different
   nets.

Gate poly notch in the bitcell
   The pull-down gate widened to the 0.20 um pull-up length 55 nm above the cross-coupling
   contact pad, which left a notch that failed Gat.b. The gate now widens at the pad's lower edge.

Metal3 step where the bit line turns
   The bit line ended 45 nm below the Metal3 line that takes it to its lane, which left a notch
   that failed M3.b. Both now end flush.

Sense latch offset from routing
   The first periphery put all inter-row lanes on one side and the latch pair in one order. The
   latch nodes carried 33 to 36 fF each, sae coupled 7.4 fF into sl and 0.6 fF into slb, and the
   extracted column read a 0 as a 1 at ss. The periphery is now mirrored about centre lanes, the
   latch pairs are interleaved a b b a about the centre, and sl and slb have the same neighbours.
   sae now couples 1.4 and 1.3 fF into them, and both reads are correct at every corner.

Slow sense enable complement
   With saeb on an outer lane its wire reached 27 to 31 fF, and the 0.15 um pull-down of the
   local inverter brought it only to 0.5 V within the sense window at ss. The header and the
   inverter now sit at the centre next to the saeb lane, saeb carries 16 fF, and it crosses half
   of VDD about 0.3 ns after sae at ss.

Periphery wider than needed
   Metal2 lanes for the nets that join rows needed a gap of seven lanes at the centre and ten
   lanes outside the rows, which made the periphery 21.1 um wide. The joining nets now run on
   Metal4 spines over the rows, and the isolation devices moved to a row of their own, so that
   no row holds more than four devices a side. The periphery is now 12.2 um wide.

Halves of a shared track drawn into each other
   sl and slb share one track in the isolation row, each piece only 0.11 um between its stub and
   its spine. Growing both pieces to the Metal3 minimum area towards the right made them overlap,
   and LVS found sl on slb while DRC saw one line. Short pieces now grow away from the centre,
   and the script asserts 0.21 um between the pieces of a track.

Two spines drawn on top of each other
   The soutb spine was placed 185 nm from the vss spine, so the two Metal4 lines overlapped and
   merged. DRC saw one wide line and passed, while LVS found soutb on vss. The script now asserts
   that no two spines are closer than the track pitch.

Metal3 landing too small
   The Metal3 piece that takes the vss strap from Metal2 to its spine was 0.515 um long, which
   failed M3.d (0.144 um2). It is now at least 0.72 um long.

Output latch slowed by its wiring
   With the nor latch in the outer slots of the output rows, q and qb crossed the periphery and
   carried 27 and 20 fF, and the extracted column took 2.1 ns from sae to dout at ss, against
   0.65 ns for the schematic. The latch now has rows of its own at the centre, with its spines
   on lanes that the sense nets leave free below the output stage. q carries 11 fF and qb 6 fF,
   and sae to dout is about 1.7 ns.

Sense window too short in the column testbench
   The first column testbench held sae high for 0.8 ns. The extracted output stage needs about
   0.7 ns at ss, so dout never rose, while the schematic (with no wire) resolved in time. The
   macro keeps sae high until the clock falls, and the testbench now does the same.

Column at the bitcell pitch
---------------------------

Figures in this section are from the drawn column and the four-column array: DRC and LVS
through signoff, capacitance from the column's extraction, and split from the column testbench
on the extracted netlist.

Supply straps shorted by merged vias
   The vss and vdda straps stepped down to their spines at the same height on adjacent lanes,
   410 nm apart, which left 220 nm between the two Via3 squares. The extractor merged them, and
   LVS found vdda and vss on one net with the substrate. The vdda strap now steps down one track
   lower.

Strap ties too small or too close to the well edge
   The via stacks that take the ties up to the Metal3 straps had 0.29 x 0.2 um Metal2 pads
   (M2.d), the vss strap ended 5 nm past its last Via2 (M3.c1), and the n-well ties reached to
   0.21 um from the strap's right edge (NW.e). The pads are now 0.72 um long and end inside the
   strap, the strap ends 0.145 um past the via, and the ties stop 0.31 um from the edge.

Sense nodes coupled unequally
   The first lane plan put saeb on the lane beside sl and din on the lane beside slb. saeb
   coupled 7.3 fF into sl and almost nothing into slb, so its fall at the sense instant pulled
   one side of the latch alone. The column still read correctly at every corner (341 mV split
   at ss). The lanes are now symmetric about the centre: din runs between sl and slb, and saeb
   runs on both outer lanes. saeb couples 7.1 fF into each and din 8.7 fF into each. The header
   and foot, which had needed a lane, now reach the latch rows by Metal2 straight down.

Array end cut from the column
   The first four-column array failed pSD.a and pSD.k at its left end and NW.e at every n-well
   tie there. A strap with no tile on its left kept 0.19 um slivers of the tile's implant
   overhang, and its n-well ties stood 0.2 um from the well edge, which a tile on the left
   otherwise extends. ``layout/abut.py`` now drops the slivers at such a strap, and the ties
   start 0.25 um into the strap.

Cold wake slowed by din
   With the first symmetric lanes (din on the centre lane between sl and slb, 410 nm from each)
   the macro woke in 7.62 ns at ss against 7.14 ns with the 12.2 um periphery (limit 8.0 ns), and
   read in 3.44 ns at ss -20 C against 3.33 ns (``signoff sim signoff/niadrowsy.toml wake`` and
   ``access --corner ss``). Moving saeb to the outermost lanes changed neither (7.62 and 3.48 ns).
   The wake deck, cut to 45 ns and run by hand with the column's inner nodes saved, showed the
   cause in the cold wake. din falls 0.2 to 0.6 ns after the precharge has ended, while the bit
   lines and the latch float, and it coupled 8.7 fF into each of sl and slb, which reach the bit
   lines through the open isolation devices. Both bit lines fell from 1.12 to 0.92 V before the
   word line rose, and the falling dout came 3.81 ns after the clock edge against 3.36 ns with the
   wider periphery. din now runs alone on the centre lane with sl and slb two lanes away, and
   couples 4.5 fF into each. The macro now wakes in 7.41 ns and reads in 3.46 ns at ss -20 C,
   and the column's split at ss rose from 351 to 383 mV.

Bit line loaded by the vss strap
   Moving the vss strap to the strap's lane next to the tile, to shield saeb, put it 0.215 um from
   blb over the whole array and raised blb from 15.4 to 23.0 fF against 13.4 fF on bl. The Metal3
   straps stay at 3.37 and 3.78 um over the array, and the strap's lane next to the tile carries
   only vdd, from the isolation row down.

Integration
-----------

Current meter in a loop of capacitors
   A 0 V source between the rail output and the array's VRET net closed a loop of capacitors
   (the MIM's 55 mOhm series resistance against the wire capacitance), and the first transient
   stopped with 'timestep too small' at vret_gen. The product decks now use the macro without the
   meter, and the two current benches put 10 Ohm in series with it.

A parameter name as a net at port 100 or later
   ngspice-45 renames a net that shares its name with a parameter (``vdd``) where it stands at
   port 100 or later of a subcircuit call, and leaves it floating. The control call reaches port
   114, so the control's supply floated near 1.02 V: registers were a cycle late, latches were
   transparent in the wrong phase, and the operating point and transient of the whole macro
   crawled. The core's supply net is now ``vpwr``.

Row path
--------

VRET switch too slow at ss -20 C
   A 4/0.13 um VRET switch left vvdd 33 mV above VRET after 1.1 us at ss -20 C, because the
   stored-one nodes drain into vvdd through the reverse-biased pull-ups. At L = 0.3 um the
   switch's weak-inversion current is about three times higher, and 16/0.3 um reaches 5 mV in
   0.70 us.

VRET switch leaking when off
   A 40/0.13 um switch leaked 113 nA a row into VRET at ff while the row was awake. L = 0.3 um
   cuts that about seven times, to 6.6 nA at 16 um.

Switch gate logic drawing array current
   The header and switch gate logic at L = 0.13 um drew 29 nA a row from the array supply in
   drowsy at ff. With the header at 3/0.2 um and the gate logic at L = 0.2 um it is 9.6 nA.

Wake detector delay too long
   With 24 fF the detector raised ready 3.4 ns after the wake at ss (9.5 header time
   constants). With 15 fF it is 2.6 ns, 7.2 time constants.

Decoder slow into the word line
   With symmetric gates the decoder took 422 ps from wlen to the word line at ss. Gates skewed
   for the rising word line take 360 ps.

Precharged flag too early
   The flag left only 1.3 ns of precharge before it rose at ss. Its capacitor went from 19 to
   29 fF, which gives 2.0 ns.

wake_ready high while a late row woke
   wake_ready was an AND tree over the rows' ready signals and the precharged flag, so a falling
   drowsy bit and the other rows' readies raced through the same gates. The wake testbench with
   row 5 falling late after the other fifteen rows (commit 1b6d94b, run on the control of commit
   2bd03ce) showed it at ff, 1.08 V, 85 C (``signoff sim char/macro.toml wake --corner
   ff_low_hot``, schematic control, extracted column). With row 5 late by 2 ns the flag rose
   just as its bit fell, and wake_ready went to full swing 0.25 ns after the fall and stayed
   there for 0.18 ns while vvdd of row 5 was at 28.6% of VDD. The testbench reported
   vvdd_at_ready_pct 26.9, and no early edge, because the edge came within 0.3 ns of the fall.
   At ff (1.32 V) the same wakes gave no pulse, since the flag rose 1.5 ns after the first
   fifteen bits and the late bits fell 0.5 ns before that or after wake_ready had risen. A
   wired node in the row strip now carries the rows' states, pulled low at once by any awake
   row that is not ready and raised only by a weak device (``control``).

wake_ready pulse inside the blocking time at fs
   At fs (1.08 V, 85 C) the wake with row 5 late by 3 ns had the precharged flag rise 0.10 ns
   before row 5's bit fell, so the flag's path to wake_ready, 0.14 ns long, had already started.
   wake_ready rose 0.04 ns after the fall and fell 0.34 ns after it, while row 5 was at 28% of
   VDD (``signoff sim signoff/niadrowsy.toml wake --corner fs`` on commit 5a80164). An edge
   inside the blocking time cannot be held back by any circuit, because the falling bit has not
   reached wake_ready yet, so the early-edge count left it out, but the testbench's
   vvdd_at_ready took the first rising edge after the fall and read 28.4%. The figure now
   follows the datasheet's rule: wake_ready speaks for a falling bit from the blocking time
   after it, so the lowest awake row supply is taken where wake_ready is first high from then
   on, and a rise inside the blocking time is counted apart (``pulses_in_blocking``, 1 at fs).
   A pulse that outlasts the stated blocking time is still read at its low supply, and the row
   ``wake_blocking`` holds the measured blocking time to the stated 0.5 ns. The same waveforms
   then give 99.998% at fs.

Wired ready node pulled up through the flag
   The first wired node had its pull-up gated by the inverted precharged flag, whose edge
   follows the slowly charged flag capacitor. The wake from a full drowsy took 8.17 ns at ss,
   with wake_ready 0.84 ns after the flag's inverter crossed half of VDD. The pull-up is now on
   at all times and the flag enters at the output gate.

Flag's slow edge at the output gate
   With the flag's inverter driving the output NOR directly, at twice its earlier load, the
   inverter crossed half of VDD 3.46 ns after the bits fell at ss and wake_ready rose 0.30 ns
   later. The wake took 7.70 ns against 7.40 ns before. Two inverters now square the edge, and
   the device that stops the flag charging while clk is high went from 1 to 3 um, so that the
   weak device alone sets the flag's rate. The wake then took 7.44 ns at ss, with the flag's
   inverter at 3.17 ns and wake_ready at 3.51 ns after the fall.

Retention rail
--------------

Indirect compensation oscillated
   A capacitor from VRET into the first stage's diode-side cascode oscillated near 5 MHz in
   transient, although the opened loop showed 100 degrees or more. At 0.1 uA the cascode's 1/gm
   (about 330 kOhm) puts a second integrator into the capacitor's own loop. A series RC at the
   first stage's output with a diode-loaded second stage followed. It had a single gain stage
   and has been replaced by the two-stage Miller OTA.

Sink running statically
   A gate clamp referenced to a replica, with its current mirrored into the sink, ran the sink
   statically at ff. A comparator on the first stage's output gave a static sink at code 0 and a
   dead zone that moved with the corner. Both are gone: the sink is now fed by the OTA's own
   output stage.

Narrow-width mirror ratio
   A single 4 um copy of a 1 um mirror device gave six times the current, not four. The copy is
   built from four unit devices.

Pass gate too close to VDD for a dead band
   With the pass device at 8/0.5 um its gate sat only 0.27 V below VDD at ff, which left no room
   between the pass turning off and the sink feed turning on. At 1/2 um the gate sits 0.46 to
   0.52 V below VDD at every corner.

Sink feed biased from a fixed drop
   The sink feed device (``xp8``) first had its gate one diode drop below VDD. Its turn-on then
   stayed fixed against VDD while the pass gate moved with the PMOS threshold, and at ff the
   sink drew 12.5 uA statically. The gate now sits two replica drops below VDD (the pass device
   and ``xp8`` itself), so the sink starts once the pass device is down to about 80 nA at every
   corner.

Sink leakage
   A 24/0.5 um sink leaked 0.56 uA into ground at ff with its gate at 5 mV. The sink is now
   4/0.7 um and leaks about 40 nA there.

Sink held on after the event
   With nothing but the mirror diode on its gate, the sink stayed partly on for hundreds of
   nanoseconds after the feed let go, and pulled VRET 41 mV under its level. Two units of
   current now pull the mirror node down. They also set the sink's threshold, so the sink draws
   nothing while the feed only leaks.

First stage winding up during the event
   With 0.6 pF of Miller capacitance the first stage charged it by about 85 mV while the sink
   worked, and VRET then sat 6 to 8 mV under its level for about 300 ns while that charge was
   undone. The residue after an event is about the integral of the error over Rz Cc, so Cc is
   now 2 pF (Rz Cc 1.1 us) and VRET is within 5 mV after 51 to 88 ns.

Sink overshoot with a large Rz
   Rz of 1 MOhm with a twelvefold sink pulled VRET 28 mV under its level at ss and rang. The
   sink's gain scales with Rz and the sink ratio, and the first stage's output node is slowed
   by Rz. Rz is 550 kOhm and the sink eightfold.

Switch gates kicking VRET
   When 16 rows enter drowsy, their VRET switch gates swing to ground within a nanosecond and
   pull VRET down 9.2 mV at tt code 0 and 10.2 mV at code 15 before any row charge arrives, with
   4.8 pF of decoupling. A third 2.4 pF plate brings the kick to about 6.5 mV.

Loop operating point after a transient
   An ``.ac`` run after a transient computes its own operating point, and at ss -20 C the held
   cells came back at their metastable point. In the ``rail_ac`` testbench each storage node
   hangs on a 1 MH choke to its row supply or to ground, which fixes the state in the operating
   point and is open at the loop's frequencies. The testbench prints one cell's split and the
   choke current as checks.

Sink feed conducting at the operating point (open)
   At the operating point ``xp8`` carries 17 nA (ss) to 184 nA (ff) into the threshold current,
   so the sink stays off, but its conductance lowers the second stage's gain from about 32 to
   19 (ss), 12 (tt) and 7.5 (ff). A replica of eight pass devices brings the gain to 23 to 26,
   but delays the sink enough that VRET takes 123 ns to settle after all rows enter at code 0,
   ff. The replica of two pass devices is kept.

Step to code 15 overshoots (open)
   After a code step from 0 to 15 the pass device charges VRET at full drive, the first stage
   winds up, and VRET overshoots by about 11 mV at ff and needs about 1.2 us to come back within
   5 mV. The ``rail_entry`` testbench therefore starts at code 15 and steps down to code 0,
   which the sink handles.

Entry at code 15 left to the loop alone
   With the drawn bitcell junctions on every row supply, 16 rows entering at code 15 lift VRET
   by 10 mV (tt) to 14 mV (ff), which is inside the sink's dead band, so only the loop can take
   it away. The 1/2 um pass device carried the ladder's 1.5 uA in moderate inversion, the first
   stage gained about 12 from its input to the pass gate, and the loop crossed at 0.83 MHz
   (tt, code 15, full array). VRET came back within 5 mV only after 136.8 ns at tt and
   121.4 ns at ff in the clean-clone CI run. The tail now has ten units (2.9 uA at tt), the
   pass device is 2/2 um with the sink feed's replica at 4/2 um, and a fourth 2.4 pF plate
   lowers the step. A fifth plate came with the crossings (below, code 15 at ff with
   worst-case RC). The worst settle over the five corners is now 81.4 ns (ff, code 15) in the
   ``rail_entry`` testbench on the schematic.

Wide tail device not scaling
   A single 24/2 um tail device carried 1.78 uA at tt, against 1.71 uA for the 12/2 um device
   it replaced, and barely changed the loop. The tail is built from 12/2 um and 8/2 um
   instances.

Larger tail unbalancing the second stage
   With twelve tail units and the first stage's mirror left at 0.5/1 um, VRET stood 4.9 mV
   above its level at code 15 (``rail_ac`` testbench, tt). Widening the mirror in proportion
   still left 4.4 mV at ff, code 15. Narrowing ``xn6`` lowers that error by about 0.75 mV for
   each 0.1 um (2.1 mV at 1.2 um) and moves ss the other way. With ten tail units, the mirror at
   0.8/1 um and ``xn6`` at 1.1/1 um, the level errors in the ``rail_ac`` runs lie between
   -1.12 mV (ss) and 1.54 mV (ff) at codes 0 and 15.

Twelve tail units over the rail's current budget
   With twelve tail units the rail drew 8.34 uA at tt, code 15 (``rail_ac`` testbench), over its
   8 uA budget. Ten units settle at most 8 ns later (tt, code 15) and draw 7.8 uA.

Code 15 over 100 ns at ff with worst-case RC
   With four plates, the crossing of ff devices with worst-case resistors and capacitors
   (1.32 V, 85 C) gave 105.4 ns at code 15 in the ``rail_entry`` testbench, against 85.4 ns at
   ff. The worst-case ladder draws less current, and the ladder is what discharges VRET while
   the loop holds the pass device nearly off. A fifth 2.4 pF plate brings it to 89.5 ns, and
   ff to 81.4 ns.

Code step at ss outlasting the testbench's wait
   With five plates the sink needs about 0.85 us at ss to bring VRET from code 15 down to
   code 0, and the ``rail_entry`` testbench, which let the rows enter 0.8 us after that step,
   took its level from a rail still 50 mV high and never saw it settle. The testbench now waits
   1.2 us after the step, where VRET stands within 2 mV of its level.

Wider pass device undershooting at code 0
   A 4/2 um pass device (replica 8/2 um) settled code 15 in 93 ns at tt, but after all rows
   entered at code 0 the sink let go late and VRET fell 5.2 mV under its level, so the settle
   there grew to 98 ns. The pass device is 2/2 um.

Larger Rz ringing at code 0
   Rz of 1.1 MOhm with the 1.7 uA tail settled code 15 in 81 ns at tt, but at code 0 the first
   stage's output recovered so late that VRET fell 16 mV under its level and settled only after
   110 ns. Rz stays at 550 kOhm.

Twelvefold sink undershooting at ss
   With the repaired OTA, a 6/0.7 um sink pulled VRET 9.3 mV under its level after all rows
   entered at code 0 at ss, and the settle grew from 83 to 107 ns. The sink stays eightfold.

Supply steps holding VRET off its level for microseconds
   With VDD stepped between 1.08 and 1.32 V in 1 ns, VRET moved by up to 35.4 mV at ff and 30.7 mV
   at ss at codes 9 to 15, drowsy or awake, and was still moving 1.5 us after the edge, 14.4 mV off
   its level at ss (``rail_supply`` testbench, commit f462ec6, schematic, and that deck run by hand
   with the rail's inner nodes saved). The pass gate followed VDD during the edge, but the Miller
   capacitor joins it to the first stage's output, whose level is set against ground. Within about
   50 ns the second stage pulled the gate back to its old level, so the pass device's source-gate
   voltage changed by the whole step. The charge on Cc then had to change by 2 pF x 240 mV, and the
   first stage delivers it only in proportion to VRET's error, with the time constant Rz Cc of 1.1
   us. The bias network, the sink's mirror node and the start-up's sense node settled within 0.8 us
   and were not the cause. A copy of Rz and Cc from VDD into the first stage's mirror diode
   (``xrf``, ``xcf``) now carries that charge, and the mirror takes it out of the first stage's
   output, so the gate stays with VDD. The kick is now at most 8.5 mV (ff), VRET is back within 5
   mV of its settled level within 694 ns (fs) and settles within 2.5 mV of its code's level (ss) at
   every corner (``rail_supply``, commit f8df156 with 2 us windows). The feed-forward carries no
   static current, and the levels and currents in ``rail_ac`` are unchanged.

Smaller Miller capacitor winding up
   With the supply feed-forward, Cc and its copy at 1 pF halved the time constant, but after 16
   rows entered at code 9 the charge that the first stage had put on Cc pulled VRET 6.7 mV
   under its level 0.5 us later (ff), and VRET was back within 5 mV only after 693 ns
   (``rail_supply``). Cc stays at 2 pF.

Entry at the shipped code left to the loop alone (open)
   With the shipped codes in the ``rail_entry`` testbench, VRET comes back within 5 mV only after
   191.6 to 344.4 ns (fs to ss, commit f8df156) once 16 rows enter at code 9 or 10, against 100 ns.
   The kick there (16 to 18 mV at ss, 26 to 29 mV at ff) reaches the sink too weakly. The second
   stage must raise the pass gate by about 100 mV, from the pass device's standing current to the
   80 nA at which the sink starts, and the loop alone brings VRET back through its own crossover.
   These were tried on the schematic (``rail_entry``) and none is kept:

   - Sink starting at 0.3 uA of pass current (replica of one pass device, threshold of one
     unit): codes 9 and 10 settled in 52 and 57 ns at ff but in 92 and 113 ns at ss, and after
     the entry at code 0 the sink held on and pulled VRET 7.9 mV (ff) and 7.4 mV (ss) under its
     level, with settle times of 95 and 99 ns.
   - The same onset with a replica of half a pass device and a threshold of two units: 52 to
     57 ns at codes 9 and 10, but 93 ns at codes 0 and 15 (ff).
   - Sink starting at 0.3 uA with Rz and its copy at 825 kOhm: 149 and 157 ns at codes 10 and 9 at ss,
     and 12.6 mV under the level after code 0.
   - Sink starting at 0.3 uA with Cc and its copy at 3 pF: as without (113 ns at code 10, ss).
   - Sink starting at 0.3 uA with the second stage's load at twelve units: 173 and 116 ns at codes 10
     and 9 (ss).
   - Sink starting at 0.6 uA (replica of half a pass device, threshold of one unit): 81 and
     132 ns at codes 10 and 9 at ss, and 9.5 mV under the level and 103 ns after code 0.
   - Sink starting at 0.3 uA with a tail of twelve units: 93 and 81 ns at codes 10 and 9 at ss, but
     99.1 ns and 7.6 mV under the level after code 0, with no margin at ss and untried at ff.
   - Replica of half a pass device, threshold of two units and a tail of twelve units: 173
     and 104 ns at codes 10 and 9 (ss).

Testbenches
-----------

PWL times rounded onto their own edges past 10 us
   The pin schedules wrote PWL times with five significant digits, a resolution of 1 ns past
   10 us. In the wake testbench with its added wakes (12.4 us) and the settled leakage
   testbench (17.3 us), every 100 ps pin edge after 10 us fell onto its own start, ngspice
   warned of non-increasing time points, the 0.5 ns pacing there collapsed to 1 ns, and the
   late offsets of 0.5 ns were rounded. The macro run of the model testbench had the same.
   The schedules now write eight digits. Decks shorter than 10 us are unchanged to the last
   digit.

Initial conditions with uic make the storage nodes jump
   A transient with ``uic`` from set initial conditions moved a bit cell's high node from 1.2 V
   to 0.59 V in the first 0.1 ps (two cells alone, tt). On the rail generator alone at tt, with
   every one of its nodes set to its own operating point, the pass gate fell from 0.88 V to
   0.02 V in the first step, VRET overshot to 0.31 V and was still 8 mV low after 1 us. The
   sg13_lv devices are PSP models loaded through OSDI, whose internal nodes cannot be named in
   ``.ic`` and start at 0 V, so their charges are out of step with the set nodes at the first
   time point. The macro testbenches therefore keep the operating point and hold every storage
   loop with ``.ic`` through it.

Operating point in gmin stepping
   The function testbench's operating point at tt does not converge by plain Newton iterations:
   an OSDI noise node of one NMOS leaves the matrix singular and ngspice falls back to gmin
   stepping, which took 816 iterations and 158 CPU seconds with KLU. With every storage loop and
   the logic around it held by ``.ic`` it still steps, but in 251 iterations and 95 s. A shunt
   on every node (``rshunt``) and ngspice's transient operating point option did not avoid the
   stepping.

   With the extracted column the same operating point took 582 iterations and 233 CPU seconds
   at tt (0.38 s an iteration, against 38 ms for a transient iteration, where quiet devices are
   bypassed), and 731 iterations and 274 s at ss, in runs of the committed function deck with
   a 1 ns transient. Four ways round it were tried on those decks and none is kept. Source
   stepping alone (``gminsteps=0``) halved it at tt (255 iterations, 115 s, every node within
   0.6 mV) but failed at ss, where ngspice fell back to a transient operating point that
   stopped with a time step too small. A ``.nodeset`` of every node from the same deck at the
   same corner converged in 34 iterations, but one from tt used at ss (778 iterations) or from
   the function deck used in the wake deck at tt (412 against 408) gained nothing, so it would
   need a stored solution for every deck, corner and trim code. Skipping the first Newton pass
   (``noopiter``) or allowing it 400 iterations changed nothing. ngspice's transient operating
   point (``optran 0 0 0 100p 3n 0``) took 25 s but did not hold the set states: a drowsy row's
   supply ended at 0.18 V and its storage nodes at 0.39 V. Every run now fails when ngspice
   reports a failed source stepping or a transient operating point, so that no figure comes from
   such a run.

   The cause was then traced on the function deck of commit 9ca3a4d at tt, with the extracted
   column, whose operating point took 567 iterations and 182 CPU seconds (0.32 s an iteration)
   in an op-only copy of the deck. The sg13_lv PSP model is compiled from Verilog-A that has no
   voltage limiting (no ``$limit``), so plain Newton iterations take unbounded steps. After
   about 20 of them KLU reports the matrix singular at the first node it meets. The noise node
   of ``xcontrol.xnwe2`` is only where this shows: with a local copy of the models set to
   ``swign=0``, which gives every noise node a fixed conductance, the same message came after
   21 iterations. A lone sg13_lv NMOS converges from 0 V with its gate and drain at up to
   100 V, so the model is sound on its own, and the trouble is the macro's many nodes moving
   together. Dynamic gmin stepping gets past it because it restarts from 0 V with a conductance
   on every node. The attempts that followed on that deck all failed:

   - ``rshunt=1e12`` with ``itl1=1000`` and no gmin or source stepping did not converge in 1018
     iterations, and the transient operating point that followed ended with NaN on every node.
   - A ``.nodeset`` of 0 or VDD on the 1829 nodes that the converged solution puts within
     20 mV of a rail, and the same values given as ``.ic``, left plain Newton failing within its
     100 iterations. The logic is therefore not what stops it. Held by ``.ic`` through gmin
     stepping, the same nodes cut it only from 567 to 510 iterations.
   - A ``.nodeset`` of the rail generator's 137 nodes at their converged values failed likewise.
     The remaining nodes are the stack nodes between off devices and the devices' own internal
     nodes, whose tiny conductances turn a small current error into a step of volts.
   - ``itl2=200`` and ``gminfactor=100`` had not finished dynamic gmin stepping after 300 s and
     250 s, against 194 s for the default. The machine was shared, so neither figure is exact.
   - ngspice's fixed gmin stepping (``gminsteps=9``) starts from the failed Newton state rather
     than from 0 V. It met the singular matrix again at its first step, with 1 mS on every node,
     and fell back to source stepping.
   - ngspice's transient operating point straight from the set initial conditions, with the
     steps it uses by default (``optran 0 0 0 100n 10u 0``), stopped within 117 iterations
     with a singular matrix at ``xdetect2.chg``. Started from the 1829 logic nodes as a
     ``.nodeset`` as well, it ran on but had not finished after 8 CPU minutes.

   One run showed what a close guess buys. A ``.nodeset`` of every node from tt, with the logic
   levels written as 0 or VDD, did not let plain Newton converge at ss either, but ngspice's
   transient operating point, which follows by default, then finished from that state and the
   operating point cost 61 CPU seconds against 274 s by gmin stepping. Every state held, yet
   VRET was 1 mV and the compensation node 7 mV short of the gmin-stepped solution, and the
   guess is again a stored solution for one deck.

   Plain Newton iterations converge on this macro only from a guess close to the answer on
   every node, such as a full ``.nodeset`` from the same deck and corner. A lasting fix needs
   voltage limiting in the compiled MOS model or in the simulator, and neither belongs to the
   project, so the operating point stays in dynamic gmin stepping.

   Most of each iteration, though, was spent on the initial conditions themselves. ngspice pins
   every ``.ic`` node by a pass over all nodes of the circuit (16,096 equations with the devices'
   internal nodes) in every operating-point iteration, and the decks held 945 nodes: both sides
   of every loop, the logic around them and the pins. An iteration took 0.32 s with them and
   0.04 s with none (539 iterations and 23 s, but with every cell and output latch then at its
   metastable point). Holding the same 1829 logic nodes in addition made it 0.72 s. The decks
   now hold one node of each loop that holds at time 0, while clk is low (the cells' q, the
   output latches' q and the registers' slaves), and the bit lines only where they float, 275
   nodes on the function testbench. The open latches follow their inputs, and the rest has a
   single answer once the loops are set. The op-only copy of the function deck at tt then took
   539 iterations and 65 CPU seconds, against 567 and 182 s, with every node within
   0.001 mV of the earlier solution (Run cost, section Settings).

   A first cut that still held the registers' masters and the row latches, at the values the
   old decks gave them, pulled the address pins a0 and a2 of the wake testbench to 0.96 V at
   time 0: the masters are open while clk is low and their pins start at 1 there, so the held
   0 fought the pin's driver once the pins were no longer held as well. The old decks had the
   same conflict between two held nodes, hidden at time 0, so open latches are now not held at
   all. The wake testbench's operating point at ss now differs from the old one in those two
   masters and in the complements of the 128 high cells of drowsy rows, which the old deck held
   at 250.0 mV and which settle at 249.1 mV. The read after the first wake moved from 7.139 to
   7.145 ns, while the wakes at codes 0 and 15, wake_ready and the row supplies moved by 0.1 ps
   or less. With those complements held at 250.0 mV again, the read matched the old run
   within 0.08 ps, so the move comes from the cells' start. A saving may move no edge by more
   than 1 ps, so the decks hold both nodes of every cell in a drowsy row again (128 more nodes
   in the wake testbench).

Floating bit lines left to the operating point
   With one node held a loop, the model bench's macro run, which starts with every row drowsy and
   the precharge off, no longer held the bit lines. The operating point then put them at the
   level that their leakage alone sets, far below the precharged VDD that a real entry leaves
   for microseconds, and the macro's drowsy current rose by 1.5 to 6% at every code
   (leak_error_pct 10.19 against 11.47 at tt on the earlier column). The bit lines are now held
   at their precharged level whenever every row starts drowsy. On the earlier column the run
   then gave 11.47% again, every code within 0.03% except code 0 (2.800 against 2.755 nA, the
   first window after the start).

Start-up ramp stopped at ss
   With the repaired rail the code 15 ramp of the ``startup`` testbench stopped at 8.5 us at ss
   with 'timestep too small' at the vref node, while VRET, the pass gate and the OTA's nodes
   moved smoothly. The testbench now sets ``reltol=1e-4``, which gives 12.55 us at ss and costs
   2.3 to 2.8 CPU minutes a corner.

Decoupling capacitors discharged by uic
   The MIM capacitor of the kit has a 55 mOhm series resistor to an inner node. With ``uic`` and
   an initial condition on VRET alone, the inner node of the 4.8 pF decoupling started at 0 V and
   pulled VRET to 7 mV in the first nanoseconds. Any initial condition on a capacitor of the kit
   must name its inner node (for example ``xcd1.1``) as well.

Trim hold wrecked by a long output step
   The trim hold deck, run with a 1 ns output step and a 10 ns maximum step, gave row supplies of
   4.6 V and -3.1 V during the dwell at ss without any error from ngspice. With a 20 ps output
   step like the other macro decks, and the accepted time points written without interpolation,
   the same hold is sound (row supplies from 1.08 V down to 0.244 V, every read correct). The
   cause inside ngspice was not traced further.

Trim dwell shorter than 1 us at ss
   With the search waiting 1 us (200 tester cycles) before its dwell, the row supplies at ss,
   code 0, came within 5 mV of their level only 1.34 us after entry, so the hold's dwell from
   that moment was 0.66 us and the trim testbench failed. The rail settles slowly after the
   rows' charge (see Retention rail, Sink too slow). The search now waits 2 us (400 cycles), and
   the measured settle at ss is 1.25 us, a dwell of 1.75 us. At tt the rail undershoots to
   238 mV 1.5 us after entry and the supplies settle only after 2.23 us, so the hold still fails
   there. With the repaired rail the clean-clone CI run of commit 12e48aa gave settle times of
   148 to 880 ns over the five corners (ss the longest, after a code step while awake and a new
   entry), so every dwell was 2.1 us or more.

Retention holds at ss end with the cells above their supply
   In the trim testbench at ss (1.08 V, -20 C) the cells' high nodes were still 0.357 V at the
   end of the 1 us dwell at code 0, with the row supplies at 0.251 V: once a row supply falls
   below a stored high node, the node discharges only by the off NMOS's leakage, which is small
   when cold. The retention rows are judged as the specification states them (1 us from a
   settled vvdd), so at cold corners they test less than a long drowsy spell does. The hold
   static noise margin, taken from butterflies at the row supply, covers the settled case.

Access edges moved by a long step
   A 1 ns maximum step in the access testbench moved access_ns at ss -20 C from 2.978 ns to
   2.998 ns. The access testbench keeps its 50 ps maximum step.

Leakage ratio moved by the initial state
   With every storage node held at its supply through the operating point, the leakage
   testbench's ratio at ff, code 15, moved from 30.535% to 31.081% (code 0 from 19.506% to
   19.489%). KLU alone gave 30.535% again, and a 5 ns maximum step gave 31.082%. The committed
   deck held the cells at 1 V against a 1.32 V supply, so at the first time point the array
   charged and the rail current started at -178 nA instead of -101 nA. The rail was still
   recovering when the rows entered drowsy, and the code 15 window falls inside the rail's
   settling at ff (its current swings between +24 and -40 nA there). The new state is kept.
   The ratio's windows need a settled rail once the rail is fixed.

Leakage windows not settled
   The leakage testbench stepped the code down from 15 every 300 ns and averaged the last
   100 ns of each code. At ff the row supplies were still falling from the last step, so the
   drowsy array current changed by 6.6 to 15.9% between the halves of the windows at codes 5
   to 14, and the rail's part mostly had the wrong sign (at code 9, -49 nA in the first half
   and -23 nA in the second). Every code but the first read low, 25.3% at code 9. The
   testbench now starts with every row drowsy at code 0 from set states and steps the code up
   once a microsecond, which the pass device follows within about 600 ns. A code whose current
   changes by 5% or more between the halves of its window fails the testbench. At ff every
   code now changes by less than 0.25%, and code 9 reads 36.4%.

Bit lines still falling in the leakage windows
   With the bit lines starting at their precharged level, they floated down for more than 10 us
   at ff, from 1.32 V to about 60 mV. Every window passed the settling test, but the middle
   codes read low: 249.7 nA at code 9 against 259.3 nA with the bit lines starting at 0 V, while
   code 15, measured last, gave 275.9 against 274.8 nA (holds of 1.5 and 1 us). The bit lines
   now start at 0 V.

Awake array current after a wake
   With every row woken at code 15 the array supply's current fell from 721 nA at 100 ns after
   the wake to 700 nA at 550 ns, and came back to 712 nA only after 1 us, while VRET recovered
   from a 31 mV kick. The active window now ends 1.3 us after the wake, where its halves differ
   by 0.013%.

Switch drop with unset cells
   The ``switch_drop`` testbench left its 16 cells to the operating point and brought the row
   from VDD into drowsy at 50 ns. With the cells set in the checkerboard and the same entry, the
   high nodes at ss -20 C were still 110 mV above vvdd after 2 us (360 against 252 mV) and
   drained into vvdd, which sat 1.5 mV above VRET, so the figure was the entry's and not the
   leakage's. The row now starts drowsy, each cell held in the checkerboard through the
   operating point with its high node at the rail's level, and each cell's split is printed.
   The drop is 0.087 mV at fs and 0.0002 mV at ss, with every cell held.

Modes lost at ss
   In the merged function testbench at ss, 14 bits of the modes reads were wrong: the read of
   row 1 with its drowsy bit rising 0.2 ns after the edge returned 0xddee for 0xbb77, and the
   write of row 2 with its drowsy bit rising 0.2 ns after the edge was lost (0x68f1 read back
   for 0x00ff). This is the row latch's hold race already seen at sf and fs (the latch closes
   about 0.31 ns after clk). The drowsy edges of the modes part now come at the stated hold time
   of 0.6 ns, and modes gave 0 wrong bits at every corner in CI.

Tester edges skipped by a long step
   The wake testbench's tester clock comes from a behavioural source that counts time since
   wake_ready, so its edges set no breakpoint, and a 10 ns maximum step could step over a 5 ns
   pulse. A source that drives nothing now sets a breakpoint every 0.5 ns for 80 ns after each
   wake, and the rest of the run keeps the 10 ns step.

Rail held at its nominal level through the operating point
   The first ``rail_supply`` deck held both nodes of every drowsy cell, the high one at the
   code's nominal level, as the macro decks do. Through the operating point those 256 held nodes
   clamped VRET, the loop settled against the clamp, and once released VRET drifted by 22 mV
   (ff) and 10 mV (ss) in the first 300 ns, ahead of the first supply edge. The deck now holds
   only the low node of each cell and lets VRET come from the loop.

PWL times rounded onto one another
   The rail testbenches wrote PWL times with five significant digits. Past 10 us that is a
   resolution of 1 ns, so the 100 ps edges of the code and sleep drivers fell onto their own
   start and ngspice warned of non-increasing time points. The times are now written with
   seven digits.

Read and wake with the extracted column
---------------------------------------

Figures in this section are from the macro with the drawn column's extracted netlist, from
``signoff sim signoff/niadrowsy.toml wake`` and from the same deck cut to the cold wake and run
by hand with more nodes saved.

Wake over 8 ns at ss
   The cold wake at ss took 8.77 ns. wake_ready rose 3.94 ns after the drowsy bit, held by the
   precharged flag (3.47 ns) and by the ready tree, which took 0.59 ns after the row's ready
   (2.98 ns). The read then took 4.47 ns from clk to dout. sae rose 0.48 ns after saet, because
   the control's 3 um driver met about 180 fF of extracted columns and wire. The local saeb fell
   0.46 ns after sae through a 0.15 um pull-down into 14 fF of wire and five gates, and the output
   stage waits for saeb. A rising dout passed four gates after sout (1.11 ns). The fixes were a
   nand with a 8/4 um driver for sae, a 0.6 um saeb pull-down, the output driver gated straight
   from the latch's qb (the qd inverter is gone), the output stage and latch doubled in width,
   and the detector capacitor cut from 15 to 10 fF (about seven header time constants). The
   cold wake at ss is now 7.15 ns, with clk to dout 3.36 ns.

Precharged flag from a resistor does not track the precharge
   With the flag's capacitor cut from 29 to 22 fF, wake_ready at fs rose while the bit lines
   stood at 94.8 and 93.7% of VDD and the sense nodes at 92.5 and 89.6%, although at ss the
   same flag came 0.35 ns after them. rhigh is fastest hot, where the precharge devices are
   slowest, so the flag moved about 1 ns against the precharge between ss and fs. The flag is
   now charged by a 0.15/0.36 um PMOS into the 29 fF capacitor, which slows with the precharge
   devices. At fs the last sense node reaches 95% 0.44 ns before wake_ready and stands at 98.5%
   when it rises.

Open at other corners
---------------------

Wake testbench operating point at sf (fixed)
   At sf (1.08 V, -20 C) the wake testbench's operating point failed in gmin and source stepping,
   with the transient's first point stopping at the vref node. With every storage loop held by
   ``.ic`` through the operating point it converges; the clean-clone CI run gave 6.62 ns there.

Function and trim testbenches too slow at ss (fixed)
   At ss (1.08 V, -20 C) the function testbench and each of the trim testbench's two macro runs
   passed their time limits in CI. With KLU, a 10 ns maximum step in quiet intervals and the
   states held by ``.ic``, the function testbench at ss took 19.8 CPU minutes, and the trim
   holds now judge the cells at their own nodes instead of reading them back (see Run cost).

Planted switch fault no longer caught
   The VRET switch gate wired to the header's gate net gave a 90 mV drop on the earlier rail but
   only 7.1 mV on the repaired one, under the 10 mV limit, so switch_drop no longer caught it. The
   planted circuit fault is now the Miller capacitor returned past its nulling resistor, which
   takes the phase margin to -2.1 deg at ff. The clean-clone CI run of commit 12e48aa caught it
   (rail_phase_margin failed under the fault).

Late wakes that were not late
   The first late wakes of the wake testbench set the drowsy mask to every row but row 5, which
   kept the other rows drowsy and woke row 5 alone. The waveforms showed vvdd of every row but
   row 5 at VRET when wake_ready rose. The other rows' bits now fall together and row 5's bit
   follows at its offset, and the measure takes the lowest vvdd over the awake rows only.

Word lost at ff in the code 15 wake, before the wired ready node
   On the control of commit 2bd03ce, the wake testbench of commit 1b6d94b at ff read the word
   of row 5 correctly on wake_ready after the code 15 wake, and 50 ns later read 0xFAFA in
   place of 0x5A5A (columns 5, 7, 13 and 15 high). A run of the previous deck, with the late
   wakes not yet late, stopped at the same wake with a time step too small at q0. The cause
   was not found, since the testbench saves no word line or cell. The present control reads
   the word in both reads of every wake at ff.

drowsy_current timed out in CI
   With eight simulations sharing the machine the bench passed its 6-minute limit at tt; the
   limit is now 25 minutes. The landing run of the next commit still stopped leakage at ff
   after 9 minutes and wake at fs after 17, so every macro testbench's limit is now two to four
   times its single run time (Run cost).

Model
-----

Figures in this section are from the model's own decks and the hold_snm testbench on schematic
cells.

Mismatch part characterized at two corners only
   The guard band's mismatch part came from ss and ff alone (3 and 5 codes). At fs the nominal
   lowest retaining code is 1 or 2, and 40 samples of seed 2 needed 4 to 6 codes above it to keep
   the worst cell at 60 mV, so with the 5-code band the worst cell held 48.8 mV (sample 20022,
   ``signoff sim signoff/niadrowsy.toml hold_snm --corner tt,sf,fs --seed 2 --samples 40``). The
   part is now characterized at all five corners, and the band takes the worst sum of the parts,
   9 codes at fs.

Aging part negative past the code range
   With the planted pull-down drain-area fault, the model's lowest retaining code at ff was 16
   (no code retains), and the aging part came out as -5 codes, because the count of codes left
   in the range was returned for a start already past code 15. The aging part is now 0 there,
   and the parts carry an overflow flag when the lowest code plus the band passes 15.

Trim logic
----------

The logic testbench passed every new case and the flow met every row on its first run. The
failure below is from the d_cosim testbench, on the schematic macro with the extracted column
at tt.

Icarus ahead of ngspice in d_cosim
   With the tester clock made inside the Icarus wrapper and a 10 ns maximum step, ngspice stepped
   past clock edges at which the search's outputs change. Icarus ran to the edge, and ngspice
   then went back to a time before it, which the Icarus shim reports as a time reversal (five in
   the first 0.4 us). A source that only sets breakpoints on the clock's edges did not help,
   because ngspice placed no time point on them. A 0.2 ns maximum step avoided the reversals over
   0.4 us but holds every quiet interval at that step. The tester clock is now a pulse source in
   the deck, sensed into the wrapper like the macro's outputs, so that Icarus only answers inputs
   at times that ngspice has reached. The 0.4 us check then ran with no reversal, and the first
   writes flipped the probed cells at 34 and 44 ns as in the 0.2 ns run.

Tester clock edges as breakpoints
   The pulse source of the tester clock set two breakpoints an edge, and ngspice restarts its
   step small after each, so a quiet tester cycle cost 26 time points. Over the first 3.5 us at
   tt that was half of all time points. The clock is now a smooth waveform of the deck with no
   breakpoint and a 1.25 ns maximum step, four points a quiet cycle. A digital clock from a
   ``d_source`` cost nothing in the quiet spans but brought back the time reversals above.

Unknown clock samples counted as two edges
   With the smooth clock the first 0.6 us at tt lost two macro clock edges. Where ngspice stepped
   finely, during an access, a sample of the clock fell inside the bridge's unknown band, and the
   search saw 0, X and 1 as two rising edges, so it advanced twice on one tester edge. The pulse
   clock was exposed to the same hazard but its steps after a breakpoint happened to miss the band.
   The clock's bridge now has no unknown band (both thresholds at half the supply). The outputs
   keep theirs, so that a word read as X still counts as wrong. A deck with the search alone and a
   5 ps maximum step then toggled the macro clock every 5 ns, where before it never did.

Model bench
-----------

Figures in this section are from the model bench at tt on the schematic blocks, with the drawn
column's extracted netlist in the macro and in the column block.

Block sweep of the row supply upward from 0.2 V
   A drowsy row swept up from 0.2 V in 200 ns steps drew up to 4 nA at 0.35 V against 0.17 nA at
   0.4 V. After a step up at low supply the cells' high nodes follow through pull-ups in weak
   subthreshold and lag by millivolts for microseconds, which opens the opposite pull-ups and
   swamps the leakage.

Block sweep downward from 0.675 V
   Swept down in 1 us steps, the row current instead fell to zero below 0.3 V, because the high
   nodes now sat up to 20 mV above the supply and returned charge into the rail. A law with a
   subtracted bit-line term fitted that knee only with a width of 10 mV, against the 27 mV that
   the access devices would give. Each supply now has its own run from cells set exactly at it,
   held 1 us, and the row current follows the subthreshold law within 0.5% from 0.225 to 0.675 V.

Model above the macro by a factor of three at the middle codes
   The macro's windows read 1.2 to 1.4 nA at the middle codes, against 3.5 to 4.2 nA from the
   blocks. After each code step up, the rail overshoots and sits 2 to 3 mV high inside the sink's
   dead band, and the array's own capacitance (1.1 to 1.5 pF) feeds part of its leakage while the
   rail falls at about 1.5 mV/us. The macro's current is now corrected by that capacitance, which
   each code step measures from the charge that it delivers, times the rail's slope in the
   window. Stepping the code down instead left the windows at -80 nA while the sink pulled the
   array down.

Macro current high at codes 1 and 2
   With 2 us a code, the macro drew 4.6 and 3.8 nA at codes 1 and 2 against 2.6 nA at code 0 and
   2.9 nA at code 3, the same lag of the high nodes after a step up. Codes 0 to 3 are now held
   4 us.

Next code step averaged into a window
   The windows ended at the next code step, and with a 10 ns maximum step the last time step
   averaged in the start of the rail's charging current (15.7 nA at code 5), which put code 5 at
   18.3% from the model against 10% at its neighbours. The windows now end 20 ns before the step.

Slow recovery after a strike at code 0
   At code 0 (vvdd 0.25 V at tt) a strike near the critical charge leaves both storage nodes
   about 0.13 V below ground, and they separate at only about 0.1 mV/ns. The flip is judged by
   the sign of Q - QB 20 ns after the strike, and in runs of 300 ns at 0.27, 0.289 and 0.31 fC the
   sign at 40 ns was the one at 320 ns, so the 20 ns window is kept. The bisection's last bracket
   (1.2 aC) is the margin of that judgement.

Offset sweep at ss and ff
   Run at ss (-20 C, 1.08 V) the fine sweep of one amplifier read 1 at every step, because a
   latch fired for 1 ns resolves small inputs too slowly there and the coarse sweep placed its
   turn wrongly, and at ff the 40-sample sigma differed from the model by 28%. The offset's row
   judges tt alone, so the mismatch run is now made at tt only (14% and 16% at sf and fs, 19.5%
   at tt).
