# ------------------------------------------------------------------------------
# test_noise.py: band noise, folding, contributions and noise_post
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from moobia import noise
from moobia.thd import WrdataError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

INPUT_DENSITY = 50e-9
GAIN          = 100.0


def ngspice_grid(start=0.5, stop=2e5, per_decade=20):
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def bench_grid():
    # The top point sits exactly on 10 kHz, so the images of the folding tests can be counted.
    frequency = ngspice_grid(stop=1e4)
    return np.append(frequency[frequency < 1e4], 1e4)


def write_table(path, names, columns):
    header = " " + " ".join(f"{name:<15}" for name in names) + "\n"
    rows = "".join(" " + " ".join(f"{value:.8e}" for value in row) + " \n" for row in np.column_stack(columns))
    path.write_text(header + rows)
    return path


def write_bench(folder, frequency=None, inoise=None, onoise=None, devices=None, figures=None):
    """A noise bench's three files, flat spectra unless given."""
    frequency = bench_grid() if frequency is None else frequency
    inoise = np.full_like(frequency, INPUT_DENSITY) if inoise is None else inoise
    onoise = GAIN * inoise if onoise is None else onoise
    write_table(folder / "spectrum.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"], [frequency, inoise, onoise])
    devices = devices or {"n.xdut.xota.xm1.nsg13_hv_pmos": 3e-6, "r.xep.relectrode": 1e-6}
    names, columns = ["frequency", "frequency", "inoise_spectrum"], [frequency, frequency, inoise]
    for name, density in devices.items():
        names += [f"onoise_{name}", f"onoise_{name}_thermal"]
        columns += [np.full_like(frequency, density)] * 2
    names.append("onoise_spectrum")
    columns.append(onoise)
    write_table(folder / "contributions.txt", names, columns)
    (folder / "figures.txt").write_text(figures or "supply_ua = 1.000000e+01\nlp_hz = 5.000000e+03\n")
    return frequency


def run_post(folder, capsys, monkeypatch, temp="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    status = noise_post.main([])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, captured.out, captured.err


# ------------------------------------------------------------------------------
# Band integrals
# ------------------------------------------------------------------------------

def test_flat_spectrum_known_rms():
    frequency = ngspice_grid()
    density = np.full_like(frequency, 100e-9)
    expected = 100e-9 * math.sqrt(249)
    assert noise.band_rms(frequency, density, 1, 250) == pytest.approx(expected, rel=1e-9, abs=0)


def test_doubled_density_is_seen():
    frequency = ngspice_grid()
    doubled = noise.band_rms(frequency, np.full_like(frequency, 200e-9), 1, 250)
    assert doubled == pytest.approx(2 * 100e-9 * math.sqrt(249), rel=1e-9, abs=0)
    assert doubled != pytest.approx(100e-9 * math.sqrt(249), rel=0.05, abs=0)


def test_flicker_spectrum_is_exact():
    frequency = ngspice_grid()
    density = 1e-6 / np.sqrt(frequency)
    assert noise.band_power(frequency, density, 1, 250) == pytest.approx(1e-12 * math.log(250), rel=1e-9, abs=0)


def test_band_outside_spectrum():
    frequency = ngspice_grid(start=2)
    with pytest.raises(noise.NoiseError, match="outside the spectrum"):
        noise.band_rms(frequency, np.ones_like(frequency), 1, 250)


def test_folding_counts_images():
    frequency = bench_grid()
    density = np.full_like(frequency, 100e-9)
    baseband = 1e-14 * 249
    # 10 images below and 9 above the multiples of 1 kHz reach 10 kHz, 2 and 2 of 4 kHz.
    assert noise.folded_power(frequency, density, 1000, 1, 250) == pytest.approx(20 * baseband, rel=1e-6, abs=0)
    assert noise.folded_power(frequency, density, 4000, 1, 250) == pytest.approx(5 * baseband, rel=1e-6, abs=0)


def test_nef_known_value():
    kelvin = 300.0
    thermal = 1.380649e-23 * kelvin
    ut = thermal / 1.602176634e-19
    vrms = 2e-6
    expected = vrms * math.sqrt(2 * 10e-6 / (math.pi * ut * 4 * thermal * 1000))
    assert noise.nef(vrms, 10e-6, kelvin - 273.15, 1000) == pytest.approx(expected, rel=1e-12)
    assert noise.nef(2 * vrms, 10e-6, kelvin - 273.15, 1000) == pytest.approx(2 * expected, rel=1e-12)


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def test_ngspice_noise1_columns():
    frequency, columns = noise.read_noise_table(CASES / "noise1_tiny.txt")
    totals = noise.device_totals(columns)
    assert sorted(totals) == ["n.xm1.nsg13_lv_nmos", "n.xm2.nsg13_hv_pmos", "n.xm3.nsg13_lv_pmos",
                              "n.xr1.nr1", "r.xc1.r1", "r2"]
    assert "onoise_n.xr1.nr1_body 1/f noise" in columns
    power = sum(density ** 2 for density in totals.values())
    assert np.allclose(power, columns["onoise_spectrum"][0] ** 2, rtol=1e-3)


def test_largest_contributions_in_both_orders():
    frequency = ngspice_grid()
    densities = {"a": 1e-6, "b": 4e-6, "c": 2e-6, "d": 6e-6, "e": 3e-6, "f": 5e-6}
    forward = {name: np.full_like(frequency, value) for name, value in densities.items()}
    backward = dict(reversed(list(forward.items())))
    for totals in (forward, backward):
        ranked = noise.largest_contributions(frequency, totals, 1, 250, 5)
        assert [name for name, _ in ranked] == ["d", "f", "b", "e", "c"]
        assert ranked[0][1] == pytest.approx(6e-6 * math.sqrt(249), rel=1e-9, abs=0)


def test_device_label():
    assert noise.device_label("n.xdut.xota.xm1.nsg13_hv_pmos") == "xdut.xota.xm1 (nsg13_hv_pmos)"
    assert noise.device_label("r2") == "r2"


# ------------------------------------------------------------------------------
# noise_post
# ------------------------------------------------------------------------------

def test_post_known_figures(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    status, figures, out, _ = run_post(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert figures["noise_uvrms"] == pytest.approx(0.05 * math.sqrt(249), rel=1e-5)
    assert figures["output_uvrms"] == pytest.approx(5 * math.sqrt(249), rel=1e-5)
    assert figures["folded_1ks_uvrms"] == pytest.approx(0.05 * math.sqrt(20 * 249), rel=1e-5)
    assert figures["folded_4ks_uvrms"] == pytest.approx(0.05 * math.sqrt(5 * 249), rel=1e-5)
    expected_nef = noise.nef(INPUT_DENSITY * math.sqrt(4999), 10e-6, 27, 4999)
    assert figures["nef"] == pytest.approx(expected_nef, rel=1e-5)
    assert figures["contribution_1_uvrms"] == pytest.approx(3 * math.sqrt(249) / GAIN, rel=1e-5)
    assert figures["contribution_2_uvrms"] == pytest.approx(1 * math.sqrt(249) / GAIN, rel=1e-5)
    assert "# contribution 1, input-referred: xdut.xota.xm1 (nsg13_hv_pmos)" in out
    assert "# contribution 2, input-referred: xep (relectrode)" in out


def test_post_contributions_in_both_orders(tmp_path, capsys, monkeypatch):
    for devices in ({"r.xa.r1": 1e-6, "r.xb.r1": 2e-6}, {"r.xb.r1": 2e-6, "r.xa.r1": 1e-6}):
        write_bench(tmp_path, devices=devices)
        status, figures, out, _ = run_post(tmp_path, capsys, monkeypatch)
        assert status == 0
        assert out.index("# contribution 1, input-referred: xb (r1)") < out.index("# contribution 2, input-referred: xa (r1)")
        assert figures["contribution_1_uvrms"] > figures["contribution_2_uvrms"]


@pytest.mark.parametrize("name", ["spectrum.txt", "contributions.txt", "figures.txt"])
def test_post_missing_file(tmp_path, capsys, monkeypatch, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    status, figures, _, error = run_post(tmp_path, capsys, monkeypatch)
    assert status == 1 and not figures
    assert f"{name}: no such file" in error


@pytest.mark.parametrize("name, bad_line, message", [
    ("spectrum.txt", " 3.0e+01  nonsense  5.0e-06 \n", "not a number"),
    ("spectrum.txt", " 3.0e+01  5.0e-08 \n", "2 values"),
    ("spectrum.txt", " 3.0e+01  nan  5.0e-06 \n", "not finite"),
    ("contributions.txt", " 3.0e+01  3.0e+01  inf \n", "3 values"),
])
def test_post_garbled_table(tmp_path, capsys, monkeypatch, name, bad_line, message):
    write_bench(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(40, bad_line)
    path.write_text("".join(lines))
    status, figures, _, error = run_post(tmp_path, capsys, monkeypatch)
    assert status == 1 and not figures
    assert f"{name}:41: " in error and message in error


@pytest.mark.parametrize("text, message", [
    ("supply_ua = 1.0e+01\nlp_hz = $&lp_edge\n", "not a number"),
    ("supply_ua = 1.0e+01\n", "no line for lp_hz"),
    ("supply_ua = nan\nlp_hz = 5.0e+03\n", "not finite"),
])
def test_post_garbled_figures(tmp_path, capsys, monkeypatch, text, message):
    write_bench(tmp_path, figures=text)
    status, figures, _, error = run_post(tmp_path, capsys, monkeypatch)
    assert status == 1 and not figures
    assert "figures.txt" in error and message in error


def test_post_refuses_zero_density(tmp_path, capsys, monkeypatch):
    frequency = bench_grid()
    inoise = np.full(len(frequency), INPUT_DENSITY)
    inoise[30] = 0
    write_bench(tmp_path, frequency=frequency, inoise=inoise, onoise=np.full_like(inoise, 5e-6))
    status, figures, _, error = run_post(tmp_path, capsys, monkeypatch)
    assert status == 1 and not figures
    assert "inoise_spectrum is not positive" in error


@pytest.mark.parametrize("name", ["spectrum.txt", "contributions.txt"])
def test_post_refuses_negative_density(tmp_path, capsys, monkeypatch, name):
    frequency = write_bench(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    words = lines[30].split()
    words[-1] = "-" + words[-1]
    lines[30] = " " + " ".join(words) + " \n"
    path.write_text("".join(lines))
    status, figures, _, error = run_post(tmp_path, capsys, monkeypatch)
    assert status == 1 and not figures
    assert f"negative density in column 'onoise_spectrum' at {frequency[29]:g} Hz" in error


@pytest.mark.parametrize("integral", ["band", "folded"])
def test_negative_density_fails(integral):
    frequency = bench_grid()
    density = np.full_like(frequency, 100e-9)
    density[30] = -100e-9
    with pytest.raises(noise.NoiseError, match="not negative"):
        if integral == "band":
            noise.band_power(frequency, density, 1, 250)
        else:
            noise.folded_power(frequency, density, 1000, 1, 250)


def test_post_needs_environment(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise_post.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    status, figures, _, error = run_post(tmp_path, capsys, monkeypatch, temp="warm")
    assert status == 1 and not figures
    assert "SIGNOFF_TEMP" in error


def test_wrdata_error_is_not_noise_error():
    with pytest.raises(WrdataError):
        noise.spectrum(CASES / "absent.txt")
