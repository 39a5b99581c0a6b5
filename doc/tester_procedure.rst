Tester procedure
================

Every die is trimmed once at wafer sort. The tester runs the trim search of ``rtl/trim_search.sv``
(synthesised into the tester's pattern generator or run on a small FPGA beside the probe card)
against the macro's pins, reads back the lowest retaining code, and programs the shipped code,
which is the lowest retaining code plus one guard band for every die.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - condition
     - value
     - note
   * - supply VDD
     - 1.20 V +-10 mV
     - the trim condition; the guard band covers the move to 1.08 and 1.32 V
   * - temperature
     - 25 C +-3 C
     - the guard band covers the move to -20 and 85 C
   * - vref
     - 0.250 V +-1 mV, source impedance at most 10 kOhm
     - the rail's levels scale with vref
   * - tester clock
     - 5 ns (200 MHz)
     - the macro clock is half of it, 10 ns
   * - guard band
     - 9 codes, one for every die
     - applied on the FSM's ``guard`` input (datasheet, section Trim and guard band)

Steps
-----

#. Power the die at the trim condition and let VRET start up (20 us).
#. Apply the guard band on ``guard``, hold ``rst_n`` low for two tester cycles, release it and
   raise ``start``.
#. The FSM writes the checkerboard (0x5555 on even rows, 0xAAAA on odd rows), sets every drowsy
   bit with the code at 15, waits 2 us for the row supplies to reach VRET and holds them for the
   1 us dwell. It then wakes the array, waits for wake_ready and reads all 16 words. It repeats
   the hold with the inverse pattern, and steps the code down by one while both patterns read
   back whole.
#. Wait for ``done``. The search stops at the first code at which a word reads back wrong, or
   at code 0.
#. Read ``fail``, ``lowest_code`` and ``shipped_code``.

Pass and fail
-------------

The die passes when ``fail`` is 0. ``fail`` is raised, and the die is rejected, when

* code 15 does not retain both patterns,
* the lowest retaining code plus the guard band exceeds 15, or
* wake_ready does not rise within 64 tester cycles of a wake.

With the 9-code band a die passes only with a lowest retaining code of 6 or less. The trim
testbench found 0 at tt, ss, ff and sf and 1 at fs.

What is programmed
------------------

``shipped_code`` (4 bits) is programmed into the chip's fuses that drive ``code[3:0]``.
``lowest_code`` is logged with the die's identity and is not programmed.

Test time
---------

A hold takes 32 tester cycles of writes, 400 of settling, 200 of dwell, the wake (3 to 64
cycles) and 34 of reads and compare, about 3.35 us. A die that retains down to code 0 runs 16
codes with two holds each, about 107 us, and a die rejected at code 15 about 7 us. Power-up and
the start-up of VRET add 20 us.
