import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import preset_spread  # noqa: E402
import waves  # noqa: E402

END = 25e-6
TIME = np.linspace(0, END, 25001)        # 1 ns grid


def clock_and_charge(width=60e-9):
    """4 MHz clock and a CHARGE pulse of the given width after each rising edge."""
    phase = (TIME - 100e-9) % 250e-9
    clk = np.where(phase < 125e-9, 1.2, 0.0)
    hs_on = np.where(phase < width, 1.2, 0.0)
    hs_on[TIME < 100e-9] = 0.0
    clk[TIME < 100e-9] = 0.0
    return clk, hs_on


def base(vo1=1.2, vo2=1.8):
    clk, hs_on = clock_and_charge()
    flat = np.ones_like(TIME)
    return {
        "time": TIME, "vo1": vo1 * flat, "vo2": vo2 * flat, "vcomp1": 0.8 * flat, "vcomp2": 0.9 * flat,
        "hs_on": hs_on, "fw_on": 0 * flat, "clk": clk, "y": 1.5 * flat, "lx": 1.6 * flat,
        "pvin": 3.3 * flat, "vc1": 1.2 * flat, "vc2": 1.8 * flat, "gp": 3.3 * flat, "gn": 0 * flat,
        "ga": 3.3 * flat, "gb": 0 * flat, "gf": 0 * flat,
        "sel": slot_select(), "i_l": 0.1 * flat,
    }


def slot_select():
    """sel at AVIN levels, high in every other period, changing at the rising clock edges."""
    period = np.floor((TIME - 100e-9) / 250e-9)
    return np.where((TIME >= 100e-9) & (period % 2 == 1), 3.3, 0.0)


def slot_current(core, io):
    """Inductor current that starts each slot at its value and ends it 20 mA higher or lower."""
    phase = (TIME - 100e-9) % 250e-9
    io_slot = slot_select() > 1.5
    start = np.where(io_slot, io[0], core[0])
    end = np.where(io_slot, io[1], core[1])
    return start + (end - start) * np.minimum(phase / 200e-9, 1.0)


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def test_cross_regulation_of_a_known_dip():
    data = base()
    dip = (TIME > 12e-6) & (TIME < 14e-6)
    data["vo2"] = np.where(dip, 1.790, 1.8)
    figures = waves.step_figures(data, "step_core")
    # 10 mV over a 50 mA step
    assert figures["xreg_mv_per_ma"] == pytest.approx(0.2, rel=0.02)
    data["vo2"] = np.where(dip, 1.810, 1.8)
    assert waves.step_figures(data, "step_core")["xreg_mv_per_ma"] == pytest.approx(0.2, rel=0.02)


def test_moving_average_hides_a_short_spike():
    data = base()
    spike = (TIME > 12e-6) & (TIME < 12.05e-6)
    data["vo2"] = np.where(spike, 1.790, 1.8)
    # 50 ns of 10 mV averages to 1 mV over 500 ns
    assert waves.step_figures(data, "step_core")["xreg_mv_per_ma"] == pytest.approx(0.02, rel=0.05)


def test_undershoot_and_rail_error():
    data = base()
    data["vo1"] = np.where((TIME > 10.5e-6) & (TIME < 11e-6), 1.170, 1.2)
    figures = waves.step_figures(data, "step_core")
    assert figures["undershoot_mv"] == pytest.approx(30, rel=0.01)
    assert figures["reg_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_worst_rail_error_in_both_orders():
    high_core = waves.step_figures(base(vo1=1.212, vo2=1.8 * 1.005), "step_io")
    high_io = waves.step_figures(base(vo1=1.2 * 1.005, vo2=1.818), "step_io")
    assert high_core["reg_err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert high_io["reg_err_pct"] == pytest.approx(1.0, rel=1e-3)


def test_clamped_amplifier_reads_100():
    data = base()
    data["vcomp2"] = np.where(TIME > 22e-6, 1.58, 0.9)
    assert waves.step_figures(data, "step_io")["reg_err_pct"] == 100.0


def test_shortest_charge_and_counts():
    data = base()
    clk, hs_on = clock_and_charge(width=15e-9)
    data["clk"], data["hs_on"] = clk, hs_on
    figures = waves.step_figures(data, "step_core")
    assert figures["shortest_charge_ns"] == pytest.approx(15, abs=1.1)
    assert figures["charge_pulses"] == pytest.approx(figures["clock_edges"], abs=1)
    # 15 ns is under the shortest CHARGE that the loop may use
    assert figures["reg_err_pct"] == 100.0


def test_device_stress():
    data = base()
    data["lx"] = np.where(TIME > 5e-6, -0.5, 1.6)
    figures = waves.stress(data)
    assert figures["vds_mp_v"] == pytest.approx(3.8)
    assert figures["vds_mn_v"] == pytest.approx(1.6)
    assert figures["vgd_mn_v"] == pytest.approx(1.6)


def test_efficiency_and_freewheel():
    data = base()
    flat = np.ones_like(TIME)
    data.update({"avin": 3.3 * flat, "i_pvin": 70e-3 * flat, "i_avin": 1e-3 * flat,
                 "i_load1": 60e-3 * flat, "i_load2": 60e-3 * flat})
    phase = (TIME - 100e-9) % 250e-9
    data["fw_on"] = np.where(phase > 225e-9, 1.2, 0.0)
    figures = waves.full_figures(data)
    assert figures["eff_pct"] == pytest.approx(100 * 180 / (3.3 * 71), rel=1e-3)
    assert figures["fw_pct"] == pytest.approx(10.0, abs=0.5)


def test_dc_figures():
    data = base(vo1=1.21, vo2=1.79)
    data["i_avin"] = 0.52e-3 * np.ones_like(TIME)
    data["i_isense"] = np.where(TIME % 250e-9 < 100e-9, 0.25e-3, 0.05e-3)
    figures = waves.dc_figures(data)
    assert figures["vo1_v"] == pytest.approx(1.21)
    assert figures["vo2_v"] == pytest.approx(1.79)
    assert figures["iavin_ma"] == pytest.approx(0.52)
    assert figures["ictrl_ma"] == pytest.approx(0.52 + 0.13, abs=2e-3)
    del data["i_isense"]
    with pytest.raises(KeyError):
        waves.dc_figures(data)


def test_reads_its_own_format(tmp_path):
    path = tmp_path / "waves.txt"
    data = base()
    write(path, data)
    read = waves.read_waves(path)
    assert set(read) == set(data)
    assert waves.main(["waves.py", "step_core", str(path)]) == 0


def test_bad_inputs(tmp_path, capsys):
    assert waves.main(["waves.py", "step_core", str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vo1\n0 1.2\n1e-9 abc\n2e-9 1.2\n")
    with pytest.raises(waves.WaveError):
        waves.read_waves(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1.2\n1e-9 1.2\n2e-9 1.2\n")
    with pytest.raises(waves.WaveError):
        waves.read_waves(headless)
    short_rows = tmp_path / "short.txt"
    short_rows.write_text("time vo1 vo2\n0 1.2\n1e-9 1.2\n2e-9 1.2\n")
    with pytest.raises(waves.WaveError):
        waves.read_waves(short_rows)
    missing = tmp_path / "missing.txt"
    write(missing, {"time": TIME, "vo1": np.ones_like(TIME)})
    assert waves.main(["waves.py", "step_core", str(missing)]) == 1
    assert waves.main(["waves.py", "nobench"]) == 2


def test_rail_slope_sign_and_size():
    data = base()
    data["vo2"] = 1.8 - 2e-3 * (TIME / 1e-6 - 23.0)
    figures = waves.step_figures(data, "step_core")
    assert figures["slope_vo2_mv_per_us"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["slope_vo1_mv_per_us"] == pytest.approx(0.0, abs=1e-9)


def test_rail_slope_before_the_step():
    data = base()
    data["vo1"] = np.where(TIME <= 10e-6, 1.2 + 3e-3 * (TIME / 1e-6 - 9.0), 1.2)
    data["vo2"] = np.where(TIME <= 10e-6, 1.8 - 1e-3 * (TIME / 1e-6 - 9.0), 1.8)
    figures = waves.step_figures(data, "step_io")
    assert figures["vo1_slope_mv_per_us"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vo2_slope_mv_per_us"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["slope_vo1_mv_per_us"] == pytest.approx(0.0, abs=1e-9)


def test_slot_currents_in_both_orders():
    data = base()
    data["i_l"] = slot_current(core=(0.10, 0.08), io=(0.08, 0.10))
    phase = (TIME - 100e-9) % 250e-9
    data["fw_on"] = np.where(phase > 200e-9, 1.2, 0.0)
    figures = waves.step_figures(data, "step_io")
    assert figures["il_start_core_ma"] == pytest.approx(100, abs=0.5)
    assert figures["il_end_core_ma"] == pytest.approx(80, abs=0.5)
    assert figures["il_start_io_ma"] == pytest.approx(80, abs=0.5)
    assert figures["il_end_io_ma"] == pytest.approx(100, abs=0.5)
    data["i_l"] = slot_current(core=(0.08, 0.10), io=(0.10, 0.08))
    figures = waves.step_figures(data, "step_io")
    assert figures["il_start_core_ma"] == pytest.approx(80, abs=0.5)
    assert figures["il_end_io_ma"] == pytest.approx(80, abs=0.5)


def test_slot_end_without_freewheel_is_the_next_edge():
    data = base()
    data["i_l"] = slot_current(core=(0.10, 0.04), io=(0.04, 0.10))
    figures = waves.step_figures(data, "step_core")
    # no freewheel: the slot ends at the next edge, where the ramp has stopped at its end value
    assert figures["il_end_core_ma"] == pytest.approx(40, abs=0.5)
    assert figures["il_end_io_ma"] == pytest.approx(100, abs=0.5)


def test_one_channel_missing_fails():
    data = base()
    data["sel"] = np.zeros_like(TIME)
    with pytest.raises(waves.WaveError):
        waves.step_figures(data, "step_core")


def test_node_extremes_and_least_control_voltage():
    data = base()
    data["y"] = np.where((TIME > 5e-6) & (TIME < 5.002e-6), 2.4, 1.5)
    data["lx"] = np.where((TIME > 6e-6) & (TIME < 6.002e-6), -0.6, 1.6)
    data["vcomp2"] = np.where(TIME > 15e-6, 0.45, 0.9)
    figures = waves.step_figures(data, "step_io")
    assert figures["y_max_v"] == pytest.approx(2.4)
    assert figures["y_min_v"] == pytest.approx(1.5)
    assert figures["lx_min_v"] == pytest.approx(-0.6)
    assert figures["lx_max_v"] == pytest.approx(1.6)
    assert figures["vcomp2_min_v"] == pytest.approx(0.45)
    assert figures["vcomp1_min_v"] == pytest.approx(0.8)


# FREEWHEEL LEVEL

EDGES = 100e-9 + 250e-9 * np.arange(100)


def level_at(edge, ramp):
    """Level of the slot that starts at edge: low before 2 us, then 20 mA, the ramp in mA/us
    from 8 to 10 us, held to 12 us, then 30 mA."""
    if edge < 2e-6:
        return -0.050
    if edge < 12e-6:
        return 0.020 + ramp * 1e3 * (min(max(edge, 8e-6), 10e-6) - 8e-6)
    return 0.030


def staircase(ramp, excursion=-0.1):
    """Inductor current held at each slot's level near its clock edge, with a triangle of the
    given height in the middle of the slot that no edge reading may see."""
    index = np.clip(np.floor((TIME - 100e-9) / 250e-9).astype(int), 0, len(EDGES) - 1)
    levels = np.array([level_at(edge, ramp) for edge in EDGES])[index]
    phase = (TIME - 100e-9) % 250e-9
    triangle = np.clip(1 - np.abs(phase - 125e-9) / 105e-9, 0, None)
    return levels + excursion * triangle


def test_level_at_the_clock_edges_falling():
    data = base()
    data["i_l"] = staircase(-8.0)
    figures = waves.step_figures(data, "step_core")
    assert figures["level_slope_ma_per_us"] == pytest.approx(-8.0, rel=1e-3)
    # 20 - 8 * 2 mA from the edges after 10 us, and not the -50 mA before 2 us
    assert figures["level_min_ma"] == pytest.approx(4.0, abs=1e-3)


def test_level_at_the_clock_edges_rising():
    data = base()
    data["i_l"] = staircase(8.0)
    figures = waves.step_figures(data, "step_io")
    assert figures["level_slope_ma_per_us"] == pytest.approx(8.0, rel=1e-3)
    assert figures["level_min_ma"] == pytest.approx(20.0, abs=1e-3)


def test_level_is_read_after_the_switch_delay():
    data = base()
    data["i_l"] = staircase(0.0)
    edges, levels = waves.edge_levels(data, 8e-6, 10e-6)
    assert len(edges) == 8
    assert np.all((edges - 100e-9) % 250e-9 < 5e-9)
    assert levels == pytest.approx(0.020)


def test_edge_levels_need_clock_edges():
    data = base()
    data["clk"] = np.zeros_like(TIME)
    with pytest.raises(waves.WaveError, match="clock edges"):
        waves.edge_levels(data, 8e-6, 10e-6)


def test_least_control_voltage_in_both_orders():
    early = (TIME > 1.2e-6) & (TIME < 1.5e-6)
    low = (TIME > 15e-6) & (TIME < 15.5e-6)
    higher = (TIME > 5e-6) & (TIME < 5.5e-6)
    for first, second in (("vcomp1", "vcomp2"), ("vcomp2", "vcomp1")):
        data = base()
        data[first] = np.where(low, 0.25, np.where(early, 0.1, 0.8))
        data[second] = np.where(higher, 0.35, 0.9)
        # the 0.1 V before 2 us is outside the level figures' window
        assert waves.step_figures(data, "step_core")["vc_min_v"] == pytest.approx(0.25)


def test_short_run_fails(tmp_path, capsys):
    data = {name: values[TIME <= 9e-6] for name, values in base().items()}
    with pytest.raises(waves.WaveError, match="end at 9 us"):
        waves.step_figures(data, "step_core")
    path = tmp_path / "short.txt"
    write(path, data)
    assert waves.main(["waves.py", "step_io", str(path)]) == 1
    assert "before 4 us past the step" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["i_l", "clk"])
def test_missing_level_column_fails(tmp_path, capsys, column):
    data = base()
    del data[column]
    with pytest.raises(waves.WaveError, match=f"lack {column}"):
        waves.step_figures(data, "step_core")
    path = tmp_path / "waves.txt"
    write(path, data)
    assert waves.main(["waves.py", "step_core", str(path)]) == 1
    assert f"waveforms lack {column}" in capsys.readouterr().err


# PRESET SPREAD

POST_LOG = """xreg_mv_per_ma = 0.375346
undershoot_mv = 44.1183
level_min_ma = -40.3604
level_slope_ma_per_us = 2.08162
vo1_slope_mv_per_us = -2.70428
vo2_slope_mv_per_us = -6.80248
vc_min_v = 0.132003
"""


def run_with_log(out, bench, text, folder="ss_cold_i_preset_60m"):
    run = out / "spec" / bench / folder
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    return run


def test_spread_commands_set_the_presets():
    rails = preset_spread.sim_command("rails", ["step_core", "step_io"], "out")
    assert rails[:3] == ["signoff", "sim", "signoff/cendual.toml"]
    assert rails[rails.index("--corner") + 1] == "ss_cold"
    assert rails[rails.index("-j") + 1] == "2"
    settings = [rails[k + 1] for k, word in enumerate(rails) if word == "--at"]
    assert settings == ["vc1_preset=1.2", "vc2_preset=1.8"]
    inductor = preset_spread.sim_command("inductor", ["step_core"], "out")
    assert [inductor[k + 1] for k, word in enumerate(inductor) if word == "--at"] == ["i_preset=60m"]
    assert inductor[inductor.index("-j") + 1] == "1"


def test_spread_reads_the_post_log(tmp_path):
    run = run_with_log(tmp_path, "step_core", POST_LOG)
    assert preset_spread.run_folder(tmp_path, "step_core") == run
    found = preset_spread.figures(run)
    assert found["xreg_mv_per_ma"] == pytest.approx(0.375346)
    assert found["level_min_ma"] == pytest.approx(-40.3604)
    assert found["vc_min_v"] == pytest.approx(0.132003)
    assert found["vo2_slope_mv_per_us"] == pytest.approx(-6.80248)


def test_spread_fails_on_a_missing_or_failed_run(tmp_path):
    with pytest.raises(preset_spread.SpreadError, match="0 ss_cold run folders"):
        preset_spread.run_folder(tmp_path, "step_io")
    run_with_log(tmp_path, "step_io", POST_LOG)
    run_with_log(tmp_path, "step_io", POST_LOG, folder="ss_cold_i_preset_0")
    with pytest.raises(preset_spread.SpreadError, match="2 ss_cold run folders"):
        preset_spread.run_folder(tmp_path, "step_io")
    with pytest.raises(preset_spread.SpreadError, match="missing"):
        preset_spread.figures(tmp_path)
    failed = run_with_log(tmp_path / "failed", "step_core", "error: waveforms end at 11.5 us\n")
    with pytest.raises(preset_spread.SpreadError, match="waveforms end at 11.5 us"):
        preset_spread.figures(failed)
    short = run_with_log(tmp_path / "short", "step_core", POST_LOG.replace("vc_min_v = 0.132003", "vc_min_v = n/a"))
    with pytest.raises(preset_spread.SpreadError, match="no value for vc_min_v"):
        preset_spread.figures(short)


def test_spread_record_and_table(tmp_path, monkeypatch, capsys):
    def fake_signoff(command, cwd):
        out = Path(command[command.index("--out") + 1])
        text = POST_LOG if "i_preset=60m" in command else "error: timestep too small\n"
        run_with_log(out, "step_core", text)
        return subprocess.CompletedProcess(command, 0 if "i_preset=60m" in command else 1)

    monkeypatch.setattr(preset_spread.subprocess, "run", fake_signoff)
    status = preset_spread.main(["preset_spread.py", "--benches", "step_core", "--out", str(tmp_path)])
    assert status == 1
    record = (tmp_path / "figures.txt").read_text().splitlines()
    assert "inductor.step_core.level_min_ma = -40.3604" in record
    assert not any(line.startswith("rails.") for line in record)
    table = capsys.readouterr().out.splitlines()
    assert table[-4].split() == ["preset", "bench", "xreg_mv_per_ma", "level_min_ma", "vc_min_v"]
    assert table[-3].split() == ["inductor", "step_core", "0.3753", "-40.36", "0.132"]
    assert table[-2].startswith("rails  step_core  failed: ") and "timestep too small" in table[-2]


def test_spread_without_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert preset_spread.main(["preset_spread.py", "--presets", "inductor", "--out", str(tmp_path)]) == 1
    assert "signoff" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        preset_spread.main(["preset_spread.py", "--presets", "nopreset"])
    assert stop.value.code == 2


def test_level_slope_ignores_alternate_slots_in_both_orders():
    edges = 8.1e-6 + 250e-9 * np.arange(8)
    trend = 0.020 + 4.0 * 1e3 * (edges - 8e-6)
    for sign in (1, -1):
        levels = trend + sign * 0.0035 * (np.arange(8) % 2 * 2 - 1)
        assert waves.level_slope(edges, levels) * 1e-3 == pytest.approx(4.0, rel=1e-6)
    with pytest.raises(waves.WaveError, match="too few"):
        waves.level_slope(edges[:3], trend[:3])
