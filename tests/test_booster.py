# ------------------------------------------------------------------------------
# test_booster.py: booster loop cut, loop gain and step settling
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from moobia import booster, loop

CASES     = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "booster_schematic.spice").read_text()
EXTRACTED = (CASES / "booster_extracted.spice").read_text()
CASCODES  = ["xcp", "xpoc"]


def cut(extracted=EXTRACTED, schematic=SCHEMATIC, cascodes=CASCODES):
    return booster.open_gates(extracted, schematic, "ota", cascodes, "ota_open")


# ------------------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------------------

def test_cut_moves_only_the_cascode_gates():
    lines, cuts = cut()
    assert cuts == [("bn", "bn_gate", 8), ("bp", "bp_gate", 2)]
    assert lines[0] == ".subckt ota_open vdd vss out vbp vbn cn pgate loadp bn bn_gate bp bp_gate"
    assert lines[-1] == ".ends ota_open"
    _, body = booster.subckt("\n".join(lines), "ota_open")
    devices = {device["name"]: device for device in booster.mos_devices(body)}
    assert {name for name, device in devices.items() if device["gate"] == "bn_gate"} == {f"X{index}" for index in range(2, 10)}
    assert {name for name, device in devices.items() if device["gate"] == "bp_gate"} == {"X17", "X18"}
    assert not any(device["gate"] in ("bn", "bp") for device in devices.values())

    # booster drains and wire capacitances stay on the booster side
    assert devices["X11"]["drain"] == "bn" and devices["X14"]["source"] == "bn"
    assert "Cw0 bn bnd 1.92267e-14" in body and "Cw3 bp poc 1.58223e-15" in body
    _, original = booster.subckt(EXTRACTED, "ota")
    assert len(body) == len(original)
    changed = [index for index, (new, old) in enumerate(zip(body, original)) if new != old]
    assert len(changed) == 10


def test_unlabelled_booster_output_fails():
    unlabelled = EXTRACTED.replace(" bn ", " a_1204_383# ")
    with pytest.raises(booster.BoosterError, match="no net bn"):
        cut(unlabelled)


def test_missing_finger_fails():
    with pytest.raises(booster.BoosterError, match="net bn"):
        cut(EXTRACTED.replace("X4 cp bn out", "X4 cp bnx out"))


def test_other_gate_on_the_wire_fails():
    extra = EXTRACTED.replace("X26 out", "X27 vss bp vss vss sg13_lv_nmos w=1u l=1u\nX26 out")
    with pytest.raises(booster.BoosterError, match="net bp"):
        cut(extra)


def test_booster_drain_moved_fails():
    with pytest.raises(booster.BoosterError, match="net bn"):
        cut(EXTRACTED.replace("X11 bn cp bnt", "X11 bnd cp bnt"))


def test_shorted_source_fails():
    with pytest.raises(booster.BoosterError, match="net bp"):
        cut(EXTRACTED.replace("X18 poc bp out", "X18 poc bp vdd"))


def test_unknown_cascode_fails():
    with pytest.raises(booster.BoosterError, match="xnone"):
        cut(cascodes=["xnone"])


def test_existing_cut_net_fails():
    with pytest.raises(booster.BoosterError, match="bn_gate"):
        cut(EXTRACTED.replace("Cw5 out vss", "Cw5 bn_gate vss"))


def test_garbled_netlists_fail():
    with pytest.raises(booster.BoosterError, match="no .ends"):
        cut(EXTRACTED.replace(".ends ota", ""))
    with pytest.raises(booster.BoosterError, match="2 definitions"):
        cut(EXTRACTED + EXTRACTED)
    with pytest.raises(booster.BoosterError, match="0 definitions"):
        cut("")
    with pytest.raises(booster.BoosterError, match="ports"):
        cut(EXTRACTED.replace(" loadp\n", " loadp extra\n", 1))
    with pytest.raises(booster.BoosterError, match="SPICE number"):
        cut(EXTRACTED.replace("w=2.5u l=5u", "w=2.5x5u l=5u", 1))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def probe_runs(a, b, c, d):
    """Driven-side voltage of the voltage run and probe current of the
    current run, for a network with currents into the driving side
    a vx + b vy and into the driven side c vx + d vy."""
    total = a + b + c + d
    return -(a + c) / total, -(a + b) / total


def test_tian_unilateral_known_answer():
    frequency = np.logspace(0, 9, 181)
    s = 2j * math.pi * frequency
    output = 2e-9 + s * 40e-15
    load = 1e-12 + s * 10e-15
    transconductance = 5e-6 / (1 + s / (2 * math.pi * 300e6))
    expected = transconductance / (output + load)
    measured = booster.tian(*probe_runs(output, transconductance, 0, load))
    assert np.allclose(measured, expected, rtol=1e-9)
    assert not np.allclose(measured, -expected, rtol=0.1)
    assert not np.allclose(measured, 2 * expected, rtol=0.1)


def test_tian_agrees_with_three_response_form_when_unilateral():
    frequency = np.logspace(0, 9, 91)
    s = 2j * math.pi * frequency
    a, b, d = 1e-9 + s * 1e-12, 40e-6 / (1 + s / 1e7), 1e-12 + s * 3e-12
    total = a + b + d
    voltage_run_current = -a * d / total
    current_run_current = -(a + b) / total
    current_run_voltage = 1 / total
    expected = loop.tian(voltage_run_current, current_run_current, current_run_voltage)
    assert np.allclose(booster.tian(*probe_runs(a, b, 0, d)), expected, rtol=1e-9)


def test_tian_bilateral_closed_loop_poles():
    rng = np.random.default_rng(7)
    a, b, c, d = rng.normal(size=4) + 1j * rng.normal(size=4)
    gain = booster.tian(*probe_runs(a, b, c, d))
    assert gain == pytest.approx((b - c) / (a + 2 * c + d), rel=1e-12)

    # 1 + T vanishes where the closed network has a natural frequency
    closed = (a + b + c + d) / (a + 2 * c + d)
    assert 1 + gain == pytest.approx(closed, rel=1e-12)


def write_probe(path, frequency, voltage, current):
    path.write_text(" frequency v_re v_im i_re i_im\n" + "".join(
        f"{f:.12e} {v.real:.12e} {v.imag:.12e} {i.real:.12e} {i.imag:.12e}\n"
        for f, v, i in zip(frequency, voltage, current)))


def two_pole_network(frequency, dc_gain, first, second):
    """A loop T = dc_gain / ((1 + s/first)(1 + s/second)) in rad/s terms of Hz,
    with a driving side that couples back to the driven side."""
    s = 2j * math.pi * frequency
    a = 1e-9 * (1 + s / (2 * math.pi * first))
    d = 1e-12 + 0 * s
    c = 1e-13 + s * 1e-18
    target = dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    b = c + target * (a + 2 * c + d)
    return a, b, c, d, target


def write_loop(folder, name, frequency, a, b, c, d):
    v1, i2 = probe_runs(a, b, c, d)
    noise = np.zeros_like(frequency)
    write_probe(folder / f"booster_{name}_voltage.txt", frequency, v1, noise)
    write_probe(folder / f"booster_{name}_current.txt", frequency, noise, i2)


def test_loop_margin_from_files(tmp_path):
    frequency = np.logspace(0, 10, 201)
    a, b, c, d, target = two_pole_network(frequency, 100.0, 1e4, 2e6)
    write_loop(tmp_path, "n", frequency, a, b, c, d)
    margin, crossover, low_gain = booster.loop_margin(tmp_path, "n")
    exact, exact_crossover = loop.phase_margin(frequency, target)
    assert low_gain == pytest.approx(100.0, rel=1e-3)
    assert crossover == pytest.approx(exact_crossover, rel=1e-6)
    assert margin == pytest.approx(exact, abs=1e-6)

    # crossover near 0.9 MHz with the poles at 10 kHz and 2 MHz: about 66 deg
    assert crossover == pytest.approx(0.89e6, rel=0.05)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 2e6)), abs=0.5)


def test_swapped_runs_do_not_give_the_margin(tmp_path):
    frequency = np.logspace(0, 10, 201)
    a, b, c, d, _ = two_pole_network(frequency, 100.0, 1e4, 2e6)
    v1, i2 = probe_runs(a, b, c, d)
    zero = np.zeros_like(frequency)
    write_probe(tmp_path / "booster_n_voltage.txt", frequency, i2, zero)
    write_probe(tmp_path / "booster_n_current.txt", frequency, zero, v1)
    write_loop(tmp_path, "p", frequency, a, b, c, d)
    assert booster.loop_margin(tmp_path, "p")[0] > 60
    with pytest.raises(booster.BoosterError, match="no crossover"):
        booster.loop_margin(tmp_path, "n")


def test_worst_loop_in_both_orders():
    assert booster.worst({"n": (77.0, 9e5), "p": (62.0, 3e6)}) == ("p", 62.0)
    assert booster.worst({"n": (62.0, 9e5), "p": (77.0, 3e6)}) == ("n", 62.0)
    with pytest.raises(booster.BoosterError):
        booster.worst({})


def test_missing_and_garbled_probe_files_fail(tmp_path):
    frequency = np.logspace(0, 10, 201)
    a, b, c, d, _ = two_pole_network(frequency, 100.0, 1e4, 2e6)
    with pytest.raises(booster.BoosterError, match="no such file"):
        booster.loop_margin(tmp_path, "n")
    write_loop(tmp_path, "n", frequency, a, b, c, d)
    current = tmp_path / "booster_n_current.txt"
    good = current.read_text()
    current.write_text(good.replace("e+00 ", "e+00x ", 1))
    with pytest.raises(booster.BoosterError, match="not a number"):
        booster.loop_margin(tmp_path, "n")
    current.write_text(good.replace(" i_re", " j_re", 1))
    with pytest.raises(booster.BoosterError, match="no column"):
        booster.loop_margin(tmp_path, "n")
    current.write_text("\n".join(good.splitlines()[:-1]) + "\n")
    with pytest.raises(booster.BoosterError, match="different frequencies"):
        booster.loop_margin(tmp_path, "n")


def test_loop_with_no_crossover_fails(tmp_path):
    frequency = np.logspace(0, 4, 81)
    a, b, c, d, _ = two_pole_network(frequency, 100.0, 1e4, 2e6)
    write_loop(tmp_path, "n", frequency, a, b, c, d)
    with pytest.raises(booster.BoosterError, match="n: loop gain stays above 1"):
        booster.loop_margin(tmp_path, "n")


# ------------------------------------------------------------------------------
# Step settling
# ------------------------------------------------------------------------------

STEP_AT = 50e-6
TAU     = 10e-6


def step_waveform(step=0.05, slope=-0.02, doublet=0.0, doublet_tau=50e-6):
    """Output with a single-pole step and an optional slow doublet tail,
    on simulator-like time points (dense after the step)."""
    time = np.unique(np.concatenate([np.linspace(0, STEP_AT, 200),
                                     STEP_AT + np.geomspace(1e-9, 600e-6, 4000)]))
    after = np.clip(time - STEP_AT, 0, None)
    shape = np.where(time > STEP_AT, 1 - (1 - doublet) * np.exp(-after / TAU) - doublet * np.exp(-after / doublet_tau), 0)
    return time, 0.6 + slope * time + step * shape


def exact_settle(doublet, doublet_tau, band=1e-3):
    low, high = 0.0, 600e-6
    for _ in range(200):
        middle = (low + high) / 2
        error = (1 - doublet) * math.exp(-middle / TAU) + doublet * math.exp(-middle / doublet_tau)
        low, high = (middle, high) if error > band else (low, middle)
    return low


def test_single_pole_step_known_answer():
    for step in (0.05, -0.05):
        time, output = step_waveform(step)
        result = booster.settling(time, output, STEP_AT, 40e-6, 200e-6)
        assert result["step"] == pytest.approx(step, rel=1e-3)
        assert result["tau"] == pytest.approx(TAU, rel=0.01)
        assert result["settle"] == pytest.approx(TAU * math.log(1000), rel=0.01)
        assert result["residuals"][5] == pytest.approx(math.exp(-5), rel=0.02)
        assert result["residuals"][10] == pytest.approx(math.exp(-10), rel=0.05)
        assert result["residuals"][20] < 1e-6
        assert result["slope"] == pytest.approx(-0.02, rel=1e-3)


def test_slow_doublet_is_visible():
    time, output = step_waveform(doublet=0.005, doublet_tau=50e-6)
    result = booster.settling(time, output, STEP_AT, 40e-6, 200e-6)
    clean = booster.settling(*step_waveform(), STEP_AT, 40e-6, 200e-6)
    assert result["settle"] == pytest.approx(exact_settle(0.005, 50e-6), rel=0.01)
    assert result["settle"] > 1.1 * clean["settle"]
    assert result["residuals"][10] == pytest.approx(0.005 * math.exp(-10 * result["tau"] / 50e-6), rel=0.1)
    assert result["residuals"][10] > 10 * clean["residuals"][10]
    assert result["residuals"][20] > 100 * clean["residuals"][20]


def test_unmeasurable_steps_fail():
    time, output = step_waveform()
    with pytest.raises(booster.BoosterError, match="no step"):
        booster.settling(time, np.full_like(output, 0.6), STEP_AT, 40e-6, 200e-6)
    with pytest.raises(booster.BoosterError, match="not finite"):
        booster.settling(time, np.where(time > 1e-4, np.nan, output), STEP_AT, 40e-6, 200e-6)
    with pytest.raises(booster.BoosterError, match="does not rise"):
        booster.settling(time[::-1], output, STEP_AT, 40e-6, 200e-6)
    with pytest.raises(booster.BoosterError, match="before it"):
        booster.settling(time, output, 20e-6, 40e-6, 200e-6)
    with pytest.raises(booster.BoosterError, match="reach into the final fit"):
        booster.settling(time, output, STEP_AT, 40e-6, 200e-6, multiples=(5, 50))
    with pytest.raises(booster.BoosterError, match="straight line"):
        booster.settling(time, output + 0.05 * 0.002 * (time > 500e-6), STEP_AT, 40e-6, 200e-6)
    with pytest.raises(booster.BoosterError, match="not within"):
        booster.settling(*step_waveform(doublet=0.2, doublet_tau=200e-6), STEP_AT, 40e-6, 200e-6)


def test_missing_and_garbled_step_files_fail(tmp_path):
    path = tmp_path / "booster_step.txt"
    with pytest.raises(booster.BoosterError, match="no such file"):
        booster.read_step(path)
    time, output = step_waveform()
    rows = "".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(time, output))
    path.write_text(" time v(out)\n" + rows)
    read_time, read_output = booster.read_step(path)
    assert np.allclose(read_output, output, rtol=1e-10)
    path.write_text(" time v(sum_n)\n" + rows)
    with pytest.raises(booster.BoosterError, match="no column"):
        booster.read_step(path)
    path.write_text(" time v(out)\n" + rows.replace("e-05 ", "e-05 nan ", 1))
    with pytest.raises(booster.BoosterError):
        booster.read_step(path)
