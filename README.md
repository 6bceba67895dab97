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
large current to a light one and a slot does not end with reverse current (at ss_cold
some light slots still do, see Known limits). We follow
"4.15 W SIDO Buck Converter with Low Cross Regulation Using Adaptive PCCM Control"
(Lee, Wang, Wang), Sections II-A to II-C, for the timer and the two current sensors.

Every analog block is transistors on the kit's high-voltage devices. The channel
sequencer is SystemVerilog, run in ngspice through d_cosim with Verilator. The
mode-control timer is drawn (`layout/timer.py`) and signed off on its extracted
netlist. The converter benches use that netlist with its parallel units merged and
its resistor segments joined (`layout/reduce.py`), which saves 14% of a run.

## Block diagram

```
 PVIN ──┬──────────────────────────────┐
        │  drv_hsls ──gp──► MP ─┐      │                 ┌─► MA ──► VC1 ─R_SEN─► VO1
        │           ──gn──► MN ─┴─ LX ─┤ L (off chip) ─ Y ┼─► MB ──► VC2 ─R_SEN─► VO2
        │             GND ─►|─ LX      │     Y ─|◄─ VC2  └─► MF ──► GND   (Schottky catches)
        │  isense (sense FET on gp, 0.3 V pedestal) ──► vsense ◄── ramp     ▲ drv_out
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
| isense | sense FET with a 5-bit finger trim, folded-cascode regulating amplifier, R_SENSE on a 0.3 V pedestal, SNS switch | 53 |
| ramp | slope compensation current during CHARGE, reset in TEST | 18 |
| pwm_cmp | V_C mux, comparator, blanking restarted at every clock edge | 26 |
| ea | two-stage Miller amplifier, two instances | 8 |
| fb_core, fb_io | common-centroid divider of 25 kOhm rppd units and type-II network | 0 |
| lsense | R_SEN, R_C and the matching amplifier, two instances | 9 |
| timer | switched-capacitor I_REF, C_DC and the threshold comparator; drawn | 52 |
| retdet | volt-second return detector on lx_k and y_k, zero-current comparator | 43 |
| bias | self-biased rppd and rsil reference with start-up, 100 pF of AVIN decoupling | 16 |

The converter holds 429 MOS devices, 46 of them in 23 kit sg13g2 inverters.

Against the plan, `seq` is a leaf of its own, because the d_cosim device and its
bridges need a subcircuit, and the return detector is a leaf of its own (`retdet`),
so that the drawn timer holds only the timer. `pwr_stage` and `bias` carry things the
plan does not name: pad ESD diodes on LX and Y and on-chip decoupling on PVIN and
AVIN, both added when the simulator stopped on a bond-wire event
(`doc/failures.rst`).

## Results

All converter figures come from the schematic with the drawn timer's extracted
netlist in place (merged by `layout/reduce.py`), from the sign-off run
`signoff run signoff/cendual.toml` of `.ci/run` on a clean clone of commit df854a8,
at the corner named, and the `.ci/run` of d0b1b52 repeated every figure to the last
digit. The cells and benches of df854a8 are the submitted ones, and the later
commits change only the documents and the code layout of `layout/reduce.py`, whose
output is the same byte for byte. All fifteen converter runs finished their 25 us.
`signoff/pending` lists every row that is not met, with its reason. The efficiency row
is taken at 3.3 V at every corner, and the freewheel row at the corner's own supply.

| Row | Limit | tt | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 105 C) |
|---|---|---|---|---|
| Cross regulation of VO2 over the VO1 step (step_core.xreg_mv_per_ma) | 0.5 mV/mA max | 0.137 | 0.375 | 0.098 |
| Undershoot of VO1 (step_core.undershoot_mv) | 60 mV max | 31.4 | 44.1 | 30.8 |
| Regulation after the VO1 step (step_core.reg_err_pct) | 3% max | 0.37 | 0.60 | 0.14 |
| Cross regulation of VO1 over the VO2 step (step_io.xreg_mv_per_ma) | 0.5 mV/mA max | 0.167 | 0.285 | 0.109 |
| Regulation after the VO2 step (step_io.reg_err_pct) | 3% max | 0.36 | 0.38 | 0.33 |
| VO1 at 30/30 mA (dc.vo1_v) | 1.164 to 1.236 V | 1.1998 | 1.1993 | 1.2000 |
| VO2 at 30/30 mA (dc.vo2_v) | 1.746 to 1.854 V | 1.7999 | 1.8006 | 1.8001 |
| Control current from AVIN (dc.ictrl_ma) | 0.8 mA max at tt | 0.499 | 0.419 | 0.622 |
| Efficiency at 60/60 mA and 3.3 V (full.eff_pct) | 75% min | 88.4 | 89.0 | 87.8 |
| Freewheel share at 60/60 mA (full.fw_pct) | 8% max | 1.00 | 2.38 | 1.48 |
| Least loop phase margin (stab.pm_min_deg) | 45 deg min | 53.8 | 50.5 | 50.7 |
| Start-up settling after AVIN reaches 2.9 V (startup.t_settle_us) | 20 us max | 9.06 | 12.18 | 5.03 |
| Sense gain at code 16, untrimmed, 10 seeds (sense.gain_err_untrimmed_pct) | reported | -1.4 to +1.9 | +9.4 to +12.3 | -11.7 to -7.9 |
| Step from trim code 16 to 17, 10 seeds (sense.gain_step_pct) | 1% target | 1.22 to 1.25 | 1.25 to 1.28 | 1.16 to 1.20 |

Before the steps the rails are not settled at ss_cold: over 8 to 10 us VO2 falls
6.8 mV/us in step_core and VO1 3.6 mV/us in step_io (1.5 mV/us or less at tt and
ff_hot), and V_C1 falls to 0.13 V and V_C2 to 0.02 V there, below the comparator's
0.2 V floor. The cross-regulation figures at ss_cold therefore depend on how the run
starts. With VC preset at 1.2 and 1.8 V instead of above the sense resistor's drop,
step_core at ss_cold read 0.510 mV/mA (`freewheel_level` in `signoff/pending`,
`doc/failures.rst`).

`doc/step_core_tt.png` shows both rails and both V_C in the step_core run at tt of
that sign-off run.

The step and full benches also print the rail slopes over the last 4 us (and the step
benches over the 2 us before the step), the least
V_C of each channel, the inductor current at each slot's start and end, the shortest
CHARGE, the CHARGE pulses against the clock edges, the extremes of Y and LX and the
peak drain-source and gate-drain voltage of each switch.

All 96 clock edges gave one CHARGE in every run. The catch arrays hold Y at most
2.43 V (step_io at ss_cold) and LX at least -0.63 V. MP sees up to 4.07 V drain to
source at tt and 4.33 V at ff_hot for a few ns when LX falls below ground in the
dead time after MP opens, and its gate-drain voltage reaches 4.27 V at ff_hot (R8).
At ss_cold LX also rose to 4.01 V and Y fell to -0.94 V in step_core, in slots that
ended with reverse current before the step (`freewheel_level` in `signoff/pending`).
MB's gate-drain voltage reaches 3.98 V at ff_hot, from gb above PVIN while Y sits at
its catch. Every other switch stays at or below the input.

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
| Error amplifier, core | 98.8 deg at 106 kHz | 96.9 deg at 86 kHz | 101.5 deg at 141 kHz |
| Error amplifier, I/O | 103.3 deg at 70 kHz | 100.3 deg at 57 kHz | 107.3 deg at 93 kHz |
| isense at 300 mA | 62.9 deg at 96 MHz | 58.5 deg at 116 MHz | 66.1 deg at 78 MHz |
| lsense, I/O rail, 60 mA | 53.8 deg at 6.6 MHz | 50.5 deg at 7.3 MHz | 58.1 deg at 5.6 MHz |
| Timer I_REF loop | 70.3 deg at 95 kHz | 81.1 deg at 45 kHz | 50.8 deg at 189 kHz |
| Start-up, 1 us and 100 us ramps | 9.08 and 0 us | 12.24 and 0 us | 5.05 and 1.60 us |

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

## Timer law

`model/cendual_model.py` is a lossless cycle-by-cycle model of both channels with the
timer law t_D = (C_DC/C_SC)·T/(1 − I_SEN/I_REF), the peak-current trip with its ramp,
the return rule and a shortest CHARGE of 18 ns. Only the freewheel keeps a loss
(L/R = 4 us), so that the start current can fall again. `make model` prints, for the
load pairs 10/30, 30/10, 30/30, 60/30, 30/60 and 60/60 mA at 3.0, 3.3 and 3.6 V with
C_SC and the load-sense gain each moved by 10%, the light rail's charge at the
shortest CHARGE against its load, the least inductor current and the freewheel
share. From it we chose C_SC = 5 pF, C_DC = 1.6 pF (t_D(0) = 80 ns) and 7.5 uA of
I_SEN at 60 mA, which gives t_D(60 mA) = 213 ns nominal and at least 149 ns across
the spread. Every pair settles with margin (the light rail's charge at the shortest
CHARGE is at most 0.43 of its load), and the freewheel at 60/60 mA is at most 1.6%.
The pairs 60/10 and 10/60 (`--listed`) also settle in the model but stay a listed
limit until pulse skipping exists. The model takes a 0.3 V pedestal under V_SENSE,
which `isense` now has.

The drawn C_DC is 17 unit capacitors, 1.408 pF, because the threshold comparator's
delay and the node's own capacitance add to the plain law (`sizing/timer.py`). C_SC
and its twin are 16 units each in the same common-centroid array.

## Simulation settings

The converter decks run trapezoidal integration with `xtrtol=2` and `gmin=1e-10`.
ngspice drops trtol to 1 when XSPICE devices are present. Restoring 7 halved the
points, but on a set of twelve 5 us runs it let four of them stop with "timestep too
small" at dead-time and clock-edge events, where `xtrtol=2` and `xtrtol=1` stopped
none; gear with loose tolerances was cheaper and still stopped (`doc/failures.rst`
has the comparison and the figures of both settings).

## Budgets

- MOS devices: 429 against a plan of 300. The level shifters (nine lvl_up and three
  lvl_dn, 84 MOS, one per signal and domain), the drivers' gate sensing and
  break-before-make logic (76), the sense amplifier with its trim switches and
  pedestal (53), the timer (52) and the return detector with its zero-current stage
  (43) keep it over.
- CPU time of the converter runs, from ngspice's own transient time in the `.ci/run`
  of d0b1b52 (the same cells and benches as df854a8, and the same figures to the last
  digit), with up to eight runs sharing eight cores and nothing else running:

  | Bench | Corner | CPU (s) | Accepted points | Rejected points |
  |---|---|---|---|---|
  | step_core | tt / ss_cold / ff_hot | 951 / 1011 / 941 | 59,833 / 62,135 / 60,179 | 24,397 / 26,046 / 24,564 |
  | step_io | tt / ss_cold / ff_hot | 995 / 1019 / 968 | 61,393 / 62,578 / 61,987 | 25,358 / 25,919 / 25,542 |
  | dc | tt / ss_cold / ff_hot | 1045 / 1022 / 1068 | 64,196 / 63,421 / 64,172 | 26,767 / 26,483 / 26,392 |
  | full | tt / ss_cold / ff_hot | 964 / 1042 / 982 | 55,667 / 59,769 / 58,131 | 22,304 / 24,853 / 23,210 |
  | full at 3.3 V | tt / ss_cold / ff_hot | 966 / 1046 / 925 | 55,667 / 60,303 / 55,135 | 22,304 / 24,802 / 21,920 |

  The plan allows 6 minutes a run at tt. The fifteen converter runs took 249
  CPU-minutes, and the whole `.ci/run` 275 CPU-minutes (user time) and 37 minutes of
  wall time on eight cores, against 180 CPU-minutes for the sign-off run, so CI does
  not fit 120 minutes on a two-core machine (`signoff/pending`). The same runs took
  1525 to 1727 s each in the `.ci/run` of df854a8, when scratch runs shared the machine
  too. Run side by side, the merged timer netlist took 1408 s for dc at tt against
  1634 s for Magic's netlist, on the same points and figures. A switching event (clock
  edge, trip, end of DISCHARGE) costs about 200 accepted points at 10 to 60 ps, six of
  them a 500 ns pair of slots, against about 80 points for the rest of the pair, and
  each point about 3.8 iterations. The load of the PSP models takes about 83% of a
  run. KLU, a looser chgtol or reltol and `xtrtol=1` each stopped converter runs
  (`doc/failures.rst`).
- AVIN current at 30/30 mA: 0.499 mA at tt (dc), against the 0.8 mA limit; 0.419 mA at ss_cold and
  0.622 mA at ff_hot.

## Known limits

- VDDL is tied to VO1, so a cold start needs VDDL from an always-on 1.2 V source.
  Every transient here starts with the rails preset.
- The dead-time excursions of LX stress MP up to 4.33 V drain to source for a few ns
  at ff_hot (R8).
- The freewheel level is not regulated. It settles more slowly than the 10 us before
  the steps, so at ss_cold the rails still drift before the step, V_C reaches the
  comparator's floor, and the cross-regulation figures follow the bench's presets
  (`doc/failures.rst`, `signoff/pending`).
- The converter runs finish, but they stand close to "timestep too small": with the
  timer as a schematic, or with KLU, dc or step_core at tt stopped, and the timer with
  a 12 uA dummy stopped step_core at ff_hot (`doc/failures.rst`).
- The crossed corners moved the bias core to rppd with rsil, shortened the Y dead
  time and gave the timer's switched-capacitor node a DC path. The LX dead time
  reaches 4.97 ns at ss_wcs_hot_low, and the ramp slope follows the bias current, so
  at ss_cold it is 0.73 of half rail B's sensed falling slope (`doc/crossed_corners.rst`,
  `signoff/pending`). The timer's dummy source for the unselected sense input gives
  0.8 times the bias branch, too little when the bias cell runs 20% low at ss_cold,
  and a 12 uA one stopped a converter run (`doc/failures.rst`).
- The return detector's zero-current stage fires up to 12 ns before the zero crossing
  at ff_hot, at 6 to 8 mA, and 4 ns after it at ss_cold for the I/O slot, at -3.4 mA
  (`benches/blk_retdet.sp`).
- The sense-gain trim step from code 16 to 17 is 1.16 to 1.29% over the three corners
  and ten seeds of the sense bench, against a target of 1%. The untrimmed gain
  follows the rppd corner, inside the +-16% trim range.

## Use

On a fresh machine (after `.ci/run`, or `pip install pytest numpy matplotlib` for
`python3` and `pip install gdstk` for the Python that has the klayout module, named by
`PYTHON_EXE`):

    make sim       # the typical-corner step_core run, its figures and doc/step_core_tt.png
    make layout    # build/layout/timer.gds from layout/timer.py (make layout-plot: the PNG)
    make mismatch  # dividers and error amplifiers over 10 seeds at each corner
    make model     # the cycle-by-cycle model's margin table
    make test      # what CI runs

`make test` builds the sequencer's shared object from source, runs the Icarus bench
of the sequencer and the unit tests, draws the timer, and then runs
`signoff run signoff/timer.toml` and `signoff run signoff/cendual.toml`.

`signoff` is a tool that this project needs and does not contain. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending` with its reason.
