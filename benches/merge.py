"""Identical units merged"""
from __future__ import annotations

import re
from collections import OrderedDict

# A merged device is exact only where its units are in parallel: the same model and
# parameters, the same gate, and source, drain and body on lines that one net drives.
DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+=\S+)*)\s*$", re.I)


class MergeError(ValueError):
    """The netlist or the nets given do not fit a merge."""


def logical_lines(text: str) -> list[str]:
    """TEXT's lines with '+' continuations joined and comments ('*' lines, '$' tails) cut."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise MergeError("a '+' continuation with no line before it")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(text: str, name: str) -> tuple[list[str], list[str], list[str], list[str]]:
    """(lines before, port names, body lines, lines after) of subcircuit NAME in TEXT."""
    lines = logical_lines(text)
    head = [i for i, ln in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", ln)]
    if len(head) != 1:
        raise MergeError(f"{len(head)} definitions of subcircuit {name}, one needed")
    start = head[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])]
    if not ends:
        raise MergeError(f"subcircuit {name} has no .ends")
    words = lines[start].split()[2:]
    ports = [w for w in words if "=" not in w]
    return lines[:start + 1], ports, lines[start + 1:ends[0]], lines[ends[0]:]


def parse_params(tail: str) -> "OrderedDict[str, str]":
    params: "OrderedDict[str, str]" = OrderedDict()
    for word in tail.split():
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def merge_body(body: list[str], net_of: dict[str, str]) -> tuple[list[str], int, int]:
    """BODY with its units merged, and the count of units before and after.

    A unit is a FinFET whose drain, source and body are one port P named in NET_OF and
    whose nfin is a whole number. Units with the same gate, model, other parameters and
    NET_OF[P], and the same nfin, become one device of summed fins on the port of the
    group's first unit."""
    groups: "OrderedDict[tuple, list]" = OrderedDict()
    out: list[str | tuple] = []
    units = 0
    for line in body:
        m = DEVICE.match(line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, tail = m.groups()
        params = parse_params(tail)
        fins = params.get("nfin", "")
        if not (d == s == b and d in net_of and fins.isdigit()):
            out.append(line)
            continue
        units += 1
        rest = tuple((k, v) for k, v in params.items() if k != "nfin")
        key = (net_of[d], g, model.lower(), rest, fins)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, d, int(fins)))
    merged: list[str] = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        members = groups[item]
        name, port, _ = members[0]
        _, g, model, rest, _ = item
        fins = sum(f for _, _, f in members)
        params = " ".join(f"{k}={v}" for k, v in rest)
        label = name if len(members) == 1 else f"{name}_x{len(members)}"
        merged.append(f"{label} {port} {g} {port} {port} {model} {params} nfin={fins}".replace("  ", " "))
    return merged, units, len(groups)


def merge_units(text: str, cell: str, nets: dict[str, str]) -> tuple[str, int, int]:
    """TEXT with CELL's identical units merged for an instance whose ports connect as
    NETS (port -> net; ports left out are never merged). Returns the netlist and the
    count of units before and after. The cell keeps its name and ports: a port whose
    units joined another port's device is left unconnected inside."""
    before, ports, body, after = subckt(text, cell)
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise MergeError(f"{cell} has no port(s) {', '.join(unknown[:5])}")
    body, n_before, n_after = merge_body(body, nets)
    return "\n".join(before + body + after) + "\n", n_before, n_after


def fine_nets(nets: list[str]) -> dict[str, str]:
    """The DCO's fine ports fine0..fine127 mapped to NETS, the nets its instance gives them."""
    if len(nets) != 128:
        raise MergeError(f"{len(nets)} fine nets, 128 needed")
    return {f"fine{k}": net.lower() for k, net in enumerate(nets)}
