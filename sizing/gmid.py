"""gm/ID look-ups on the tables written by sizing/characterize.py."""
import csv
import math
from pathlib import Path

TABLES = Path(__file__).parent / "tables"
VDS_SAT = 1.0
VDS_LIN = 0.05
GRID_UM = 0.01


class TableError(RuntimeError):
    pass


def snap(value_um):
    """Round a dimension to the 10 nm drawing grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 2)


class Device:
    def __init__(self, name, tables=TABLES):
        path = Path(tables) / f"{name}.csv"
        if not path.exists():
            raise TableError(f"{path}: missing gm/ID table, run sizing/characterize.py")
        self.name = name
        self.rows = {}
        with path.open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
        reader = csv.DictReader(lines)
        try:
            for row in reader:
                key = (float(row["l_um"]), float(row["vds"]))
                self.rows.setdefault(key, []).append({k: float(v) for k, v in row.items()})
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: garbled table ({error})") from None
        if not self.rows:
            raise TableError(f"{path}: empty table")
        self.lengths = sorted({length for length, _ in self.rows})

    def _curve(self, length_um, vds):
        key = (float(length_um), vds)
        if key not in self.rows:
            raise TableError(f"{self.name}: no sweep at L = {length_um} um (have {self.lengths})")
        return self.rows[key]

    def _at_gm_id(self, gm_id, length_um, column):
        # gm/ID falls monotonically with vgs above weak inversion
        curve = [r for r in self._curve(length_um, VDS_SAT) if r["vgs"] > 0.2]
        for low, high in zip(curve, curve[1:]):
            if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
                share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
                return low[column] + share * (high[column] - low[column])
        raise TableError(f"{self.name}: gm/ID = {gm_id} is outside the sweep at L = {length_um} um")

    def current_density(self, gm_id, length_um):
        """Drain current per um of width (A/um) in saturation."""
        return self._at_gm_id(gm_id, length_um, "id_w")

    def width(self, gm_id, length_um, drain_current):
        """Width in um that carries drain_current (A) at this gm/ID."""
        return snap(drain_current / self.current_density(gm_id, length_um))

    def vgs(self, gm_id, length_um):
        return self._at_gm_id(gm_id, length_um, "vgs")

    def gds_id(self, gm_id, length_um):
        return self._at_gm_id(gm_id, length_um, "gds_id")

    def intrinsic_gain(self, gm_id, length_um):
        return gm_id / self.gds_id(gm_id, length_um)

    def ft(self, gm_id, length_um):
        return self._at_gm_id(gm_id, length_um, "ft")

    def cgg_per_um(self, gm_id, length_um):
        return self._at_gm_id(gm_id, length_um, "cgg_w")

    def ron_um(self, vgs, length_um):
        """On-resistance times width (ohm um) in the linear region at this |vgs|."""
        curve = self._curve(length_um, VDS_LIN)
        for low, high in zip(curve, curve[1:]):
            if low["vgs"] <= vgs <= high["vgs"]:
                share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
                density = low["id_w"] + share * (high["id_w"] - low["id_w"])
                return VDS_LIN / density
        raise TableError(f"{self.name}: vgs = {vgs} is outside the sweep")

    def switch_width(self, resistance, vgs, length_um):
        """Width in um for an on-resistance (ohm) at this |vgs|."""
        return snap(self.ron_um(vgs, length_um) / resistance)


def fingers(width_um, finger_um=10.0):
    """Finger count for a wide device, at most finger_um each."""
    return max(1, math.ceil(width_um / finger_um))


def with_fingers(table, finger_um=10.0):
    """Add ng to every device wider than two fingers."""
    for values in table.values():
        if "ng" not in values and values["w"] > 2 * finger_um:
            values["ng"] = fingers(values["w"], finger_um)
    return table


def inverter(resistance, supply=3.3, length_n=0.45, length_p=0.4):
    """NMOS and PMOS widths in um for an inverter whose two sides have this on-resistance."""
    nmos = Device("sg13_hv_nmos")
    pmos = Device("sg13_hv_pmos")
    return nmos.switch_width(resistance, supply, length_n), pmos.switch_width(resistance, supply, length_p)


# Skewed inverters that tell a power switch is off: the NMOS kind flips below about 0.7 V
# on its gate and the PMOS kind above about PVIN - 0.75 V, both checked by a dc sweep at
# tt, ss and ff. A switch with its gate at a 1.1 V threshold still carries tens of mA.
SENSE_LOW = {"n": {"w": 8.0, "l": 0.45}, "p": {"w": 0.5, "l": 1.5}}
SENSE_HIGH = {"n": {"w": 0.5, "l": 8.0}, "p": {"w": 10.0, "l": 0.4}}
