Design review
=============

The plan was reviewed before design work by reading and by arithmetic, with two
small lossless period-by-period models. Nothing was simulated in that review. A
second reading of the plan and the specification added cases S1 and S2. The first
landed circuit was then reviewed from its netlists, finished waveforms, a CI run on
a clean clone and short solver and device probes, which gave R14 to R19. The corners
landing was read the same way, slot by slot, which gave R20 to R22, and a reading of the
plan for R20 and R21 gave R23 to R27. R21 and R27, the run budget by count, are listed in
``signoff/pending`` and have no row here yet. The table
keeps each finding, its severity, the fix, and the test or run that covers it. A
"covered by" entry that names a bench at a corner which has not run yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A timer law that runs long at the slow RC corner lets the heavy rail hand
       about 160 mA to the light one (60/30 mA at ss_cold gives 0.59 to 0.98 mV/mA).
     - High
     - I_REF is switched-capacitor, so t_D is a capacitor ratio times T. The model
       settles C_DC, C_SC and the load-sense scale.
     - ``make model`` margin table, every pair and spread; step benches print the
       rail slope and the shortest CHARGE.
   * - R2
     - The freewheel bound was derived at 3.3 V; at 3.6 V a 126 ns t_D(60 mA)
       gives 13.6% freewheel.
     - Medium
     - t_D(60 mA) of at least 134 ns at every corner; superseded by S2.
     - ``make model`` (worst t_D(60 mA) over spread) and ``full.fw_pct`` at ff_hot.
   * - R3
     - The timer's numbers contradicted each other (40 to 120 ns, not 200 ns).
     - Medium
     - One set: C_SC = 5 pF, C_DC = 1.6 pF, t_D(0) = 80 ns.
     - ``benches/blk_timer.sp`` (td0_ns, td60_ns).
   * - R4
     - A trip still high at the clock edge blocked the next CHARGE.
     - High
     - Ramp only during CHARGE, clock edge first in the sequencer, armed gates
       trip, tdone gated by tmr_run.
     - ``logic/tb_cendual_seq.sv`` cases; step benches print CHARGE pulses
       against clock edges.
   * - R5
     - In test mode the running ramp made both tester readings equal.
     - High
     - Ramp held in reset while sns_en is high; the tester stops CLK.
     - ``tester/`` in the sense bench (test mode, CLK stopped, every corner, 10 seeds);
       ``make trim-clock`` picked code 13 with CLK stopped and with CLK running (tt,
       seed 1, schematic).
   * - R6
     - A 1% trim step cannot be drawn at K near 1000.
     - Medium
     - K = 400 with 0.34 um trim fingers; R_SENSE is rppd with an rhigh segment.
     - The sense bench prints gain_step_pct (1.16 to 1.28% over three corners and 10
       seeds, against 1%) and the gain at codes 0 and 31 against code 16 (about -16%
       and +16%); the trimmed error stays under 3% at every corner.
   * - R7
     - 15 converter runs did not fit the CI budget on two cores.
     - Medium
     - TRIM at AVIN levels, a device budget and a timed run.
     - The sense bench runs each sample in one ngspice session with ``alterparam``
       for the codes, the temperature and the supply; the README records each
       converter run's points and CPU time, and the run budget is still open in
       ``signoff/pending``.
   * - R8
     - Dead times stress MP to about 4.1 V at ff_hot.
     - Medium
     - No fix in the specification; dead times of 2 ns or less, stress printed.
     - ``step_core``, ``step_io`` and ``full`` print vds and vgd of each switch.
   * - R9
     - The undershoot budget was understated at 60 kHz crossover.
     - Medium
     - Crossover of at least 100 kHz, margin of at least 50 degrees.
     - ``step_core.undershoot_mv``.
   * - R10
     - Half of rail B's slope needed 51 uA average against 30 uA for the ramp.
     - Low
     - Ramp during CHARGE only, 50 uA budget.
     - ``dc.ictrl_ma``; ``benches/blk_isense.sp`` ramp figures.
   * - R11
     - Light-load slots end with reverse current and pull Y to -0.7 V.
     - High
     - Return rule floored at zero by a zero-current comparator on LX in retdet;
       the sense output clamps at zero and the comparator trips only above its pedestal.
     - ``benches/blk_retdet.sp`` (slots whose current reaches zero before they
       return); step benches print y_min_v and lx_max_v.
   * - R12
     - At 30/60 mA the light rail needs a CHARGE shorter than the trip path.
     - High
     - DISCHARGE also ends when the inductor current is back at its start value,
       found by a volt-second integrator in the timer.
     - ``make model`` (every pair settles, CHARGE at least 1.3 times the shortest);
       ``make model-records`` (the model on each corner's block simulations, 100 us
       after each load step at 3.0 and 3.3 V, with the clamps); ``benches/blk_retdet.sp``
       (return times).
   * - R13
     - A rail whose loop has lost control can still pass reg_err_pct.
     - High
     - reg_err_pct reads 100 when a V_C is within 50 mV of 0.2 or 1.6 V, or a
       CHARGE is 20 ns or shorter, in the last 4 us.
     - ``benches/waves.py`` and its tests.
   * - S1
     - A CHARGE that runs past the clock edge leaves hs_on high, so a blanking
       started by the rise of hs_on never restarts and trip is ignored from then on.
     - High
     - Blanking in ``pwm_cmp`` restarts at every edge of sel_a, which toggles at
       every clock edge whatever hs_on does.
     - ``logic/tb_cendual_seq.sv`` (CHARGE across the edge, trip in the next
       period); ``benches/blk_pwm.sp`` (blank_ns on both sel_a edges). No
       transistor-level converter case drives V_C to its clamp yet.
   * - S2
     - Under the return rule each slot balances alone, and t_D(60 mA) = 134 ns at
       3.6 V gives about 20% freewheel.
     - High
     - The model sets I_SEN at 60 mA to 7.5 uA, so t_D(60 mA) is 213 ns nominal and
       at least 149 ns with C_SC and the load-sense gain each 10% off.
     - ``make model`` (freewheel at 60/60 mA is at most 1.6% over supply and
       spread); ``full.fw_pct``.
   * - R14
     - Y had no catch in its dead times and flew to about 3.9 V twice a period, and
       most converter runs stopped with "timestep too small" at such a catch.
     - High
     - Schottky arrays from Y to VC2 and from GND to LX (40 x 40 units of
       schottky_nbl1), MB's well on VC2. The pad ESD diodes stay pad protection.
     - Step and full benches print y_max_v, y_min_v, lx_max_v, lx_min_v and the
       V_DS and V_GD of every switch. Whether every run finishes is in the README's
       results and ``signoff/pending``.
   * - R15
     - V_SENSE had no pedestal, so V_C2 sat at 0.14 V at 10 mA, under the
       comparator's 0.2 V floor.
     - High
     - A pedestal of about 0.33 V in the PWM comparator, from a resistor in the source
       of its sense-side input device.
     - Step benches print vcomp1_min_v and vcomp2_min_v.
   * - R16
     - 15 converter runs of 17 to 22 CPU-minutes each do not fit CI on two cores.
     - High
     - At most 6 CPU-minutes a run at tt and 180 for the sign-off run.
     - The README records each run's CPU time and points; open items are in
       ``signoff/pending``.
   * - R17
     - The feedback dividers of narrow rhigh mismatch by about 2.1% sigma on VO2.
     - Medium
     - Identical wide rppd units, common-centroid with dummies.
     - ``make mismatch`` (divider and error amplifier over 10 seeds at each corner).
   * - R18
     - The return comparator carried its state into the next slot, so a CHARGE
       under 22 to 30 ns got tdone at once.
     - High
     - Comparator reset while hs_a is high.
     - ``benches/blk_retdet.sp`` (18 ns CHARGE after a returned slot, at every
       corner: ret is low when tmr_a rises).
   * - R19
     - The return detector integrated PVIN and VCk, so it returned 18 ns late at
       60/60 mA and slots handed on less current than they took.
     - High
     - Integrators fed from lx_k and y_k through matched rppd dividers.
     - ``benches/blk_retdet.sp`` (return time against the ideal for each slot);
       step benches print il_start and il_end of each channel.
   * - R20
     - The freewheel level had no steady state of its own: a returned slot hands on
       exactly its start current, so at ss_cold the level ran from 134 to -31 to
       180 mA within 25 us and both V_C fell under the comparator's floor.
     - High
     - Open. The zero floor was mended and the loops were compensated again at 40 kHz;
       the benches hold the amplifiers' reference filters while the bias starts and start
       V_C at the model's steady state, so the sign-off run of f10658e meets every level
       figure at ss_cold, and misses one at tt and two at ff_hot from the bench's start.
       A 10% leaky return was tried and taken back (``doc/failures.rst``). The law chosen
       on the model is MF at 2.0 Ohm, a leak in proportion to the level (27, 22 and 27 of
       27 pairs settle within 5 us at tt, ss_cold and ff_hot); it is not in the circuit.
     - The step benches print level_min_ma, level_slope_ma_per_us, both rails'
       slopes before the step and vc_min_v; ``make preset-spread`` reruns the steps
       at ss_cold from two other presets (cross regulation within 0.0197 mV/mA, the
       README); ``freewheel_level`` in ``signoff/pending``.
   * - R22
     - The timer layout script is a netlist-driven channel router, not a floorplan
       that can be read.
     - Low
     - Open until a block is next drawn; the timer script is brought to the form of
       named groups and named wires when it is next changed.
     - The next drawn block's script, read at review.
   * - R23
     - A model cannot be judged on 25 us of an unregulated freewheel level; a per-slot
       bias of 0.28 mA builds to 15 mA.
     - High
     - The model takes its parameters from block simulations at each corner, including
       the return detector's and the zero-current floor's timing, and is compared with
       transistor slots one by one.
     - ``model/slots.py`` (``make model-slots``) and the dc bench, which prints the
       model's error in the level change over one slot for each channel against the
       transistor run at the same corner.
   * - R24
     - Settling from a V_C preset is the error-amplifier loop's, not the level law's.
     - Medium
     - The model states both: the level's settling from level presets of 0 and
       150 mA with V_C at its steady value, and V_C's own settling from presets
       0.2 V off.
     - ``make model`` (``model/level.py``), every load pair and supply on each
       corner's block simulations.
   * - R25
     - A level reference from the sensed loads sits in a narrow window at 60/60 mA.
     - Medium
     - No reference is used; the timer and the clock end the heavy slots. The model
       prints the freewheel at 60/60 mA and 3.6 V with the load-sense gain 10% high
       and at the worst mismatch seed (+11.9%).
     - ``make model``; ``full.fw_pct`` at ff_hot; the ``lsense_mismatch`` bench
       (10 seeds at each corner).
   * - R26
     - No block measures the level outside CHARGE.
     - Medium
     - The leaky return needs no measurement; its leak is a resistor ratio of the
       return detector, and the model deck measures the return against the leaky
       target. No law that needs the level has been built.
     - ``model/decks/retdet.sp`` (return delays after the leaky target).
   * - R28
     - The control current counted the AVIN pin alone; the 250 uA PVIN pedestal
       mirror put it at 0.883 mA at tt.
     - High
     - Pedestal made in the comparator's input pair, at no current.
     - ``dc.ictrl_ma``, AVIN plus isense's PVIN draws.
