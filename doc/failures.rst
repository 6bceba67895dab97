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
- **Timestep too small on the supply pins.** The bench first put the 10 uF right at
  the pins, so the board capacitor and the on-chip junction capacitance formed a
  loop with almost no resistance, and the simulator stalled on each current step.
  The board capacitor now sits behind the 20 mOhm and 1 nH of the supply path, as
  on a board, and the macro carries its own decoupling: 100 pF with 2 Ohm of
  damping on AVIN (in ``bias``) and 1 nF with 0.5 Ohm on PVIN (in ``pwr_stage``).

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

Current sense and PWM
---------------------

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
