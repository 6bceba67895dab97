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
   * - blk_bias, branch current (uA)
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
   * - blk_drv, longest dead time (ns)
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

- blk_drv. The longest dead time is always Y's, from MB off to MA on. The figure
  is from the scratch copy, because the committed bench prints driver delays only.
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

The branch current of the self-biased reference is 36% high at the locked
ff_hot corner and 39% high at ss_bcs_hot. At ff_wcs_cold it is 27% low, and the
bench's start-up measure (the first crossing of a fixed 9.5 uA) fails, so ngspice
reports an error there.

The core sets I ∝ 1/(μ·R²), and rppd drifts only +170 ppm/K, so the current
rises 1.32 times from -40 to 105 C, mostly from the mobility drop. The rppd corners add
1.33 times between wcs and bcs, and the output branch, with its drain at AVIN in
this bench, adds 6.6% from 3.0 to 3.6 V. The spread is 7.34 to 13.90 uA (1.89 to
1), wider than the 1.86 to 1 that a ±30% band allows, so centring alone cannot
mend it.

We propose a series rsil segment (+3100 ppm/K) that takes 40% of the resistance,
with the total 2% higher to centre the spread:

- XR: ``rppd w=1u l=37.54u`` becomes ``rppd w=1u l=22.97u``,
- new XRt: ``rsil w=0.5u l=284.4u`` in series to ground.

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
   * - present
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
   * - rppd with 40% rsil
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

The band becomes -20% to +25%. With 25, 33, 40 and 50% rsil at the present total
the worst branches were -21/+32%, -20/+30%, -18/+28% and -16/+28%. With the
start-up threshold at 95% of the settled current, the current settles within 0.63 us of
the AVIN ramp start at every corner, with the present and the proposed resistor.
The block benches feed their consumers an ideal 10 uA, so none of the figures
above carry the bias spread. Note that a flatter current is no longer constant-gm,
so the consumers' gm then falls by about the square root of the mobility drop at
105 C, and their benches should be rerun with the bias cell in place.

Two bench slips showed up on the way. ``t_set`` uses a fixed 9.5 uA, so it fails
at any corner that settles lower, and ``iself_ua`` still subtracts 11 branch
currents while the cell has 9 outputs, so it reads -0.65 uA at tt. With 9 it reads
19.0 uA at tt.

Output driver dead time
~~~~~~~~~~~~~~~~~~~~~~~

The Y dead time from MB off to MA on is 5.14 ns at the locked ss_cold corner and
reaches 5.91, 5.88 and 7.47 ns at ss_bcs_hot, ff_bcs_hot_low and
ss_wcs_hot_low. At ss_wcs_hot_low the opposite edge (MA off to MB on) takes
5.21 ns as well. No corner shows an overlap. Every catch dip is present, the PVIN
source peaks at 0.32 A at most and VC1 and VC2 see at most 22 mA of reverse
current.

In the ss_wcs_hot_low waveform gb passes 2.5 V 2 ns after sw_b falls, but ga
rises only 5.3 ns after that. The MB sense inverter (XSBn 0.5/8 um against XSBp
10/0.4 um) pulls mb_on down through its long NMOS alone once the PMOS is off, and that is
slow with slow devices at 3.0 V and 105 C. The MA sense has the mirror image, a
weak 0.5/1.5 um PMOS (XSAp) pulling ma_raw up. Both thresholds sit far from where
MA and MB conduct, because their sources are at VC1 and VC2, so a faster sense
costs no margin against overlap.

We propose, in ``drv_out`` only:

- XSBn ``w=0.5u l=8u`` to ``w=0.5u l=2u``,
- XSAp ``w=0.5u l=1.5u`` to ``w=0.5u l=0.6u``.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 8 8 8 8 8 8

   * - Y dead time, MB off to MA on / MA off to MB on (ns)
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
   * - present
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
   * - XSBn and XSAp shortened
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

With the change MA is counted off below 0.67 to 0.85 V on ga and MB above PVIN
less 0.72 to 0.98 V on gb (dc sweep of the sense inverters at the ten corners),
against 0.58 to 0.79 V and 0.56 to 0.83 V now. Both stay well clear of the
switches' own thresholds above VC1 and below VC2. The changed drivers show no
overlap at any corner, with the same current peaks as before. XSBn alone mended
the MB-to-MA edge but stopped with "timestep too small" at ff_bcs_cold_high
(203.7 ns, as gb fell with Y on the catch array), so the two changes are proposed
together.

The LX dead time after MP turns off is 4.97 ns at ss_wcs_hot_low, inside 5 ns
with no margin. It comes from the same weak sense NMOS (XSPn 0.5/8 um in
``drv_hsls``).

The committed ``blk_drv`` prints t_gp_fall_ns, t_gn_rise_ns and t_gb_fall_ns in
seconds (4.68E-09 at tt) and no dead time.

Timer
~~~~~

In a first pass, with the timer as it stood before its integrator went from 1.5
to 3 pF (481d9a1), ``blk_timer`` did not run at ff_bcs_cold_high. The operating
point failed, and so did the transient fallback ("timestep too small", naming the
vref node). Each of the bench's three timer instances ran alone. At 79641e5 the
bench runs at all ten corners, but the operating point still fails (gmin and
source stepping) at every one of them, and every run rests on ngspice's transient
fallback.

The cause is the switched-capacitor node n. It meets only capacitors, switch
channels, M1's drain and a gate, so at DC it has no path to ground and its only
operating point is the saturated one (n at AVIN, I_REF zero), which Newton cannot
reach. We propose a DC path, with the twin capacitor one unit smaller to make up
for the resistor's own capacitance on n (about 90 fF from the kit model's area and
perimeter terms, close to one 82 fF unit):

- new XRleak: ``rhigh w=0.5u l=1838.2u`` (5 MOhm) from n to gnd,
- XCn16 removed, so the twin of the flying capacitor has 15 units.

With this change the operating point converges by gmin stepping at all ten
corners, and ff_bcs_cold_high runs with either integrator (t_D at 7.5 uA
262.1 ns with 1.5 pF and the leak alone, 244.7 ns with 3 pF and both changes,
committed bench). Settled over 30 us,
the leak moves I_REF by +0.3 to +0.5% and t_D at 7.5 uA by about -1%:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - blk_timer, 30 us, present / with leak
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

Without the twin change the rhigh leak gave 11.91 against 12.14 uA at tt with the
1.5 pF integrator (committed bench), which is why the twin loses a unit. The
timer is drawn, so its layout must follow.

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
- The consumer benches with the proposed bias cell in place of their ideal 10 uA.
