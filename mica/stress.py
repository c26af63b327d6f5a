"""Terminal-pair stress probes for every sg13_lv device below a top subcircuit."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_PINS = ("d", "g", "s", "b")
PAIRS = (
    ("vgs", "g", "s"),
    ("vgd", "g", "d"),
    ("vgb", "g", "b"),
    ("vds", "d", "s"),
    ("vdb", "d", "b"),
    ("vsb", "s", "b"),
)

# kit devices that end the descent, with their terminal count
KIT_LEAVES = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
    "sg13_hv_svaricap": 4,
    "rhigh": 3,
    "rppd": 3,
    "rsil": 3,
    "cap_cmim": 2,
    "cap_rfcmim": 3,
    "dantenna": 2,
    "dpantenna": 2,
    "ntap1": 2,
    "ptap1": 2,
    "npn13g2": 4,
    "pnpmpa": 3,
}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    origin: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    origin: str
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: dict

    def pairs(self):
        seen = set()
        for label, first, second in PAIRS:
            first_net, second_net = self.nets[first], self.nets[second]
            key = frozenset((first_net, second_net))
            if first_net == second_net or key in seen:
                continue
            seen.add(key)
            yield label, first_net, second_net


def strip_comment(text):
    for marker in ("$", ";"):
        position = 0
        while True:
            position = text.find(marker, position)
            if position < 0:
                break
            if position == 0 or text[position - 1].isspace():
                text = text[:position]
                break
            position += 1
    return text.strip()


def logical_lines(text, origin):
    """Joins continuation lines and drops comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = strip_comment(stripped)
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{origin}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + strip_comment(stripped[1:]))
            continue
        if body:
            lines.append((f"{origin}:{number}", body))
    return lines


def tokenize(text, where):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quote = None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "\"'":
            quote = character
            current += character
        elif character in "{(":
            depth += 1
            current += character
        elif character in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced bracket")
            current += character
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if depth or quote:
        raise NetlistError(f"{where}: unbalanced bracket or quote")
    if current:
        tokens.append(current)

    return tokens


def split_positional(tokens, where):
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    if any("=" not in token for token in tokens[len(positional):]):
        raise NetlistError(f"{where}: positional field after a parameter")
    return positional


def parse_text(text, origin, library=None):
    library = {} if library is None else library
    current = None
    in_control = False
    for where, line in logical_lines(text, origin):
        lowered = line.lower()
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if lowered.startswith(".control"):
            in_control = True
            continue

        tokens = [token for token in tokenize(lowered, where) if token != "params:"]
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt inside {current.name}")
            positional = split_positional(tokens[1:], where)
            if not positional:
                raise NetlistError(f"{where}: .subckt without a name")
            name, ports = positional[0], positional[1:]
            if name in library:
                raise NetlistError(f"{where}: subcircuit {name} defined twice")
            current = Subcircuit(name, ports, where)
            library[name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
            current = None
        elif keyword.startswith("."):
            continue
        elif not keyword[0].isalpha():
            raise NetlistError(f"{where}: cannot read line '{line}'")
        elif keyword.startswith("x") and current is not None:
            positional = split_positional(tokens, where)
            if len(positional) < 3:
                raise NetlistError(f"{where}: instance {keyword} needs nodes and a model")
            current.instances.append(Instance(positional[0], positional[1:-1], positional[-1], where))
    if current is not None:
        raise NetlistError(f"{origin}: .subckt {current.name} is never closed")
    return library


def read_library(paths):
    library = {}
    for path in paths:
        path = Path(path)
        parse_text(path.read_text(), str(path), library)
    return library


def elements(library, top, instance, top_nets=None, ground=("0",)):
    """Every instance below `instance` of `top`, parents before children, as (path, model, nets).

    nets maps a subcircuit's port names, or a kit leaf's pin positions, to flattened net names.
    """
    if top not in library:
        raise NetlistError(f"top subcircuit {top} is not defined")
    ports = library[top].ports
    if top_nets is None:
        top_nets = list(ports)
    if len(top_nets) != len(ports):
        raise NetlistError(f"{instance} has {len(top_nets)} nets, {top} has {len(ports)} ports")
    grounds = {net.lower() for net in ground} | {"0"}
    net_map = {port: ("0" if net.lower() in grounds else net.lower()) for port, net in zip(ports, top_nets)}

    found = []

    def walk(name, path, nets, stack):
        if name in stack:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        for element in library[name].instances:
            resolved = []
            for node in element.nodes:
                if node in nets:
                    resolved.append(nets[node])
                elif node in ("0", "gnd!"):
                    resolved.append("0")
                else:
                    resolved.append(f"{path}.{node}")
            child_path = f"{path}.{element.name}"
            if element.model in library:
                child = library[element.model]
                if len(resolved) != len(child.ports):
                    raise NetlistError(
                        f"{element.origin}: {element.name} has {len(resolved)} nodes, "
                        f"{element.model} has {len(child.ports)} ports")
                child_nets = dict(zip(child.ports, resolved))
                found.append((child_path, element.model, child_nets))
                walk(element.model, child_path, child_nets, stack + (name,))
            elif element.model in KIT_LEAVES:
                if len(resolved) != KIT_LEAVES[element.model]:
                    raise NetlistError(f"{element.origin}: {element.name} has {len(resolved)} nodes for {element.model}")
                found.append((child_path, element.model, dict(enumerate(resolved))))
            else:
                raise NetlistError(f"{element.origin}: no definition of subcircuit {element.model}")

    walk(top, instance.lower(), net_map, ())
    return found


def flatten(library, top, instance, top_nets=None, ground=("0",), models=LV_MODELS):
    """Lists every device of `models` below `instance` of `top`, with flattened net names."""
    return [Device(path, model, {pin: nets[index] for index, pin in enumerate(MOS_PINS)})
            for path, model, nets in elements(library, top, instance, top_nets, ground)
            if model in models]


def probe(net):
    return None if net == "0" else f"v({net})"


def difference(first, second):
    terms = [probe(first), probe(second)]
    if terms[1] is None:
        return f"abs({terms[0]})"
    if terms[0] is None:
        return f"abs({terms[1]})"
    return f"abs({terms[0]}-{terms[1]})"


def control_fragment(devices, command):
    if not devices:
        raise NetlistError("no sg13_lv device found below the top instance")
    lines = [
        f"* generated by mica.stress ({command}), do not edit",
        ".control",
        "let stress_max = 0",
        "set stress_worst = none",
    ]
    for device in devices:
        lines.append(f"* {device.path} {device.model}")
        for label, first, second in device.pairs():
            lines += [
                f"let stress_pair = vecmax({difference(first, second)})",
                "if stress_pair gt stress_max",
                "  let stress_max = stress_pair",
                f"  set stress_worst = {device.path}:{label}",
                "end",
            ]
    lines += [
        'echo "lv_max_v = $&stress_max"',
        'echo "stress worst device: $stress_worst"',
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def probed_nets(devices):
    nets = []
    for device in devices:
        for net in device.nets.values():
            if net != "0" and net not in nets:
                nets.append(net)
    return nets


def save_fragment(devices, command):
    lines = [f"* generated by mica.stress ({command}), do not edit"]
    lines += [f".save v({net})" for net in probed_nets(devices)]
    return "\n".join(lines) + "\n"


def bench_nets(bench, instance):
    """Nets of `instance` on its line in a bench deck, without the model name."""
    body = Path(bench).read_text().split("\n", 1)[-1]
    for where, line in logical_lines(body, str(bench)):
        tokens = tokenize(line.lower(), where)
        if tokens[0] == instance.lower():
            positional = split_positional(tokens, where)
            return positional[1:-1]
    raise NetlistError(f"{bench}: no instance {instance}")


def default_libraries():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return []
    cells = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [cells] if cells.exists() else []


def project_library(circuits_folder, extra=None):
    """The project's subcircuits with the kit's standard cells, or with the extra files given."""
    circuits = sorted(Path(circuits_folder).glob("*.spice"))
    if not circuits:
        raise NetlistError(f"no .spice files in {circuits_folder}")
    libraries = default_libraries() if extra is None else extra
    return read_library(list(libraries) + circuits)


def write_generated(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.stress", description=__doc__)
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--out", required=True)
    parser.add_argument("--save-out", help="also write .save lines for the probed nets")
    parser.add_argument("--bench", help="take the top instance's nets from this deck")
    parser.add_argument("--ground", action="append", default=[], help="bench net tied to node 0")
    parser.add_argument("--library", action="append", help="extra subcircuit file (default: kit standard cells)")
    args = parser.parse_args(argv)

    library = project_library(args.circuits, args.library)
    nets = bench_nets(args.bench, args.instance) if args.bench else None
    devices = flatten(library, args.top.lower(), args.instance, nets, args.ground)

    command = "python3 -m mica.stress " + " ".join(argv if argv is not None else sys.argv[1:])
    Path(args.out).write_text(control_fragment(devices, command))
    if args.save_out:
        Path(args.save_out).write_text(save_fragment(devices, command))
    print(f"{len(devices)} sg13_lv devices written to {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, OSError) as error:
        sys.exit(f"mica.stress: {error}")
