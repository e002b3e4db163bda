"""Mismatch copies of the cells"""
from __future__ import annotations

import os
import re
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIGMA_VT = 15e-3        # the specification's mismatch: threshold, 1 sigma, every device

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
_DELVT = re.compile(r"\s+delvtrand\s*=\s*(\{[^}]*\}|\S+)", re.I)


def cell_text() -> str:
    """The leaf cells' netlist: signoff's ($SIGNOFF_NETLIST), else analog/'s files but the
    top; .include lines are followed."""
    net = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(net)] if net else sorted(p for p in (ROOT / "analog").glob("lartic_*.sp")
                                           if p.name != "lartic_pll.sp")
    out = []
    for p in paths:
        for line in p.read_text().splitlines():
            m = _INCLUDE.match(line)
            if m and Path(m.group(1).strip('"')).exists():
                out.append(Path(m.group(1).strip('"')).read_text())
            else:
                out.append(line)
    return "\n".join(out) + "\n"


def subckts(text: str) -> dict[str, tuple[str, list[str]]]:
    """Subcircuits of TEXT by name (lower case): (header, body lines), continuation lines
    joined and comment lines dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    out, name, head, body = {}, None, "", []
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            name, head, body = line.split()[1].lower(), line, []
        elif word == ".ends" and name:
            out[name] = (head, body)
            name = None
        elif name:
            body.append(line)
    return out


def draw(seed: int, path: str, sigma: float) -> float:
    """One device's threshold offset (V): fixed by the seed and the device's path alone.

    Two copies of one cell at one seed are therefore equal: give each copy its own seed."""
    rng = np.random.default_rng([seed, zlib.crc32(path.encode())])
    return float(sigma * rng.standard_normal())


def with_delvt(line: str, value: float) -> str:
    """A device line with delvtrand set to VALUE (any earlier value replaced)."""
    cut = min((i for i in (line.find("$"), line.find(";")) if i >= 0), default=len(line))
    code, sep, note = line[:cut], line[cut:cut + 1], line[cut + 1:]
    code = _DELVT.sub("", code.rstrip())
    return f"{code} delvtrand={value:.5e}" + (f" {sep}{note}" if sep else "")


def copy(cell: str, seed: int, tag: str, text: str | None = None,
         sigma: float = SIGMA_VT) -> tuple[str, str, list[tuple[str, float]]]:
    """CELL with every device's threshold drawn at SIGMA for SEED: each instance of a
    subcircuit inside it becomes a copy of its own, so no two devices share a draw.

    Returns the copy's name (CELL_TAG), its netlist (the copy and its children) and each
    device's (path, offset)."""
    subs = subckts(text if text is not None else cell_text())
    if cell.lower() not in subs:
        raise KeyError(f"no subcircuit {cell} in the cells' netlist")
    parts: list[str] = []
    draws: list[tuple[str, float]] = []

    def expand(name: str, path: str, new: str) -> None:
        head, body = subs[name]
        words = head.split()
        out = [" ".join([words[0], new] + words[2:])]
        for line in body:
            w = line.split()
            first = w[0][0].upper()
            if first == "N":
                dev = f"{path}.{w[0]}"
                v = draw(seed, dev, sigma)
                draws.append((dev, v))
                out.append(with_delvt(line, v))
            elif first == "X":
                # a child outside the cells (a kit cell) keeps its devices as they are
                # the subcircuit's name is the last word before parameters and comments
                code = line.partition("$")[0].split()
                k = max(i for i, x in enumerate(code) if "=" not in x)
                child = code[k].lower()
                if child in subs:
                    sub_new = f"{new}_{w[0].lower()}"
                    expand(child, f"{path}.{w[0]}", sub_new)
                    code[k] = sub_new
                    out.append(" ".join(code))
                else:
                    out.append(line)
            else:
                out.append(line)
        out.append(f".ends {new}")
        parts.append("\n".join(out))

    name = f"{cell.lower()}_{tag}"
    expand(cell.lower(), cell.lower(), name)
    return name, "\n".join(parts) + "\n", draws
