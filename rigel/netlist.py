# ==============================================================================
#  netlist.py  Hierarchy walk to every npn13G2 of a deck
# ==============================================================================

import os
import re
from pathlib import Path

GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines without comments, with continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$\s.*|;.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(paths, root=".", skip=()):
    """Subcircuits {name: (ports, instances)} and the top level's instances, following project includes."""
    subcircuits, top = {}, []
    seen = {Path(path).resolve() for path in skip}

    def visit(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        text = re.sub(r"\$root\b|\$\{root\}", str(Path(root).resolve()), path.read_text(errors="replace"),
                      flags=re.IGNORECASE)
        inside = None
        control = False
        for line in logical_lines(text):
            # Include paths keep their case; SPICE itself is case-blind
            if not line.lower().startswith(".inc"):
                line = line.lower()
            words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word not in ("params:",)]
            first = words[0]
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            if control:
                continue
            if first.lower().startswith(".inc"):
                name = os.path.expandvars(words[1].strip("'\""))
                other = path.parent / name if (path.parent / name).exists() else Path(name)
                if "/libs.tech/" not in str(other) and "/libs.ref/" not in str(other):
                    visit(other)
            elif first == ".subckt":
                inside = words[1]
                subcircuits[inside] = ([word for word in words[2:] if "=" not in word], [])
            elif first == ".ends":
                inside = None
            elif first[0] == "x":
                plain = [word for word in words if "=" not in word]
                if len(plain) < 2:
                    raise NetlistError(f"{path}: unreadable instance '{line}'")
                instance = (plain[0], plain[1:-1], plain[-1])
                (subcircuits[inside][1] if inside else top).append(instance)

    for path in paths:
        visit(path)
    return subcircuits, top


def devices(subcircuits, top, model="npn13g2"):
    """Every instance of `model` below the top level: (device path, [node names as ngspice gives them])."""
    found = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is deeper than 20 levels, or it loops")
        for name, nodes, master in instances:
            outer = [_outer(node, prefix, mapping) for node in nodes]
            if master == model:
                found.append((prefix + name, outer))
            elif master in subcircuits:
                ports, inner = subcircuits[master]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to {master}, which has {len(ports)} ports")
                walk(inner, f"{prefix}{name}.", dict(zip(ports, outer)), depth + 1)

    walk(top, "", {}, 0)
    return found


def _outer(node, prefix, mapping):
    if node in mapping:
        return mapping[node]
    if node in GROUND:
        return "0"
    return prefix + node


def collector_emitter_pairs(subcircuits, top):
    """(device, collector node, emitter node) of every npn13G2, pins c b e s."""
    return [(device, nodes[0], nodes[2]) for device, nodes in devices(subcircuits, top)]
