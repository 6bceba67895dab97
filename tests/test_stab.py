import cmath
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stab_post  # noqa: E402

FREQUENCY = np.logspace(0, 9, 361)      # 40 points a decade, as the deck sweeps


def two_pole(unity, pole):
    """Integrator and one pole: K / (s (1 + s/p)), scaled to cross unity at the given frequency."""
    s = 1j * FREQUENCY
    shape = lambda f: abs(1 / (1j * f * (1 + 1j * f / pole)))  # noqa: E731
    return (1 / shape(unity)) / (s * (1 + s / pole))


def expected_margin(unity, pole):
    return 90.0 - np.degrees(np.arctan(unity / pole))


def test_tian_recovers_a_known_loop():
    # amplifier gain A into a load at the break point, driver impedance x times the load's:
    # the loop gain is A / (1 + x), the voltage ratio A + x and the current ratio (1 + A) / x
    for gain, ratio in ((100 * cmath.exp(-1j), 0.3), (2.0, 4.0)):
        voltage_ratio = gain + ratio
        current_ratio = (1 + gain) / ratio
        forward = 1 / (1 + voltage_ratio)
        back = -voltage_ratio / (1 + voltage_ratio)
        probe = -1 / (1 + current_ratio)
        assert stab_post.tian(back, forward, probe) == pytest.approx(gain / (1 + ratio))


def test_blackman_recovers_a_known_loop():
    loop = 40 * cmath.exp(-0.5j)
    held = 5e4 + 1e3j
    assert stab_post.blackman(held / (1 + loop), held) == pytest.approx(loop)


def test_margin_and_crossing_of_a_two_pole_loop():
    for unity, pole in ((1e5, 1e5), (2e6, 8e6), (3e3, 1e3)):
        pm, crossing = stab_post.loop_figures(FREQUENCY, two_pole(unity, pole))
        assert pm == pytest.approx(expected_margin(unity, pole), abs=0.3)
        assert crossing == pytest.approx(unity, rel=0.01)


def test_positive_feedback_fails():
    # the same loop with its sign swapped starts at 180 degrees
    pm, _ = stab_post.loop_figures(FREQUENCY, 100 / (1 + 1j * FREQUENCY / 1e4))
    assert pm == pytest.approx(90.57, abs=0.2)
    with pytest.raises(stab_post.StabError):
        stab_post.loop_figures(FREQUENCY, -100 / (1 + 1j * FREQUENCY / 1e4))


def test_phase_past_180_gives_a_negative_margin():
    s = 1j * FREQUENCY
    loop = 1e12 / (s * (1 + s / 1e4) * (1 + s / 1e4))
    pm, _ = stab_post.loop_figures(FREQUENCY, loop)
    assert pm < -30.0


def test_every_crossing_counts_and_the_highest_falling_one_is_the_unity_frequency():
    # differentiator up to 1 kHz, flat at 10, then falling through unity near 100 kHz
    s = 1j * FREQUENCY
    loop = 10 * (s / 1e3) / (1 + s / 1e3) / (1 + s / 1e4) / (1 + s / 3e6)
    crossings = stab_post.margins(FREQUENCY, loop)
    assert [down for _, _, down in crossings] == [False, True]
    pm, unity = stab_post.loop_figures(FREQUENCY, loop)
    assert unity == pytest.approx(crossings[1][0])
    assert pm == pytest.approx(min(m for _, m, _ in crossings))


def test_least_margin_in_either_order():
    assert stab_post.least({"a": (50.0, 1e5), "b": (60.0, 1e6)}) == ("a", 50.0)
    assert stab_post.least({"b": (60.0, 1e6), "a": (50.0, 1e5)}) == ("a", 50.0)
    with pytest.raises(stab_post.StabError):
        stab_post.least({})


def test_a_loop_that_never_crosses_unity_fails():
    with pytest.raises(stab_post.StabError):
        stab_post.loop_figures(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def write_ac(path, columns):
    names = ["frequency"] + [n for n in columns for _ in (0, 1)]
    rows = [" ".join(names)]
    for k, f in enumerate(FREQUENCY):
        values = [f"{f:.10e}"]
        for vector in columns.values():
            values += [f"{vector[k].real:.10e}", f"{vector[k].imag:.10e}"]
        rows.append(" ".join(values))
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, margin_loops=None):
    """Response files in which every loop is the two-pole loop of unity 100 kHz and pole 100 kHz,
    except those named in margin_loops, whose pole sits at the given frequency."""
    margin_loops = margin_loops or {}
    first, second, dc = {}, {}, []
    for name, (method, columns) in stab_post.LOOPS.items():
        loop = two_pole(1e5, margin_loops.get(name, 1e5))
        if method == "tian":
            # ideal break: an infinite load impedance makes the loop gain the voltage ratio
            first[columns[1]] = 1 / (1 + loop)
            first[columns[0]] = -loop / (1 + loop)
            second[columns[2]] = np.full_like(loop, -1e-15)
        else:
            first[columns[1]] = np.full_like(loop, 5e4)
            first[columns[0]] = 5e4 / (1 + loop)
            for node in columns:
                dc.append(f"{node} = 1.0")
    write_ac(folder / "stab_ac1.txt", first)
    write_ac(folder / "stab_ac2.txt", second)
    (folder / "stab_dc.txt").write_text("\n".join(dc) + "\n")


def test_whole_run_prints_every_loop_and_the_least(tmp_path, capsys):
    write_run(tmp_path, {"ls2_60ma": 5e4})
    assert stab_post.main(["stab_post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["pm_ea1_deg"]) == pytest.approx(45.0, abs=0.3)
    assert float(figures["pm_ls2_60ma_deg"]) == pytest.approx(expected_margin(1e5, 5e4), abs=0.3)
    assert float(figures["pm_min_deg"]) == pytest.approx(expected_margin(1e5, 5e4), abs=0.3)
    assert float(figures["ugf_timer_khz"]) == pytest.approx(100.0, rel=0.01)


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "stab_ac2.txt").unlink()
    assert stab_post.main(["stab_post", str(tmp_path)]) == 1
    assert "pm_min_deg" not in capsys.readouterr().out

    write_run(tmp_path)
    text = (tmp_path / "stab_ac1.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "stab_ac1.txt").write_text("\n".join(text))
    assert stab_post.main(["stab_post", str(tmp_path)]) == 1

    write_run(tmp_path)
    text = (tmp_path / "stab_ac1.txt").read_text().replace("v(xtm.xtimer.n)", "v(xtm.xtimer.m)")
    (tmp_path / "stab_ac1.txt").write_text(text)
    assert stab_post.main(["stab_post", str(tmp_path)]) == 1
    assert "pm_min_deg" not in capsys.readouterr().out


def test_held_twin_off_its_operating_point_fails(tmp_path):
    write_run(tmp_path)
    dc = (tmp_path / "stab_dc.txt").read_text().replace("v(xtmh.xtimer.n) = 1.0", "v(xtmh.xtimer.n) = 0.2")
    (tmp_path / "stab_dc.txt").write_text(dc)
    assert stab_post.main(["stab_post", str(tmp_path)]) == 1
    with pytest.raises(stab_post.StabError):
        stab_post.check_dc({"v(xa.n)": 1.0})
