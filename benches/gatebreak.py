"""Follower gate break in a copy of the netlist"""

import re

from ripplepaths import blocks, element_model, element_nodes, joined, written

CELL = "stage1"
CORE = "dvccta"
COPY = "dvccta_gate_break"
GATE = "gf"
SOURCE = "x"
PROBE = ("Vgate", "Igate")
KIT_PFET = re.compile(r"^sky130_fd_pr__pfet_\w+$", re.I)


class BreakError(ValueError):
    pass


def _first_definitions(parts):
    """{name: [name, header, body]} of the first definition of each subcircuit, as ngspice keeps it."""
    found = {}
    for part in parts:
        if isinstance(part, list):
            found.setdefault(part[0], part)
    return found


def _words(line):
    return line.split("$")[0].split()


def _split_followers(body, gate, source, driven):
    """Move the gate of each pfet follower (source or drain and bulk on x) to driven, and count them."""
    count = 0
    for index, line in enumerate(body):
        words = _words(line)
        if not words or not words[0].lower().startswith("x") or not KIT_PFET.match(element_model(words)):
            continue
        places = element_nodes(words)
        if len(places) != 4:
            continue
        drain, node, other, bulk = (words[place].lower() for place in places)
        if node == gate and bulk == source and source in (drain, other):
            words[places[1]] = driven
            body[index] = " ".join(words)
            count += 1
    return count


def break_follower_gate(text):
    """The netlist with stage1's X follower gate split from the DDA output, and the probe's names.

    A Tian probe goes between the DDA output (driving) and the follower gates (driven), so
    the whole X1 loop, through the sense input and through R1 and the ref input alike,
    passes the break. An extracted stage1 names the gate xcore_gf. A schematic stage1 gets
    its own copy of the DVCCTA, so that DVCCTA2 keeps its follower whole.
    Returns the text and the driving net, driven net, series source and shunt source, each
    as a path inside stage1.
    """
    parts = blocks(joined(text))
    subcircuits = _first_definitions(parts)
    if CELL not in subcircuits:
        raise BreakError(f"no subcircuit {CELL} in the netlist")
    body = subcircuits[CELL][2]
    gate, driven = f"xcore_{GATE}", f"xcore_{GATE}_follower"
    if _split_followers(body, gate, SOURCE, driven):
        body += [f"{PROBE[0]} {driven} {gate} dc 0 ac 0", f"{PROBE[1]} 0 {gate} dc 0 ac 0"]
        return written(parts), gate, driven, PROBE[0].lower(), PROBE[1].lower()

    # schematic stage1: its core becomes a copy of the DVCCTA with the break inside
    cores = [
        index for index, line in enumerate(body)
        if _words(line) and _words(line)[0].lower() == "xcore" and element_model(_words(line)) == CORE
    ]
    if len(cores) != 1 or CORE not in subcircuits:
        raise BreakError(f"{CELL} has neither followers on {gate} nor one {CORE} core")
    body[cores[0]] = re.sub(rf"\b{CORE}\s*$", COPY, body[cores[0]], flags=re.I)
    _, header, core = subcircuits[CORE]
    copy_body = list(core)
    if _split_followers(copy_body, GATE, SOURCE, f"{GATE}_follower") == 0:
        raise BreakError(f"no pfet follower on {GATE} in {CORE}")
    copy_body += [f"{PROBE[0]} {GATE}_follower {GATE} dc 0 ac 0", f"{PROBE[1]} 0 {GATE} dc 0 ac 0"]
    copy_header = re.sub(rf"^(\s*\.subckt\s+){CORE}\b", rf"\g<1>{COPY}", header, flags=re.I)
    parts.append([COPY, copy_header, copy_body])
    names = (f"xcore.{GATE}", f"xcore.{GATE}_follower", f"xcore.{PROBE[0].lower()}", f"xcore.{PROBE[1].lower()}")
    return (written(parts), *names)
