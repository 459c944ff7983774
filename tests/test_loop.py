# ------------------------------------------------------------------------------
# test_loop.py: Tian loop gain and phase margin
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from moobia import loop


def probe_responses(frequency, conductance, left, right):
    """Node responses of a transconductor closing a loop through one node."""
    total = conductance + left + right
    voltage_run_current = -left * right / total
    current_run_current = -(conductance + left) / total
    current_run_voltage = 1 / total
    return voltage_run_current, current_run_current, current_run_voltage


def write_runs(folder, state, frequency, responses):
    i1, i2, v2 = responses
    (folder / f"loop_{state}_voltage.txt").write_text(
        " frequency i_re i_im\n" + "".join(f"{f:.9e} {c.real:.9e} {c.imag:.9e}\n" for f, c in zip(frequency, i1)))
    (folder / f"loop_{state}_current.txt").write_text(
        " frequency i_re i_im v_re v_im\n"
        + "".join(f"{f:.9e} {c.real:.9e} {c.imag:.9e} {v.real:.9e} {v.imag:.9e}\n"
                  for f, c, v in zip(frequency, i2, v2)))


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_tian_recovers_return_ratio():
    frequency = np.logspace(0, 8, 161)
    s = 2j * math.pi * frequency
    conductance = 40e-6 / (1 + s / (2 * math.pi * 2e6))
    left = 1e-9 + s * 1e-12
    right = 1e-12 + s * 3e-12
    expected = conductance / (left + right)
    measured = loop.tian(*probe_responses(frequency, conductance, left, right))
    assert np.allclose(measured, expected, rtol=1e-9)
    assert not np.allclose(-measured, expected, rtol=0.1)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 8, 801)
    gain = two_pole(frequency, 1e4, 10.0, 1e5)
    margin, crossover = loop.phase_margin(frequency, gain)
    exact_crossover = 78615.0
    assert crossover == pytest.approx(exact_crossover, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact_crossover / 1e5)), abs=0.5)
    halved, _ = loop.phase_margin(frequency, two_pole(frequency, 1e4, 10.0, 5e4))
    assert halved < margin - 10


def test_phase_margin_after_a_full_turn_below_crossover():
    frequency = np.logspace(0, 8, 801)
    gain = two_pole(frequency, 1e4, 10.0, 1e5)
    reference, crossover = loop.phase_margin(frequency, gain)
    turn = np.clip(np.log10(frequency) / 2, 0, 1)
    for sign in (1, -1):
        turned, turned_crossover = loop.phase_margin(frequency, gain * np.exp(sign * 2j * math.pi * turn))
        assert turned == pytest.approx(reference, abs=0.01)
        assert turned_crossover == pytest.approx(crossover, rel=1e-6)


def test_worst_state_in_both_orders():
    assert loop.worst({"closed": (72.0, 1e4), "open": (61.0, 3e4)}) == ("open", 61.0)
    assert loop.worst({"closed": (61.0, 1e4), "open": (72.0, 3e4)}) == ("closed", 61.0)


def test_no_crossover_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, two_pole(frequency, 1e4, 10.0, 1e5))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, 0.5 * np.ones_like(frequency))


def test_main_reports_worse_state(tmp_path, capsys):
    frequency = np.logspace(0, 8, 161)
    s = 2j * math.pi * frequency
    left = 1e-9 + s * 4e-12
    write_runs(tmp_path, "closed", frequency, probe_responses(frequency, 40e-6, left, s * 2e-12))
    write_runs(tmp_path, "open", frequency, probe_responses(frequency, 40e-6 / (1 + s / (2 * math.pi * 3e5)),
                                                            left, s * 0.1e-12))
    assert loop.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    closed = float(out.split("pm_closed_deg = ")[1].split()[0])
    opened = float(out.split("pm_open_deg = ")[1].split()[0])
    assert opened < closed
    assert f"phase_margin_deg = {opened:.2f}" in out


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert loop.main(["--folder", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    frequency = np.logspace(0, 8, 161)
    write_runs(tmp_path, "closed", frequency, probe_responses(frequency, 40e-6, 1e-9, 2e-12j * frequency))
    write_runs(tmp_path, "open", frequency, probe_responses(frequency, 40e-6, 1e-9, 2e-12j * frequency))
    path = tmp_path / "loop_open_current.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    assert loop.main(["--folder", str(tmp_path)]) == 1
    assert "not finite" in capsys.readouterr().err
    lines[5] = "1.0e+03 garbage"
    path.write_text("\n".join(lines) + "\n")
    assert loop.main(["--folder", str(tmp_path)]) == 1
    assert "fields" in capsys.readouterr().err
