"""Noise bench, after the deck: each group's share of the output noise, from the per-device totals."""

import math
import os
import re
import sys

# A group's share is its devices' noise powers added. The groups must add up to the run's total
# within this fraction, so no device is lost or counted twice.
TOLERANCE = 0.01

RUNS = (("track", "noise_track.raw"), ("continuous", "noise_continuous.raw"))

GROUPS = ("bias_diode", "second_stage", "mirror_sources", "input_pair", "pnp", "core_resistors",
          "load_mirror", "tail", "bias_branch", "nulling_resistor", "amp_switches", "start_up",
          "trim_switches", "hold", "bench")


class SplitError(Exception):
    pass


def channel(nets):
    """Drain and source as a set, because extraction may swap them."""
    return {nets[0], nets[2]}


def amp_group(kind, nets, rz_nets):
    if kind == "r":
        return "nulling_resistor" if nets[0] in rz_nets else "amp_switches"
    if kind != "m":
        return "amp_switches"
    gate, ends = nets[1], channel(nets)
    if gate == "ibias" and ends == {"ibias", "vss"}:
        return "bias_diode"
    if gate == "ibias" and "out" in ends and "vss" in ends:
        return "second_stage"
    if gate == "ibias" and "tail" in ends:
        return "tail"
    if gate in ("inp", "inn"):
        return "input_pair"
    if gate == "xm" and "vdd" in ends:
        return "load_mirror"
    if gate == "x" and ends == {"out", "vdd"}:
        return "second_stage"
    return "amp_switches"


def mirror_group(kind, nets):
    if kind == "r":
        return "bias_branch"
    ends = channel(nets)
    if kind == "m" and nets[1] == "pg" and "vdd" in ends:
        if ends & {"va", "vb", "vref"}:
            return "mirror_sources"
        if "ibias" in ends:
            return "bias_branch"
        if "isense" in ends:
            return "start_up"
    return "bias_branch" if "sbias" in ends else "start_up"


def resistor_chain(devices, start):
    """Nets reached from start through resistors, not passing vdd or vss."""
    reached, edges = {start}, [nets[:2] for kind, nets in devices if kind == "r"]
    grown = True
    while grown:
        grown = False
        for a, b in edges:
            for near, far in ((a, b), (b, a)):
                if near in reached and far not in reached and far not in ("vdd", "vss"):
                    reached.add(far)
                    grown = True
    return reached


def group_of(cell, kind, nets, cell_devices):
    """Group of one kit device, from its cell and the nets it touches in that cell."""
    if cell is None:
        return "bench"
    if cell == "bg_core":
        return "pnp" if kind == "q" else "core_resistors"
    if cell == "bg_trim":
        return "core_resistors" if kind == "r" else "trim_switches"
    if cell == "bg_mirror":
        return mirror_group(kind, nets)
    if cell == "bg_amp":
        return amp_group(kind, nets, resistor_chain(cell_devices, "z"))
    if cell == "bg_startup":
        return "start_up"
    if cell == "bg_hold":
        return "hold"
    raise SplitError(f"no groups for cell {cell}")


def read_netlist(paths):
    """Subcircuits and top-level lines of the deck, with continuation lines joined."""
    subckts, top, current = {}, [], None
    for path in paths:
        with open(path) as handle:
            lines = []
            for raw in handle:
                text = raw.strip()
                if text.startswith("+") and lines:
                    lines[-1] += " " + text[1:]
                elif text and not text.startswith("*"):
                    lines.append(text)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif head == ".ends":
                current = None
            elif head[0] in "xmrqc" and "=" not in words[0]:
                (subckts[current][1] if current else top).append(words)
    return subckts, top


def instance(words, subckts):
    """Kind, nets and model or subcircuit of one instance line."""
    name = words[0].lower()
    plain = [w.lower() for w in words[1:] if "=" not in w]
    if name[0] == "x":
        for index in range(len(plain) - 1, -1, -1):
            if plain[index] in subckts or plain[index].startswith("sky130_fd_pr__"):
                return name, plain[:index], plain[index]
        raise SplitError(f"instance {words[0]} names no known subcircuit")
    return name, plain, None


def kit_kind(model):
    if "fet" in model:
        return "m"
    if "res_" in model:
        return "r"
    if "pnp" in model or "npn" in model:
        return "q"
    return "c"


def flatten(subckts, top):
    """Every kit device and top-level element: path -> (cell, cell instance, kind, nets in the cell).
    Nets are named as inside their bg_ cell; a net of a nested subcircuit takes its path."""
    devices, cell_devices = {}, {}

    def walk(lines, prefix, cell, root, ports):
        for words in lines:
            name, nets, model = instance(words, subckts)
            path = prefix + name
            local = [ports.get(net, net if prefix == root else prefix + net) for net in nets]
            if model is None or model.startswith("sky130_fd_pr__"):
                kind = name[0] if model is None else kit_kind(model)
                devices[path] = (cell, root, kind, local)
                cell_devices.setdefault(root, []).append((kind, local))
                continue
            inner_ports, body = subckts[model]
            if len(inner_ports) != len(nets):
                raise SplitError(f"{path}: {len(nets)} nets for {len(inner_ports)} ports of {model}")
            if model.startswith("bg_"):
                walk(body, path + ".", model, path + ".", {})
            else:
                walk(body, path + ".", cell, root, dict(zip(inner_ports, local)))

    walk(top, "", None, "", {})
    return devices, cell_devices


def read_raw(path):
    """Names and values of an ASCII rawfile of single-point vectors."""
    if not os.path.exists(path):
        raise SplitError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"No\. Variables:\s*(\d+).*?Variables:\s*\n(.*?)Values:\s*\n(.*)", text, re.S)
    if not match:
        raise SplitError(f"{path} is not an ASCII rawfile")
    count = int(match.group(1))
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1])
             for line in match.group(2).strip().splitlines()]
    values = match.group(3).split()
    if len(names) != count or len(values) != count + 1:
        raise SplitError(f"{path}: {len(names)} names and {len(values) - 1} values for {count} vectors")
    try:
        return dict(zip(names, (float(v) for v in values[1:])))
    except ValueError as error:
        raise SplitError(f"{path}: {error}") from None


def device_path(vector):
    """Element path of a device total, or None for a partial (flicker, thermal, one current)."""
    for prefix in ("onoise_total.m.", "onoise_total_r.", "onoise_total_q.", "onoise_total_"):
        if vector.startswith(prefix):
            rest = vector[len(prefix):]
            break
    else:
        return None
    if prefix == "onoise_total.m.":
        path, _, model = rest.rpartition(".")
        return None if not path or not model.startswith("m") else path
    if re.search(r"_(1overf|thermal|ib|ic|rb|rc|re)$", rest):
        return None
    return rest


def split(vectors, devices, cell_devices):
    """Noise power of each group, and the run's total."""
    if "onoise_total" not in vectors:
        raise SplitError("the run has no onoise_total")
    powers = dict.fromkeys(GROUPS, 0.0)
    for vector, value in vectors.items():
        path = device_path(vector)
        if path is None:
            continue
        owner = path
        while owner not in devices and "." in owner:
            owner = owner.rpartition(".")[0]
        if owner not in devices:
            raise SplitError(f"{vector} belongs to no device of the netlist")
        cell, root, kind, nets = devices[owner]
        powers[group_of(cell, kind, nets, cell_devices[root])] += value ** 2
    return powers, vectors["onoise_total"]


def report(name, powers, total):
    """Figures in uV, and the check that the groups add up to the total."""
    summed = math.sqrt(sum(powers.values()))
    if total <= 0 or abs(summed - total) > TOLERANCE * total:
        raise SplitError(f"{name}: groups add to {1e6 * summed:.2f} uV against {1e6 * total:.2f} uV")
    lines = [f"{name}_{group}_uv = {1e6 * math.sqrt(power):.4g}" for group, power in powers.items()]
    lines.append(f"{name}_split_error_pct = {100 * (summed - total) / total:.3g}")
    return lines


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    decks = [os.path.join(work, name) for name in ("cells.spice", "run.sp")]
    for deck in decks:
        if not os.path.exists(deck):
            raise SplitError(f"{deck} is missing")
    devices, cell_devices = flatten(*read_netlist(decks))
    for name, raw in RUNS:
        powers, total = split(read_raw(os.path.join(work, raw)), devices, cell_devices)
        print("\n".join(report(name, powers, total)))


if __name__ == "__main__":
    try:
        main()
    except (SplitError, OSError) as error:
        print(f"noise split: {error}", file=sys.stderr)
        sys.exit(1)
