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

Retention rail
--------------

Indirect compensation oscillated
   A capacitor from VRET into the first stage's diode-side cascode oscillated near 5 MHz in
   transient, although the opened loop showed 100 degrees or more. At 0.1 uA the cascode's 1/gm
   (about 330 kOhm) puts a second integrator into the capacitor's own loop. The loop is now
   compensated by a series 200 kOhm rhigh and 4 pF MIM at the first stage's output, and the pass
   gate is driven from a diode-connected PMOS that mirrors four times into the pass device, which
   also clamps the gate.

Sink running statically
   A gate clamp referenced to a replica, with its current mirrored into the sink, ran the sink
   statically at ff. A comparator on the first stage's output gave a static sink at code 0 and a
   dead zone that moved with the corner. The sink is now driven from a cascoded copy of the first
   stage's diode side compared with 0.8 of the tail current.

Narrow-width mirror ratio
   A single 4 um copy of a 1 um mirror device gave six times the current, not four. The copy is
   built from four unit devices.

Sink too slow (open)
   After a step of 0.6 pF at VDD onto VRET, VRET takes 0.8 to more than 1 us to settle within
   5 mV, and dips 12 to 18 mV at ff. The first stage's output can only slew at its tail current
   through the compensation resistor, and the sink threshold is taken at the OTA input, so at
   code 15 it is scaled down by the feedback fraction. Not fixed; the rail entry rows stand in
   the pending list.

Testbenches
-----------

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
   there (open, with the rail; a longer wait needs a wider counter in the search).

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

Modes lost at ss
   In the merged function testbench at ss, 14 bits of the modes reads were wrong: the read of
   row 1 with its drowsy bit rising 0.2 ns after the edge returned 0xddee for 0xbb77, and the
   write of row 2 with its drowsy bit rising 0.2 ns after the edge was lost (0x68f1 read back
   for 0x00ff). This is the row latch's hold race already seen at sf and fs (the latch closes
   about 0.31 ns after clk). Open, with the control.

Tester edges skipped by a long step
   The wake testbench's tester clock comes from a behavioural source that counts time since
   wake_ready, so its edges set no breakpoint, and a 10 ns maximum step could step over a 5 ns
   pulse. A source that drives nothing now sets a breakpoint every 0.5 ns for 80 ns after each
   wake, and the rest of the run keeps the 10 ns step.

Open at other corners
---------------------

Wake testbench operating point at sf
   At sf (1.08 V, -20 C) the wake testbench's operating point fails in gmin and source stepping,
   with the transient's first point stopping at the vref node. Not fixed; the wake rows stand in
   the pending list.

Function testbench too slow at ss
   At ss (1.08 V, -20 C) the function testbench did not finish within its 45 minutes in CI.
   Not fixed; the function row stands in the pending list for that corner.

Trim hold too slow at ss
   At ss (1.08 V, -20 C) each of the trim testbench's two macro runs passed its own 50-minute
   limit in CI, so the retention rows have no figure there. Not fixed.
