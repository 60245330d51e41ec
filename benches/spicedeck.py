"""Deck assembly for command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mimbiq_meas import read_figures  # noqa: E402

CELLS = ROOT / "cells"
LISTED = {"dvccta", "stage1", "bias", "vref", "modes", "comparator"}
DRAWN = {"stage1": ["stage1.spice", "dvccta.spice"]}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_high_po(_\dp\d\d)?$", re.I)
DUT = (
    "Vsig sig 0 dc 0 ac 1\n"
    "Xdut vin bp lp notch ibp vcm osc_out test_en trim3 trim2 trim1 trim0 iref vdd 0 mimbiq\n"
)


class BenchError(RuntimeError):
    pass


def upper_levels():
    """Stage and top-level netlists, less the listed leaf cells that signoff supplies."""
    lines = []
    for line in (CELLS / "mimbiq.spice").read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = Path(match.group(1)).stem
        if name not in LISTED:
            lines.append((CELLS / match.group(1)).read_text())
    return "\n".join(lines)


def gain_control(frequency_hz):
    """Control lines that print the small-signal gain from vin to bp at one frequency."""
    return (
        f"set num_threads=1\nsave vin bp\nac lin 1 {frequency_hz} {frequency_hz}\n"
        'let gain = abs(v(bp)/v(vin))\necho "gain = $&gain"\n'
    )


def netlist_text():
    """Listed cells as signoff supplies them, followed by the levels above."""
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n" + upper_levels()


def _statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _subcircuits(text):
    """Each subcircuit's instances as (instance, subcircuit, nodes)."""
    return {name: body for name, (_, body) in _definitions(text).items()}


def _kit_devices(text, instance, subcircuit, kind):
    """(path, kit subcircuit, nodes) of every kit device of one kind under an instance."""
    bodies = _subcircuits(text)
    if subcircuit.lower() not in bodies:
        raise BenchError(f"no subcircuit {subcircuit} in the netlist")
    devices = []

    def walk(path, name, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest deeper than 20 levels at {path}")
        for child, child_subcircuit, nodes in bodies[name]:
            child_path = f"{path}.{child}"
            if kind.match(child_subcircuit):
                devices.append((child_path, child_subcircuit, nodes))
            elif child_subcircuit in bodies:
                walk(child_path, child_subcircuit, depth + 1)

    walk(instance.lower(), subcircuit.lower(), 0)
    return devices


def _definitions(text):
    """Each subcircuit's ports and its instances as (name, subcircuit, nodes)."""
    definitions = {}
    current = None
    for line in _statements(text):
        words = [word.lower() for word in line.split()]
        if words[0] == ".subckt":
            current = None if words[1] in definitions else definitions.setdefault(words[1], (words[2:], []))[1]
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            current.append((words[0], nodes[-1], nodes[:-1]))
    return definitions


def _flat_schematic(cell):
    """The drawn cell's kit devices as (path, model, nodes), with inner nets named as the extraction names them."""
    definitions = {}
    for name in DRAWN[cell]:
        definitions.update(_definitions((CELLS / name).read_text()))
    devices = []

    def walk(name, path, prefix, nets):
        for instance, model, nodes in definitions[name][1]:
            nodes = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if model in definitions:
                inner = dict(zip(definitions[model][0], nodes))
                walk(model, f"{path}{instance}.", f"{prefix}{instance}_", inner)
            else:
                devices.append((f"{path}{instance}", model, nodes))

    walk(cell, "", "", {port: port for port in definitions[cell][0]})
    return devices


def _device_key(model, nodes, ends):
    if KIT_MOS.match(model):
        return (model, nodes[1], nodes[3], frozenset((nodes[0], nodes[2])))
    if KIT_RESISTOR.match(model):
        return (model, ends)
    return (model, tuple(nodes[:2]))


def _chain_ends(devices):
    """{instance: the far ends of its series chain} for each kit resistor.

    A node that joins exactly two resistors of one model and touches nothing else is inside
    a chain, which is how a resistor drawn in segments, or one typed as segments, compares.
    """
    touching = {}
    for instance, model, nodes in devices:
        for node in set(nodes[:2] if KIT_RESISTOR.match(model) else nodes):
            touching.setdefault(node, []).append((instance, model))
    resistors = {instance: (model, nodes) for instance, model, nodes in devices if KIT_RESISTOR.match(model)}

    def inside(node, model):
        users = touching[node]
        return len(users) == 2 and all(used == model and other in resistors for other, used in users)

    ends = {}
    for instance, (model, nodes) in resistors.items():
        seen, found, todo = {instance}, set(), [instance]
        while todo:
            for node in resistors[todo.pop()][1][:2]:
                if not inside(node, model):
                    found.add(node)
                    continue
                for other, _ in touching[node]:
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
        ends[instance] = frozenset(found)
    return ends


def _drawn_names(cell, body):
    """{extracted instance: schematic path} for one extracted cell."""
    schematic = _flat_schematic(cell)
    wanted = {}
    schematic_ends = _chain_ends(schematic)
    for path, model, nodes in schematic:
        wanted.setdefault(_device_key(model, nodes, schematic_ends.get(path)), path)
    drawn_ends = _chain_ends(body)
    return {
        instance: wanted.get(_device_key(model, nodes, drawn_ends.get(instance)), f"dummy_{instance}")
        for instance, model, nodes in body
    }


def schematic_names(text, instance, subcircuit):
    """{ngspice instance path: schematic path} for the devices of every extracted cell under an instance."""
    definitions = _definitions(text)
    names = {}

    def walk(path, name, depth):
        if depth > 20:
            raise BenchError(f"subcircuits nest deeper than 20 levels at {path}")
        body = definitions[name][1]
        if name in DRAWN and all(re.fullmatch(r"x\d+", child) for child, _, _ in body):
            for child, drawn in _drawn_names(name, body).items():
                names[f"{path}.{child}"] = f"{path}.{drawn}"
            return
        for child, child_subcircuit, _ in body:
            if child_subcircuit in definitions:
                walk(f"{path}.{child}", child_subcircuit, depth + 1)

    walk(instance.lower(), subcircuit.lower(), 0)
    return names


def renamed(path, names):
    """A device path with an extracted instance replaced by its schematic path."""
    parts = path.split(".")
    for end in range(len(parts), 0, -1):
        for start in range(end):
            found = names.get(".".join(parts[start:end]))
            if found:
                return ".".join(parts[:start] + [found] + parts[end:])
    return path


def mos_devices(text, instance, subcircuit):
    """ngspice paths of every kit MOS device under one instance."""
    return [f"m.{path}.m{model}" for path, model, _ in _kit_devices(text, instance, subcircuit, KIT_MOS)]


def resistor_currents(text, instance, subcircuit, node):
    """Body current vectors of the kit resistors that touch a local node, signed into it."""
    currents = []
    for path, model, nodes in _kit_devices(text, instance, subcircuit, KIT_RESISTOR):
        if node not in nodes[:2]:
            continue
        inner = "rbody" if model.lower() == "sky130_fd_pr__res_high_po" else "x0.rbody"
        sign = "" if nodes[1] == node else "-"
        currents.append(f"{sign}@r.{path}.{inner}[i]")
    return currents


def pins():
    return (ROOT / "benches" / "pins.sp").read_text()


def fixture():
    return pins() + "\n" + (ROOT / "benches" / "fixture.sp").read_text()


def write_deck(name, params, body, control, bench_fixture=None, folder=None, netlist=None):
    """Write a deck into the run folder, or a worker's folder under it, and return its path.

    netlist, where given, stands in for the cells that signoff supplies and the levels above.
    """
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    cells = [f".include {os.environ['SIGNOFF_NETLIST']}", upper_levels()] if netlist is None else [netlist]
    text = [
        f"* {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        *cells,
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        fixture() if bench_fixture is None else bench_fixture,
        body,
        ".control",
        control,
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run(deck, expected):
    """Run ngspice on a deck and return the named figures it printed."""
    print(f"running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=deck.parent,
        capture_output=True,
        text=True,
        timeout=1800,
    )
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if re.search(r"\berror\b", line, re.I) and "error_pct" not in line:
            raise BenchError(f"ngspice reported '{line.strip()}', see {log}")
    figures = read_figures(result.stdout, log)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {log}")
    return figures


def main(bench):
    """Run a bench function and turn any failure into a non-zero exit."""
    try:
        bench()
    except Exception as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
