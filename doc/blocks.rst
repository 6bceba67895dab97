Block ports
===========

Every leaf is a flat subcircuit in ``cells/<name>.spice`` made of kit devices
(``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rppd``, ``rhigh``, ``rsil``, ``cap_cmim``
and the kit's ``sg13g2`` logic cells). The top ``cells/cendual.spice`` only
wires these leaves. Ports are listed in subcircuit order.

Supplies are ``pvin`` (power stage, drivers, PVIN-side level shifters),
``avin`` (analog control), ``vddl`` (1.2 V logic, tied to VO1 on the board) and
one ``gnd``. Logic signals named ``*_p`` are at PVIN levels and ``*_a`` at AVIN
levels. Every bias input ``ib`` is a node into which the bias cell sinks
10 uA, so each consumer terminates it in a diode-connected PMOS to ``avin``.

Power path
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Notes
   * - pwr_stage
     - pvin gnd lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k
     - MP (gp low is on), MN (gn high), MA (ga high, driven to PVIN), MB (gb low,
       n-well on vc2), MF (gf high). pvin_k and lx_k are Kelvin taps at MP, y_k at the
       output switches.
   * - drv_hsls
     - pvin gnd hs_p ls_p gp gn
     - gp falls only after gn is seen low, gn rises only after gp is seen high.
   * - drv_out
     - pvin gnd sw_a_p sw_b_p fw_p ga gb gf
     - Break-before-make at Y, freewheel pulses under 4 ns dropped.

Signal crossing
---------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Notes
   * - seq
     - vddl gnd clk en test trip armed tdone hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en
     - The sequencer in d_cosim behind kit sg13g2 cells on vddl. Every port at VDDL levels.
   * - lvl_up
     - in out vddl vddh gnd
     - Non-inverting, vddh is pvin or avin. Nine instances.
   * - lvl_dn
     - in out avin vddl gnd
     - Non-inverting, from AVIN levels to VDDL. Three instances (trip, armed, tdone).

Control
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Notes
   * - isense
     - pvin avin gnd gp pvin_k lx_k hs_a sns_a trim4 trim3 trim2 trim1 trim0 ib vsense sns
     - R_SENSE from vsense to gnd carries I_MP/K plus the ramp current. G0 = 3.0 V/A at code 16.
   * - ramp
     - avin gnd hs_a sns_a ib iout
     - Sources the slope current into vsense while hs_a is high and sns_a is low.
   * - pwm_cmp
     - avin gnd vsense vc1 vc2 sel_a ib trip armed
     - armed falls at every edge of sel_a and rises 10 ns later. trip is high while vsense is above the selected V_C less the pedestal (about 0.33 V at typical).
   * - ea
     - avin gnd vref inn out ib
     - Two-stage Miller amplifier, PMOS inputs, own RC filter on vref. Two instances.
   * - fb_core, fb_io
     - vo inn out gnd
     - Divider from vo to 0.6 V at inn, Rz and Cz in series from inn to out, Cp across.
   * - lsense
     - avin gnd vc vo ib isen
     - R_SEN from vc to vo carries the load. isen sinks I_LOAD x R_SEN / R_C. Two instances.
   * - timer
     - avin gnd vref sel_a tmr_a isen_a isen_b ib ret tdone
     - C_DC charged by I_REF minus the selected I_SEN while tmr_a is high. tdone rises at
       V(C_DC) = VREF or when ret rises, and only while tmr_a is high.
   * - retdet
     - avin gnd lx_k y_k sel_a hs_a ib ret
     - One integrator pair a slot, fed from the Kelvin taps at LX and Y. ret rises when the
       inductor's volt-seconds over the slot return to zero, that is when its current is back
       at the slot's start value, or when the current through MN reaches zero. It is held low
       while hs_a is high.
   * - bias
     - avin gnd ib_isense ib_ramp ib_pwm ib_ea1 ib_ea2 ib_ls1 ib_ls2 ib_timer ib_retdet
     - Self-biased core on rppd and rsil with start-up. Each output sinks 10 uA.
