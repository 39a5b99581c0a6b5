Design review
=============

The plan was reviewed before design by reviewers who saw only the requirements and the plan, and
again in a second round of cases. Each entry gives the failing case, its severity, the fix that
the design carries (or the reason for none) and the run that covers it. Runs are named by their
testbench in ``signoff/niadrowsy.toml``. "Open" means the covering run exists but the row is not
yet met at every corner, and the row stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - All 16 rows enter drowsy at code 0 and dump about 0.5 pC into VRET, which the pass device
       cannot sink. VRET rises far above its level and the ladder drags it back for a large part
       of the dwell.
     - blocker
     - NMOS sink from VRET (``rail_pass``) that the OTA turns on only when VRET is high, with no
       static current; the pass gate is clamped by a diode-connected PMOS so the OTA does not
       saturate; 4.8 pF of MIM decoupling on VRET. The trim dwell starts after a settling time.
       Open: the sink is still too slow (see :doc:`failures`).
     - ``rail_entry`` (rows ``rail_entry_settle``, ``rail_entry_dip``)
   * - DR2
     - A Miller capacitor across the OTA's second stage alone needs about 18 pF, with its
       right-half-plane zero below the crossover.
     - blocker
     - Indirect compensation was tried and oscillated near 5 MHz (see :doc:`failures`). The loop
       is compensated instead by a series RC at the first stage's output, with the pass gate
       driven from a diode-connected PMOS that sets a low-impedance pole (``rail_ota``,
       ``rail_pass``).
     - ``rail_ac`` (row ``rail_phase_margin``)
   * - DR3
     - A whole trim search on transistors costs about 2,200 macro cycles a corner, past the CI
       budget.
     - blocker
     - The macro clock is held low through each dwell. In CI the search runs in Icarus against a
       behavioural macro that carries the model's retention per code, and the two patterns are
       then held on the transistor macro at the picked and the lowest code.
     - ``trim``; run cost table in :doc:`run_cost`
   * - DR4
     - The VRET switch works in weak inversion (gate at ground, source at 0.25 V). At fs 85 C
       code 0 a small switch leaves vvdd far below VRET, and at ss -20 C it settles slowly.
     - serious
     - The VRET switch sits in its own n-well tied to vvdd and is sized at fs 85 C code 0
       (``drowsy_switch``). The trim dwell counts from a settling time.
     - ``switch_drop`` (row ``switch_drop`` at fs); vvdd per code printed by ``trim``
   * - DR5
     - A footed inverter cannot report ready at 0.9 VDD at every corner.
     - serious
     - The detector trips near VDD/2, is footed by the drowsy bit and is followed by a delay of
       at least five header time constants (``wake_detect``).
     - ``wake`` (row ``wake_vvdd_at_ready``)
   * - DR6
     - A row that enters drowsy in the cycle of its own access is read while its vvdd collapses.
     - serious
     - The drowsy bit is latched while clk is low (``control``), so the switches change only
       after the access has ended, and the word-line enable is latched in the same way.
     - ``modes`` (row ``modes``)
   * - DR7
     - A symmetric cell below its retention voltage drifts towards its metastable point and still
       reads back correctly, so the search picks a code that is too low.
     - serious
     - A bit also counts as an error when its cell's abs(Q - QB) is under half of vvdd at the end
       of the dwell. The model's retention criterion is the butterfly's bistability at the
       code's vvdd.
     - ``trim`` (figures ``errors_checkerboard``, ``errors_inverse``, row
       ``trim_errors_at_lowest``)
   * - DR8
     - The drowsy leakage ratio at code 15, ff 85 C, has no room.
     - serious
     - Array n-well at VDD, bit lines floating in full drowsy (precharge off when every row
       sleeps), and the bench prints the current of each path.
     - ``leakage`` (row ``drowsy_leakage_ratio``)
   * - DR9
     - The trim rule's ends pass silently: a guard band that overflows, a failure at code 15, a
       wake_ready that never rises.
     - serious
     - The FSM raises ``fail`` in each case (``rtl/trim_search.sv``); the trim bench counts a
       failed search as 256 errors.
     - ``logic`` cases ``fails_at_code_15``, ``guard_overflow``, ``wake_timeout``,
       ``retains_to_code_0``
   * - DR10
     - Waking from code 15 is the easiest case; the product wakes from its shipped code, down to
       code 0.
     - minor
     - The wake bench wakes from code 0 and from code 15, with a second read 50 ns later that
       tells data lost in drowsy from a slow wake.
     - ``wake`` (row ``wake_time``)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 2.1
     - The code is trimmed at one temperature and supply but must hold at every corner. With the
       n-well at VDD, a die trimmed at 25 C and 1.20 V and used at 85 C and 1.32 V can need one
       or two codes more, and every bench searches again at its own corner.
     - serious
     - Not built yet. The guard band must add the model's worst retention shift from the
       tester's condition over the full ranges, and one die's code must be checked across them.
     - open, listed in ``signoff/pending``
   * - 2.2
     - The search tests only one stored state of each cell, so a cell that holds a 1 well and a
       0 badly passes the checkerboard.
     - serious
     - The FSM holds the checkerboard and its inverse at every code, so the lowest retaining code
       is the higher of the two patterns' codes.
     - ``logic`` cases ``weak_zero_state`` and ``weak_one_state``
   * - 2.3
     - A drowsy bit that changes during an access cuts a write short or opens a word line late.
     - serious
     - Each row's enable and drowsy state are latched while clk is low and held through the
       access (``control``); drowsy is entered only after the access ends.
     - ``modes`` (a write with drowsy rising on its edge, a wake just after the edge of a read)
   * - 2.4
     - hold_snm gives every sample its own guard band, so the row cannot fail.
     - serious
     - Each sample takes its own lowest retaining code, as the tester finds it, and one guard
       band for the whole corner. The guard band is 0 until the aging model exists.
     - ``hold_snm``
   * - 2.5
     - wake_ready can rise before the bit lines are precharged after a long full drowsy.
     - serious
     - Precharge starts when the first drowsy bit falls with clk low, and wake_ready waits for a
       precharge delay as well as every awake row (``control``).
     - ``wake``; a start with the bit lines at 0 V is not run yet and is listed
