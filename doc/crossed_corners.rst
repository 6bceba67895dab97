Crossed corners of the blocks
=============================

The sign-off runs three corners, each with the MOS and passive corners moving
together: tt, ss_cold (ss MOS, wcs resistors, capacitors and HBTs, 3.0 V, -40 C)
and ff_hot (ff MOS, bcs passives, 3.6 V, 105 C). The kit lets the MOS corner and
the passive corner move apart, and the specification's supply and temperature
ranges let either end meet either extreme. Every block bench runs once at the
seven crossings below, outside CI, to show whether a block stops doing its job
where the locked corners do not look.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 10 10 30

   * - Corner
     - MOS
     - Resistors, capacitors, HBTs
     - Supply
     - Temperature
     - Nearest locked corner
   * - ss_bcs_cold
     - ss
     - bcs
     - 3.0 V
     - -40 C
     - ss_cold
   * - ss_bcs_hot
     - ss
     - bcs
     - 3.6 V
     - 105 C
     - ff_hot
   * - ff_wcs_cold
     - ff
     - wcs
     - 3.0 V
     - -40 C
     - ss_cold
   * - ff_wcs_hot
     - ff
     - wcs
     - 3.6 V
     - 105 C
     - ff_hot
   * - ss_wcs_hot_low
     - ss
     - wcs
     - 3.0 V
     - 105 C
     - ss_cold
   * - ff_bcs_cold_high
     - ff
     - bcs
     - 3.6 V
     - -40 C
     - ff_hot
   * - ff_bcs_hot_low
     - ff
     - bcs
     - 3.0 V
     - 105 C
     - ff_hot

The nearest locked corner is the one that shares the most of the four settings.

How it is run
-------------

``make crossed`` runs each bench of ``signoff/crossed.toml`` at the three locked
corners and the seven crossings through ``signoff sim``. That configuration has the
ten corners and no rows, so it judges nothing. Every cell is the schematic with
the kit's models, without mismatch. The benches are:

- ``benches/blk_*.sp``, the block benches, which give a block's bias input an
  ideal 10 uA;
- ``model/decks/pwm.sp``, ``model/decks/sense.sp`` and ``model/decks/retdet.sp``,
  the model's block decks, which feed the comparator, the sense cell and the return
  detector from the bias cell as in the converter, so their figures follow the bias
  current's corner;
- ``benches/timer.sp``, the drawn timer's bench (bias cell and level shifters
  around the timer), here on the timer's schematic.

A block fails when a figure leaves its purpose: a comparator that no longer trips,
a shifter that does not switch, a bias branch more than 30% off 10 uA, t_D at
7.5 uA under 134 ns, a return detected more than 10 ns late, a dead time over
5 ns or an overlap, a sense gain more than 16% off (the trim range), a pedestal
under the 0.296 V of the locked ss_cold corner by more than 20 mV. A bench that
does not run counts as a failure.

Results
-------

The figures come from ``make crossed`` on commit 165405c. Each cell gives the main
figure of one bench at one corner, and F marks a failure. The three locked corners
come first for reference.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 8 8 8 8 8 8

   * - Bench, figure
     - tt
     - ss_cold
     - ff_hot
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_wcs_hot_low
     - ff_bcs_cold_high
     - ff_bcs_hot_low
   * - blk_bias, branch current (uA)
     - 9.70
     - 8.09
     - 12.26
     - 11.26
     - 12.47
     - 7.98
     - 8.85
     - 8.38
     - 11.95
     - 11.48
   * - blk_bias, start-up to 95% (us)
     - 0.41
     - 0.46
     - 0.60
     - 0.46
     - 0.58
     - 0.58
     - 0.54
     - 0.54
     - 0.60
     - 0.56
   * - blk_drv, longest of the four dead times (ns)
     - 2.82
     - 3.01
     - 2.84
     - 3.01
     - 3.82
     - 2.15
     - 2.84
     - 4.97
     - 1.79
     - 3.82
   * - blk_isense, gain (V/A, 3.0 nominal)
     - 3.005
     - 3.325
     - 2.701
     - 2.699
     - 2.701
     - 3.330
     - 3.317
     - 3.319
     - 2.700
     - 2.705
   * - blk_isense, 2% settling at 170 mA (ns)
     - 7.7
     - 5.9
     - 10.3
     - 7.2
     - 8.6
     - 8.5
     - 11.9
     - 7.4
     - 8.1
     - 9.1
   * - blk_lsense, gain error core / I/O (%)
     - -0.7 / 2.9
     - -4.0 / -0.3
     - 3.7 / 7.7
     - -2.2 / 3.6
     - 1.4 / 5.8
     - -2.0 / 1.1
     - 0.1 / 2.6
     - -1.5 / 1.4
     - 0.8 / 5.6
     - 3.7 / 7.7
   * - blk_lvl, slowest shifter delay (ns)
     - 0.85
     - 0.98
     - 0.78
     - 0.93
     - 1.08
     - 0.69
     - 0.83
     - 1.26
     - 0.60
     - 0.88
   * - blk_pwm, comparator delay / shortest blanking (ns)
     - 7.8 / 9.4
     - 8.2 / 11.5
     - 7.0 / 7.6
     - 8.0 / 8.0
     - 8.5 / 7.9
     - 6.9 / 11.2
     - 7.2 / 11.0
     - 9.4 / 11.8
     - 6.4 / 7.4
     - 7.4 / 8.0
   * - blk_seq, CHARGE pulses of 6 edges / shortest CHARGE (ns)
     - 6 / 12.7
     - 6 / 12.7
     - 6 / 12.7
     - 6 / 12.7
     - 6 / 12.7
     - 6 / 12.7
     - 6 / 12.7
     - 6 / 12.8
     - 6 / 12.7
     - 6 / 12.8
   * - blk_timer, t_D at 7.5 uA after 30 us (ns)
     - 219.1
     - 189.1
     - 267.5
     - 268.2
     - 271.3
     - 187.0
     - 191.0
     - 196.4
     - 263.4
     - 271.1
   * - blk_retdet, latest return (ns)
     - 2.96
     - 2.62
     - 2.92
     - 2.95
     - 2.81
     - 2.45
     - 2.32
     - 2.79
     - 2.68
     - 2.56
   * - Pedestal on the bias cell (V)
     - 0.329
     - 0.296
     - 0.385
     - 0.337
     - 0.390
     - 0.293
     - 0.344
     - 0.326
     - 0.354
     - 0.363
   * - Zero floor on the bias cell, I/O slot (ns, + late)
     - -7.4
     - +1.1
     - -15.4
     - -1.7
     - -13.7
     - -2.6
     - -14.0
     - -0.6
     - -11.7
     - -6.8
   * - Core-slot return on the bias cell (ns, + late)
     - +0.02
     - +0.09
     - -0.03
     - -0.30
     - +0.26
     - -0.83
     - -1.83
     - -2.85
     - -0.67
     - -9.38
   * - timer bench on the schematic, t_D at 7.5 uA, 4 to 4.5 us (ns)
     - stopped F
     - 210.8
     - 277.1
     - 287.0
     - 275.2
     - 176.9
     - 248.9
     - 151.8
     - 258.8
     - 294.1

The pedestal is the sense cell's V_SENSE at zero current, extrapolated from its
readings at 50 and 250 mA, plus the comparator's shift from the DC sweep of the
model's comparator deck, as the model forms it. The zero floor is the time from the
inductor current's zero crossing to the return detector's output, and the core-slot
return the time from the current's return to its start level to the same output.

Every block does its job at every crossing. The figures nearest their bounds are:

- The LX dead time from MP off to MN on, 4.97 ns at ss_wcs_hot_low, inside 5 ns
  with no margin. It comes from the weak sense NMOS of MP's gate (XSPn in
  ``drv_hsls``). At 2 um the LX dead time at ff_bcs_cold_high fell to 0.07 ns, and
  both 2 and 4 um stopped the bench at ss_bcs_cold, so a faster MP sense needs a
  different sense circuit (``doc/failures.rst``).
- The pedestal, least at ff_wcs_cold (0.293 V, 3 mV under that of ss_cold), where
  the bias cell runs 20% low and the rppd runs high.
- t_D at 7.5 uA, least at ff_wcs_cold (187.0 ns, 30 us of settling), with the
  capacitor corner.
- The bias branch, -20% to +25% of 10 uA.
- The blanking, 7.4 to 13.5 ns against 10 ns nominal.
- The sense gain follows the resistor corner (+10.6 to +11.0% at wcs, -9.8 to -10.0%
  at bcs), inside the trim range.
- Every load-sense gain error stays within the 10% budget of the architecture.

Two findings on the blocks stand as listed items in ``signoff/pending``:

- The return detector ends the core slot early at the hot crossings with the low
  supply: 9.4 ns at ff_bcs_hot_low and 2.9 ns at ss_wcs_hot_low on the bias cell
  (7.3 and 5.8 ns on an ideal 10 uA), against at most 0.15 ns at the locked corners.
  At 1.2 V across 2.2 uH, 9.4 ns is 5.1 mA, so each returned core slot there hands
  on about 5 mA more than it started with, until the timer or the clock ends a
  slot. The I/O slot returns within 3 ns late at every corner. The cause is not
  traced yet. The LX converter's tracking error during CHARGE is about the same at
  ff_bcs_hot_low (26 mV on 0.86 V) as at ff_hot (28 mV on 1.02 V), where the core
  slot returns on time, so it is not the cause.
- The timer's schematic stops its own bench at tt ("timestep too small" at 3.51 us,
  on the input of the shifter of tmr_run, at the edge that opens a timer window).
  The drawn timer's extracted netlist, which the converter runs and the timer's
  sign-off use, finishes the same bench at every corner and seed. The schematic's
  nets carry no wiring capacitance: with 1 fF on each of its 38 nets it finishes at
  all ten corners, within 3 ns of the unloaded figures where both finish. Two other
  changes only moved the stop: 5 fF of wire on the inputs of the shifters of tmr_run
  and sel_b, and Gear integration in the bench (``doc/failures.rst``). On the
  schematic the bench's readings at 4 to 4.5 us are not settled, because its presets
  are those of the extracted layout, so the blk_timer row is the timer's figure here.

How each figure moves
---------------------

- blk_drv does not move with the passive corner (ss_cold and ss_bcs_cold agree to
  the last digit, as do ff_hot and ff_wcs_hot). Its dead times are longest with slow
  devices, high temperature and the low supply.
- blk_isense follows the resistor corner alone, as R_SENSE is rppd.
- blk_pwm's comparator shift (ideal 10 uA) follows the resistor in its source, 306
  to 392 mV; on the bias cell the current falls as the resistor rises, and the
  pedestal spreads only from 0.293 to 0.390 V.
- blk_timer follows the capacitor corner: t_D at 7.5 uA is 187 to 196 ns at wcs and
  263 to 271 ns at bcs, with t_D at zero sense current at 82.8 to 86.8 ns everywhere.

The converter at three crossings
--------------------------------

step_core ran once at the three crossings that the block figures put nearest their
bounds, with a copy of ``signoff/crossed.toml`` that takes the timer's extracted
netlist and the step_core bench of ``signoff/cendual.toml`` (not committed), on
commit 165405c. The figures are from the schematic with the extracted timer.

.. list-table::
   :header-rows: 1
   :widths: 34 10 22 22 22

   * - step_core
     - Limit
     - ss_wcs_hot_low
     - ff_wcs_cold
     - ff_bcs_cold_high
   * - Cross regulation of VO2 (mV/mA)
     - 0.5 max
     - 0.129
     - 0.086
     - stopped F
   * - Undershoot of VO1 (mV)
     - 60 max
     - 37.2
     - 31.4
     -
   * - Regulation after the step, worse rail (%)
     - 3 max
     - 2.11
     - 1.57
     -
   * - Least freewheel level after 2 us (mA)
     - 0 min
     - 17.0
     - 18.0
     -
   * - Rail slopes over the 2 us before the step, VO1 / VO2 (mV/us)
     - 0.5 max
     - 0.54 / 1.00
     - 0.18 / 0.26
     -
   * - Least V_C after 2 us (V)
     - 0.3 min
     - 0.488
     - 0.513
     -
   * - Points, accepted / rejected
     -
     - 63,240 / 24,989
     - 65,042 / 25,303
     - 13,389 / 5,645 to the stop

Both runs that finish meet every row of step_core. At ss_wcs_hot_low the rails
still drift by more than the freewheel level's 0.5 mV/us before the step, as they
do at ff_hot from the bench's start (``freewheel_level`` in ``signoff/pending``). At ff_bcs_cold_high the run
stopped with "timestep too small" at 4.39 us in the Y catch array's diode, like
most converter stops met before (``doc/failures.rst``). It is listed in
``signoff/pending``.

What was not run
----------------

- Extracted layouts. The timer is drawn, and its extracted netlist was not run at
  the crossings.
- Mismatch. Each run is the kit's corner models without mismatch.
- The other converter benches (step_io, dc, full, sense) at the crossings, and
  step_core at the other four.
