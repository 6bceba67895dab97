Design failures
===============

Each note gives what failed, its cause and the fix. They are in the order met.

Power path
----------

- **MN never turned on.** The second PMOS of the NOR in ``drv_hsls`` had its gate
  and source swapped, so gn stayed low. Found by ``benches/blk_drv.sp``. The pin
  order was corrected.
- **Dead time of about 10 ns at Y.** The gate-sensing inverters used a 0.5/2 um
  weak device, so the "switch is off" signal rose slowly and held back the next
  switch. The weak side is now 3/0.4 um (NMOS sensing) or 1/0.45 um (PMOS sensing),
  which keeps the thresholds near 1.1 V and 2.1 V and gives 2.0 to 2.5 ns delays.
- **Timestep too small in MB during dead times.** With every output switch open,
  the inductor drove Y far above PVIN before any junction took the current. The
  kit's pad ESD diodes (diodevdd_4kv, diodevss_4kv) are now on LX and Y, as the
  pins need them anyway, and they clamp both nodes.
- **Shoot-through at every switch change.** The gate-sensing inverters flipped near
  1.1 V, where a 3 to 6 mm NMOS switch still carries tens of mA, so the next switch
  turned on against it (VC2 through MB and MF to ground, PVIN through MP and MN).
  The simulator stopped on these spikes. The sensing inverters are now skewed to
  flip below about 0.7 V for an NMOS gate and above PVIN - 0.75 V for a PMOS gate,
  and two small inverters square up their slow edge. Each driver delay grew from
  about 2.3 to 4.5 ns.
- **PSP inner nodes of MB ran away.** With 1878 fingers of 10 um, MB's inner source
  node swung by volts in one step at each turn-on. The power switches now use
  50 um fingers.
- **Timestep too small in MB at a channel change.** When a DISCHARGE of channel A
  was cut by the clock edge with 100 mA flowing, Y rose above VC2 before MB turned
  on and the simulator lost MB's inner source node while its drain junction took
  the current. A p+ diode in MB's n-well first took the clamp (dpantenna), but the
  kit models that diode in reverse only, so Y still reached 3.1 V and MB's inner
  nodes ran away when it turned on. ``XDY`` is now the kit's ESD diode
  (diodevdd_4kv) from Y to VC2, which is modelled for forward current. One unit has
  4 Ohm of series resistance and still stopped the simulator at ff_hot, so four
  units are used.
- **Y flew to the pad diode at every Y-side dead time (R14).** Nothing below
  PVIN + 0.6 V took the inductor current at Y, because MB's drain-well junction
  carries only 19 mA at 1.2 V forward in the kit's model, so Y rose to about 3.9 V
  twice a period and MP, MF and MA saw up to 4.7 V. A Schottky array
  (``schottky_nbl1``, 40 x 40 units of 1 x 0.3 um, 0.85 Ohm) from Y to VC2 now holds
  Y near VC2 + 0.45 V, and a second one from GND to LX holds LX near -0.45 V, where
  MN's body diode carries only microamperes. MB's well sits on VC2 directly again,
  because with the catch in place its drain junction no longer conducts and the
  2 Ohm well resistor only added a node.
- **Timestep too small on the supply pins.** The bench first put the 10 uF right at
  the pins, so the board capacitor and the on-chip junction capacitance formed a
  loop with almost no resistance, and the simulator stalled on each current step.
  The board capacitor now sits behind the 20 mOhm and 1 nH of the supply path, as
  on a board, and the macro carries its own decoupling: 100 pF with 2 Ohm of
  damping on AVIN (in ``bias``) and 1 nF with 0.5 Ohm on PVIN (in ``pwr_stage``).

- **Y dead time over 5 ns at slow and hot-low crossings.** The weak sides of the MA and
  MB sense inverters (XSAp 0.5/1.5 um, XSBn 0.5/8 um) were slow with ss devices at
  3.0 V and 105 C, so the Y dead time reached 7.47 ns at ss_wcs_hot_low. They are
  0.5/0.6 and 0.5/2 um now, which gives at most 4.16 ns with no overlap at the ten
  corners of ``blk_drv``. XSBn alone stopped the bench at ff_bcs_cold_high, so both
  changed together. The same cure on MP's sense device (XSPn in ``drv_hsls``) left the
  LX dead time with 0.07 ns at ff_bcs_cold_high and stopped the bench at ss_bcs_cold,
  so it stays at 0.5/8 um.

Sequencer
---------

- **Zero-time glitches on hs_on in Icarus.** Output defaults assigned in an
  ``always_comb`` glitched, and the bench counted extra pulses. The outputs are
  continuous assignments now.
- **Stale event flags.** Flags that captured sel_b on the event edge read as set
  again two periods later whenever a period had no trip or no tdone. Each channel
  now has its own flags, held clear through the other channel's period.
- **``$ROOT`` in a cell file.** signoff replaces ``$ROOT`` in the deck only, so the
  d_cosim library path failed to load from ``cells/seq.spice``. The ``seq_core``
  model line is in each deck.
- **``>`` in a ``.control`` let.** ngspice took it as output redirection. ``gt`` is
  used instead.
- **``before`` as a signal name.** It is a SystemVerilog keyword, and Icarus
  refused it. The signal was renamed.
- **Unknown flip-flops after a reset held from time zero.** With EN low from time zero
  and released before the first clock edge, ``started`` and ``phase`` stayed X in
  Icarus, because an asynchronous clear that never falls is not an edge. The clears
  are now driven from ``always_comb``, which runs once at time zero. Verilator starts
  its flip-flops at zero, so the converter runs did not show it, and a d_cosim run of
  ``blk_seq.sp`` gave the same figures before and after.
- **hs_on glitched in the synthesised netlist.** When a CHARGE ran on across the edge
  from channel B to A, the gate that picked the owning channel's flags had a static
  hazard, and hs_on fell and rose once (116 extra pulses in the logic bench). Both
  channels' flags are now ORed, which is the same function because the other
  channel's flags are held clear all period.

Current sense and PWM
---------------------

- **V_C below the comparator's floor at light load (R15).** V_SENSE started at 0 V
  for zero current, so V_C2 sat at 0.14 V at 10 mA (step_io at tt), under the
  comparator's 0.2 V floor. A 250 uA PVIN mirror into R_SENSE then lifted V_SENSE by
  0.3 V, with a 1 pF capacitor holding its gate to PVIN. It was replaced by the
  comparator's own pedestal (next note).
- **Control current over its limit (R28).** The 250 uA pedestal mirror ran from PVIN
  so that it showed in the efficiency rather than in the AVIN current, but the
  control-current row counts every draw from the input that is not gate drive. With
  the isense cell's pvin and pvin_k draws counted, a development run of the dc bench
  at tt read 0.883 mA (AVIN 0.520 mA, isense 0.363 mA) against 0.8 mA. The pedestal
  now comes from the PWM comparator: a 17.7 kOhm rppd in the source of its sense-side
  input device makes that side trip when V_SENSE is 15 uA times the resistor, plus
  the body effect of that device, under V_C, so it costs no current. Two level
  shifts at the comparator's sense input came first. 10 uA through 28.8 kOhm slowed
  the comparator by 1.9 ns at tt (blk_pwm at 20 mV overdrive); 20 uA through 16 kOhm
  cost 0.7 ns, but the input device's gate then sat behind 16 kOhm, the tail node
  kicked it through the gate-source capacitance at every trip (38 mV at ff_hot), the
  dc bench at tt stopped at a trip at 7.71 us, and 11 of 30 sense samples stopped. A
  0.5 pF capacitor across the shift resistor left 8 of 30 stopped with Y parked, and
  without the park the kick reached SNS and 6 ff_hot readings were unsettled.
- **Sense bench and converter runs stopped at comparator trips.** With the pedestal
  out of isense, every variant tried stopped some runs with "timestep too small" at a
  comparator trip or at the start, and the log showed a NaN on the board node in the
  failing Newton step (``set ngdebug``). Over the 30 sense samples the degenerated
  comparator stopped 4 (all ff_hot, Y floating), 3 with Y parked through 100 Ohm,
  2 with a 90 uA tail, and 2 with an ideal resistor in place of the rppd; the old cell
  with a 1 fF probe on vsense stopped none. The full run at ss_cold stopped at
  6.25 us at 3.0 V and at 12.2 us at 3.3 V, each after a 4 ns step that carried
  the first stage's output to the second stage's threshold, and step_core at tt
  stopped at 12.46 us. The step cap of the converter decks is now 2 ns instead of 4,
  and that of the tester 2 ns instead of 10. With it, on the same circuit, step_core
  at tt, dc at tt and both full runs at ss_cold finished (development runs), and all
  30 sense samples passed. On the 17 samples that
  finished with both caps the codes, trimmed errors and trim steps agree within
  0.00001% and the tester took 26% more CPU. The tester also grounds Y through
  100 Ohm, because with the inductor open Y floats on leakage and 4 of 10 ff_hot
  samples stopped in the Y array (1 kOhm left 5 of 10).

- **Amplifier input pulled low at turn-on.** The switch that hands the isense
  amplifier from pvin_k to lx_k was driven straight from gp and closed while LX was
  still low. It is now driven by gp through two inverters.
- **Amplifier resting at its rail.** While MP was off the sense drain floated and
  every CHARGE began with about 1 V of slew. A 5 kOhm PMOS from the sense drain to
  pvin_k, on only while MP is off, now holds the cascode near its threshold.
- **Ringing at high gm.** A larger input pair made the regulating loop ring at
  170 mA because of the folding-node pole. The amplifier runs a 60 uA tail with
  30 uA folding branches and no output capacitor.
- **R_SENSE 4% high with -58 ppm/K.** The sizing left out the kit resistor's head
  resistance and its own temperature coefficient. ``sizing/isense.py`` includes
  both now, giving 1196.7 Ohm within 0.15% from -40 to 105 C.
- **Sense gain 7% low in the macro.** ``sizing/isense.py`` sized the sense fingers
  for a 13.6 mm MP while ``pwr_stage`` draws 14.4 mm, so K was 423 and the sense
  bench read 2.79 V/A. The sense widths now follow MP's width from
  ``sizing/pwr_stage.py``.
- **Sense gain read 5.7% high in the block bench.** The bench took lx_k after the
  LX route. It now connects at MP's drain, as in ``pwr_stage``.

Timer and load sense
--------------------

- **Return detector carried its state into the next slot (R18).** The comparator
  was cleared only by the next CHARGE's differential, which took 22 to 30 ns, so a
  shorter CHARGE saw tdone as soon as tmr_a rose. It is now reset while hs_a is
  high (o2 pulled to AVIN, ret to ground). ``benches/blk_retdet.sp`` runs the case
  of an 18 ns CHARGE after a returned slot.
- **Return detector 25 to 27 ns late (R19).** It integrated PVIN and VCk, not the
  inductor's own voltage, and its comparator took 10 to 19 ns at a 3 uA tail. It
  now takes lx_k and y_k through identical rppd dividers, one V-to-I converter each
  (75 kOhm, 6 uA tails) steered by sel_a to the slot's integrators, and reads the
  integrators through 4.5 kOhm leads that cancel most of the comparator delay.
- **Light-load slots ended with reverse current (R11).** A common-gate comparator on
  lx_k, autozeroed while hs_a is high, now ends DISCHARGE when MN's current reaches
  zero. Its first version armed while LX was still high after CHARGE and fired
  0.7 ns later, so it arms only once its output has been seen below the stored gate.
  Its output followed LX to -0.7 V in dead times and turned the autozero switch on,
  which shifted the threshold by about 35 mA, so a small Schottky holds it above
  -0.4 V. A fire that pulled o2 to ground made the comparator's input device conduct
  backwards, drawing 200 uA from AVIN, so the fire device is long (0.28/2 um). A
  half-size dummy switch cancels the autozero switch's charge injection.
- **Freewheel level left where start-up put it (open).** Once the return detector met
  its ideal within 3 ns, every slot handed on the current it had started with, and
  only the freewheel's own loss (L/R near 4 us) could lower it. The step benches,
  which start from zero inductor current with the compensation preset, build a
  freewheel level of 70 to 90 mA in the first microseconds and keep it: at ss_cold
  before the VO1 step the freewheel takes 70 to 80% of the period, the shortest
  CHARGE (13 ns) still overfeeds VO1, V_C1 sits at 0.12 V on the comparator's floor,
  and step_core reads 0.56 mV/mA with reg_err_pct = 100 (development sign-off run on
  the submitted circuit). We tried a return detector whose LX converter is 5% stronger
  than its Y converter, so that each slot returns about 5% of its rise below its start
  current. In the next development sign-off run step_core stopped at 8.1 us at tt, a
  run that finishes without the change, so the change was taken back. After the bias
  and driver changes we tried a 3% step-down (LX converter resistor 72.8 against
  75 kOhm): step_core at tt read 0.122 against 0.125 mV/mA, and at ss_cold 0.501 mV/mA
  with reg_err_pct = 100 (V_C1 down to 0.16 V) against 0.511 mV/mA and 0.54% without
  it, so it was not kept. The traces show why a fixed step-down cannot settle the
  level: only a slot that the clock or the timer ends raises it, and t_D at 60 mA
  (above 200 ns) is longer than what is left of the period, so after the VO1 step the
  level at ss_cold rises until the core slot returns, overshoots to about 190 mA while
  the error amplifier unwinds, decays to about 60 mA and rises again. At tt the
  same swing runs from about 156 to 65 mA. Before the step, at 10/30 mA, the level
  at tt sits at 3 to 5 mA, held by the zero-current floor, while at ss_cold it falls
  to -40 mA: the floor fires about 4 ns late there (-3.4 mA on the I/O slot), and once
  a slot starts lower than the shortest CHARGE can lift (about 6.5 mA on the I/O
  slot at 3.0 V), LX never falls after CHARGE, the floor never arms, and the return
  detector alone ends DISCHARGE, late. The level stays an open item in
  ``signoff/pending``.
- **benches/blk_timer.sp could not read t_D at full load.** Its tmr_a window was
  203 ns, and t_D at 7.5 uA is 206 to 253 ns over the corners. A separate instance
  now has one 470 ns window across a sel_a edge.

- **lsense 35% low on the 1.2 V rail.** The amplifier output could not swing low
  enough to drive the sense PMOS at ss_cold. The load degeneration went from 150 to
  25 kOhm, the tail doubled to 8 uA, and the sense PMOS became a low-VSG device in
  its own well.
- **lsense offset of 1.3 mV sigma.** The 0.5 um wide degeneration resistors
  mismatched. At 2 um width the offset is about 0.5 mV sigma.
- **I_REF loop could not reach its gate.** A PMOS-input amplifier cannot output the
  2.3 V gate of the reference PMOS. An NMOS drive device with a resistor and a PMOS
  diode now sets it, with the amplifier inputs swapped to keep the sign.
- **I_REF 5.6% low.** Gate and junction capacitance on the hold node kept it near
  0.1 V after each swap. Both switched capacitors were drawn 6% larger.
- **tdone glitch at every tmr_a rise.** Charge sharing in the output gate's NMOS
  stack. The tmr_a device moved to the bottom of the stack.
- **Comparators 30 to 40 ns slow.** The threshold and return comparators used
  long devices at 1.5 to 2 uA. L = 1 um devices now respond in 7 to 10 ns.
- **t_D at 60 mA 28% long at ss_cold on the bias cell.** The dummy source that holds
  the unselected sense input gave 0.8 times the bias branch, so 6.29 uA from the
  7.75 uA that the bias cell gives the timer at ss_cold, less than the 7.5 uA on that
  input at 60 mA. The block bench's ideal sink then pulled the input to -0.59 V, and
  the two selection switches that were off took 1.21 uA from C_DC's node, so
  blk_timer read 243.4 ns against 189.8 ns with an ideal 10 uA (20 us, schematic). In
  the converter the starved lsense output sits at 0.10 V and recovers within 14 to
  26 ns of the slot edge, before the timer starts. A 12 uA dummy gave 191.0 ns on the
  bias cell at ss_cold, 218.9 ns at tt and 267.1 ns at ff_hot, and over 20 seeds of the
  timer bench on the schematic at tt the same seeds read t_D equal or up to 10 ns
  shorter than with the 8 uA one. In the sign-off run, though, step_core at ff_hot
  stopped with "timestep too small" at 11.45 us in the Y catch's diode, a run that
  finishes with the 8 uA dummy, so the cell keeps 8 uA (``timer_td_bias`` in
  ``signoff/pending``).
- **The timer's schematic stopped its own bench.** Run at the crossed corners on the
  schematic, ``benches/timer.sp`` stopped at tt with "timestep too small" at 3.51 us,
  on tmr_run, the input of a shifter, as a timer window opened, and at seed 2 of tt on
  vref at 0.75 us. The extracted timer finishes the bench at every corner and seed.
  5 fF of wire on tmr_run and sel_b mended tt and its seed 2 but stopped
  ff_bcs_hot_low at 3.75 us on sel_b. Gear integration in the bench mended tt, moved
  t_D on the extracted timer by at most 1.03 ns over 15 runs at the three locked
  corners and cost 34% more CPU, but stopped ff_bcs_cold_high at 3.77 us on vref. With
  1 fF on each of the schematic timer's 38 nets the bench finishes at all ten
  corners, within 3 ns of the unloaded figures, so the stops come from nets that
  carry only device capacitance. The schematic is the layout's LVS reference and
  keeps no wiring capacitors, the bench keeps trapezoidal integration, and the
  stop is listed (``timer_schematic`` in ``signoff/pending``).

Whole converter
---------------

- **Error amplifiers stuck at their lower limit.** With ``uic`` the MIM capacitor of
  each VREF filter started empty, because ``cap_cmim`` keeps its charge on an inner
  node behind 55 mOhm that a node ``.ic`` does not reach. Both amplifiers saw a
  reference near 0 V for the first microseconds. ``benches/preset.inc`` presets the
  inner node of each such capacitor.
- **25 us run far over its CPU budget.** ``.tran 0.2n 25u`` limited every step to
  0.2 ns. The decks now give a 4 ns maximum step and leave the edges to the
  truncation-error control. ngspice also drops trtol to 1 when XSPICE devices are
  present. ``xtrtol=7`` restores the usual value and halves the time points, with
  the same CHARGE widths, currents and rails to 0.5 ns, 0.5 mA and 0.1 mV over
  2 us of step_core at tt. d_cosim then reports "XSPICE time is behind vtime"
  when a step is rejected, because Verilator cannot step back; the sequencer's
  edges move by less than one rejected step.
- **Random stops at dead-time events.** With the trapezoidal method and ``xtrtol=7``
  a converter run still stopped now and then with "timestep too small" where a clamp
  diode took or gave up the inductor current (step_io at 111 ns at tt, for one).
  ``gmin=1e-10`` (0.1 nA at 1 V across each junction) let every such case that was
  tried run through. The options were tried on three stopped runs only, so other
  stops may remain and are listed in ``signoff/pending`` where they happen.
- **The Y to VC2 clamp stopped the simulator.** Most of the remaining stops named
  the ESD diode that clamped Y to VC2. Newton failed in it when MF pulled Y back at
  the end of a dead time. With the well resistance of MB and the quieter gate
  sensing in place, MB's drain junction clamps Y on its own, as the plan intends,
  and the clamp was removed. Five of six stopped runs (dc at tt and ss_cold,
  step_core and step_io at ff_hot, full at ff_hot) then ran through; step_core at
  tt stopped later, in the LX pad diode. Removing the pad diodes of LX and Y as well
  made nearly every run stop within 10 us, so they stay.
- **Random stops traced to the loosened truncation tolerance.** With the catches,
  the pedestal and the new return detector in place, the converter runs still
  stopped with "timestep too small" at dead-time and clock-edge events, at a node
  or device that changed with every small edit of the circuit. ngspice sets trtol to
  1 when XSPICE devices are present, and the first landing had restored 7 with
  ``xtrtol=7``. We ran dc, full, step_io and step_core for 5 us at tt, ss_cold and
  ff_hot (12 runs) with each setting:

  ========================== ======= ========================== ====================
  Setting                    Stopped Iterations a run (mean)    Where stopped
  ========================== ======= ========================== ====================
  trapezoidal, xtrtol=7      4 of 12 39,952                     dc ff_hot 0.61 us,
                                                                full ff_hot 1.53 us,
                                                                full tt 2.86 us,
                                                                step_io ss_cold 1.86 us
  gear, xtrtol=28            2 of 12 33,683                     dc ff_hot 2.11 us,
                                                                full ff_hot 0.10 us
  gear, xtrtol=14            1 of 5  42,578                     step_io ff_hot 0.61 us
  trapezoidal, xtrtol=3      2 of 6  56,925                     dc tt 1.36 us,
                                                                full ff_hot 1.11 us
  trapezoidal, xtrtol=2      0 of 12 68,870
  trapezoidal, xtrtol=1      0 of 12 87,949
  ========================== ======= ========================== ====================

  The gear and xtrtol=3 sets were stopped once they had shown stops, so they count
  fewer runs. The figures of the runs that finished agree to within 0.3 mV and 0.3 points
  (dc at tt: 1.19400, 1.19372 and 1.19374 V on VO1 and 1.79104, 1.79091 and
  1.79091 V on VO2 at xtrtol 7, 2 and 1; dc at ss_cold: 1.20004, 1.19985 and
  1.19986 V; full at ss_cold: 67.41, 67.67 and 67.67% efficiency and 12.17, 12.25
  and 12.28% freewheel, all 5 us runs that have not settled). The converter decks now
  use ``xtrtol=2``, which costs 1.7 times the iterations of ``xtrtol=7``. Gear with
  a loose tolerance was the cheapest setting but still stopped, and gear at
  ``xtrtol=7`` took 49,097 iterations for 4 us of dc at tt against 30,971 for
  trapezoidal.
- **Cheaper solver settings stop runs (CPU budget, open).** A 25 us run at tt spends
  about 83% of its time loading the PSP devices (2 ms an iteration for 429 MOS, 3.8
  iterations a point), so only fewer points or fewer devices can bring it near 6
  CPU-minutes. We tried the settings below on the converter as submitted, with the timer
  as a schematic, against ``xtrtol=2`` alone. On 2 us of dc at tt (two runs sharing
  the machine):

  ============================================ ======== =========== ======== ===========
  Setting, added to ``xtrtol=2 gmin=1e-10``    Points   Iterations  CPU (s)  Stopped
  ============================================ ======== =========== ======== ===========
  none (Sparse)                                6,236    23,833      58.9
  ``klu``                                      6,117    23,326      53.3
  ``klu chgtol=1e-13``                         4,105    16,845      44.5
  ``klu chgtol=1e-13 reltol=2e-3``             3,054    13,023      35.8
  ``klu chgtol=1e-12``                         2,885    13,221      34.1
  ``klu reltol=2e-3``                                                        at 0.33 us
  ============================================ ======== =========== ======== ===========

  On whole 25 us runs at tt, every cheaper setting stopped a run with "timestep too
  small": ``klu`` stopped step_core at 8.11 us (node board) and finished dc (1.1998 V,
  1.8000 V, 0.4997 mA, 92,545 points, 1051 s), ``klu chgtol=1e-12`` stopped dc at
  7.71 us and step_core at 6.86 us, and the same with the sequencer's co-simulation
  delay at 0.3 or 1 ns instead of 0.1 ns stopped both again (1.36 and 16.2 us for dc,
  8.39 and 0.46 us for step_core). The reference setting itself finished step_core
  (0.1117 mV/mA, 31.2 mV, 0.36%, 84,361 points, 1003 s) but stopped dc at 23.3 us with
  the timer as a schematic, where the sign-off run with the extracted timer finishes
  it. ``xtrtol=1`` stopped full at ss_cold and 3.3 V at its first step (10 ps), with
  or without the supply pins preset to VDD. Most of these stops sit in an LX dead
  time after CHARGE, with LX on its catch array at -0.43 V and MN still off, and name
  the Y array's diode, the LX array's diode or the board node. The converter decks
  keep ``xtrtol=2`` and Sparse, and the run time stays an open item.
- **step_core stopped at a crossed corner.** Run once at three crossings on the
  circuit of 165405c (schematic with the extracted timer), step_core finished at
  ss_wcs_hot_low and ff_wcs_cold with every row met, and stopped with "timestep too
  small" at 4.39 us at ff_bcs_cold_high (ff devices, bcs passives, 3.6 V, -40 C), in the
  Y catch array's diode, after 19,034 points. That corner has the shortest dead times
  and the largest reverse currents into VC1 and VC2 in ``blk_drv``. It has not been
  mended and is listed (``converter_crossed_stop`` in ``signoff/pending``).

Regulation loops and benches
----------------------------

- **Bias current -27% to +39% over the crossed corners.** The self-biased core sets
  its current as 1/(mobility R^2), and rppd drifts only +170 ppm/K, so the mobility
  drop and the rppd corners added up. 40% of the resistor is rsil now (+3100 ppm/K),
  and the total sits 2% above the square-law value, which gives -20% to +25% at the
  ten corners of ``blk_bias``. The bench read its start-up against a fixed 9.5 uA,
  which failed at corners that settle lower, and it now takes 95% of the settled
  current.
- **Error amplifier offset of 2.4 to 2.7 mV sigma.** The 4.1/2 um loads and the
  37 um2 input pair were too small for the hv devices' mismatch, against 1.8 mV
  (0.3% of VREF). The loads are L = 4 um and the inputs L = 2 um now, which gives
  1.1 to 1.4 mV over 10 seeds at each corner (``make mismatch``).
- **Timer reference loop at 40.5 degrees at ff_hot.** The rhigh resistors of the loop
  drop 25% at that corner, which nearly doubles its crossover. The integrating
  capacitor XCi went from 1.5 to 3 pF, which gives 53.7 degrees at 198 kHz there
  (stab bench) and slows the start-up at ss_cold from 9.4 to 12.6 us.
- **stab bench, loops coupled through VREF.** A shared 200 Ohm VREF node carried one
  loop's drive into another, and the timer's crossover read 5.9 kHz instead of
  171 kHz. Each loop has its own VREF source.
- **stab bench, held twin at another DC point.** With a current-source load on isense
  the operating point fell back to a transient solve, in which the 1 F hold
  capacitors pinned their nodes at 0 V. A load resistor lets the normal solve
  succeed, and ``benches/stab_post.py`` checks that both twins share a DC point.
- **startup bench, "timestep too small" at clock edges.** It named avin, vref, ph1 and
  clk with AVIN through 20 mOhm, trapezoidal integration and a level shifter on the
  clock input at ff_hot. The bench drives AVIN as a ramp, stands a source in for the
  shifter on sel_a and runs ``method=gear reltol=1e-4``. The converter benches keep
  the shifter in place.
- **Rails preset below their regulation point.** The converter benches preset VC1 and
  VC2 at 1.2 and 1.8 V, but each loop regulates VO, which sits one load current times
  lsense's 0.25 Ohm below VC. Every run therefore began with VO 2.5 to 7.5 mV low,
  and the error amplifiers wound up on that dip. Each VC now starts above its rail by
  the starting load times 0.25 Ohm. In scratch runs on the schematic with Magic's
  netlist of the drawn timer, step_core then read 0.379 mV/mA at ss_cold against
  0.510, 0.137 at tt against 0.124 and 0.099 at ff_hot against 0.049, and step_io at
  ss_cold 0.285 against 0.260. VO2 still fell 6.8 mV/us over the 2 us before the step
  at ss_cold, as it did before, so the preset moved the start-up path and did not
  settle the rails before the step (``freewheel_level`` in ``signoff/pending``).
- **More presets made the start worse (not kept).** The drawn timer's capacitors
  start empty, because its extracted netlist names them by instance number. Its
  filtered VREF starts at 7 mV and its reference loop output at 0.03 V, and the loop
  needs several microseconds to settle (0.43 V of 0.91 V after 3 us at ss_cold). Each
  error amplifier's tail also jumps by about 0.7 V when the bias cell starts, which
  kicks its VREF filter 20 mV high at ss_cold for about 2 us. We tried presetting both
  (the schematic timer with its capacitor nodes, the tails at 1.3 V and the mirror
  nodes at 0.79 V). V_C1 and V_C2 then fell to 0.05 to 0.1 V within 1 us, the level
  ran from -35 to 140 mA, VO2 rose 10 to 13 mV/us before the step, and step_core read
  0.505 mV/mA at ss_cold and 0.367 at tt. The benches keep only the VC preset. Both
  results show that the state before the step follows the preset, because the
  freewheel level settles more slowly than the 10 us before the step.

Timer layout
------------

- **Timer twin one unit short on the extracted layout.** A 5 MOhm rhigh from the
  switched-capacitor node to ground now gives that node a DC path, without which every
  block-bench operating point fell back to a transient one. The kit model puts half
  of the resistor's 0.17 pF on the node, so the schematic study took one unit from
  the flying capacitor's twin to make up for it. Drawn as a 53-segment serpentine,
  the resistor's capacitance hardly reaches the node, and with 15 units the extracted
  t_D at 60 mA fell 7% (timer bench on the extracted layout, tt, no mismatch: 209.8
  against 225.7 ns), and one sample
  stopped with "timestep too small" at 2.51 us on sel_b. The twin keeps its 16 units,
  which moves the extracted t_D by 2% (229.7 ns).
- **Threshold comparator did not recover after reset.** In the first draft every
  riser sat at the right edge of the cell, so c1o carried 83 fF against the 2 uA
  pull-up and thr stayed high for about 110 ns after C_DC was reset. tdone fired
  1.9 ns into the next window. The comparator devices now sit in adjacent rows and
  each riser is at the middle of its net's terminals, which leaves 9 fF on c1o.
- **TopMetal1 spacing (TM1.b).** The larger cmim cells draw TopMetal1 only 0.06 um
  inside the MIM, so capacitors 0.8 um apart broke the rule. The gap is 1.2 um.
- **Metal1 area (M1.d).** Via1 pads of 0.29 x 0.31 um are below 0.09 um2. They are
  0.31 um squares.
- **Shared PCell temporary files.** The kit's PCell library writes preprocessed files
  under fixed names in the temporary folder. ``layout/timer.py`` gives it a folder of
  its own and removes it afterwards.
- **Merged timer netlist for the converter runs.** Magic's netlist of the drawn timer
  holds every unit: 122 MOS, 100 rhigh segments and 84 MIM units against 52 MOS in the
  schematic, and it cost 40% more per iteration than the schematic timer (2 us of dc at
  tt). ``layout/reduce.py`` merges parallel MOS and MIM units into one instance with
  ``m``, drops dummies and joins rhigh segments. Joining the 1.84 mm leak resistor in
  one piece lengthened t_D at 60 mA by 4% (238.7 against 230.4 ns) and stopped 2 us of
  dc at 1.61 us, because the kit model puts half of an instance's body capacitance on
  each end, about 88 fF on the switched-capacitor node where the drawn segments spread
  it. Chains are joined in pieces of at most 100 um, which leaves t_D within 0.16 ns.
  The merged netlist saves 14% of a 25 us dc run at tt (1408 against 1634 s, same
  figures to 0.1 mV and 0.03 uA). The timer's own bench stopped on it at 4.75 us at
  tt (node vref, at a sel_a edge), and a merged MIM draws its area mismatch once, so
  ``signoff/timer.toml`` stays on Magic's netlist.

Model and production trim
-------------------------

- **Regulation loops with 20 to 31 degrees of phase margin.** The first model on
  block simulations read 26.8 / 20.1 / 31.3 deg at tt / ss_cold / ff_hot (the I/O
  loop, 56 to 69 kHz), and the step_core run at ss_cold of the corners sign-off rang
  the same way (VO1 in a 500 ns average: -29.6 mV at 3.5 us after the step, then
  -8.2 mV at 13.5 us; the model gave -25.3 and -8.5 mV at about the same times). Two
  causes. The error amplifier's gain-bandwidth of about 6 MHz was close to the
  type-II network's noise gain at the crossover (55 on the 1.2 V rail, 82 on the
  1.8 V rail, about 5 MHz), so the amplifier added its own lag there. Rz was rhigh,
  1.35 MOhm at tt against the 1.15 MOhm the sizing meant (its sheet figure is low),
  1.97 MOhm at ss_cold and 0.85 MOhm at ff_hot, which moved the crossover with
  temperature. A first repair was chosen on the model (sweeps of gain-bandwidth, Rz
  and Cz): the tail of each amplifier from 10 to 40 uA (about 24 MHz), Rz in rppd at
  1.14 MOhm and Cz from 7 to 10.8 pF. The model then read 49.9 to 55.8 deg at 76 to
  102 kHz, and the amplifiers' own loops in the stab bench kept 91 to 93 deg. The
  converter runs did not hold. From the bench presets, which suit the 10 uA
  amplifier, V_C fell to 0.02 V while AVIN came up and then overshot to 1.2 to 1.5 V
  at tt and 2.3 to 2.9 V at ss_cold, the freewheel level reached 470 mA, and the rest
  of each run was recovery: step_core at ss_cold read 1.24 mV/mA (0.375 before),
  step_core at tt stopped with "timestep too small" in the Y catch at 16.96 us, and
  full at tt missed one CHARGE in 96 edges (step_io improved at every corner, 0.061 /
  0.291 / 0.042 mV/mA). The repair was taken back. A faster amplifier changes the
  start of every converter run, and the freewheel level, which is not regulated yet,
  carries that start through the whole run, so the loops are compensated again once
  the level has its own law. The row stays open with this as its first attempt.
- **Sense bench stopped in the catch arrays.** In test mode the inductor is open and
  MA, MB and MF are off, so Y floats on the catch arrays' junctions. With the
  truncation tolerance of 7 that the earlier sense deck used, 2 of 30 samples stopped
  with "timestep too small" (tt seed 4 in the GND-to-LX array, ss_cold seed 10 in the
  Y-to-VC2 array). Parking Y at ground through 1 kOhm stopped tt seed 3 instead. With
  ``xtrtol=2``, as in the converter decks, tt seeds 1 to 4 finish, and seeds 1 to 3
  read the same codes and gains as with 7 (trimmed error within 0.001%, untrimmed
  within 0.0007%, step 16 to 17 within 0.0001%), at about 1.6 times the CPU.


Freewheel level
---------------

- **Zero-current floor late at ss_cold.** The return detector's zero stage is a
  common-gate comparator on lx_k, autozeroed during CHARGE. In the dead time after
  CHARGE its output zo is pulled to the Schottky clamp near -0.4 V, and at 10 uA it
  climbed back at about 0.03 V/ns at ss_cold. A zero crossing 25 ns after CHARGE (the
  I/O case of the retdet deck) found zo still 0.14 V under its autozero level and
  fired 6.7 ns late, so each floored I/O slot left about -5.5 mA, and returned slots
  carried that on. Three times the stage current (30 uA) brings zo back in time, but
  with the half-size autozero dummy the larger stage fired 11 to 26 ns early at tt
  and ff_hot, and step_io at tt then stopped with "timestep too small" at 0.32 us in
  the Y catch diode (xdut.xpwr.xdy) as the floor ended the first I/O slot at
  10.7 mA. A dummy of three quarters of the switch cancels most of the charge that
  XSz1 leaves on zg: on the bias cell the floor now fires 10.2 / 7.4 ns early at tt,
  6.3 ns early and 1.1 ns late (core / I/O) at ss_cold and 16.2 / 15.5 ns early at
  ff_hot (model bench), against 6.9 / 3.1 early, 0.8 early / 6.7 late and 15.1 / 12.3
  early before. A 45 or 60 uA stage, or a narrower XSz3, moved the I/O case at
  ss_cold early only by moving every other case further early.
- **A 10% leaky return ran the level to -110 mA at ss_cold.** The LX converter of the
  return detector was made 10% stronger than the Y one (XRsx at 68.2 kOhm), so that a
  returned slot ends about a tenth of (PVIN t_CHARGE + 0.5 V t_slot) / L below its
  start and the level decays until the timer, the clock or the floor holds it. On the
  model this settled most load pairs within 5 us, and in transistors the leak did take
  the level from 153 mA at 1.4 us to 2 mA at 4.4 us in step_core at ss_cold. The bench
  start had overfed both rails, though (V_C1 and V_C2 rose to 0.98 and 1.14 V in the
  first microsecond from their 0.70 and 0.75 V presets), and the error amplifiers
  then swung V_C1 down to 0.11 V, under the comparator's floor, so each core CHARGE
  was the 13.7 ns minimum and peaked at a few mA. A crossing that soon after CHARGE
  comes before the zero stage has recovered from the dead-time swing, so the floor did
  not fire and the return ended the slot below zero. Below zero the leak no longer
  stops anywhere: a slot whose current is still reverse at the end of CHARGE never
  crosses zero, and each return took the level further down, to -110 mA at 9.1 us
  (level_min_ma -110.2, vc_min_v 0.114). step_io at ss_cold stopped with "timestep too
  small" in the Y catch diode at 21.36 us after V_C2 had sat at 0.03 V from 7 to 12 us
  and the level had then risen to 222 mA. tt and ff_hot read as before (xreg 0.140 and
  0.106 mV/mA on step_core). The leak was taken back to zero. A leak needs a floor that
  fires for any crossing after CHARGE and for current that is already reverse, and
  V_C kept above the comparator's floor; the sizing keeps the leak as a parameter and
  the model deck measures it.
- **Regulation loops compensated again (second attempt).** The first attempt changed
  the error amplifier, and so every converter run's start. The second leaves the
  amplifier alone and moves the crossover from 100 to 40 kHz: Rz from 1.15 to
  0.45 MOhm (still rhigh), Cz from 7 to 31 pF and Cp from 0.14 to 0.35 pF, chosen by
  sweeping Rz and Cz on the model with each corner's block simulations (Rz x0.4 and
  Cz x4.5 of the old values gave 51 to 58 deg; x0.5 and x2 only 38 to 46 deg at ff_hot).
  The model bench reads 50.2 / 52.0 / 56.6 deg at ff_hot / ss_cold / tt, and the stab
  bench 92 to 94 deg for the amplifiers' own loops. In development runs of the step
  benches with the mended floor, every run finished, the freewheel level stayed at or
  above zero except -0.8 mA in step_io at ss_cold, V_C stayed at 0.36 V or more after
  2 us, and cross regulation read 0.04 to 0.21 mV/mA (0.14 to 0.38 before). The bench
  start still overfeeds both rails at ss_cold, so there the rails drift 1.3 to 3.0 mV/us
  before the step.
- **The 3.3 V full run at ss_cold stopped at its first trip.** With the 40 kHz networks
  and the 30 uA zero stage, the sign-off run of 5a3a524 stopped the efficiency run at
  ss_cold and 3.3 V with "timestep too small" at 0.331 us, in the LX catch diode
  (xdut.xpwr.xdl), as the first CHARGE of the run tripped at 147 mA. The bench start
  had driven V_C1 and V_C2 to 0.95 and 1.05 V within 0.1 us, so that CHARGE ran
  230 ns. Short copies of the deck ran past that instant with the 10 uA zero stage,
  with AVIN and PVIN (and the on-chip decoupling) preset at the supply, or with the
  amplifiers' first-stage nodes preset; presetting the bias cell's gates as well did
  not keep V_C near its preset. So the stop sits on a numerically marginal first trip
  after a start that the bench does not hold near its working point. It is open, and
  the other thirteen converter runs finished.
- **The bench start wound the amplifiers up through their reference filters.** Short
  copies of step_io at ss_cold (1.5 us, the sign-off deck of 5a3a524 with more nodes
  saved) showed the cause of the start's overfeed. Every converter bench starts with
  the supplies and the bias cell at zero; as the bias comes up in the first 50 ns, each
  amplifier's tail rises by about 1.4 V and couples through the input pair's gate into
  the 5 pF reference filter, which then sits 15 to 20 mV high (0.6148 V at 0.2 us) and
  decays with its 1 us time constant. The loop takes that as a rail set point 2.5% high,
  and V_C climbed 0.2 V/us with the rails at nominal, to 0.91 and 1.00 V at 1 us. Three
  other starts were tried on the same copy. AVIN, PVIN and the on-chip decoupling preset
  at the supply stopped the run at t = 0 (node sp2), because every gate still started at
  zero. The tails and first-stage nodes preset at their working levels kicked the filters
  the other way (0.55 V) and ran V_C down to 0.1 V. An operating point in place of `uic`
  did not converge (gmin and source stepping failed after 3.6 minutes). What the benches
  now do: the board holds each amplifier's filtered reference at VREF through 1 kOhm
  until the bias has started, and lets go before the first clock edge. A first hold with
  an ideal switch released at 90 to 100 ns also held the timer's reference, and stopped
  step_io at tt at 0.103 us in the drawn timer's resistor network, as the switch opened
  at the first clock edge; the hold is now a conductance that falls smoothly from 60 to
  80 ns, on the amplifiers only. With the switch hold and the old presets, the ss_cold
  runs (development runs, schematic) read step_io level_min 15.6 mA, rails -0.21 and
  +0.02 mV/us before the step, least V_C 0.52 V and xreg 0.130 mV/mA (0.194 in the
  sign-off run); step_core level_min 14.2 mA, rails -0.25 and +0.29 mV/us, xreg
  0.047 mV/mA (0.206), undershoot 34.3 mV; and the 3.3 V full run that had stopped at
  0.331 us finished with 88.2% and 57,266 accepted and 23,095 rejected points.
- **The model drove the inductor current through its catch diodes backwards.** In each
  dead time the model held LX and Y at their catch levels for the whole dead time, so a
  current that the catch brought to zero went on falling, and a reverse current was
  driven further reverse; at 10/10 mA and ss_cold the level then sat at -3.8 mA and
  settled there. A diode carries no reverse current: a positive current now stops at
  zero, and a reverse one flies the nodes onto the diodes to PVIN and ground and decays
  to zero. The least level at 10/10 mA and ss_cold reads -1.6 mA (-4.1 before); per-slot
  agreement with the sign-off run's step_io at ss_cold moved from -5.44 to -5.31 mA on
  the I/O slot.
- **The held start still kicks the compensation networks at ff_hot.** In the sign-off
  run of f10658e the step benches meet every level figure at ss_cold, but at ff_hot the
  rails still rise 0.52 to 0.67 mV/us over 8 to 10 us. A 1.5 us copy of step_core at
  ff_hot shows why: at the first time point the supply's step (AVIN rings to 4.7 V
  through the 1 nH lead) lifts inn1, nz1 and V_C1 together by about 0.22 V, the
  amplifier then pulls V_C1 to its low clamp (0.19 V at 50 to 100 ns) while its bias
  starts, and the integrator keeps 0.02 V less than its preset; V_C1 is back at 0.51 V
  only at 1.5 us, and the level runs below zero for the first microsecond. Holding inn
  and nz as well, released with the references at 60 to 80 ns, did not help: V_C1 still
  fell to 0.23 V at 100 ns, since the amplifiers' second stage starts from a preset
  (d2 at 0.81 V) that suits tt but not ff_hot (0.72 V there). At tt, step_io's level rose
  by 20 mA at 6 to 7 us and fell back at 5.65 mA/us over 8 to 10 us; the likely cause is
  the drawn timer's reference loop, which starts from zero, but no run has probed it yet. Both are the bench's start, not the
  regulated state; they stay in ``freewheel_level``.
