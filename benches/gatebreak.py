"""Follower gate break in a copy of the netlist"""

import re

from ripplepaths import joined

CELL = "stage1"
CORE = "dvccta"
COPY = "dvccta_gate_break"
GATE = "gf"
SOURCE = "x"
PROBE = ("Vgate", "Igate")
KIT_PFET = re.compile(r"^sky130_fd_pr__pfet_\w+$", re.I)


class BreakError(ValueError):
    pass


def _definitions(lines):
    """{name: (first line index, .ends line index)} of the first definition of each subcircuit."""
    found, start, name = {}, None, None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            start, name = index, words[1]
        elif words[:1] == [".ends"] and start is not None:
            found.setdefault(name, (start, index))
            start = None
    return found


def _positional(words):
    return [index for index, word in enumerate(words) if index > 0 and "=" not in word]


def _split_followers(body, gate, source, driven):
    """Body lines with the gate of each pfet follower (source or drain and bulk on x) moved to driven."""
    count = 0
    out = []
    for line in body:
        words = line.split("$")[0].split()
        places = _positional(words) if words and words[0][0].lower() == "x" else []
        if len(places) == 5 and KIT_PFET.match(words[places[4]]):
            drain, node, other, bulk = (words[place].lower() for place in places[:4])
            if node == gate and bulk == source and source in (drain, other):
                words[places[1]] = driven
                line = " ".join(words)
                count += 1
        out.append(line)
    return out, count


def break_follower_gate(text):
    """The netlist with stage1's X follower gate split from the DDA output, and the probe's names.

    A Tian probe goes between the DDA output (driving) and the follower gates (driven), so
    the whole X1 loop, through the sense input and through R1 and the ref input alike,
    passes the break. An extracted stage1 names the gate xcore_gf. A schematic stage1 gets
    its own copy of the DVCCTA, so that DVCCTA2 keeps its follower whole.
    Returns the text and the driving net, driven net, series source and shunt source, each
    as a path inside stage1.
    """
    lines = joined(text)
    definitions = _definitions(lines)
    if CELL not in definitions:
        raise BreakError(f"no subcircuit {CELL} in the netlist")
    start, end = definitions[CELL]
    body = lines[start + 1:end]
    gate, driven = f"xcore_{GATE}", f"xcore_{GATE}_follower"
    split, count = _split_followers(body, gate, SOURCE, driven)
    if count:
        probe = [f"{PROBE[0]} {driven} {gate} dc 0 ac 0", f"{PROBE[1]} 0 {gate} dc 0 ac 0"]
        lines = lines[:start + 1] + split + probe + lines[end:]
        return "\n".join(lines) + "\n", gate, driven, PROBE[0].lower(), PROBE[1].lower()

    # schematic stage1: its core becomes a copy of the DVCCTA with the break inside
    cores = [
        index for index, line in enumerate(body)
        if line.split() and line.split()[0].lower() == "xcore" and line.split()[-1].lower() == CORE
    ]
    if len(cores) != 1 or CORE not in definitions:
        raise BreakError(f"{CELL} has neither followers on {gate} nor one {CORE} core")
    body[cores[0]] = re.sub(rf"\b{CORE}\s*$", COPY, body[cores[0]], flags=re.I)
    core_start, core_end = definitions[CORE]
    core_body, count = _split_followers(lines[core_start + 1:core_end], GATE, SOURCE, f"{GATE}_follower")
    if count == 0:
        raise BreakError(f"no pfet follower on {GATE} in {CORE}")
    header = re.sub(rf"^(\s*\.subckt\s+){CORE}\b", rf"\g<1>{COPY}", lines[core_start], flags=re.I)
    probe = [f"{PROBE[0]} {GATE}_follower {GATE} dc 0 ac 0", f"{PROBE[1]} 0 {GATE} dc 0 ac 0"]
    copy = [header] + core_body + probe + [f".ends {COPY}"]
    lines = lines[:start + 1] + body + lines[end:] + copy
    names = (f"xcore.{GATE}", f"xcore.{GATE}_follower", f"xcore.{PROBE[0].lower()}", f"xcore.{PROBE[1].lower()}")
    return ("\n".join(lines) + "\n", *names)
