# ==============================================================================
# reduce.py: merge parallel devices of an extracted bank
# ==============================================================================
# Magic extracts each of the 254 varactor units and 508 unit MIMs of the fine
# array as its own device, and ngspice then runs the DCO about a hundred times
# slower than on the schematic. Devices with the same model, nets and sizes are
# merged into one with m, their diffusion areas kept in total, and every net
# that touches only capacitors is removed by the star-mesh transform, which is
# exact for a purely capacitive node. Capacitors between one pair of nets are
# summed.
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

AREAS = ("as", "ad", "ps", "pd")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = "0"


class ReduceError(Exception):
    pass


# ------------------------------------------------------------------ parsing

def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parse(text):
    """Ports, devices, capacitors and floating-net ties of the one subcircuit in an extracted netlist."""
    lines = logical_lines(text)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or not lines[-1].lower().startswith(".ends"):
        raise ReduceError("the netlist must hold exactly one .subckt ... .ends")
    name, *ports = heads[0].split()[1:]
    devices, capacitors, floating = [], [], set()
    for line in lines[lines.index(heads[0]) + 1:-1]:
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind == "C" and len(tokens) == 4:
            capacitors.append((tokens[1], tokens[2], value(tokens[3])))
        elif kind == "R" and tokens[0].lower().startswith("rfloat") and len(tokens) == 4 and tokens[2] == GROUND:
            floating.add(tokens[1])
        elif kind == "X":
            first = next((index for index, token in enumerate(tokens) if "=" in token), None)
            if first is None or first < 3:
                raise ReduceError(f"device line without nets, model and parameters: {line!r}")
            params = dict(token.split("=", 1) for token in tokens[first:])
            devices.append((tokens[first - 1], tokens[1:first - 1], params))
        else:
            raise ReduceError(f"unexpected line: {line!r}")
    return name, ports, devices, capacitors, floating


# ------------------------------------------------------------------ reduction

def merge_devices(devices):
    """Parallel devices with equal sizes become one device with m."""
    groups = {}
    for model, nets, params in devices:
        nets = list(nets)
        if model in MOS and nets[0] > nets[2]:
            nets[0], nets[2] = nets[2], nets[0]
        sizes = tuple(sorted((key, text) for key, text in params.items() if key not in AREAS + ("m",)))
        key = (model, tuple(nets), sizes)
        count = value(params.get("m", "1"))
        group = groups.setdefault(key, {"m": 0.0, **{area: 0.0 for area in AREAS}})
        group["m"] += count
        for area in AREAS:
            if area in params:
                group[area] += value(params[area]) * count
    merged = []
    for (model, nets, sizes), group in groups.items():
        params = dict(sizes)
        count = group["m"]
        if model in MOS:
            params |= {area: f"{group[area] / count:.6g}" for area in AREAS}
        merged.append((model, list(nets), params, count))
    return merged


def star_mesh(capacitors, keep):
    """Remove every net outside keep that touches only capacitors."""
    pairs = defaultdict(float)
    for first, second, farads in capacitors:
        if first != second:
            pairs[frozenset((first, second))] += farads
    nets = {net for pair in pairs for net in pair}
    for net in sorted(nets - keep):
        touching = {next(iter(pair - {net})): farads for pair, farads in pairs.items() if net in pair}
        total = sum(touching.values())
        for pair in [pair for pair in pairs if net in pair]:
            del pairs[pair]
        others = sorted(touching)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                pairs[frozenset((first, second))] += touching[first] * touching[second] / total
    return pairs


def reduce(text, source):
    name, ports, devices, capacitors, floating = parse(text)
    merged = merge_devices(devices)
    terminals = {net for _, nets, _, _ in merged for net in nets}
    keep = set(ports) | terminals | {GROUND}
    pairs = star_mesh(capacitors, keep)
    total_in = sum(farads for _, _, farads in capacitors)
    total_out = sum(pairs.values())

    lines = [f"* {name}, extracted by Magic and reduced by khuren/reduce.py from {source}",
             f"* {len(devices)} devices merged into {len(merged)}; capacitance {total_in * 1e15:.1f} fF in, "
             f"{total_out * 1e15:.1f} fF out", f".subckt {name} {' '.join(ports)}"]
    for index, (model, nets, params, count) in enumerate(sorted(merged, key=lambda item: (item[0], item[1]))):
        text_params = " ".join(f"{key}={params[key]}" for key in sorted(params))
        multiplier = f" m={count:g}" if count != 1 else ""
        lines.append(f"X{index} {' '.join(nets)} {model} {text_params}{multiplier}")
    for index, pair in enumerate(sorted(pairs, key=sorted)):
        first, second = sorted(pair)
        lines.append(f"C{index} {first} {second} {pairs[pair]:.5g}")
    for index, net in enumerate(sorted(floating & keep)):
        lines.append(f"Rfloat{index} {net} {GROUND} 1e15")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", total_in, total_out


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel devices of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text, total_in, total_out = reduce(args.source.read_text(), args.source)
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"reduce: {args.target}, capacitance {total_in * 1e15:.1f} fF in, {total_out * 1e15:.1f} fF out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
