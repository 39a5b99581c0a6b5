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
