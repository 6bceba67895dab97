import importlib
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}
SIZED = sorted(p.stem for p in (ROOT / "sizing").glob("*.py")
               if (ROOT / "cells" / f"{p.stem}.spice").exists())


def parse_number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1e6 if match.group(2) == "" else 1.0)


def devices(path):
    """Instance name to (model, params in um) for every kit device in a cell."""
    found = {}
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        positional = [w for w in words[1:] if "=" not in w]
        model = positional[-1]
        values = {}
        for key in ("w", "l"):
            if key in params:
                values[key] = round(parse_number(params[key]), 4)
        for key in ("ng", "nx", "ny"):
            if key in params:
                values[key] = int(params[key])
        found[words[0]] = (model, values)
    return found


def test_number_reader():
    assert parse_number("14390u") == 14390.0
    assert parse_number("500n") == 0.5
    assert parse_number("2e-6") == pytest.approx(2.0)
    with pytest.raises(ValueError):
        parse_number("wide")


def test_some_cells_are_sized():
    assert "pwr_stage" in SIZED and "drv_hsls" in SIZED


@pytest.mark.parametrize("cell", SIZED)
def test_netlist_widths_are_the_scripts(cell):
    table = importlib.import_module(f"sizing.{cell}").sizes()
    netlist = devices(ROOT / "cells" / f"{cell}.spice")
    mos = {name for name, (model, _) in netlist.items() if model in MOS}
    missing = sorted(mos - set(table))
    assert not missing, f"{cell}: MOS devices not sized by the script: {missing}"
    for name, wanted in table.items():
        assert name in netlist, f"{cell}: {name} is sized but not in the netlist"
        _, got = netlist[name]
        for key, value in wanted.items():
            assert key in got, f"{cell}.{name}: {key} missing in the netlist"
            assert got[key] == pytest.approx(value, abs=1e-3), f"{cell}.{name}.{key}: netlist {got[key]}, script {value}"


def test_gm_id_lookups_have_the_right_sense():
    from sizing.gmid import Device
    nmos = Device("sg13_hv_nmos")
    # more current for the same gm/ID needs proportionally more width
    assert nmos.width(10, 1.0, 20e-6) == pytest.approx(2 * nmos.width(10, 1.0, 10e-6), rel=0.01)
    # a higher gm/ID sits closer to threshold and needs a wider device
    assert nmos.vgs(15, 1.0) < nmos.vgs(8, 1.0)
    assert nmos.width(15, 1.0, 10e-6) > nmos.width(8, 1.0, 10e-6)
    # the switch width halves when the resistance doubles
    assert nmos.switch_width(0.5, 3.3, 0.45) == pytest.approx(nmos.switch_width(1.0, 3.3, 0.45) * 2, rel=0.01)


def test_gm_id_tables_missing_or_garbled(tmp_path):
    from sizing.gmid import Device, TableError
    with pytest.raises(TableError):
        Device("sg13_hv_nmos", tables=tmp_path)
    (tmp_path / "sg13_hv_nmos.csv").write_text("# header\nl_um,vds,vgs\n0.45,1,abc\n")
    with pytest.raises(TableError):
        Device("sg13_hv_nmos", tables=tmp_path)
    (tmp_path / "sg13_hv_nmos.csv").write_text("# header\nl_um,vds,vgs,id_w,gm_id\n")
    with pytest.raises(TableError):
        Device("sg13_hv_nmos", tables=tmp_path)
    with pytest.raises(TableError):
        Device("sg13_hv_nmos").width(10, 0.7, 1e-6)
