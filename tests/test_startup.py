import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup_post  # noqa: E402

TIME = np.arange(0, 130e-6 + 1e-12, 20e-9)
VDD = 3.3


def ramp(length):
    return np.clip(TIME / length, 0, 1) * VDD


def select():
    """sel_a at AVIN levels, high for 250 ns of every 500 ns."""
    return np.where(((TIME - 100e-9) % 500e-9) < 250e-9, VDD, 0.0)


def run(late=None):
    """Every branch at its nominal current from AVIN's 2.9 V on, except those in late:
    (ramp, branch): time until which that branch carries half its current."""
    late = late or {}
    waves = {"time": TIME}
    for name, length in (("fast", 1e-6), ("slow", 100e-6)):
        avin = ramp(length)
        waves[f"v(x{name}.avin)"] = avin
        waves[f"v(x{name}.sel_a)"] = select() * avin / VDD
        for branch, nominal in startup_post.BRANCHES.items():
            current = np.full_like(TIME, nominal)
            current[TIME < late.get((name, branch), 0.0)] *= 0.5
            waves[f"i(v.x{name}.vm_{branch})"] = current
        reference = np.full_like(TIME, startup_post.I_REF)
        reference[TIME < late.get((name, "iref"), 0.0)] *= 0.5
        high = waves[f"v(x{name}.sel_a)"] > avin / 2
        waves[f"i(v.x{name}.vm_isa)"] = np.where(high, 8e-6, reference)
        waves[f"i(v.x{name}.vm_isb)"] = np.where(high, reference, 8e-6)
    return waves


def write(path, waves):
    names = list(waves)
    rows = [" ".join(names)]
    data = np.column_stack([waves[n] for n in names])
    rows += [" ".join(f"{x:.9e}" for x in row) for row in data]
    path.write_text("\n".join(rows) + "\n")


def figures(path, capsys):
    assert startup_post.main(["startup_post", str(path)]) == 0
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def expected(late, length):
    """Settling of a branch that steps from half to full current at late, read through the
    500 ns mean, from AVIN reaching 2.9 V on a ramp of the given length."""
    return (late + 0.45e-6 - 2.9 / VDD * length) * 1e6


def test_known_settling_times(tmp_path, capsys):
    write(tmp_path / "s.txt", run({("fast", "ea1"): 5e-6, ("slow", "ls2"): 95e-6}))
    result = figures(tmp_path / "s.txt", capsys)
    assert result["t_settle_fast_us"] == pytest.approx(expected(5e-6, 1e-6), abs=0.05)
    assert result["t_settle_slow_us"] == pytest.approx(expected(95e-6, 100e-6), abs=0.05)
    assert result["t_settle_us"] == pytest.approx(max(expected(5e-6, 1e-6), expected(95e-6, 100e-6)), abs=0.05)


def test_branch_settled_before_avin_reaches_start_counts_zero(tmp_path, capsys):
    write(tmp_path / "s.txt", run())
    result = figures(tmp_path / "s.txt", capsys)
    assert result["t_settle_fast_us"] == pytest.approx(0.0, abs=1e-3)
    assert result["t_settle_slow_us"] == pytest.approx(0.0, abs=1e-3)


def test_worst_branch_and_ramp_in_either_order(tmp_path, capsys):
    for late in ({("fast", "ea1"): 9e-6, ("fast", "timer"): 4e-6},
                 {("fast", "ea1"): 4e-6, ("fast", "timer"): 9e-6}):
        write(tmp_path / "s.txt", run(late))
        assert figures(tmp_path / "s.txt", capsys)["t_settle_fast_us"] == pytest.approx(expected(9e-6, 1e-6), abs=0.05)
    for late in ({("fast", "pwm"): 12e-6, ("slow", "pwm"): 92e-6},
                 {("fast", "pwm"): 3e-6, ("slow", "pwm"): 100e-6}):
        write(tmp_path / "s.txt", run(late))
        result = figures(tmp_path / "s.txt", capsys)
        assert result["t_settle_us"] == pytest.approx(max(result["t_settle_fast_us"], result["t_settle_slow_us"]))
    assert result["t_settle_us"] == pytest.approx(expected(100e-6, 100e-6), abs=0.05)


def test_reference_is_read_from_the_selected_meter(tmp_path, capsys):
    write(tmp_path / "s.txt", run({("slow", "iref"): 99e-6}))
    assert figures(tmp_path / "s.txt", capsys)["t_settle_slow_us"] == pytest.approx(expected(99e-6, 100e-6), abs=0.05)


def test_stuck_or_unsettled_branch_fails(tmp_path, capsys):
    waves = run()
    waves["i(v.xslow.vm_timer)"] = np.full_like(TIME, 0.2e-6)
    write(tmp_path / "s.txt", waves)
    assert startup_post.main(["startup_post", str(tmp_path / "s.txt")]) == 1

    waves = run()
    waves["i(v.xfast.vm_isa)"] = np.where(waves["v(xfast.sel_a)"] > 1.65, 8e-6, 0.0)
    waves["i(v.xfast.vm_isb)"] = np.where(waves["v(xfast.sel_a)"] > 1.65, 0.0, 8e-6)
    write(tmp_path / "s.txt", waves)
    assert startup_post.main(["startup_post", str(tmp_path / "s.txt")]) == 1

    waves = run()
    waves["i(v.xfast.vm_ls1)"] = 10e-6 * (1 + 0.1 * np.sin(2 * np.pi * TIME / 4e-6))
    write(tmp_path / "s.txt", waves)
    assert startup_post.main(["startup_post", str(tmp_path / "s.txt")]) == 1
    assert "t_settle_us" not in capsys.readouterr().out


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert startup_post.main(["startup_post", str(tmp_path / "none.txt")]) == 1
    waves = run()
    del waves["i(v.xslow.vm_ea2)"]
    write(tmp_path / "s.txt", waves)
    assert startup_post.main(["startup_post", str(tmp_path / "s.txt")]) == 1
    write(tmp_path / "s.txt", run())
    lines = (tmp_path / "s.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    (tmp_path / "s.txt").write_text("\n".join(lines))
    assert startup_post.main(["startup_post", str(tmp_path / "s.txt")]) == 1
    waves = run()
    waves["v(xslow.avin)"] = waves["v(xslow.avin)"] * 0.8
    write(tmp_path / "s.txt", waves)
    assert startup_post.main(["startup_post", str(tmp_path / "s.txt")]) == 1
    assert "t_settle_us" not in capsys.readouterr().out
