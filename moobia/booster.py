# ------------------------------------------------------------------------------
# booster.py: booster loops of the regulated cascodes
# ------------------------------------------------------------------------------
"""Opening a regulated cascode's booster loop at the cascode gate in an
extracted netlist, the loop gain of a Tian probe at that cut, and the
settling of a small-signal step of the closed amplifier."""

import math
import re
from pathlib import Path

import numpy as np

from moobia import loop
from moobia.thd import WrdataError, column, read_wrdata

MOS_MODELS  = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GATE_SUFFIX = "_gate"
WIDTH_TOL   = 0.01
SUFFIXES    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BoosterError(ValueError):
    """A netlist that cannot be cut, or a response that cannot be measured."""


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BoosterError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BoosterError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise BoosterError(f"{len(starts)} definitions of subcircuit {name}, 1 expected")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        word = lines[end].split()[0].lower()
        if word == ".subckt":
            raise BoosterError(f"subcircuit {name} holds a nested .subckt")
        if word == ".ends":
            ports = [port for port in lines[start].split()[2:] if "=" not in port]
            return ports, lines[start + 1:end]
    raise BoosterError(f"subcircuit {name} has no .ends")


def mos_devices(body):
    """Name, drain, gate, source, model, width and length of each kit MOS."""
    devices = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6 or plain[5].lower() not in MOS_MODELS:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            raise BoosterError(f"{words[0]}: no w or l in {line!r}")
        if "m" in parameters and spice_number(parameters["m"]) != 1:
            raise BoosterError(f"{words[0]}: m={parameters['m']} is not handled")
        drain, gate, source = (net.lower() for net in plain[1:4])
        devices.append({"name": words[0], "drain": drain, "gate": gate, "source": source,
                        "model": plain[5].lower(), "w": spice_number(parameters["w"]),
                        "l": spice_number(parameters["l"])})
    return devices


def net_connections(devices, net):
    """Total width of the devices on a net, keyed by how each one meets it.
    A gate is keyed by model, length and channel nets; a channel by model,
    length, gate net and the channel's other end."""
    connections = {}
    for device in devices:
        length = round(device["l"] * 1e9)
        keys = []
        if device["gate"] == net:
            keys.append(("gate", device["model"], length, tuple(sorted((device["drain"], device["source"])))))
        for end, other in ((device["drain"], device["source"]), (device["source"], device["drain"])):
            if end == net:
                keys.append(("channel", device["model"], length, device["gate"], other))
                break
        for key in keys:
            connections[key] = connections.get(key, 0.0) + device["w"]
    return connections


def same_connections(reference, found):
    if set(reference) != set(found):
        return False
    return all(abs(found[key] - width) <= WIDTH_TOL * width for key, width in reference.items())


def describe(connections):
    parts = []
    for key, width in sorted(connections.items()):
        role, model, length, *nets = key
        where = "/".join(nets[0]) if role == "gate" else f"gate {nets[0]} to {nets[1]}"
        parts.append(f"{role} of {model} l={length / 1000:g}u w={width * 1e6:.4g}u ({where})")
    return "; ".join(parts) or "nothing"


def gate_net(schematic_ports, reference_devices, cell, cascode):
    """Gate net of a cascode in the schematic and what the schematic puts on it."""
    matches = [device for device in reference_devices if device["name"].lower() == cascode.lower()]
    if len(matches) != 1:
        raise BoosterError(f"{len(matches)} devices named {cascode} in the schematic of {cell}, 1 expected")
    net = matches[0]["gate"]
    if net in (port.lower() for port in schematic_ports):
        raise BoosterError(f"{cascode} gate net {net} is a port of {cell}")
    reference = net_connections(reference_devices, net)
    gate_keys = [key for key in reference if key[0] == "gate"]
    if len(gate_keys) != 1 or not any(key[0] == "channel" for key in reference):
        raise BoosterError(f"net {net} of the schematic is not one cascode gate driven by a booster: {describe(reference)}")
    return net, reference


def open_gates(netlist, schematic, cell, cascodes, name):
    """Cut the wire from each booster output to the gate of a cascode named
    in the schematic, and return the lines of a subcircuit `name` that has
    the booster output and the cascode gate of each cut as two more ports,
    with the nets of each cut.

    Each cut net must carry exactly what the schematic puts on it: the
    cascode's gate fingers and the booster's drains, with equal models,
    lengths, nets and total widths, and it must be no port of the cell."""
    schematic_ports, schematic_body = subckt(schematic, cell)
    reference_devices = mos_devices(schematic_body)
    ports, body = subckt(netlist, cell)
    if [port.lower() for port in ports] != [port.lower() for port in schematic_ports]:
        raise BoosterError(f"ports of {cell} differ from the schematic: {' '.join(ports)}")
    devices = mos_devices(body)
    words = {word.lower() for line in body for word in line.split()}

    cuts, renamed = [], {}
    for cascode in cascodes:
        net, reference = gate_net(schematic_ports, reference_devices, cell, cascode)
        found = net_connections(devices, net)
        if not found:
            raise BoosterError(f"no net {net} in the netlist of {cell} (no label on the booster output?)")
        if not same_connections(reference, found):
            raise BoosterError(f"net {net} in the netlist of {cell} carries {describe(found)}; "
                               f"the schematic puts {describe(reference)} on it")
        cut = net + GATE_SUFFIX
        if cut in words or cut in (port.lower() for port in ports):
            raise BoosterError(f"net {cut} already exists in {cell}")
        gates = [device["name"] for device in devices if device["gate"] == net]
        renamed.update({gate: (net, cut) for gate in gates})
        cuts.append((net, cut, len(gates)))

    lines = [f".subckt {name} {' '.join(ports)} {' '.join(f'{net} {cut}' for net, cut, _ in cuts)}"]
    for line in body:
        words = line.split()
        if words[0] in renamed:
            net, cut = renamed[words[0]]
            if words[2].lower() != net:
                raise BoosterError(f"{words[0]}: gate is not the third word of {line!r}")
            words[2] = cut
            line = " ".join(words)
        lines.append(line)
    lines.append(f".ends {name}")
    return lines, cuts


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def tian(voltage_run_voltage, current_run_current):
    """Loop gain through a cut with a series voltage probe from the driving
    side (+) to the driven side (-) and a shunt current probe into the driven
    side, positive for negative feedback.

    Middlebrook's double injection, (Tv Ti - 1) / (Tv + Ti + 2), with
    Tv = -(1 + v1) / v1 and Ti = -i2 / (1 + i2), reduces to the form below.
    It holds for a driving side that is not unilateral, such as a booster
    output that couples back through the cascode's capacitances, where the
    three-response form of loop.tian does not. Only the driven side's voltage
    of the voltage run (v1) and the probe current of the current run (i2) are
    needed."""
    v1 = np.asarray(voltage_run_voltage, dtype=complex)
    i2 = np.asarray(current_run_current, dtype=complex)
    return (i2 - v1) / (v1 - i2 - 1)


def read_probe(path):
    columns = loop.read_columns(path, ("v_re", "v_im", "i_re", "i_im"))
    return columns["frequency"], columns["v_re"] + 1j * columns["v_im"], columns["i_re"] + 1j * columns["i_im"]


def loop_margin(folder, name):
    """Phase margin (deg), crossover (Hz) and low-frequency loop gain of one
    booster loop from booster_NAME_voltage.txt and booster_NAME_current.txt."""
    try:
        frequency, v1, _ = read_probe(Path(folder) / f"booster_{name}_voltage.txt")
        current_frequency, _, i2 = read_probe(Path(folder) / f"booster_{name}_current.txt")
    except loop.LoopError as error:
        raise BoosterError(str(error)) from None
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise BoosterError(f"{name}: the two probe runs have different frequencies")
    gain = tian(v1, i2)
    try:
        margin, crossover = loop.phase_margin(frequency, gain)
    except loop.LoopError as error:
        raise BoosterError(f"{name}: {error}") from None
    return margin, crossover, abs(gain[0])


def worst(margins):
    """Name and margin of the smaller phase margin."""
    if not margins:
        raise BoosterError("no booster loop measured")
    name = min(margins, key=lambda key: margins[key][0])
    return name, margins[name][0]


# ------------------------------------------------------------------------------
# Step settling
# ------------------------------------------------------------------------------

def line_fit(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise BoosterError(f"{np.count_nonzero(inside)} points from {start:.4g} s to {stop:.4g} s, at least 5 needed")
    return np.polyfit(time[inside] - start, value[inside], 1), start


def line_at(fit, time):
    (slope, offset), start = fit
    return offset + slope * (time - start)


def last_above(time, error, level, start, stop):
    """Last time from start to stop at which |error| falls through level."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    above = inside[np.abs(error[inside]) > level]
    if len(above) == 0:
        return start
    index = above[-1]
    if index == inside[-1]:
        raise BoosterError(f"not within {level * 100:g}% of the step before the final fit at {stop:.4g} s")
    e0, e1 = abs(error[index]), abs(error[index + 1])
    return time[index] + (e0 - level) / (e0 - e1) * (time[index + 1] - time[index])


def settling(time, output, step_time, before_s, final_s, band=1e-3, multiples=(5, 10, 20)):
    """Figures of a step response: the step, the time constant (to 1/e of
    the step), the time to settle within band of the step, and the largest
    error at and after each multiple of the time constant, as a share of
    the step.

    The final value is a line fitted over the last final_s, because the
    high-pass corner makes the output droop by a share of t / tau_hp. The
    level before the step is a line over before_s."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or len(time) < 20:
        raise BoosterError("waveform needs matching time and value columns of at least 20 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise BoosterError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BoosterError("time does not rise")
    end = time[-1]
    fit_start = end - final_s
    if not (time[0] <= step_time - before_s and step_time < fit_start):
        raise BoosterError(f"step at {step_time:.4g} s does not leave {before_s:.4g} s before it and "
                           f"{final_s:.4g} s at the end of a run from {time[0]:.4g} s to {end:.4g} s")

    before = line_fit(time, output, step_time - before_s, step_time)
    final = line_fit(time, output, fit_start, end)
    step = line_at(final, step_time) - line_at(before, step_time)
    if not (math.isfinite(step) and abs(step) > 1e-6 * np.max(np.abs(output))):
        raise BoosterError("no step in the waveform")
    error = (output - line_at(final, time)) / step

    # time constant
    after = time >= step_time
    crossing = np.nonzero(after & (np.abs(error) <= math.exp(-1)))[0]
    if len(crossing) == 0:
        raise BoosterError("the error never falls to 1/e of the step")
    index = crossing[0]
    e0, e1 = abs(error[index - 1]), abs(error[index])
    if e0 <= math.exp(-1):
        raise BoosterError("the output is within 1/e of the step before it starts")
    tau = time[index - 1] + (e0 - math.exp(-1)) / (e0 - e1) * (time[index] - time[index - 1]) - step_time

    settle = last_above(time, error, band, step_time, fit_start) - step_time
    final_error = np.max(np.abs(error[time >= fit_start]))
    if final_error > band / 2:
        raise BoosterError(f"error of {final_error * 100:.3g}% of the step about the final fit, "
                           f"which must be a straight line within {band * 50:g}%")
    residuals = {}
    for multiple in multiples:
        start = step_time + multiple * tau
        if start >= fit_start:
            raise BoosterError(f"{multiple} time constants ({multiple * tau:.4g} s) reach into the final fit")
        window = (time >= start) & (time < fit_start)
        residuals[multiple] = float(np.max(np.abs(error[window])))
    return {"step": step, "tau": tau, "settle": settle, "residuals": residuals, "slope": final[0][0]}


def read_step(path, name="v(out)"):
    """Time and one column of a wrdata file of the step run."""
    try:
        names, data = read_wrdata(path)
        return data[:, 0], column(path, names, data, name)
    except WrdataError as error:
        raise BoosterError(str(error)) from None
