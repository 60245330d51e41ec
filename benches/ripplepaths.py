"""Supply split for the ripple path table"""

import re

SUPPLY = "vdd"
STAGES = {"stage1": "dvccta1", "stage2": "dvccta2"}
ARRAY_UNIT = re.compile(r"_\d+$")
TWO_TERMINAL = set("rcldvieghfbkw")
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)

# gate references that follow the supply, and the devices that set each one
DOMAINS = {
    "vbp": {"xmpb", "xcfp"},
    "vbq": {"xmpq", "xrq", "xcfq"},
    "vcp": {"xmpvp", "xrvp"},
    "po": {"xmop1"},
}

# devices that share a group: source resistors with their device, the fold cascodes together
DEGENERATION = {"xrzs": "xmzs", "xrpa": "xmpa", "xrpb": "xmpb2", "xmca": "xmca_xmcb", "xmcb": "xmca_xmcb"}


class SplitError(ValueError):
    pass


def joined(text):
    """Netlist lines with continuations joined and comments kept."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def element_nodes(words):
    """Node positions of an element line, as indices into its words."""
    kind = words[0][0].lower()
    if kind == "x":
        positional = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
        return positional[:-1]
    if kind == "m":
        return [1, 2, 3, 4]
    if kind in TWO_TERMINAL:
        return [1, 2]
    raise SplitError(f"no node rule for element '{words[0]}'")


def blocks(lines):
    """The netlist as loose lines and subcircuits, each subcircuit a [name, header, body]."""
    parts = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = [words[1].lower(), line, []]
            parts.append(current)
        elif keyword == ".ends" and current is not None:
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            parts.append(line)
    if current is not None:
        raise SplitError(f"subcircuit {current[0]} has no .ends")
    return parts


def written(parts):
    """Netlist text of loose lines and subcircuits as blocks() gives them."""
    lines = []
    for part in parts:
        if isinstance(part, list):
            lines.append(part[1])
            lines.extend(part[2])
            lines.append(f".ends {part[0]}")
        else:
            lines.append(part)
    return "\n".join(lines) + "\n"


def element_model(words):
    positional = [word for word in words[1:] if "=" not in word]
    return positional[-1].lower() if positional else ""


def _group(subcircuit, instance, words, drawn):
    """The path group that an element touching the supply belongs to, with its DVCCTA core if any."""
    if subcircuit in drawn:
        core = STAGES.get(subcircuit)
        if instance in drawn[subcircuit]:
            group = drawn[subcircuit][instance]
            device = group.split(".")[-1]
            if core and group.startswith(f"{core}.") and device in DEGENERATION:
                group, device = f"{core}.{DEGENERATION[device]}", DEGENERATION[device]
            for net, references in DOMAINS.items():
                if core and group.startswith(f"{core}.") and device in references:
                    return f"{core}.{net}_reference", core
            return group, core
        if instance.startswith("c"):
            others = [words[index].lower() for index in element_nodes(words) if words[index].lower() != SUPPLY]
            other = others[0] if others else SUPPLY
            local = other[len("xcore_") :] if other.startswith("xcore_") else None
            if core and local in DOMAINS:
                return f"{core}.{local}_reference", core
            return f"{subcircuit}.wire_{other}", core
        raise SplitError(f"drawn {subcircuit} has no schematic name for {instance}")
    for stage, core in STAGES.items():
        if subcircuit == f"dvccta_{stage}":
            device = ARRAY_UNIT.sub("", instance)
            device = DEGENERATION.get(device, device)
            for net, references in DOMAINS.items():
                if device in references:
                    return f"{core}.{net}_reference", core
            return f"{core}.{device}", core
    return subcircuit, None


def _domain(subcircuit, words):
    """The reference net on a kit MOS gate, as the DVCCTA names it, or None."""
    if not words[0].lower().startswith("x") or not KIT_MOS.match(element_model(words)):
        return None
    gate = words[element_nodes(words)[1]].lower()
    if subcircuit in STAGES and gate.startswith("xcore_"):
        gate = gate[len("xcore_") :]
    elif not subcircuit.startswith("dvccta_"):
        return None
    return gate if gate in DOMAINS else None


def net_name(group):
    return f"{SUPPLY}_" + re.sub(r"\W", "_", group)


def split_supply(text, drawn=None):
    """Give each group of elements that touches the supply its own supply net.

    Each stage's DVCCTA becomes its own copy, split device by device (capacitor arrays as one),
    a drawn cell is split by the schematic names in drawn ({cell: {instance: group}}) with its
    wiring capacitors grouped by their other net, and every other cell is one group.
    A device whose gate sits on a reference in DOMAINS gets a gate source that moves the gate
    with its own group and against the reference's group, so that the two add up to the
    real circuit: the device's group carries its own ripple with the gate following its source,
    and the reference's group carries what the reference's departure from the supply does.
    Returns the netlist and the sorted groups.
    """
    drawn = {
        cell.lower(): {key.lower(): value for key, value in names.items()} for cell, names in (drawn or {}).items()
    }
    parts = blocks(joined(text))
    subcircuits = {part[0]: part for part in parts if isinstance(part, list)}

    # copy the DVCCTA for each stage that instantiates it
    copies = []
    for stage in STAGES:
        if stage not in subcircuits or "dvccta" not in subcircuits:
            continue
        body = subcircuits[stage][2]
        for index, line in enumerate(body):
            words = line.split()
            if words and words[0].lower().startswith("x") and element_model(words) == "dvccta":
                body[index] = re.sub(r"\bdvccta\b", f"dvccta_{stage}", line, flags=re.I)
                _, header, core = subcircuits["dvccta"]
                copy_header = re.sub(r"\bdvccta\b", f"dvccta_{stage}", header, count=1, flags=re.I)
                copies.append([f"dvccta_{stage}", copy_header, list(core)])
    parts.extend(copies)

    # move the supply terminals of every element onto its group's net
    groups = set()
    for part in parts:
        if not isinstance(part, list):
            continue
        name, _, body = part
        if name == "dvccta" and copies:
            continue
        gate_sources = []
        for index, line in enumerate(body):
            words = line.split("$")[0].split()
            if not words or words[0].startswith(("*", ".")):
                continue

            # leave subcircuit instances alone, their own elements are split inside
            model = element_model(words)
            if words[0].lower().startswith("x") and (model in subcircuits or model.startswith("dvccta_")):
                continue
            positions = [position for position in element_nodes(words) if words[position].lower() == SUPPLY]
            if not positions:
                continue
            group, core = _group(name, words[0].lower(), words, drawn)
            groups.add(group)
            for position in positions:
                words[position] = net_name(group)

            # let a reference-gated device's gate follow its own group
            domain = _domain(name, words)
            reference = f"{core}.{domain}_reference" if domain else None
            if reference and reference != group:
                instance = words[0].lower()
                position = element_nodes(words)[1]
                gate = words[position]
                words[position] = f"{gate}_{instance}"
                controls = f"{net_name(group)} {net_name(reference)}"
                gate_sources.append(f"Egate_{instance} {gate}_{instance} {gate} {controls} 1")
                groups.add(reference)
            body[index] = " ".join(words)
        body.extend(gate_sources)

    return written(parts), sorted(groups)


def sources(groups):
    """Global nets and a zero DC source from the bench supply for each group, ac off."""
    lines = []
    for group in groups:
        net = net_name(group)
        lines.append(f".global {net}")
        lines.append(f"Vsplit_{net[len(SUPPLY) + 1:]} {net} {SUPPLY} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def source_name(group):
    return f"vsplit_{net_name(group)[len(SUPPLY) + 1:]}".lower()
