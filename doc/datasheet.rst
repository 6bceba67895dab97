cendual datasheet
=================

cendual is a single-inductor dual-output buck converter macro on IHP SG13G2. One
external 2.2 uH inductor supplies a 1.2 V core rail (VO1) and a 1.8 V SRAM and I/O rail
(VO2), each up to 60 mA, from a 3.0 to 3.6 V input. The rails take turns on the inductor:
channel A (VO1) owns the even periods of the 4 MHz clock and channel B (VO2) the odd ones.
In its period a channel charges the inductor to a peak current set by its own error
amplifier, discharges it into its rail, and lets it freewheel until the next clock edge.

The freewheel time adapts to the load (adaptive pseudo-continuous conduction, after "4.15 W
SIDO Buck Converter with Low Cross Regulation Using Adaptive PCCM Control", Sections II-A
to II-C). A mode-control timer charges a MIM capacitor with a switched-capacitor reference
current less the sensed load current of the active rail, so a heavier rail is given a
longer discharge and a shorter freewheel. A volt-second return detector ends the discharge
early once the inductor current is back at its value at the start of the period, or at
zero.

Every analog block is transistor-level on the kit's 3.3 V devices. The channel sequencer is
synthesisable SystemVerilog on VDDL. The mode-control timer is drawn, and the figures below
use its extracted netlist.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - PVIN
     - supply
     - Power switches, gate drivers, high side of the level shifters, the sense FET and
       its input switches
   * - AVIN
     - supply
     - Analog control blocks. The control current is this pin's current plus the
       current-sense cell's draw from PVIN
   * - GND
     - ground
     - Common ground
   * - LX, Y
     - power
     - Inductor terminals (switch node and output-switch node)
   * - VC1, VC2
     - power
     - Output capacitor nodes, 4.7 uF each
   * - VO1, VO2
     - power
     - Rail outputs behind the 0.25 Ohm load-sense resistors; the regulated points
   * - VDDL
     - supply
     - 1.2 V for the sequencer and the kit's logic cells; tied to VO1 on the board
   * - CLK
     - input
     - 4 MHz clock at VDDL levels
   * - EN
     - input
     - Enable at VDDL levels; low resets the sequencer and opens every switch
   * - TEST
     - input
     - Test mode at VDDL levels: MP on, SNS enabled, the ramp held in reset
   * - TRIM[4:0]
     - input
     - Static sense-FET ratio code at AVIN levels, 16 nominal
   * - VREF
     - input
     - 0.6 V reference
   * - SNS
     - output
     - V_SENSE in test mode (3.0 V/A of MP current after trim), high impedance otherwise

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Range
     - Unit
   * - PVIN, AVIN
     - 3.0 to 3.6
     - V
   * - Junction temperature
     - -40 to 105
     - C
   * - VDDL (tied to VO1)
     - 1.2
     - V
   * - Load on each rail
     - 10 to 60
     - mA
   * - Inductor (DCR)
     - 2.2 (80 mOhm)
     - uH
   * - Output capacitors VC1, VC2 (ESR)
     - 4.7 (5 mOhm)
     - uF
   * - Clock
     - 4
     - MHz

Electrical characteristics
--------------------------

All figures below come from the sign-off run of `.ci/run` on a clean clone of commit
3092988 (``signoff run signoff/cendual.toml``), at each corner's own supply and
temperature unless the row says 3.3 V. "Schematic" means transistor-level ngspice with
the drawn timer's extracted netlist in place; "model" means the cycle-by-cycle model on
the block simulations of the same corner. ss_cold is 3.0 V and -40 C with slow devices
and worst-case passives, ff_hot is 3.6 V and 105 C with fast devices and best-case
passives.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - VO1 at 30/30 mA (V)
     - 1.164 to 1.236
     - 1.2001
     - 1.2005
     - 1.1996
     - schematic
   * - VO2 at 30/30 mA (V)
     - 1.746 to 1.854
     - 1.7999
     - 1.8011
     - 1.7986
     - schematic
   * - Cross regulation of VO2, VO1 stepped 10 to 60 mA (mV/mA)
     - 0.5 max
     - 0.037
     - 0.086
     - 0.169
     - schematic
   * - Cross regulation of VO1, VO2 stepped 10 to 60 mA (mV/mA)
     - 0.5 max
     - 0.086
     - 0.162
     - 0.099
     - schematic
   * - VO1 undershoot, VO1 stepped 10 to 60 mA in 100 ns (mV)
     - 60 max
     - 34.4
     - 31.8
     - 39.0
     - schematic
   * - Rail error over the last 4 us of either step run (11 to 15 us after the step), worse rail (%)
     - 3 max
     - 1.73
     - 1.55
     - 1.94
     - schematic
   * - Efficiency at 60/60 mA and 3.3 V (%)
     - 75 min
     - 89.4
     - 89.7
     - 87.9
     - schematic
   * - Freewheel share at 60/60 mA (% of the period)
     - 8 max
     - 0.29
     - 0.86
     - 1.24
     - schematic
   * - Control current at 30/30 mA, AVIN and the sense cell's PVIN draws (mA)
     - 0.8 max at tt
     - 0.590
     - 0.518
     - 0.719
     - schematic
   * - Sense gain error after trim, 10 seeds (%)
     - 3 max
     - 0.60
     - 1.05
     - 0.43
     - schematic
   * - Sense gain error untrimmed, 10 seeds (%)
     - reported
     - -1.0 to +2.2
     - +9.7 to +12.7
     - -11.2 to -7.8
     - schematic
   * - Regulation loop phase margin, worse loop (deg)
     - 45 min
     - 56.7
     - 52.3
     - 50.1
     - model
   * - Regulation loop crossover, core and I/O (kHz)
     -
     - 47, 39
     - 56, 46
     - 39, 29
     - model
   * - Least phase margin of the amplifiers' own loops (deg)
     - 45 min
     - 53.8
     - 50.5
     - 50.7
     - schematic
   * - Start-up of the bias and timer reference after AVIN reaches 2.9 V (us)
     - 20 max
     - 9.06
     - 12.18
     - 5.03
     - schematic
   * - t_D at the 60 mA sense current (ns)
     - 134 min
     - 230.5
     - 204.9
     - 286.7
     - extracted timer, bias cell
   * - Model against transistors, rail DC at 30/30 mA (mV)
     - 10 max
     - 0.08
     - 1.09
     - 1.41
     - model and schematic
   * - Cross regulation, worse rail (mV/mA, stretch)
     - 0.15
     - 0.083
     - 0.125
     - 0.083
     - model
   * - Peak V_DS of MP in the dead time (V)
     -
     - 3.98
     - 3.69
     - 4.27
     - schematic

Every row is met. At their own supplies the full runs read 89.4% at ss_cold (3.0 V) and
86.9% at ff_hot (3.6 V). The control current is the AVIN pin (0.521 mA at tt) plus the
current-sense cell's draws from PVIN and from its Kelvin tap (0.069 mA). Before the step
of each step run the freewheel level and the rails have settled at ss_cold, but at tt the
level still moves by 5.64 mA/us and at ff_hot the rails by up to 0.66 mV/us, from the
bench's start (``signoff/pending``). The sequencer's bench
and its routed layout meet their rows (no failure, 0.789 ns of setup and 0.178 ns of
hold slack at the slow and fast corners with a 5% derate, no routing or DRC violation).

Typical curves
--------------

.. figure:: step_core_tt.png

   Both rails and both control voltages through the 10 to 60 mA step on VO1 at 10 us,
   typical corner (step_core, schematic with the extracted timer, the sign-off run of 3092988).

.. figure:: efficiency_model.png

   Efficiency against equal loads on both rails at 3.3 V, from the model on the block
   simulations of each corner (``make model-records``). The model counts conduction,
   catch-diode and control losses but not gate drive or switching, so it reads about 3
   points above the transistor runs at 60/60 mA.

.. figure:: timer_law.png

   Mode-control timer: t_D against the sensed load current at the timer, the drawn
   timer's extracted netlist at two currents (points) and the law through them (lines),
   from the model bench of the sign-off run of 19fb11b. The dashed line is the 134 ns that the freewheel
   limit needs at 3.6 V.

.. figure:: trim_codes.png

   Production trim over ten mismatch seeds at each corner: the code picked at 27 C and
   the sense-gain error before and after trim at the corner's own temperature and supply
   (the sign-off run of 3092988, schematic).

.. figure:: timer_layout.png

   The drawn mode-control timer, 111 x 380 um.

Production trim
---------------

The sense gain is trimmed once, at 27 C and 3.3 V, by ``tester/``:

1. TEST is raised and CLK is stopped. The sequencer holds MP on, and SNS carries V_SENSE.
2. 50 mA and then 250 mA are drawn from LX, and SNS is read at each. The gain is the
   difference over 0.2 A.
3. The gain at code 16 gives the code from the sense FET's ratio law (the gain is
   proportional to 84 + code). That code and its neighbour toward 3.0 V/A are measured,
   and the measured code closest to 3.0 V/A is kept, code 16 among the candidates.
4. A reading that is missing, unsettled or in the wrong order stops the trim.

With CLK stopped and with CLK running, the tester picked the same code (13, tt, seed 1,
``make trim-clock``), because the ramp is held in reset in test mode.

Limits
------

- The converter has no soft start and no current limit. A start from discharged rails fails,
  even with VDDL from an always-on 1.2 V source: the inductor current runs away and both
  rails overshoot their 3% band. Every transient here starts with the rails preset.
- The load pairs 60/10 and 10/60 mA settle in the model, but they ask the light rail for
  a CHARGE near the shortest one, so they stay outside the operating range until pulse
  skipping exists.
- In the dead time after MP opens, LX falls to its catch and MP sees up to 4.27 V (ff_hot)
  drain to source for a few ns. Y is held at most 2.34 V by its catch array (sign-off
  run, schematic).
- The freewheel level (the inductor current at the clock edges) has no law of its own;
  the return is exact. It settles at ss_cold before the load steps, but the bench's start
  still moves it at tt and moves the rails at ff_hot over the 2 us before the step.
- At the crossed corners of devices, passives, supply and temperature
  (``doc/crossed_corners.rst``, schematic) every block does its job. The return detector
  ends the core slot up to 9.4 ns early at 105 C and 3.0 V, and the step_core run stops
  its simulation at fast devices with best-case passives, 3.6 V and -40 C.
- The trim step between codes is 1.16 to 1.28% against a 1% aim, and the carry from
  code 15 to 16 is smaller than the law (-0.22 to +0.25% at tt against about -1.2%).
