#!/usr/bin/env python3
"""Cycle-by-cycle model of both cendual channels with their losses and regulation loops."""
import argparse
import cmath
import json
import math
import sys
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

NS = 1e-9
CORE, IO = 0, 1


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    # BOARD
    vin: float = 3.3               # V
    inductance: float = 2.2e-6     # H
    dcr: float = 0.08              # Ohm
    period: float = 250e-9         # s, one clock period
    c_out: float = 4.7e-6          # F at VC1 and VC2
    esr_out: float = 5e-3          # Ohm
    c_load: float = 100e-9         # F at VO1 and VO2
    vref: float = 0.6              # V

    # PEAK-CURRENT TRIP
    gain_sense: float = 3.0        # V/A, G0
    sense_offset: float = 0.3      # V, pedestal under V_SENSE
    ramp_slope: float = 1.32e6     # V/s at the comparator, during CHARGE only
    blanking: float = 10e-9        # s, slot start to armed
    comparator_delay: float = 4e-9     # s
    level_down_delay: float = 1.5e-9   # s, lvl_dn
    sequencer_delay: float = 0.3e-9    # s, d_cosim bridges and the kit inverters
    level_up_delay: float = 1.5e-9     # s, lvl_up
    driver_off_delay: float = 2e-9     # s, drv_hsls to MP off
    trip_lag_current_low: float = 0.0      # A, inductor current at the edge of the two trip runs
    trip_lag_current_high: float = 0.1
    trip_lag_low_core: float = 0.0         # s, trip later than the static law at those currents
    trip_lag_high_core: float = 0.0
    trip_lag_low_io: float = 0.0
    trip_lag_high_io: float = 0.0

    # TIMER, t_D = K / (I_REF - I_SEN) through two measured points
    timer_isen_low: float = 0.0        # A
    timer_td_low: float = 80e-9        # s
    timer_isen_high: float = 7.5e-6    # A
    timer_td_high: float = 213e-9      # s

    # SWITCHES, ROUTE INCLUDED
    r_mp: float = 0.35             # Ohm
    r_mn: float = 0.25
    r_ma: float = 0.35
    r_mb: float = 0.45
    r_mf: float = 0.25
    control_current: float = 0.5e-3    # A from AVIN, the dc bench's figure at tt
    dead_time_lx: float = 1.5e-9   # s
    dead_time_y: float = 2e-9      # s
    catch_lx: float = 0.6          # V, LX below ground in its dead time
    catch_y: float = 0.5           # V, Y above VC2 in its dead time

    # LOAD SENSE
    r_sen_core: float = 0.25       # Ohm, VC1 to VO1
    r_sen_io: float = 0.25
    ls_gain_core: float = 1.25e-4  # A/A, I_SEN over the load
    ls_gain_io: float = 1.25e-4
    ls_offset_core: float = 0.0    # A
    ls_offset_io: float = 0.0

    # RETURN DETECTOR, positive when late
    return_delay_core: float = 2e-9    # s, at the start current
    return_delay_io: float = 2e-9
    zero_delay_core: float = 0.0       # s, at the zero-current floor
    zero_delay_io: float = 0.0
    return_leak: float = 0.0           # LX integrator's gain over the Y integrator's, less one
    return_shift: float = 0.151        # input-referred shift of both integrators, per volt of AVIN

    # ERROR AMPLIFIERS AND TYPE-II NETWORKS
    ea_gain: float = 3000.0        # V/V
    ea_pole1_hz: float = 300.0
    ea_pole2_hz: float = 5e6
    ea_offset: float = 0.0         # V, referred to the input
    ea_out_low: float = 0.05       # V
    ea_out_high: float = 2.5       # V
    fb_core_rtop: float = 50e3     # Ohm
    fb_core_rbot: float = 50e3
    fb_io_rtop: float = 50e3
    fb_io_rbot: float = 25e3
    fb_rz: float = 1.15e6          # Ohm
    fb_cz: float = 7e-12           # F
    fb_cp: float = 0.14e-12        # F

    @property
    def trip_path(self):
        """Comparator output to MP off."""
        return self.level_down_delay + self.sequencer_delay + self.level_up_delay + self.driver_off_delay

    @property
    def charge_start(self):
        """Slot start to MP on, the longer of the two dead times at the edge."""
        return max(self.dead_time_lx, self.dead_time_y)

    @property
    def armed_in_charge(self):
        """CHARGE start to armed. Blanking runs from the sel_a edge, which comes with hs_a, a driver
        delay ahead of the slot start."""
        return max(self.blanking - self.driver_off_delay - self.charge_start, 0.0)

    @property
    def shortest_charge(self):
        return self.armed_in_charge + self.trip_path

    def trip_lag(self, channel, i_charge):
        """Trip later than G0 i + pedestal + S t = V_C and the comparator delay, by channel and
        the inductor current at the clock edge, straight between the two measured currents and
        held outside them."""
        low, high = self.trip_lag_current_low, self.trip_lag_current_high
        if not high > low:
            raise ModelError("trip lag currents must rise")
        if channel == CORE:
            lag_low, lag_high = self.trip_lag_low_core, self.trip_lag_high_core
        else:
            lag_low, lag_high = self.trip_lag_low_io, self.trip_lag_high_io
        share = min(max((i_charge - low) / (high - low), 0.0), 1.0)
        return lag_low + (lag_high - lag_low) * share

    @property
    def event_path(self):
        """tdone or ret to the switches, with the drivers' delay cancelled by tmr_run's own."""
        return self.level_down_delay + self.sequencer_delay + self.level_up_delay

    def timer_law(self):
        """K and I_REF of t_D = K / (I_REF - I_SEN) from the two measured points."""
        t1, t2, i1, i2 = self.timer_td_low, self.timer_td_high, self.timer_isen_low, self.timer_isen_high
        if not (t2 > t1 > 0 and i2 > i1):
            raise ModelError("timer points must rise with the sense current")
        i_ref = (t2 * i2 - t1 * i1) / (t2 - t1)
        return t1 * (i_ref - i1), i_ref

    def timer(self, i_sen):
        k, i_ref = self.timer_law()
        return math.inf if i_sen >= i_ref else k / (i_ref - i_sen)

    def rail(self, channel):
        if channel == CORE:
            return (self.fb_core_rtop, self.fb_core_rbot, self.r_sen_core, self.r_ma,
                    self.ls_gain_core, self.ls_offset_core, self.return_delay_core, self.zero_delay_core)
        return (self.fb_io_rtop, self.fb_io_rbot, self.r_sen_io, self.r_mb,
                self.ls_gain_io, self.ls_offset_io, self.return_delay_io, self.zero_delay_io)

    def nominal(self, channel):
        rtop, rbot = self.rail(channel)[:2]
        return self.vref * (1 + rtop / rbot)


def load_params(path):
    """Params from a JSON object of field values; a missing or garbled file stops the run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled JSON ({error.msg})") from None
    return params_from(values, str(path))


def params_from(values, where="parameters"):
    if not isinstance(values, dict):
        raise ModelError(f"{where}: expected an object of parameters")
    known = {f.name for f in fields(Params)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ModelError(f"{where}: unknown parameters {unknown}")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{where}: {key} must be a finite number")
    return replace(Params(), **{key: float(value) for key, value in values.items()})


# ---------------------------------------------------------------------------------------
# INDUCTOR SEGMENTS
# In each segment L di/dt = V - R i, with V the source side less the sink side.

def segment(i0, drive, resistance, duration, inductance):
    """Current at the end and charge passed over one segment."""
    if duration <= 0:
        return i0, 0.0
    if resistance <= 0:
        slope = drive / inductance
        return i0 + slope * duration, (i0 + slope * duration / 2) * duration
    tau = inductance / resistance
    final = drive / resistance
    decay = math.exp(-duration / tau)
    return final + (i0 - final) * decay, final * duration + (i0 - final) * tau * (1 - decay)


def time_to(i0, target, drive, resistance, inductance):
    """Time for the segment's current to reach target, or inf if it never does."""
    if resistance <= 0:
        slope = drive / inductance
        if slope == 0:
            return math.inf
        t = (target - i0) / slope
        return t if t >= 0 else math.inf
    final = drive / resistance
    if (i0 - final) == 0 or (target - final) / (i0 - final) <= 0:
        return math.inf
    t = -inductance / resistance * math.log((target - final) / (i0 - final))
    return t if t >= 0 else math.inf


def catch_segment(i0, drive, resistance, duration, inductance, reverse):
    """A dead-time segment on diodes. A positive current is caught by the catches and falls at
    drive; a reverse one flies the nodes the other way, onto the diodes to PVIN and ground, and
    rises at reverse. Either stops at zero, where the diodes stop and the nodes float. A reverse
    current passes no charge into a rail, so its charge reads zero."""
    if i0 > 0 and drive < 0:
        t_zero = time_to(i0, 0.0, drive, resistance, inductance)
        if t_zero >= duration:
            return segment(i0, drive, resistance, duration, inductance)
        return 0.0, segment(i0, drive, resistance, t_zero, inductance)[1]
    if i0 < 0 and reverse > 0:
        t_zero = time_to(i0, 0.0, reverse, resistance, inductance)
        return (segment(i0, reverse, resistance, duration, inductance)[0] if t_zero >= duration else 0.0), 0.0
    return segment(i0, drive, resistance, duration, inductance)


@dataclass
class Slot:
    """One clock period of one channel, from the inductor current i_start at its clock edge."""
    channel: int
    i_start: float
    t_charge: float
    t_discharge: float
    t_freewheel: float
    i_peak: float
    i_end: float
    charge: float                 # C into the slot's own rail
    catch_charge: float           # C through the Y catch into VC2
    ended_by: str                 # clock, timer, return or floor
    drawn: float = 0.0            # C from PVIN through MP

    @property
    def i_min(self):
        return min(self.i_start, self.i_end)


def trip_time(p, i0, v_control, drive, resistance):
    """First t at which G0 i(t) + pedestal + S t reaches V_C during CHARGE."""
    def excess(t):
        i, _ = segment(i0, drive, resistance, t, p.inductance)
        return p.gain_sense * i + p.sense_offset + p.ramp_slope * t - v_control

    if excess(0.0) >= 0:
        return 0.0
    high = p.period
    if excess(high) < 0:
        return math.inf
    low = 0.0
    for _ in range(50):
        middle = (low + high) / 2
        if excess(middle) >= 0:
            high = middle
        else:
            low = middle
    return high


def return_time(p, i, i_charge, t_before, t_charge, drive, resistance):
    """DISCHARGE time to the return, from the peak current i.

    The LX integrator runs (1 + leak) times the Y one from the slot's start, on V_LX plus the
    shift and V_Y plus the shift, so the return comes leak * (VIN t_CHARGE + shift t_slot) / L
    below the start current.
    """
    L = p.inductance
    t_discharge = time_to(i, i_charge, drive, resistance, L)
    shift = p.return_shift * p.vin
    for _ in range(3):
        if math.isinf(t_discharge):
            break
        below = p.return_leak * (p.vin * t_charge + shift * (t_before + t_discharge)) / L
        t_discharge = time_to(i, i_charge - below, drive, resistance, L)
    return t_discharge


def edge_dead_times(p, channel, i_start, v_rail, v_io):
    """LX on its catch until MP is on, Y on its catch until the channel switch is on.

    Returns the current at the start of CHARGE and the charge into the rail, through the Y catch
    and from PVIN.
    """
    r_switch, L = p.rail(channel)[3], p.inductance
    charge = catch = drawn = 0.0
    first, second = sorted((p.dead_time_lx, p.dead_time_y))
    i, q = catch_segment(i_start, -p.catch_lx - v_io - p.catch_y, p.dcr, first, L,
                         p.vin + p.catch_lx + p.catch_y)
    catch += q
    if p.dead_time_lx < p.dead_time_y:
        i, q = segment(i, p.vin - v_io - p.catch_y, p.r_mp + p.dcr, second - first, L)
        catch += q
        drawn += q
    else:
        i, q = catch_segment(i, -p.catch_lx - v_rail, r_switch + p.dcr, second - first, L,
                             p.vin + p.catch_lx - v_rail)
        charge += q
    return i, charge, catch, drawn


def charge_path(p, channel, v_rail):
    return p.vin - v_rail, p.r_mp + p.rail(channel)[3] + p.dcr


def trip_after_edge(p, channel, i_start, v_control, v_rail, v_io):
    """hs_on rising to trip at the sequencer by the static law alone, without the trip lag."""
    i, _, _, _ = edge_dead_times(p, channel, i_start, v_rail, v_io)
    t_cross = trip_time(p, i, v_control, *charge_path(p, channel, v_rail))
    return (p.level_up_delay + p.driver_off_delay + p.charge_start + t_cross + p.comparator_delay
            + p.level_down_delay)


def run_slot(p, channel, i_start, v_control, v_rail, v_io, i_sense, forced_charge=None):
    """Dead times at the edge, CHARGE to the trip, DISCHARGE to the timer, the return or the edge,
    then FREEWHEEL. v_rail is the slot's own VC, v_io is VC2 for the Y catch, i_sense the timer's I_SEN.
    """
    _, _, _, r_switch, _, _, return_delay, zero_delay = p.rail(channel)
    L, T = p.inductance, p.period

    # EDGE DEAD TIMES
    i, charge, catch, drawn = edge_dead_times(p, channel, i_start, v_rail, v_io)
    t = p.charge_start
    i_charge = i

    # CHARGE
    drive, resistance = charge_path(p, channel, v_rail)
    if forced_charge is not None:
        t_charge = forced_charge
    else:
        t_cross = trip_time(p, i, v_control, drive, resistance)
        t_trip = t_cross + p.comparator_delay + p.trip_lag(channel, i_start)
        t_charge = max(t_trip, p.armed_in_charge) + p.trip_path
    t_charge = min(t_charge, T - t)
    i, q = segment(i, drive, resistance, t_charge, L)
    charge += q
    drawn += q
    t += t_charge
    i_peak = i
    if t >= T:
        return Slot(channel, i_start, t_charge, 0.0, 0.0, i_peak, i, charge, catch, "clock", drawn)

    # CHARGE TO DISCHARGE: LX on its catch until MN is on
    dead = min(p.dead_time_lx, T - t)
    i, q = catch_segment(i, -p.catch_lx - v_rail, r_switch + p.dcr, dead, L, p.vin + p.catch_lx - v_rail)
    charge += q
    t += dead

    # DISCHARGE: the timer, the return below the CHARGE start current or the zero floor, or the edge
    drive, resistance = -v_rail, p.r_mn + r_switch + p.dcr
    t_timer = p.timer(i_sense) + p.event_path
    t_return = return_time(p, i, i_charge, t, t_charge, drive, resistance) + return_delay + p.event_path
    t_floor = time_to(i, 0.0, drive, resistance, L) + zero_delay + p.event_path
    returned = "return" if t_return <= t_floor else "floor"
    t_return = min(t_return, t_floor)
    t_discharge = min(t_timer, t_return, T - t)
    ended_by = "clock" if t_discharge == T - t else ("timer" if t_timer <= t_return else returned)
    i, q = segment(i, drive, resistance, t_discharge, L)
    charge += q
    t += t_discharge
    if ended_by == "clock":
        return Slot(channel, i_start, t_charge, t_discharge, 0.0, i_peak, i, charge, catch, ended_by, drawn)

    # DISCHARGE TO FREEWHEEL: Y on its catch until MF is on
    dead = min(p.dead_time_y, T - t)
    i, q = catch_segment(i, -v_io - p.catch_y, p.r_mn + p.dcr, dead, L, p.catch_y)
    catch += q
    t += dead

    # FREEWHEEL
    t_freewheel = T - t
    i, _ = segment(i, 0.0, p.r_mn + p.r_mf + p.dcr, t_freewheel, L)
    return Slot(channel, i_start, t_charge, t_discharge, t_freewheel, i_peak, i, charge, catch, ended_by,
                drawn)


# ---------------------------------------------------------------------------------------
# RAIL AND ERROR AMPLIFIER NETWORK
# States: VC capacitor, VO, Cz, Cp (out less inn), the two poles of the amplifier (a2 is V_C).
# Inputs: inductor current into VC, load current, and 1 for the reference.

STATES = ("v_cap", "v_o", "v_cz", "v_cp", "a1", "v_c")


def vc_node(p, r_sen, v_cap, v_o, i_in=0.0):
    """VC, between the output capacitor's ESR and R_SEN, with i_in flowing into it."""
    return (v_cap + p.esr_out * (i_in + v_o / r_sen)) / (1 + p.esr_out / r_sen)


def rail_derivative(p, channel, x, u):
    rtop, rbot, r_sen = p.rail(channel)[:3]
    v_cap, v_o, v_cz, v_cp, a1, v_c = x
    i_in, i_load, one = u

    # output capacitor with its ESR, R_SEN to VO
    v_vc = vc_node(p, r_sen, v_cap, v_o, i_in)
    i_sen = (v_vc - v_o) / r_sen
    v_inn = v_c - v_cp
    i_top = (v_o - v_inn) / rtop
    d_cap = (i_in - i_sen) / p.c_out
    d_o = (i_sen - i_load - i_top) / p.c_load

    # type-II network: Rz in series with Cz, Cp across, both from out to inn
    i_z = (v_c - v_inn - v_cz) / p.fb_rz
    d_cz = i_z / p.fb_cz
    d_cp = -(i_z + i_top - v_inn / rbot) / p.fb_cp

    # amplifier: two poles on A0 (VREF + offset - inn)
    error = p.vref * one + p.ea_offset * one - v_inn
    d_a1 = 2 * math.pi * p.ea_pole1_hz * (p.ea_gain * error - a1)
    d_c = 2 * math.pi * p.ea_pole2_hz * (a1 - v_c)
    return np.array([d_cap, d_o, d_cz, d_cp, d_a1, d_c])


def expm(matrix):
    """Matrix exponential by scaling and squaring a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class RailNetwork:
    """Exact one-period step of a rail's linear network, inputs held over the period."""

    def __init__(self, p, channel):
        self.p, self.channel = p, channel
        n, m = len(STATES), 3
        zero_x, zero_u = np.zeros(n), np.zeros(m)
        a = np.column_stack([rail_derivative(p, channel, np.eye(n)[j], zero_u) for j in range(n)])
        b = np.column_stack([rail_derivative(p, channel, zero_x, np.eye(m)[j]) for j in range(m)])
        augmented = np.zeros((n + m, n + m))
        augmented[:n, :n], augmented[:n, n:] = a, b
        step = expm(augmented * p.period)
        self.a, self.b = step[:n, :n], step[:n, n:]

    def step(self, x, i_in, i_load):
        x = self.a @ x + self.b @ np.array([i_in, i_load, 1.0])
        low, high = self.p.ea_out_low, self.p.ea_out_high
        if not low <= x[5] <= high:
            x[5] = min(max(x[5], low), high)
            x[4] = x[5]
        return x

    def vc_node(self, x):
        return vc_node(self.p, self.p.rail(self.channel)[2], x[0], x[1])

    def sense_current(self, x):
        """I_SEN at the timer, from the current through R_SEN."""
        _, _, r_sen, _, gain, offset = self.p.rail(self.channel)[:6]
        return gain * (self.vc_node(x) - x[1]) / r_sen + offset

    def preset(self, load, v_control):
        """VO at nominal, VC above it by the sense drop, the network at V_C."""
        r_sen = self.p.rail(self.channel)[2]
        v_o = self.p.nominal(self.channel)
        v_inn = self.p.vref
        return np.array([v_o + load * r_sen, v_o, v_control - v_inn, v_control - v_inn, v_control, v_control])


# ---------------------------------------------------------------------------------------
# CONVERTER

@dataclass
class Converter:
    """The inductor current at the clock edge and both rail networks, stepped slot by slot."""
    p: Params
    level: float
    rails: list
    networks: list = field(default_factory=list)
    time: float = 0.0
    slot_count: int = 0

    @classmethod
    def preset(cls, p, load_core, load_io, level=0.05, v_control=(0.7, 0.75)):
        networks = [RailNetwork(p, CORE), RailNetwork(p, IO)]
        rails = [networks[CORE].preset(load_core, v_control[0]), networks[IO].preset(load_io, v_control[1])]
        return cls(p, level, rails, networks)

    def copy(self):
        return Converter(self.p, self.level, [x.copy() for x in self.rails], self.networks,
                         self.time, self.slot_count)

    def step(self, loads, v_control=None):
        """One slot; channel A owns the even slots. v_control overrides the slot's V_C (loop break)."""
        channel = self.slot_count % 2
        network = self.networks[channel]
        x = self.rails[channel]
        vc = x[5] if v_control is None else v_control
        v_rail = network.vc_node(x)
        v_io = self.networks[IO].vc_node(self.rails[IO])
        slot = run_slot(self.p, channel, self.level, vc, v_rail, v_io, network.sense_current(x))
        inject = [0.0, 0.0]
        inject[channel] += slot.charge / self.p.period
        inject[IO] += slot.catch_charge / self.p.period
        for k in (CORE, IO):
            self.rails[k] = self.networks[k].step(self.rails[k], inject[k], loads[k])
        self.level = slot.i_end
        self.time += self.p.period
        self.slot_count += 1
        return slot

    def vector(self):
        return np.concatenate([[self.level], self.rails[CORE], self.rails[IO]])

    def load_vector(self, vector):
        self.level = float(vector[0])
        n = len(STATES)
        self.rails = [np.array(vector[1:1 + n]), np.array(vector[1 + n:])]


def simulate(p, load_at, duration, converter):
    """Run slot by slot; load_at(t) gives (core, io) load at the middle of each slot.

    Returns the slots and, per slot, both rails' VO averaged over the slot.
    """
    slots, vo = [], []
    for _ in range(int(round(duration / p.period))):
        before = [x[1] for x in converter.rails]
        loads = load_at(converter.time + p.period / 2)
        slots.append(converter.step(loads))
        vo.append([(b + x[1]) / 2 for b, x in zip(before, converter.rails)])
    return slots, np.array(vo)


@dataclass
class SteadyState:
    params: Params
    load_core: float
    load_io: float
    converter: Converter
    slots: list                   # the last pair: core, io
    vo: tuple                     # mean VO1, VO2 over the last microseconds
    drift: float                  # largest spread of either channel's start current over the last pairs, A
    notes: list = field(default_factory=list)

    @property
    def freewheel_share(self):
        return sum(s.t_freewheel for s in self.slots) / (2 * self.params.period)

    @property
    def v_control(self):
        return [x[5] for x in self.converter.rails]

    @property
    def clamped(self):
        p = self.params
        return any(v <= p.ea_out_low + 0.05 or v >= p.ea_out_high - 0.05 or v <= p.sense_offset
                   for v in self.v_control)

    @property
    def i_min(self):
        return min(s.i_min for s in self.slots)

    @property
    def efficiency(self):
        """Rail power over PVIN and AVIN power; gate drive and switching losses are not modelled."""
        p = self.params
        power_out = self.vo[0] * self.load_core + self.vo[1] * self.load_io
        power_in = p.vin * (sum(s.drawn for s in self.slots) / (2 * p.period) + p.control_current)
        return power_out / power_in

    @property
    def shortest_ratio(self):
        return min(s.t_charge for s in self.slots) / self.params.shortest_charge


def steady_state(p, load_core, load_io, duration=200e-6, average=20e-6):
    """Both loops closed from the bench presets until the level and the rails have settled."""
    if load_core < 0 or load_io < 0:
        raise ModelError("loads must not be negative")
    converter = Converter.preset(p, load_core, load_io)
    slots, vo = simulate(p, lambda t: (load_core, load_io), duration, converter)
    tail = 2 * int(round(average / p.period / 2))
    drift = max(np.ptp([s.i_start for s in slots[-tail:] if s.channel == k]) for k in (CORE, IO))
    return SteadyState(p, load_core, load_io, converter, slots[-2:], tuple(vo[-tail:].mean(axis=0)), drift)


# ---------------------------------------------------------------------------------------
# LOOP GAIN
# The pair map x[n+1] = F(x[n], u) from the start of a core slot is linearised about the steady
# state, with the comparator of the broken channel fed by u instead of its V_C.

def pair_map(converter, loads, channel, v_control):
    c = converter.copy()
    for k in (CORE, IO):
        c.step(loads, v_control if k == channel else None)
    return c.vector()


def loop_gain(state, channel, frequencies, delta=1e-4):
    p = state.params
    base = state.converter.copy()
    if base.slot_count % 2:
        raise ModelError("the steady state must stop at a core slot")
    loads = (state.load_core, state.load_io)
    x0 = base.vector()
    vc0 = base.rails[channel][5]
    n = len(x0)
    scale = np.ones(n)
    scale[0] = 1e-3

    def image(vector, vc):
        c = base.copy()
        c.load_vector(vector)
        return pair_map(c, loads, channel, vc)

    phi = np.zeros((n, n))
    for j in range(n):
        step = delta * scale[j]
        plus, minus = x0.copy(), x0.copy()
        plus[j] += step
        minus[j] -= step
        phi[:, j] = (image(plus, vc0) - image(minus, vc0)) / (2 * step)
    gamma = (image(x0, vc0 + delta) - image(x0, vc0 - delta)) / (2 * delta)
    out = np.zeros(n)
    out[1 + channel * len(STATES) + 5] = 1.0

    pair = 2 * p.period
    gains = []
    for f in frequencies:
        z = cmath.exp(2j * math.pi * f * pair)
        response = out @ np.linalg.solve(z * np.eye(n) - phi, gamma)
        gains.append(-response)
    return np.array(gains)


def margin(state, channel):
    frequencies = np.logspace(3, math.log10(0.9 / (4 * state.params.period)), 200)
    gains = loop_gain(state, channel, frequencies)
    magnitude = np.abs(gains)
    for k in range(1, len(frequencies)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            share = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
            f = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** share
            phase = cmath.phase(gains[k - 1] * (gains[k] / gains[k - 1]) ** share)
            return 180 + math.degrees(phase), f
    raise ModelError(f"{'core' if channel == CORE else 'io'} loop gain never falls through 1")


# ---------------------------------------------------------------------------------------
# LOAD STEPS

STEP_AT = 4e-6
STEP_EDGE = 100e-9
STEP_LOW, STEP_HIGH, OTHER_LOAD = 10e-3, 60e-3, 30e-3


def load_step(p, stepped, after, settle=150e-6):
    """A 10 to 60 mA step on one rail with the other at 30 mA, from a settled start.

    Returns the converter after the run and both VO per slot, the step at STEP_AT.
    """
    loads = [OTHER_LOAD, OTHER_LOAD]
    loads[stepped] = STEP_LOW
    converter = Converter.preset(p, *loads)
    simulate(p, lambda t: tuple(loads), settle, converter)
    start = converter.time

    def load_at(t):
        ramp = min(max((t - start - STEP_AT) / STEP_EDGE, 0.0), 1.0)
        now = list(loads)
        now[stepped] = STEP_LOW + (STEP_HIGH - STEP_LOW) * ramp
        return tuple(now)

    _, vo = simulate(p, load_at, STEP_AT + after, converter)
    return converter, vo


def cross_regulation(p, stepped, after=15e-6, width=500e-9):
    """Peak deviation of the other rail's VO (500 ns average) over a 10 to 60 mA step, in mV/mA."""
    _, vo = load_step(p, stepped, after)
    other = vo[:, 1 - stepped]
    per = int(round(width / p.period))
    smooth = np.convolve(other, np.ones(per) / per, mode="valid")
    before = int(round(STEP_AT / p.period))
    reference = other[before - int(round(2e-6 / p.period)):before].mean()
    deviation = np.abs(smooth[before:] - reference).max()
    return deviation * 1e3 / ((STEP_HIGH - STEP_LOW) * 1e3)


# ---------------------------------------------------------------------------------------
# FIGURES

def figures(p):
    """The model's rows and the figures that go with them, as name: value."""
    result = {}
    dc = steady_state(p, 30e-3, 30e-3)
    result["vo1_v"], result["vo2_v"] = dc.vo
    result["level_30_ma"] = dc.converter.level * 1e3
    result["level_drift_30_ma"] = dc.drift * 1e3
    for name, channel in (("core", CORE), ("io", IO)):
        pm, f = margin(dc, channel)
        result[f"pm_{name}_deg"] = pm
        result[f"crossover_{name}_khz"] = f * 1e-3
    result["pm_min_deg"] = min(result["pm_core_deg"], result["pm_io_deg"])
    full = steady_state(p, 60e-3, 60e-3)
    result["fw_pct"] = full.freewheel_share * 100
    result["xreg_io_mv_per_ma"] = cross_regulation(p, CORE)
    result["xreg_core_mv_per_ma"] = cross_regulation(p, IO)
    result["xreg_mv_per_ma"] = max(result["xreg_io_mv_per_ma"], result["xreg_core_mv_per_ma"])
    return result


# ---------------------------------------------------------------------------------------
# RECORDS BEYOND CI

PLANE = [10, 20, 30, 40, 50, 60]


def load_plane(p, plane=PLANE):
    """Steady state at every pair of loads, in mA."""
    rows = []
    for core in plane:
        for io in plane:
            state = steady_state(p, core * 1e-3, io * 1e-3)
            rows.append({"core_ma": core, "io_ma": io, "vo1_v": state.vo[0], "vo2_v": state.vo[1],
                         "eff_pct": state.efficiency * 100, "fw_pct": state.freewheel_share * 100,
                         "level_ma": state.converter.level * 1e3, "drift_ma": state.drift * 1e3,
                         "shortest_ratio": state.shortest_ratio, "clamped": state.clamped,
                         "ended": "/".join(s.ended_by for s in state.slots)})
    return rows


def line_step(p, low=3.0, high=3.6, load=30e-3, settle=150e-6, hold=20e-6, edge=1e-6):
    """Peak deviation of each VO from its level before, in mV, over an input step up and back down."""
    def constant(t):
        return load, load

    converter = Converter.preset(replace(p, vin=low), load, load)
    _, vo = simulate(converter.p, constant, settle, converter)
    reference = vo[-8:].mean(axis=0)
    deviation = np.zeros(2)
    for start, target in ((low, high), (high, low)):
        for n in range(int(round(hold / p.period))):
            share = min(n * p.period / edge, 1.0)
            converter.p = replace(p, vin=start + (target - start) * share)
            _, vo = simulate(converter.p, constant, p.period, converter)
            deviation = np.maximum(deviation, np.abs(vo[0] - reference) * 1e3)
    return list(deviation)


# ---------------------------------------------------------------------------------------
# MARGIN TABLE

def light_rail_margin(state):
    """Charge that the lighter rail would take at the shortest CHARGE, over its load."""
    p = state.params
    core, io = state.slots
    vc = [state.converter.networks[k].vc_node(state.converter.rails[k]) for k in (CORE, IO)]
    if state.load_core <= state.load_io:
        channel, load, start = CORE, state.load_core, io.i_end
    else:
        channel, load, start = IO, state.load_io, core.i_end
    i_sense = state.converter.networks[channel].sense_current(state.converter.rails[channel])
    slot = run_slot(p, channel, start, 0.0, vc[channel], vc[IO], i_sense, forced_charge=p.shortest_charge)
    return slot.charge / (load * 2 * p.period), channel


PAIRS = [(10, 30), (30, 10), (30, 30), (60, 30), (30, 60), (60, 60)]
LISTED = [(60, 10), (10, 60)]
SUPPLIES = [3.0, 3.3, 3.6]
SPREADS = [(1.0, 1.0), (0.9, 1.0), (1.1, 1.0), (1.0, 0.9), (1.0, 1.1)]


def margin_table(base, pairs=PAIRS, spreads=SPREADS):
    """Each pair at each supply, with the timer's current and the load-sense gain moved."""
    rows = []
    for vin in SUPPLIES:
        for timer_scale, gain_scale in spreads:
            p = replace(base, vin=vin, timer_td_low=base.timer_td_low * timer_scale,
                        timer_td_high=base.timer_td_high * timer_scale,
                        ls_gain_core=base.ls_gain_core * gain_scale, ls_gain_io=base.ls_gain_io * gain_scale)
            for core, io in pairs:
                state = steady_state(p, core * 1e-3, io * 1e-3, duration=120e-6)
                light, channel = light_rail_margin(state)
                rows.append({
                    "vin": vin, "timer": timer_scale, "ls_gain": gain_scale, "core_ma": core, "io_ma": io,
                    "light_margin": light, "light": "core" if channel == CORE else "io",
                    "i_min_ma": state.i_min * 1e3, "fw_pct": state.freewheel_share * 100,
                    "shortest_ratio": state.shortest_ratio, "settled": not state.clamped,
                    "vc_core": state.v_control[0], "vc_io": state.v_control[1],
                    "ended": "/".join(s.ended_by for s in state.slots),
                })
    return rows


def format_rows(rows):
    head = "vin  tD   ls   core/io  light  Qmin/Qload  Imin_mA  fw_%   CHG/min  VC_core VC_io  ends            settled"
    lines = [head]
    for r in rows:
        lines.append(
            f"{r['vin']:.1f}  {r['timer']:.1f}  {r['ls_gain']:.1f}  {r['core_ma']:>3}/{r['io_ma']:<3}  "
            f"{r['light']:<5}  {r['light_margin']:10.2f}  {r['i_min_ma']:7.1f}  {r['fw_pct']:5.1f}  "
            f"{r['shortest_ratio']:7.2f}  {r['vc_core']:7.3f} {r['vc_io']:5.3f}  {r['ended']:<15} "
            f"{'yes' if r['settled'] else 'NO'}")
    return "\n".join(lines)


def print_records(p):
    print(f"load plane at {p.vin:.1f} V (model; efficiency without gate drive and switching losses)")
    print("core_mA io_mA  VO1_V    VO2_V    eff_%  fw_%   level_mA  CHG/min  ends")
    for r in load_plane(p):
        print(f"{r['core_ma']:7d} {r['io_ma']:5d}  {r['vo1_v']:.4f}  {r['vo2_v']:.4f}  {r['eff_pct']:5.1f}  "
              f"{r['fw_pct']:5.1f}  {r['level_ma']:8.1f}  {r['shortest_ratio']:7.2f}  {r['ended']}"
              f"{'  CLAMPED' if r['clamped'] else ''}")
    core, io = line_step(p)
    print(f"line step 3.0 to 3.6 V and back in 1 us at 30/30 mA: VO1 {core:.2f} mV, VO2 {io:.2f} mV peak")
    print("100 us after each 10 to 60 mA step: worst rail error over the last 10 us, and the clamps")
    for vin in (3.0, 3.3):
        for stepped, name in ((CORE, "VO1"), (IO, "VO2")):
            converter, vo = load_step(replace(p, vin=vin), stepped, 100e-6)
            tail = vo[-int(round(10e-6 / p.period)):]
            error = max(abs(tail[:, k].mean() - p.nominal(k)) / p.nominal(k) * 100 for k in (CORE, IO))
            clamped = any(x[5] <= p.ea_out_low + 0.05 or x[5] <= p.sense_offset for x in converter.rails)
            print(f"  {vin:.1f} V, {name} stepped: {error:.3f} %{'  CLAMPED' if clamped else ''}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="cendual cycle-by-cycle model")
    parser.add_argument("--params", help="JSON file of parameters, as the model bench writes them")
    parser.add_argument("--listed", action="store_true", help="also print the listed pairs 60/10 and 10/60")
    parser.add_argument("--figures", action="store_true", help="print the loop and step figures only")
    parser.add_argument("--records", action="store_true", help="print the load plane and the line steps")
    args = parser.parse_args(argv)
    try:
        base = load_params(args.params) if args.params else Params()
        if args.figures:
            for name, value in figures(base).items():
                print(f"{name} = {value:.6g}")
            return 0
        if args.records:
            print_records(base)
            return 0
        k, i_ref = base.timer_law()
        print(f"shortest CHARGE {base.shortest_charge / NS:.1f} ns, I_REF {i_ref * 1e6:.2f} uA, "
              f"t_D(0) {base.timer(0) / NS:.1f} ns, t_D(7.5 uA) {base.timer(7.5e-6) / NS:.1f} ns")
        rows = margin_table(base)
        print(format_rows(rows))
        worst = max(r["fw_pct"] for r in rows if r["core_ma"] == 60 and r["io_ma"] == 60)
        print(f"freewheel at 60/60 mA, worst over supply and spread: {worst:.1f} %")
        bad = [r for r in rows if r["light_margin"] >= 1.0 or r["shortest_ratio"] < 1.3 or not r["settled"]]
        print(f"pairs without margin: {len(bad)} of {len(rows)}")
        if args.listed:
            print("listed pairs (a limit until pulse skipping):")
            print(format_rows(margin_table(base, LISTED)))
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
