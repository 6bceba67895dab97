Crossed corners of the blocks
=============================

The sign-off runs three corners, each with the MOS and passive corners moving
together: tt, ss_cold (ss MOS, wcs resistors, capacitors and HBTs, 3.0 V, -40 C)
and ff_hot (ff MOS, bcs passives, 3.6 V, 105 C). The kit lets the MOS corner and
the passive corner move apart, and the specification's supply and temperature
ranges let either end meet either extreme. We ran every block bench once at the
seven crossings below, outside CI, to see whether a block stops doing its job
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
We also reran the three locked corners with the same cells, so every comparison
below is between runs of one netlist.

How it was run
--------------

Every figure in this note comes from the schematic (kit models, no extracted
layout, the timer included), on commit 79641e5 with a clean tree. Each bench ran
once a corner through ``signoff sim`` with a scratch configuration of kind models
that lists the leaf cells and the ten corners (not committed). The benches are
``benches/blk_*.sp`` unchanged. Three scratch copies add what those benches do
not print:

- ``blk_drv`` with dead-time measures. A dead time is taken at the switch node
  itself, as the time that LX sits below -0.25 V or Y above VC2 + 0.2 V, which
  happens only while both switches of that side are off and the catch array carries
  the 150 mA. Overlap would show as a missing dip and as an amp-level spike in the
  PVIN, VC1 or VC2 source.
- ``blk_timer`` with 30 us of settling in place of 10 us (reason under Timer).
- ``blk_bias`` with its start-up threshold at 95% of the settled current in place
  of the fixed 9.5 uA, and its own current taken over the 9 outputs (reasons under
  Bias).

A block fails when a figure leaves its purpose: a comparator that no longer trips,
a shifter that does not switch, a bias branch more than 30% off 10 uA, t_D at
7.5 uA under 134 ns, a return detected more than 10 ns late, a dead time over
5 ns or an overlap, a sense gain more than 16% off (the trim range). A bench that
does not run counts as a failure.

Results
-------

Each cell gives the main figure of one bench at one corner, and F marks a
failure. The three locked corners come first for reference.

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
   * - blk_bias, branch current (uA), first pass
     - 9.85
     - 7.44
     - 13.63 F
     - 9.93
     - 13.90 F
     - 7.34, bench error F
     - 10.31
     - 9.80
     - 10.59
     - 12.78
   * - blk_bias, branch current (uA), rppd and rsil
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
   * - blk_drv, longest Y dead time (ns), first pass
     - 4.69
     - 5.14 F
     - 4.67
     - 5.14 F
     - 5.91 F
     - 3.89
     - 4.67
     - 7.47 F
     - 3.00
     - 5.88 F
   * - blk_drv, longest Y dead time (ns), sense devices shortened
     - 2.54
     - 2.98
     - 2.59
     - 2.98
     - 3.21
     - 2.15
     - 2.59
     - 4.16
     - 1.79
     - 3.12
   * - blk_isense, gain (V/A, 3.0 nominal)
     - 3.00
     - 3.31
     - 2.70
     - 2.69
     - 2.70
     - 3.32
     - 3.31
     - 3.31
     - 2.69
     - 2.70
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
     - 6.2 / 9.4
     - 6.6 / 11.5
     - 6.0 / 7.6
     - 6.6 / 8.0
     - 7.2 / 7.9
     - 5.4 / 11.2
     - 6.0 / 11.0
     - 8.4 / 11.8
     - 4.9 / 7.4
     - 6.6 / 8.0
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
   * - blk_timer, t_D at 7.5 uA (ns), settled
     - 208.2
     - 180.9
     - 253.8
     - 251.8
     - 257.4
     - 178.8
     - 183.3
     - 188.8
     - 247.3
     - 257.4
   * - blk_retdet, latest return (ns)
     - 2.9
     - 4.2
     - 2.9
     - 4.7
     - 2.8
     - 2.4
     - 2.3
     - 5.6
     - 2.7
     - 2.9

Notes on the figures:

- blk_drv. The longest dead time is always Y's, from MB off to MA on. The first
  pass took it from a scratch copy, and the committed bench now prints all four dead
  times. The LX dead time after MP opens reaches 4.97 ns at ss_wcs_hot_low, inside
  5 ns with no margin (Output driver dead time).
- blk_bias and blk_drv. The second rows are the cells as they stand, rerun on the
  schematic with the committed benches.
- blk_isense. The gain follows the resistor corner (+10.3 to +10.6% at wcs,
  -10.0 to -10.2% at bcs), inside the 16% trim range at every corner. The 2%
  settling at 170 mA takes at most 24.4 ns (ff_wcs_cold).
- blk_lsense. Every gain error is within the 10% budget of the architecture.
- blk_pwm. The blanking reaches 13.5 ns on the falling sel_a edge at
  ss_wcs_hot_low, against 10 ns nominal. The comparator trips at every corner.
- blk_timer. The figures are from the scratch copy that lets the reference settle
  for 30 us. t_D at zero sense current stays between 81.2 and 85.4 ns at the ten
  corners. The committed bench's readings at 10 us are under Timer, as is a first
  pass with the earlier timer, in which the bench did not run at ff_bcs_cold_high.
- blk_retdet. The figure is the latest of the three return errors and of the
  zero-current floor. At the floor the detector fires up to 17.1 ns early at
  ff_bcs_cold_high (9.4 mA still flowing), which is harmless because it only
  leaves forward current.

Failures
--------

Bias
~~~~

With its resistor all rppd, the branch current of the self-biased reference was
36% high at the locked ff_hot corner and 39% high at ss_bcs_hot. At ff_wcs_cold it
was 27% low, and the bench's start-up measure (then the first crossing of a fixed
9.5 uA) failed, so ngspice reported an error there.

The core sets I ∝ 1/(μ·R²), and rppd drifts only +170 ppm/K, so the current
rises 1.32 times from -40 to 105 C, mostly from the mobility drop. The rppd corners add
1.33 times between wcs and bcs, and the output branch, with its drain at AVIN in
this bench, adds 6.6% from 3.0 to 3.6 V. The spread was 7.34 to 13.90 uA (1.89 to
1), wider than the 1.86 to 1 that a ±30% band allows, so centring alone cannot
mend it.

The cell now has a series rsil segment (+3100 ppm/K) that takes 40% of the
resistance, with the total 2% above the square-law value to centre the spread.
Both lengths come from the bias sizing script:

- XR: ``rppd w=1u l=22.97u`` (was ``l=37.54u``),
- XRt: ``rsil w=0.5u l=284.43u``, in series to ground.

We reran ``blk_bias`` on the schematic at the ten corners with the cell before
and after the change. The run before the change repeats the first pass exactly.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 8 8 8 8 8 8

   * - blk_bias, ib_ua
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
   * - rppd only
     - 9.85
     - 7.44
     - 13.63
     - 9.93
     - 13.90
     - 7.34
     - 10.31
     - 9.80
     - 10.59
     - 12.78
   * - rppd and rsil (in the cell)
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
   * - t_set_us, rppd and rsil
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

The band is now -20% to +25% of 10 uA, inside the ±30% that this note allows a
bias branch. With 25, 33, 40 and 50% rsil at the old total the worst branches
were -21/+32%, -20/+30%, -18/+28% and -16/+28%, which is why the total was raised
as well. The bench's own current (iself_ua) is 18.8 uA at tt, 15.9 uA at ss_cold
and 23.0 uA at ff_hot, against 19.0, 14.8 and 25.4 uA before.

Two bench slips showed up on the way and are mended. ``t_set`` used a fixed
9.5 uA, so it failed at any corner that settled lower, and ``iself_ua`` subtracted
11 branch currents while the cell has 9 outputs, so it read -0.65 uA at tt. The
bench now takes the start-up at 95% of the settled current and prints it as
t_set_us. The current settles within 0.63 us of the start of the AVIN ramp at
every corner, with either resistor.

Consumers with the bias cell in place
.....................................

The consumer benches feed an ideal 10 uA, so their figures do not move with the
bias cell. We ran them (committed, schematic) at tt, ss_cold and ff_hot before and
after the change, and every figure came out the same. A flatter current is no
longer constant-gm, so we also ran scratch copies of the same benches in which
branches of the bias cell replace the ideal sources (not committed). There the
branch reads a little under the ``blk_bias`` figure, because its drain sits at the
consumer's diode and not at AVIN.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Bias cell in place
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - branch current (uA)
     - 9.46
     - 9.32
     - 7.13
     - 7.76
     - 13.07
     - 11.75
   * - blk_isense gain (V/A)
     - 2.998
     - 2.998
     - 3.317
     - 3.317
     - 2.692
     - 2.694
   * - blk_isense settling at 170 mA (ns)
     - 20.4
     - 20.5
     - 23.7
     - 23.4
     - 16.3
     - 17.0
   * - blk_isense ramp slope (V/us)
     - 1.34
     - 1.32
     - 0.91
     - 1.00
     - 2.05
     - 1.83
   * - blk_pwm comparator delay (ns)
     - 6.36
     - 6.40
     - 7.47
     - 7.22
     - 5.39
     - 5.60
   * - blk_pwm shortest blanking (ns)
     - 9.39
     - 9.39
     - 11.48
     - 11.48
     - 7.62
     - 7.62
   * - blk_lsense gain error, core (%)
     - -0.64
     - -0.62
     - -3.60
     - -3.67
     - 3.23
     - 3.43
   * - blk_lsense gain error, I/O (%)
     - 3.04
     - 3.06
     - 0.16
     - 0.06
     - 7.11
     - 7.35
   * - blk_timer iref_ua at 10 us
     - 12.22
     - 12.22
     - 12.35
     - 12.38
     - 11.00
     - 11.00
   * - blk_timer td0_ns
     - 82.8
     - 82.9
     - 89.9
     - 89.3
     - 82.9
     - 83.3
   * - blk_timer td60_ns
     - 205.2
     - 205.3
     - 313.8
     - 271.7
     - 248.2
     - 248.6

With the ideal 10 uA the ramp slope is 1.42, 1.31 and 1.53 V/us at tt, ss_cold
and ff_hot, so the ramp itself moves by less than 10%. With the bias cell the
slope follows the branch current. At ss_cold and ff_hot it is 0.68 and 1.53 times
the tt figure with the old resistor, and 0.76 and 1.39 times with the new one. At
ss_cold the slope (1.00 V/us) is 0.73 of half the sensed falling slope of rail B
there, 0.818 A/us times 3.37 V/A over two, which the plan asks for. The bound that a
slot ended by the clock needs at rail B's largest duty cycle (0.6 at 3.0 V) is
(m2 - m1)/2 = 0.46 V/us, so the slope keeps a factor of 2.2 over it. A slot ended by
the timer shrinks an error in its start current by ma/(m1 + ma) whatever the ramp,
and a slot that returns passes it on unchanged. The row stays listed.

The timer's t_D at 7.5 uA at ss_cold read 313.8 ns with the old resistor and
271.7 ns with the new one, against 205.8 ns with the ideal 10 uA, while I_REF
moved by less than 1% (timer with 15 twin units). The cause was the dummy source
that holds the unselected sense input. It gave 0.8 times the bias branch, so
6.29 uA at ss_cold, below the 7.5 uA on that input, whose ideal sink then pulled it
to -0.59 V, and the two selection switches that were off took 1.21 uA from C_DC's
node. With a 12 uA dummy blk_timer on the bias cell read 191.0 ns at ss_cold
against 189.8 ns on the ideal source (20 us, schematic), but that cell stopped
step_core at ff_hot in the sign-off run, so the dummy stays at 8 uA for now. In the
converter the starved lsense output only falls to 0.10 V and recovers before the
timer starts. Every other figure moves by less than 0.8 ns
or 0.3 points.

Output driver dead time
~~~~~~~~~~~~~~~~~~~~~~~

The Y dead time from MB off to MA on was 5.14 ns at the locked ss_cold corner and
reached 5.91, 5.88 and 7.47 ns at ss_bcs_hot, ff_bcs_hot_low and ss_wcs_hot_low.
At ss_wcs_hot_low the opposite edge (MA off to MB on) took 5.21 ns as well. No
corner showed an overlap.

In the ss_wcs_hot_low waveform gb passes 2.5 V 2 ns after sw_b falls, but ga
rose only 5.3 ns after that. The MB sense inverter (XSBn 0.5/8 um against XSBp
10/0.4 um) pulls mb_on down through its long NMOS alone once the PMOS is off, and that is
slow with slow devices at 3.0 V and 105 C. The MA sense has the mirror image, a
weak 0.5/1.5 um PMOS (XSAp) pulling ma_raw up. Both thresholds sit far from where
MA and MB conduct, because their sources are at VC1 and VC2, so a faster sense
costs no margin against overlap.

Both sense devices are now shorter in ``drv_out``, with the lengths set in its
sizing script:

- XSBn ``w=0.5u l=2u`` (was ``l=8u``),
- XSAp ``w=0.5u l=0.6u`` (was ``l=1.5u``).

``blk_drv`` now prints the four dead times in ns, taken at the switch node as
the time that LX sits below -0.25 V or Y above VC2 + 0.2 V. This happens only
while both switches of that side are off and the catch path carries the 150 mA,
so an overlap leaves no dip and the measure fails. The bench also prints the peak
current drawn from PVIN and the reverse current into VC1 and VC2. We reran it on
the schematic at the ten corners with the cell before and after the change.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 8 8 8 8 8 8

   * - blk_drv, dead time (ns)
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
   * - Y, MB off to MA on / MA off to MB on, before
     - 4.69 / 3.55
     - 5.14 / 3.48
     - 4.67 / 3.86
     - 5.14 / 3.48
     - 5.91 / 4.55
     - 3.89 / 2.84
     - 4.67 / 3.86
     - 7.47 / 5.21
     - 3.00 / 2.60
     - 5.88 / 4.35
   * - Y, the same, after (in the cell)
     - 2.54 / 2.42
     - 2.98 / 2.44
     - 2.41 / 2.59
     - 2.98 / 2.44
     - 3.18 / 3.21
     - 2.15 / 1.88
     - 2.41 / 2.59
     - 4.16 / 3.54
     - 1.63 / 1.79
     - 3.12 / 2.81
   * - LX, MP off to MN on / MN off to MP on (unchanged)
     - 2.82 / 2.48
     - 3.01 / 2.63
     - 2.84 / 2.51
     - 3.01 / 2.63
     - 3.82 / 3.15
     - 2.13 / 1.99
     - 2.84 / 2.51
     - 4.97 / 4.04
     - 1.41 / 1.48
     - 3.82 / 3.24

Every Y dead time is now under 5 ns, the longest being 4.16 ns at ss_wcs_hot_low.
Every dip is present at every corner. PVIN peaks at 0.317 A at most, as before,
and the reverse current into VC2 falls from 22.4 to 17.5 mA at most
(ff_bcs_cold_high), with VC1 at 17.3 mA. A dc sweep of the sense inverters at the
ten corners counts MA off below 0.67 to 0.85 V on ga and MB off above PVIN less
0.72 to 0.98 V on gb, against 0.58 to 0.79 V and 0.56 to 0.83 V before. Both stay
well clear of the switches' own thresholds above VC1 and below VC2. In the first
pass, XSBn alone mended the MB-to-MA edge but stopped with "timestep too small" at
ff_bcs_cold_high (203.7 ns, as gb fell with Y on the catch array), which is why
the two changes go in together.

The LX dead time after MP turns off stays at 4.97 ns at ss_wcs_hot_low, inside
5 ns with no margin. It comes from the same kind of weak sense NMOS (XSPn 0.5/8 um
in ``drv_hsls``), but MP's source is at PVIN, so its sense threshold cannot move
away from the rail without moving towards MP's own threshold. We tried shorter
XSPn lengths in scratch cells and kept 8 um:

- At 2 um the dead time falls to 0.07 to 1.83 ns, but at ff_bcs_cold_high the dip
  lasts only 0.07 ns, so MN turns on just as MP stops conducting, with no margin left. At ss_bcs_cold the
  bench does not run, because the operating point and its transient fallback
  both fail ("timestep too small").
- At 4 um it is 0.50 to 2.90 ns, and the bench fails at ss_bcs_cold in the same
  way.

A faster MP sense needs a different sense circuit and stays open.

Timer
~~~~~

In a first pass, with the timer as it stood before its integrator went from 1.5
to 3 pF (481d9a1), ``blk_timer`` did not run at ff_bcs_cold_high. The operating
point failed, and so did the transient fallback ("timestep too small", naming the
vref node). Each of the bench's three timer instances ran alone. With the 3 pF
integrator the bench runs at all ten corners, but the operating point fails (gmin
and source stepping) at three of the four corners rerun below, and those runs rest
on ngspice's transient fallback.

The cause is the switched-capacitor node n. It meets only capacitors, switch
channels, M1's drain and a gate, so at DC it has no path to ground and its only
operating point is the saturated one (n at AVIN, I_REF zero), which Newton cannot
reach. The cell now has a DC path there, and the layout draws it:

- XRleak, ``rhigh w=0.5u l=1838.24u`` (5 MOhm, length from the timer's sizing
  script), from n to gnd. It takes about 0.5% of I_REF.
- In the layout it is a serpentine of 53 segments of 34.7 um in a row of its own
  above the other resistors, as wide as the capacitor array. The cell grows from
  111 x 340 um to 111 x 380 um.

We first proposed to take one unit (XCn16) off the twin of the flying capacitor as
well, to make up for the resistor's own capacitance on n. The kit model puts half
of the resistor's 0.17 pF at each end, so in the schematic n gains about 87 fF,
close to one 82 fF unit. In the drawn serpentine that capacitance is spread over
the 53 segments, each behind 94 kOhm of body, and a swap on n sees only the first
few. The extracted timer bears this out, so the twin keeps its 16 units:

.. list-table::
   :header-rows: 1
   :widths: 40 20 26

   * - ``timer`` bench, tt, extracted layout
     - td60_ns, no mismatch
     - td60_ns over 5 seeds
   * - no leak, twin of 16 units (before)
     - 225.7
     - 225.5 to 239.4
   * - leak, twin of 15 units
     - 209.8
     - 188.1 to 215.6
   * - leak, twin of 16 units (committed)
     - 229.7
     - 204.1 to 235.6

These runs take the bias cell of 4d740ca (rppd only) as the bench's fixture. The
runs without mismatch are the bench's deck on the typical models.
The array of the 15-unit trial left its centre cell to a dummy. The spread over
seeds grew (sigma 6.0 against 13.6 ns), but the draws need not be the same ones,
since the extracted netlist gained 53 resistor segments and its devices are
numbered afresh. Five seeds do not tell whether the mismatch sensitivity grew.

``signoff run signoff/timer.toml`` ends SIGNOFF PASS with the change: zero DRC
errors, an LVS match, 1412 fF of extracted wiring, t_D at 7.5 uA of 208.1 to
242.2 ns over the five seeds at tt on the extracted layout (with the bias cell of
0e1bc49, 40% rsil, as fixture), and both planted faults caught (the copy mirror
at 79.6 to 89.7 ns, the swapped MIM plates in LVS).

``blk_timer`` (schematic, committed bench, readings at 10 us) now converges by
dynamic gmin stepping at each of the four corners we ran:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - blk_timer, before / with the leak
     - tt
     - ss_cold
     - ff_hot
     - ff_bcs_cold_high
   * - operating point
     - failed / converged
     - failed / converged
     - converged / converged
     - failed / converged
   * - iref_ua
     - 12.25 / 11.92
     - 12.16 / 12.21
     - 10.95 / 10.74
     - 10.98 / 10.76
   * - td0_ns
     - 82.4 / 84.6
     - 89.8 / 89.4
     - 84.2 / 85.7
     - 82.1 / 83.7
   * - td60_ns
     - 204.6 / 218.7
     - 215.8 / 215.3
     - 253.4 / 267.8
     - 247.9 / 263.4

In the schematic I_REF falls by 1.9 to 2.7% and t_D at 7.5 uA grows by 6 to 7%
at tt, ff_hot and ff_bcs_cold_high, because the model's 87 fF sits on n. At
ss_cold the bench reads the reference before it has settled (below). With the twin
at 15 units the same bench read td60_ns of 205.1, 205.8, 248.9 and 244.7 ns at
these corners. The extracted layout, which the converter benches use, moves by 2%
at tt.

An earlier run of the 30 us copy of the bench, with the leak and a twin of 15
units, moved I_REF by +0.3 to +0.5% and t_D at 7.5 uA by about -1% once settled:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - blk_timer, 30 us, no leak / leak and 15 units
     - tt
     - ss_cold
     - ff_wcs_cold
     - ff_bcs_cold_high
   * - iref_ua
     - 12.14 / 12.20
     - 13.34 / 13.41
     - 13.38 / 13.45
     - 10.99 / 11.03
   * - td0_ns
     - 83.2 / 82.8
     - 82.2 / 81.8
     - 81.2 / 80.8
     - 82.0 / 81.7
   * - td60_ns
     - 208.2 / 205.6
     - 180.9 / 178.8
     - 178.8 / 176.8
     - 247.3 / 244.7

The committed leak with 16 units was not run through the 30 us copy.

The committed bench also reads I_REF and t_D before the reference has settled.
Since the integrator went to 3 pF the reference takes about 12.6 us to start at
ss_cold (Design failures, Regulation loops and benches), and the bench measures at
10 us. At the cold wcs corners the reference is still rising there, and at the hot
wcs corners it is still coming down from its overshoot:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - blk_timer
     - iref_ua at 10 us
     - iref_ua at 30 us
     - td0_ns at 10 / 30 us
     - td60_ns at 10 / 30 us
   * - tt
     - 12.25
     - 12.14
     - 82.4 / 83.2
     - 204.6 / 208.2
   * - ss_cold
     - 12.16
     - 13.34
     - 89.8 / 82.2
     - 215.8 / 180.9
   * - ff_wcs_cold
     - 11.98
     - 13.38
     - 90.5 / 81.2
     - 221.1 / 178.8
   * - ff_wcs_hot
     - 13.73
     - 13.34
     - 81.3 / 83.7
     - 173.8 / 183.3
   * - ss_wcs_hot_low
     - 13.80
     - 13.17
     - 81.3 / 85.1
     - 172.6 / 188.8

At the cold corners the committed bench overstates the margin to 134 ns by 35 to
42 ns, and at the hot ones it understates it by 10 to 16 ns. The settled figures
pass everywhere, the least being 178.8 ns at ff_wcs_cold. Moving the bench's
measurements to 30 us (about three times the CPU) would mend it.

What was not run
----------------

- Extracted layouts. The timer is drawn, and its extracted netlist was not run at
  these corners.
- Mismatch. Each run is seed 1 of the kit's corner models.
- The converter benches (step_core, step_io, dc, full, sense) at the crossings.
- The consumer benches with the bias cell in place of their ideal 10 uA at the
  crossings. They ran at tt, ss_cold and ff_hot only (Bias).
