# cendual

cendual is a single-inductor dual-output buck converter macro on IHP SG13G2. One
2.2 uH inductor feeds a 1.2 V core rail (VO1) and a 1.8 V SRAM and I/O rail (VO2),
each up to 60 mA, from a 3.0 to 3.6 V input. The two rails share the inductor in
time: channel A (core) owns the even periods of the 4 MHz clock and channel B (I/O)
the odd ones. Each period charges the inductor to a peak current set by that
channel's error amplifier, discharges it into the rail, and then freewheels it.

The freewheel time adapts to the load (adaptive pseudo-continuous conduction). A
mode-control timer charges a MIM capacitor with a switched-capacitor reference
current less the sensed load current of the active rail, so the discharge is
allowed to run longer as the load grows. A volt-second return detector on the
Kelvin taps of LX and Y also ends the discharge once the inductor current is back at
its value at the start of the period, or at zero, so that a heavy rail does not hand a
large current to a light one and a slot does not end with reverse current (on the model
the light slots at 10/10 mA and ss_cold still end up to 1.6 mA reverse, see Model). We follow
"4.15 W SIDO Buck Converter with Low Cross Regulation Using Adaptive PCCM Control"
(Lee, Wang, Wang), Sections II-A to II-C, for the timer and the two current sensors.

Every analog block is transistors on the kit's high-voltage devices. The channel
sequencer is SystemVerilog, run in ngspice through d_cosim with Verilator, and goes
through the kit's stock OpenROAD flow. The mode-control timer is drawn
(`layout/timer.py`) and signed off on its extracted netlist. The converter benches use
that netlist with its parallel units merged and its resistor segments joined
(`layout/reduce.py`), which saves 14% of a run. A production tester trims the sense
gain (`tester/`), and a cycle-by-cycle model of both loops takes its parameters from
block simulations at each corner (`model/`). The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 PVIN ──┬──────────────────────────────┐
        │  drv_hsls ──gp──► MP ─┐      │                 ┌─► MA ──► VC1 ─R_SEN─► VO1
        │           ──gn──► MN ─┴─ LX ─┤ L (off chip) ─ Y ┼─► MB ──► VC2 ─R_SEN─► VO2
        │             GND ─►|─ LX      │     Y ─|◄─ VC2  └─► MF ──► GND   (Schottky catches)
        │  isense (sense FET on gp, R_SENSE) ─────────► vsense ◄── ramp     ▲ drv_out
        │                                  │                                │
        │  ea + fb_core ─► V_C1 ─┐         ▼                                │
        │  ea + fb_io   ─► V_C2 ─┴─► pwm_cmp ─► trip, armed ─┐              │
        │                                                     ▼              │
        │  lsense ×2 ─► I_SEN ─► timer ─► tdone ──► lvl_dn ─► seq (SystemVerilog, VDDL)
        │  retdet (lx_k, y_k) ─► ret ─┘                       │
        └── lvl_up ×9 ◄── hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en
 bias: one 10 uA branch per consumer
```

## Blocks

Each block is one flat subcircuit in `cells/`, and `cells/cendual.spice` only wires
them. Sizes come from the gm/ID tables in `sizing/` (`make tables` regenerates
them from ngspice sweeps), and `tests/test_sizing.py` holds every netlist width
equal to its sizing script. Ports are listed in `doc/blocks.rst`.

| Cell | Contents | MOS |
|---|---|---|
| pwr_stage | MP, MN, MA, MB, MF in 50 um fingers, Schottky catch arrays on Y and LX, Kelvin taps, route resistance, pad ESD diodes and 1 nF of PVIN decoupling | 5 |
| drv_hsls | MP and MN drivers with gate-sensed dead time | 30 |
| drv_out | MA, MB and MF drivers, break-before-make at Y | 46 |
| seq | the sequencer in d_cosim behind kit sg13g2 inverters on VDDL | 22 |
| lvl_up | VDDL to PVIN or AVIN, nine instances | 8 |
| lvl_dn | AVIN to VDDL, three instances | 4 |
| isense | sense FET with a 5-bit finger trim, folded-cascode regulating amplifier, R_SENSE, SNS switch | 50 |
| ramp | slope compensation current during CHARGE, reset in TEST | 18 |
| pwm_cmp | V_C mux, comparator with a 0.33 V pedestal from a resistor in its sense-side source, blanking restarted at every clock edge | 26 |
| ea | two-stage Miller amplifier, two instances | 8 |
| fb_core, fb_io | common-centroid divider of 25 kOhm rppd units and type-II network | 0 |
| lsense | R_SEN, R_C and the matching amplifier, two instances | 9 |
| timer | switched-capacitor I_REF, C_DC and the threshold comparator; drawn | 52 |
| retdet | volt-second return detector on lx_k and y_k, zero-current comparator | 43 |
| bias | self-biased rppd and rsil reference with start-up, 100 pF of AVIN decoupling | 16 |

The converter holds 426 MOS devices, 46 of them in 23 kit sg13g2 inverters.

Against the plan, `seq` is a leaf of its own, because the d_cosim device and its
bridges need a subcircuit, and the return detector is a leaf of its own (`retdet`),
so that the drawn timer holds only the timer. `pwr_stage` and `bias` carry things the
plan does not name: pad ESD diodes on LX and Y and on-chip decoupling on PVIN and
AVIN, both added when the simulator stopped on a bond-wire event
(`doc/failures.rst`).

## Results

All converter figures come from the schematic with the drawn timer's extracted
netlist in place (merged by `layout/reduce.py`), from the sign-off run
`signoff run signoff/cendual.toml` of `.ci/run` on a clean clone of commit 3092988, at
the corner named. That run ended SIGNOFF PASS for cendual and for the timer, and a
second one on a clean clone of 9395d8f, which changed only documents and listed rows,
repeated every figure in 44.3 minutes of wall time on the same eight cores. Model
figures come from the model bench of the same run, on that corner's block simulations.
All fourteen converter runs finished their 25 us. `signoff/pending` lists every row
that is not met, with its reason. The efficiency row is taken at 3.3 V at every corner,
and the freewheel row at the corner's own supply.

| Row | Limit | tt | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 105 C) |
|---|---|---|---|---|
| Cross regulation of VO2 over the VO1 step (step_core.xreg_mv_per_ma) | 0.5 mV/mA max | 0.037 | 0.086 | 0.169 |
| Undershoot of VO1 (step_core.undershoot_mv) | 60 mV max | 34.4 | 31.8 | 39.0 |
| Regulation after the VO1 step (step_core.reg_err_pct) | 3% max | 1.73 | 1.55 | 1.94 |
| Cross regulation of VO1 over the VO2 step (step_io.xreg_mv_per_ma) | 0.5 mV/mA max | 0.086 | 0.162 | 0.099 |
| Regulation after the VO2 step (step_io.reg_err_pct) | 3% max | 1.26 | 1.04 | 1.55 |
| VO1 at 30/30 mA (dc.vo1_v) | 1.164 to 1.236 V | 1.2001 | 1.2005 | 1.1996 |
| VO2 at 30/30 mA (dc.vo2_v) | 1.746 to 1.854 V | 1.7999 | 1.8011 | 1.7986 |
| Control current, AVIN and the sense cell's PVIN draws (dc.ictrl_ma) | 0.8 mA max at tt | 0.590 | | |
| Efficiency at 60/60 mA and 3.3 V (full.eff_pct) | 75% min | 89.4 | 89.7 | 87.9 |
| Freewheel share at 60/60 mA (full.fw_pct) | 8% max | 0.29 | 0.86 | 1.24 |
| Sense gain error after trim, 10 seeds (sense.gain_err_pct) | 3% max | 0.60 | 1.05 | 0.43 |
| Least phase margin of the amplifiers' own loops (stab.pm_min_deg) | 45 deg min | 53.8 | 50.5 | 50.7 |
| Least phase margin of the regulation loops (model.pm_min_deg, model) | 45 deg min | 56.7 | 52.3 | 50.1 |
| Start-up settling after AVIN reaches 2.9 V (startup.t_settle_us) | 20 us max | 9.06 | 12.18 | 5.03 |
| Model against transistors, rail DC at 30/30 mA (dc.model_diff_mv) | 10 mV max | 0.08 | 1.09 | 1.41 |
| Sequencer bench failures, RTL and netlist (logic.failures) | 0 | 0 | | |
| Routed sequencer, setup and hold slack at slow and fast with 5% derate (flow) | 0 ns min | 0.789 and 0.178 | | |
| Routed sequencer, routing and DRC violations (flow.violations) | 0 | 0 | | |
| Cross regulation, worse rail (model.xreg_mv_per_ma, model, stretch) | 0.15 mV/mA | 0.083 | 0.125 | 0.083 |
| Efficiency at 60/60 mA, tt (full.eff_pct, stretch) | 85% | 89.4 | | |
| Sense gain at code 16, untrimmed, 10 seeds (sense.gain_err_untrimmed_pct) | reported | -1.0 to +2.2 | +9.7 to +12.7 | -11.2 to -7.8 |
| Load-sense gain error, worst of 10 and 60 mA, 10 seeds (lsense_mismatch.ls_err_pct, stretch) | reported | 2.1 to 38.0 | 14.3 to 34.6 | 3.5 to 58.1 |

The efficiency at ss_cold and ff_hot is taken on their own 3.3 V runs (efficiency_3v3);
at their own supplies the full runs read 89.4% (3.0 V) and 86.9% (3.6 V). The control
current's parts are under Budgets. The logic and flow rows have no process corner; the
flow times its own slow and fast corners. The 13 markers of the kit's whole-chip density
rules on the routed sequencer are printed apart as flow.density_markers and listed in
`signoff/pending`. The load-sense mismatch row runs its ten seeds at every corner: the
largest error over the thirty runs is 58.1%, at 10 mA, where the sensed drop is 2.5 mV;
at 60 mA it reaches +11.9% on the 1.8 V rail at ff_hot (seed 5) and -7.7% on the 1.2 V
rail at ss_cold.

Against the sign-off run of 6cafe48, the pedestal under V_SENSE now comes from a
resistor in the PWM comparator's sense-side source instead of a 250 uA mirror from PVIN
(R28), and the converter decks cap the time step at 2 ns instead of 4. The control
current at tt, with the sense cell's draws counted, falls from 0.883 mA (a development
run of the dc bench before the change) to 0.590 mA, and the efficiency at 60/60 mA and
3.3 V rises by 0.3 to 0.7 points (89.4% at tt against 89.0%). Every other figure moves
by little: cross regulation by at most 0.007 mV/mA, the undershoot by at most 0.4 mV.

The freewheel level (the inductor current at the clock edges) and the rails over the
2 us before the step, from the same run:

| Figure | Aim | step_core tt / ss_cold / ff_hot | step_io tt / ss_cold / ff_hot |
|---|---|---|---|
| Least level after 2 us (level_min_ma) | 0 mA min | 11.7 / 18.4 / 7.8 | 17.3 / 17.3 / 6.0 |
| Level slope, 8 to 10 us (level_slope_ma_per_us) | +-5 mA/us | -0.74 / -0.03 / 0.83 | **-5.64** / -0.68 / 1.93 |
| VO1 slope, 8 to 10 us (vo1_slope_mv_per_us) | +-0.5 mV/us | 0.10 / 0.14 / -0.08 | 0.05 / -0.02 / **0.53** |
| VO2 slope, 8 to 10 us (vo2_slope_mv_per_us) | +-0.5 mV/us | 0.32 / 0.05 / **0.66** | 0.08 / 0.04 / -0.04 |
| Least V_C after 2 us (vc_min_v) | 0.3 V min | 0.53 / 0.51 / 0.53 | 0.54 / 0.54 / 0.54 |

Every figure is met at ss_cold. Three figures miss (bold), each from the bench's
start rather than the regulated state (`doc/failures.rst`, `freewheel_level` in
`signoff/pending`). At tt, step_io's level rises by about 20 mA at 6 to 7 us and falls
back at 5.64 mA/us over 8 to 10 us, likely as the drawn timer's reference loop, which
starts from zero, comes in (not probed yet). At ff_hot the supply's step at time zero
lifts each amplifier's compensation network by about 0.2 V, the amplifier pulls V_C1 to
its low clamp for 0.1 us while its bias starts, and the 29 to 39 kHz loops there are
still bringing the rails back (0.53 and 0.66 mV/us).

`make preset-spread` reran both step benches at ss_cold from two other presets, on the
circuit before the pedestal moved into the comparator (development runs of commit
f10658e, schematic): VC1 and VC2 preset at 1.2 and 1.8 V instead of above the sense
drop, and the inductor preset at 60 mA instead of zero.

| Preset | step_core xreg (mV/mA) | step_io xreg (mV/mA) | level_min_ma (core / io) | vc_min_v (core / io) |
|---|---|---|---|---|
| bench (sign-off run of f10658e) | 0.0849 | 0.1547 | 18.31 / 17.29 | 0.518 / 0.540 |
| VC at the rails | 0.1040 | 0.1668 | 17.10 / 16.25 | 0.528 / 0.555 |
| inductor at 60 mA | 0.0843 | 0.1580 | 18.22 / 17.34 | 0.518 / 0.537 |

The cross-regulation figures spread by 0.0197 and 0.0121 mV/mA, 3.9% and 2.4% of the
row's 0.5 mV/mA (0.0125 and 0.0083 with the old start, 0.135 in the corners landing).
Every level figure of the two other presets is met at ss_cold too (level slopes -1.02 to
+0.41 mA/us, rails -0.20 to +0.36 mV/us before the step).

`doc/step_core_tt.png` shows both rails and both V_C in the step_core run at tt of
the sign-off run of 3092988.

The step and full benches also print the rail slopes over the last 4 us, the least
V_C of each channel, the inductor current at each slot's start and end, the shortest
CHARGE, the CHARGE pulses against the clock edges, the extremes of Y and LX and the
peak drain-source and gate-drain voltage of each switch.

All 96 clock edges gave one CHARGE in every run. The catch arrays hold Y at most 2.34 V
(full at ss_cold) and LX at least -0.55 V. MP sees up to 3.98 V drain to source at tt and
4.27 V at ff_hot for a few ns when LX falls below ground in the dead time after MP opens,
and its gate-drain voltage reaches 4.22 V at ff_hot (R8). MB's gate-drain voltage reaches
4.02 V at ff_hot, from gb above PVIN while Y sits at its catch. Every other switch stays
at or below the input.

### Timer, drawn and extracted

`signoff run signoff/timer.toml` signs the timer off on its own: zero DRC errors in
the kit's KLayout deck, an LVS match, and t_D at the 60 mA sense current (7.5 uA) of
208.1 to 242.2 ns over five mismatch seeds at tt on Magic's extracted netlist, against
the 134 ns floor (the `.ci/run` above), and 208.1 to 256.8 ns over 20 seeds (a
development run of the same bench). The cell is 111 x 380 um with 1.41 pF of
extracted wiring. A 5 MOhm rhigh serpentine from the switched-capacitor node to ground gives
that node a DC path, so every operating point converges. Its bench
feeds the timer from the bias cell and the sequencer's level shifters, which the deck
includes as schematic fixtures. C_SC, its twin and C_DC sit in one 9 x 9
common-centroid array of 7.43 um units with a ring of dummies, and the I_REF mirror
is interdigitated with a dummy at each end (`doc/timer_layout.png`). Two planted
faults are caught: the copy mirror drawn at 32 fingers against 20 (timer row,
t_D near 83 ns) and every MIM drawn with its plates swapped (LVS).

The timer law t_D = (C_DC/C_SC)·T/(1 − I_SEN/I_REF) was settled on the first, lossless
form of the model: C_SC = 5 pF, C_DC = 1.6 pF (t_D(0) = 80 ns) and 7.5 uA of I_SEN at
60 mA, 213 ns nominal. The drawn C_DC is 17 unit capacitors, 1.408 pF, because the
threshold comparator's delay and the node's own capacitance add to the plain law
(`sizing/timer.py`). C_SC and its twin are 16 units each in the same array.

### Stability, start-up and mismatch

The stab bench breaks each feedback amplifier's loop in place: the two error
amplifiers with Tian's probe at their inputs, the isense regulating loop (50, 150
and 300 mA), both lsense loops (10 and 60 mA) and the timer's I_REF loop with the
switched capacitor shown by its mean conductance. The other loops use Blackman's
impedance formula on a held twin of the cell at the same operating point, which read
within 3.4 degrees of Tian's probe on probed copies of the cells. The startup bench
ramps AVIN in 1 us and in 100 us and times every bias branch and the timer's
reference to within 5% of its final current.

| Loop (stab bench, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Error amplifier, core | 92.0 deg at 262 kHz | 91.6 deg at 221 kHz | 92.6 deg at 341 kHz |
| Error amplifier, I/O | 93.0 deg at 174 kHz | 92.3 deg at 143 kHz | 93.9 deg at 231 kHz |
| isense at 300 mA | 62.5 deg at 96 MHz | 57.9 deg at 116 MHz | 65.8 deg at 78 MHz |
| lsense, I/O rail, 60 mA | 53.8 deg at 6.6 MHz | 50.5 deg at 7.3 MHz | 58.0 deg at 5.6 MHz |
| Timer I_REF loop | 70.3 deg at 95 kHz | 81.1 deg at 45 kHz | 50.7 deg at 190 kHz |
| Start-up, 1 us and 100 us ramps | 9.06 and 0 us | 12.18 and 0 us | 5.03 and 1.60 us |

The figures come from the sign-off run above. The least margin is the I/O lsense loop
at 60 mA at tt and ss_cold and the timer's reference loop at ff_hot, whose integrating
capacitor went from 1.5 to 3 pF for it. The timer's reference loop also sets the
start-up time at every corner; every bias branch settles within 0.05 us.

`make mismatch` runs the error amplifiers with their dividers in a closed DC loop over
10 seeds at each corner. With the common-centroid rppd dividers the DC error of the
rails is 0.19% (VO1) and 0.23% (VO2) sigma at tt, -0.33 to +0.49% at worst (the
sign-off run, whose stretch row rail_mismatch takes the tt seeds), 0.19 and 0.23% at
ss_cold and 0.21 and 0.25% at ff_hot (a development run of `make mismatch`). The
amplifier offsets are 1.1 to 1.4 mV sigma against 1.8 mV (schematic).

## Model

`model/cendual_model.py` is a cycle-by-cycle model of both channels and both regulation
loops. Each slot is a chain of inductor segments, L di/dt = V - R i, with the switch,
route and DCR resistance of the path that is on:

- the dead times at the clock edge, LX on its catch until MP is on and Y on its catch
  (into VC2) until the channel's switch is on;
- CHARGE until G0 i + V_PED + S t reaches V_C, counted from the sel edge that starts the
  blanking, late by the comparator delay and by a trip lag that grows with the current at
  the clock edge, plus the path to MP's gate (lvl_dn, the sequencer, lvl_up, the driver);
- DISCHARGE until the timer, t_D = K / (I_REF - I_SEN), the return below the current at
  the start of CHARGE by the detector's leak, the zero-current floor, each late by its
  measured delay, or the clock edge;
- the Y dead time into VC2, then FREEWHEEL through MN and MF.

Each rail is a linear network stepped exactly over a period (matrix exponential): the
4.7 uF with its ESR, R_SEN, the 100 nF at VO, the divider, the type-II network and a
two-pole error amplifier with its clamps. I_SEN comes from the current in R_SEN through the
load-sense gain. The loop gain of each channel is taken from the pair map linearised about
the steady state, with that channel's comparator fed from outside; the other loop stays
closed, so both loops and the freewheel level are in it.

Every parameter comes from block simulations at the corner (`model/blocks.py`, decks in
`model/decks/`), run by the model bench through the signoff header and netlist: the sense
gain (isense with MP), the ramp slope, the pedestal (the comparator's trip point against
V_C), blanking and comparator delay (pwm_cmp), the lvl_dn, lvl_up and driver delays, the trip lag of the whole CHARGE path
from 10 and 150 mA at the clock edge (`model/decks/charge.sp`), the error amplifier's
gain, poles, offset and swing, the dividers and the 1.2 V rail's type-II network (used
for both rails), t_D of the drawn timer at 0 and 7.5 uA on the bias cell, the five switch
resistances, R_SEN and the load-sense gain, and the return detector's timing after its
target and after zero. The detector's leak and input shift are resistor ratios taken from
its sizing (`sizing/retdet.py`); the leak is zero in the circuit now.

| Parameter (block simulation) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sense gain and pedestal | 3.00 V/A, 0.329 V | 3.32 V/A, 0.296 V | 2.70 V/A, 0.385 V |
| Ramp slope at the comparator | 1.35 V/us | 1.23 V/us | 1.75 V/us |
| Blanking, comparator delay | 10.4, 5.5 ns | 12.2, 6.2 ns | 8.9, 4.5 ns |
| Trip lag from 10 and 150 mA, core / I/O | 1.1 to 3.2 / 0.1 to 2.7 ns | 5.2 to 9.0 / 5.3 to 10.2 ns | 0.6 to 1.9 / -0.3 to 1.4 ns |
| lvl_dn, lvl_up, MP off | 0.19, 0.84, 2.23 ns | 0.22, 0.92, 2.20 ns | 0.16, 0.80, 2.38 ns |
| Error amplifier: gain, poles | 109 k, 50 Hz, 6.7 MHz | 129 k, 40 Hz, 6.3 MHz | 84 k, 72 Hz, 7.2 MHz |
| Rz, Cz, Cp | 0.54 MOhm, 31.3 pF, 0.36 pF | 0.79 MOhm, 34.4 pF, 0.40 pF | 0.34 MOhm, 28.2 pF, 0.33 pF |
| t_D at 0 and at the 60 mA current (drawn timer) | 84.5, 230.5 ns | 82.7, 204.9 ns | 85.7, 286.7 ns |
| MP, MN, MA, MB, MF with route | 0.36, 0.24, 0.32, 0.44, 0.46 Ohm | 0.45, 0.22, 0.37, 0.46, 0.41 Ohm | 0.32, 0.27, 0.32, 0.43, 0.52 Ohm |
| Return detector late by (core, I/O) | 0.0, 3.0 ns | 0.1, 2.6 ns | 0.0, 3.1 ns |
| Zero-current floor late by (core, I/O) | -10.2, -7.4 ns | -6.3, +1.1 ns | -16.2, -15.4 ns |
| Loop margin, core and I/O (model) | 61.2 deg at 47 kHz, 56.7 deg at 39 kHz | 56.6 deg at 56 kHz, 52.3 deg at 46 kHz | 56.3 deg at 39 kHz, 50.1 deg at 29 kHz |

The regulation loops were compensated again on the model. At the first crossover of
100 kHz the error amplifier's gain-bandwidth of about 6 MHz was close to the type-II
network's noise gain (55 on the 1.2 V rail, 82 on the 1.8 V rail), and the loops kept 20
to 36 degrees. With the crossover at 40 kHz (Rz 0.45 MOhm, Cz 31 pF, zero at 11 kHz) they
keep 50.1 to 61.2 degrees over the corners, and the amplifiers' own loops in the stab
bench 92 to 94 degrees. The model then gives 0.033 to 0.125 mV/mA of cross regulation (the
stretch row). A planted fault that draws the 1.2 V rail's Cz at the old 7 pF reads
26.9 degrees at tt.

The model bench prints the least phase margin (loop_stability) and the cross regulation
over both load steps (the stretch row). The dc bench runs the transistor deck, the same
block simulations and the model at 30/30 mA, and prints model_diff_mv and, slot by slot
against the transistor run, the model's error in the change of the inductor current over
one slot (`model/slots.py`, also `make model-slots`).

Slot by slot, against the step_core and step_io runs of the corners sign-off (schematic)
at tt and ss_cold with V_C read at the trip (`model/slots.py --control trip`, on model
parameters from development runs of the model bench at those corners), the model's change of
the level over one slot is within 0.4 to 2.7 mA on average for returned slots and 0.1 to
2.9 mA for clock-ended slots (5.8 mA for I/O slots at ss_cold in step_io), and its CHARGE
within -0.3 to +3.1 ns of LX. Slots that the floor or the timer ends, and slots that start
with reverse current at ss_cold, are off by 3 to 16 mA: the floor's timing in the
converter depends on how soon after CHARGE the current crosses zero, which the retdet deck
does not vary, and the converter's t_D wanders from 90 to 150 ns at 30 mA while its
reference loop settles. The freewheel level's law needs the per-slot error below about
0.3 mA (R23).

`model/level.py` (`make model`) runs each load pair from 10/10 to 60/60 mA at 3.0, 3.3
and 3.6 V on each corner's block simulations, from level presets of 0 and 150 mA with
V_C at its steady value and from V_C presets 0.2 V off, and prints the settling time, the
least level and the least V_C, with the freewheel at 60/60 mA, 3.6 V and the load-sense
gain 10% and 11.9% high (1.2%, against the 8% row). `--set NAME=VALUE` runs it with a
parameter replaced, which is how a candidate law is judged on the same block
simulations. The dead times now stop a falling current at zero on the catch diodes, and
send a reverse current onto the diodes to PVIN and ground, where it decays to zero: the
model had driven it through the catches backwards, and at 10/10 mA and ss_cold the level
had sat at -3.8 mA for that reason.

On the parameters that the model bench of the sign-off run wrote (model, run again with
`model/level.py --params`):

| Law (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Exact return (the circuit): pairs and supplies that settle within 5 us, never below zero, V_C at least 0.4 V | 22 of 27 | 18 of 27 | 25 of 27 |
| MF at 2.0 Ohm (`--set r_mf=2.0`) | 27 of 27 | 25 of 27 | 27 of 27 |

With the exact return the misses are settling times of 5.25 to 7.25 us at 30/10, 30/30 and
60/60 mA (10/30 mA at ff_hot), and at ss_cold a least level of -1.6 mA at 10/10 mA.
The level of a returned slot only falls by the freewheel's loss, R/L over each FREEWHEEL,
so a larger freewheel resistance is a leak in proportion to the level itself, with no
measurement and no floor needed: MF at 2.0 Ohm instead of 0.46 settles every pair at tt
and ff_hot, and leaves at ss_cold only 10/10 mA at 3.0 and 3.3 V (least level -1.5 and
-0.9 mA, from the I/O slot's return 2.6 ns and floor 1.1 ns late there). With the
pedestal in the comparator, the pair 10/60 mA at ss_cold now settles with V_C1 at 0.56 V
or more; on the earlier parameters (sign-off run of f10658e) V_C1 fell to 0.27 and 0.01 V
there. MF at 2.0 Ohm cost at most 0.15 points of modelled efficiency on those earlier
parameters (60/60, 30/30 and 10/10 mA), and the freewheel at 60/60 mA, 3.6 V and the
load-sense gain 10% high stays at 1.22 to 1.23%. It is the law chosen on the model for the
circuit; the circuit does not carry it yet (`signoff/pending`). From a V_C preset 0.2 V off
the 40 kHz loops take 13 us or more to come within 10 mV under either law, so the
converter benches start V_C at the model's steady state for their loads (`make presets`,
typical corner at 3.3 V); at ss_cold and ff_hot those presets are 0.03 to 0.07 V off the
corner's own steady value.

Records that CI cannot afford come from the model on the block simulations of each corner
(`make model-records`): the load plane from 10/10 to 60/60 mA at 3.3 V with the rails,
efficiency, freewheel share and how each slot ends, a 3.0 to 3.6 V line step and back in
1 us, and 100 us after each load step at 3.0 and 3.3 V. The model's efficiency leaves out
gate drive and switching, so its curve is a bound. `make model` also prints the margin
table of the load pairs over supply and a 10% spread of the timer and the load-sense gain
on the model's own design values.

## Production trim

`tester/` holds the trim procedure as a production tester runs it. With TEST high and CLK
stopped, MP is on and SNS carries V_SENSE. 50 and 250 mA are drawn from LX and SNS is
read at each, so the gain is the difference over 0.2 A. The code follows from the gain at
code 16 and the ratio law (gain proportional to 84 + code), and that code and its
neighbour toward 3.0 V/A are measured; the measured code nearest to 3.0 V/A is kept, code
16 among the candidates, because the carry from 15 to 16 does not follow the law. A
missing, garbled, unsettled or swapped reading stops the trim. `tester/procedure.py` works
on readings only and has its own tests; `tester/instrument.py` drives one ngspice session
for each sample, with `alterparam` and `reset` for the codes and the supply and
`option temp` for the temperature. The sense bench trims at 27 C and 3.3 V and then
measures at the corner's own temperature and supply.

In the sign-off run the trimmed error is at most 0.60% at tt (codes 13 to 17), 1.05% at
ss_cold (codes 5 to 7) and 0.43% at ff_hot (codes 24 to 28) over ten seeds, from
untrimmed errors of -1.0 to +2.2%, +9.7 to +12.7% and -11.2 to -7.8%. Codes 0 and 31 move
the gain by -16.6 to -16.0% and +16.0 to +16.5%. A sample takes 44 to 139 s of CPU, 4 to
8 readings of about 1.2 us each. `make trim-clock` picked code 13 with CLK stopped and
with CLK running (tt, seed 1, a development run on the circuit of 3092988; the trimmed
gain errors agree within 0.00001%), because the ramp is held in reset in test mode
(R5). `doc/trim_codes.png` plots the sign-off run's samples
(`doc/plot_trim.py`, which `make trim-plot` runs after the bench).

## Sequencer

`logic/tb_cendual_seq.sv` runs the RTL and the netlist from the flow's own synthesis step
on the kit's cell models against `logic/cendual_seq_model.sv`, a reference model written
from the sequencer's rules, 20 ps after every input change. It holds the R4 cases (a trip
held across the edge and through a period gives one minimum-width CHARGE; tdone from 2 ns
before to 2 ns after the edge; no trip; no tdone), test mode, a reset in mid-period, a reset
held from time zero, and three seeded random runs of 200 us, and counts every mismatch, any
X or Z output and any extra hs_on pulse. `logic/flow.py` runs the stock
OpenROAD-flow-scripts on ihp-sg13g2 with CORNERS = slow fast, 5% derates and the platform's
metal fill, with `logic/cendual_seq.sdc` declaring clk, trip, armed and tdone as 4 MHz
clocks and bounding the paths between them to 2 ns.

In the sign-off run the bench counts no failure, and the routed block (170 x 170 um)
has 0.789 ns of setup slack (tripped_b to sw_b, slow corner), 0.178 ns of hold slack
(early_b, fast corner) and no routing, antenna, placement or DRC violation. The flow takes
about 3 minutes on 8 cores and 2.5 minutes pinned to 2. The bench found two faults in the
sequencer, now mended (`doc/failures.rst`), and catches the planted one that drops the
armed gate from the trip path.

## Simulation settings

The converter decks run trapezoidal integration with `xtrtol=2` and `gmin=1e-10`.
ngspice drops trtol to 1 when XSPICE devices are present. Restoring 7 halved the
points, but on a set of twelve 5 us runs it let four of them stop with "timestep too
small" at dead-time and clock-edge events, where `xtrtol=2` and `xtrtol=1` stopped
none; gear with loose tolerances was cheaper and still stopped (`doc/failures.rst`
has the comparison and the figures of both settings). The sense bench runs with
`xtrtol=2` too: with 7, two of its thirty samples stopped in the catch arrays.
The converter decks and the tester cap the time step at 2 ns. With the comparator's
pedestal in its input pair, a 4 ns cap let a step carry the comparator through its
threshold, and runs stopped there (step_core at tt at 12.46 us, both full runs at
ss_cold); the tester's 10 ns cap stopped 3 of 30 sense samples. The figures of runs
that finish with either cap agree (`doc/failures.rst`).

## Budgets

- MOS devices: 426 against a plan of 300. The level shifters (nine lvl_up and three
  lvl_dn, 84 MOS, one per signal and domain), the drivers' gate sensing and
  break-before-make logic (76), the sense amplifier with its trim switches (50), the timer (52) and the return detector with its zero-current stage
  (43) keep it over.
- Time points and CPU of the converter runs, from ngspice's own counts (points, and
  the transient analysis time as CPU) in the run of `.ci/run` on a clean clone of
  3092988 with an empty HOME on this host (eight cores, up to eight runs at once), which
  ended SIGNOFF PASS for both the timer and cendual in 48.9 minutes of wall time:

  | Bench | Corner | CPU (s) | Accepted points | Rejected points |
  |---|---|---|---|---|
  | step_core | tt / ss_cold / ff_hot | 1088 / 1083 / 1121 | 66,476 / 65,452 / 68,604 | 26,212 / 25,830 / 27,524 |
  | step_io | tt / ss_cold / ff_hot | 1106 / 1087 / 1113 | 68,313 / 65,481 / 69,765 | 27,170 / 25,789 / 28,191 |
  | dc | tt / ss_cold / ff_hot | 1186 / 1116 / 1218 | 71,395 / 66,492 / 72,153 | 28,667 / 26,067 / 29,139 |
  | full | tt / ss_cold / ff_hot | 1025 / 1085 / 1065 | 61,653 / 62,168 / 65,050 | 23,371 / 23,728 / 25,208 |
  | full at 3.3 V | ss_cold / ff_hot | 1040 / 1026 | 61,468 / 61,711 | 23,067 / 23,678 |

  Each run takes 84,535 to 101,292 points against the 40,000 of the budget, about 10%
  more than with the 4 ns step cap of the run of 6cafe48 (76,900 to 92,721), and 28% of
  them are rejected. The fourteen converter runs took 256 CPU-minutes. The run of 6cafe48
  took 433 CPU-minutes and 78.5 minutes of wall time on an eight-core host, and the run of
  f10658e, point for point the same as 6cafe48's, 608 CPU-minutes and 108.9 minutes: the
  CPU a point costs has moved by a factor of two between these runs, which is why the
  budget is a count (`signoff/pending`). The model's block simulations (with the four
  CHARGE-path runs) add a few minutes a corner in the model and dc benches. A switching
  event (clock edge, trip, end of DISCHARGE) costs about 200 accepted points at 10 to
  60 ps, six of them a 500 ns pair of slots, against about 80 points for the rest of the
  pair, and each point about 3.7 iterations. The load of the PSP models takes about 83%
  of a run. KLU, a looser chgtol or reltol and `xtrtol=1` each stopped converter runs
  (`doc/failures.rst`).
- Control current at 30/30 mA: 0.590 mA at tt (dc), against the 0.8 mA limit: the AVIN
  pin draws 0.521 mA and the sense cell 0.069 mA from PVIN and its Kelvin tap. The same
  sum is 0.518 mA at ss_cold and 0.719 mA at ff_hot (AVIN 0.443 and 0.649 mA).

## Known limits

- The converter has no soft start and no current limit. A start from discharged rails fails,
  even with VDDL from an always-on 1.2 V source: the inductor current runs away and both
  rails overshoot their 3% band. Every transient here starts with the rails preset.
- The dead-time excursions of LX stress MP up to 4.27 V drain to source for a few ns
  at ff_hot (R8).
- The freewheel level has no law of its own in the circuit; the return is exact. In
  the step benches it meets every level figure at ss_cold now, but the bench's start
  still moves the level at tt (at 6 to 7 us, likely the drawn timer's reference loop)
  and the rails at ff_hot (the supply's step kicks the compensation networks at time
  zero) over the 2 us before the step (`doc/failures.rst`, `signoff/pending`). The law
  chosen on the model, MF at 2.0 Ohm, is not in the circuit yet. A 10% leaky return ran
  away below zero once V_C fell under the comparator's floor, and was taken back.
- The converter runs finish, but they stand close to "timestep too small": with the
  timer as a schematic, or with KLU, dc or step_core at tt stopped, and the timer with
  a 12 uA dummy stopped step_core at ff_hot (`doc/failures.rst`).
- At the crossed corners every block does its job (`make crossed`,
  `doc/crossed_corners.rst`). The LX dead time reaches 4.97 ns at ss_wcs_hot_low, the
  return detector ends the core slot up to 9.4 ns early at the hot crossings with the
  3.0 V supply, and the timer's schematic stops its own bench at tt, where the
  extracted timer finishes it. step_core meets its rows at ss_wcs_hot_low and
  ff_wcs_cold but stops at 4.39 us at ff_bcs_cold_high (`signoff/pending`). The ramp
  slope follows the bias current, so at ss_cold it is 0.73 of half rail B's sensed
  falling slope. The timer's dummy source for the unselected sense input gives 0.8
  times the bias branch, too little when the bias cell runs 20% low at ss_cold, and a
  12 uA one stopped a converter run (`doc/failures.rst`).
- The return detector's zero-current stage fires up to 16.2 ns before the zero
  crossing at ff_hot and 1.1 ns after it at ss_cold for the I/O slot on the bias cell
  (model bench), and later when the crossing comes sooner than 25 ns after CHARGE.
- t_D at the 60 mA sense current on the bias cell is 286.7 ns at ff_hot, longer than
  the period, so only the return or the clock ends a 60 mA slot there (model bench).
- The model reproduces returned and clock-ended slots within 3 mA but not the floor's
  timing soon after CHARGE or slots that start with reverse current, and it reads the
  1.2 V rail's type-II network for both rails. The converter benches start every corner
  from the typical corner's steady V_C, 0.03 to 0.07 V off at ss_cold and ff_hot.
- The load-sense gain at 60 mA reaches +11.9% on one of ten mismatch seeds at ff_hot,
  beyond the plan's 10% (the lsense_mismatch bench).
- The sense-gain trim step from code 16 to 17 is 1.16 to 1.28% over the three corners
  and ten seeds of the sense bench, against a target of 1%, and the carry from code 15
  to 16 is smaller than the ratio law. The untrimmed gain follows the rppd corner,
  inside the +-16% trim range.
- The routed sequencer alone does not meet the kit's whole-chip density rules (13
  markers), which the macro's fill must meet.

## Use

On a fresh machine (after `.ci/run`, or `pip install pytest numpy matplotlib` for
`python3` and `pip install gdstk` for the Python that has the klayout module, named by
`PYTHON_EXE`):

    make sim            # the typical-corner step_core run, its figures and doc/step_core_tt.png
    make layout         # build/layout/timer.gds from layout/timer.py (make layout-plot: the PNG)
    make mismatch       # dividers and error amplifiers over 10 seeds at each corner
    make model          # the margin table on the model's own values, then the level's
                        # settling table on each corner's block simulations
    make preset-spread  # step_core and step_io at ss_cold from two other presets
    make presets        # the benches' starting V_C: the model's steady state at their loads
    make model-records  # the model on each corner's block simulations: load plane, line
                        # and long load steps, doc/efficiency_model.png, doc/timer_law.png
    make model-slots WAVES=.../waves.txt CORNER=ss_cold   # the model slot by slot against a run
    make crossed        # every block bench at the locked corners and seven crossings
    make trim-clock     # the trim code with CLK stopped and running, tt, seed 1
    make trim-plot      # the sense bench at three corners over 10 seeds, doc/trim_codes.png
    make flow           # the sequencer through OpenROAD-flow-scripts
    make test           # what CI runs

`make test` builds the sequencer's shared object from source, runs the sequencer's
bench (the RTL and the flow's synthesised netlist against the reference model) and the
unit tests, draws the timer, and then runs `signoff run signoff/timer.toml` and
`signoff run signoff/cendual.toml`.

`signoff` is a tool that this project needs and does not contain. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending` with its reason.
