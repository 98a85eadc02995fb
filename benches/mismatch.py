import hashlib
import re

import numpy as np

SIGMA_ONE_FIN = 15e-3
DEVICE = re.compile(r"^n\S*\s", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)


def subcircuits(text):
    """Lines of every .subckt of a netlist, by lower-case name, with their .subckt and .ends lines."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} starts inside .subckt {current}")
            current = words[1].lower()
            if current in cells:
                current = None
                continue
            cells[current] = [line]
        elif keyword == ".ends":
            if current is not None:
                cells[current].append(line)
            current = None
        elif current is not None:
            cells[current].append(line)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return cells


def is_device(line):
    return bool(DEVICE.match(line))


def fins(line):
    found = NFIN.findall(line)
    if len(found) != 1:
        raise ValueError(f"device without a single nfin: {line.strip()}")
    count = int(found[0])
    if count < 1:
        raise ValueError(f"nfin must be at least 1: {line.strip()}")
    return count


def delvtrand(seed, name, nfin):
    """Threshold offset of one device, from the seed and its hierarchical name alone.

    Each device has a generator of its own, seeded from a hash of the seed
    and the lower-case name, so adding or removing a device redraws no other.
    """
    if nfin < 1:
        raise ValueError(f"nfin must be at least 1, got {nfin}")
    digest = hashlib.sha256(f"{int(seed)}/{name.lower()}".encode()).digest()
    rng = np.random.default_rng(int.from_bytes(digest[:16], "little"))
    return float(rng.standard_normal()) * SIGMA_ONE_FIN / np.sqrt(nfin)


def with_delvtrand(line, value):
    """The device line with delvtrand set, placed before any inline comment."""
    if "delvtrand" in line.lower():
        raise ValueError(f"device already carries delvtrand: {line.strip()}")
    body, mark, comment = line.partition(" $")
    return f"{body.rstrip()} delvtrand={value:.6e}" + (f" {mark.strip()}{comment}" if mark else "")


def holds_devices(cells, name, seen=()):
    """True when the cell or any cell below it has a transistor."""
    if name in seen:
        raise ValueError(f"cell {name} instantiates itself")
    for line in cells[name][1:-1]:
        if is_device(line):
            return True
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() in cells:
            if holds_devices(cells, words[-1].lower(), seen + (name,)):
                return True
    return False


def drawn_copy(cells, cell, path, seed, draws, suffix=""):
    """Lines of a renamed copy of cell for the instance path, every transistor with its own draw.

    Instances of cells that hold transistors get renamed copies of their own,
    so no two instances share a draw. Cells of parasitics alone are shared.
    The copy is named after the path with dots as underscores.
    """
    name = f"{cell}_{path.replace('.', '_')}{suffix}".lower()
    lines = cells[cell]
    header = lines[0].split()
    out = [" ".join([header[0], name] + header[2:])]
    below = []
    for line in lines[1:-1]:
        words = line.split()
        if is_device(line):
            device = f"{path}.{words[0]}".lower()
            value = delvtrand(seed, device, fins(line))
            draws.append((device, fins(line), value))
            out.append(with_delvtrand(line, value))
        elif words and words[0][0] in "xX" and words[-1].lower() in cells \
                and holds_devices(cells, words[-1].lower()):
            child = words[-1].lower()
            child_path = f"{path}.{words[0]}".lower()
            below.append((child, child_path))
            out.append(" ".join(words[:-1] + [f"{child}_{child_path.replace('.', '_')}{suffix}"]))
        else:
            out.append(line)
    out.append(f".ends {name}")
    for child, child_path in below:
        out = drawn_copy(cells, child, child_path, seed, draws, suffix) + [""] + out
    return out


def mismatch_netlist(text, instances, seed, suffix=""):
    """Drawn copies of each instance's cell, to be appended to the netlist, and the draws.

    instances maps a top-level instance name to its cell. Returns the copies'
    text, the map from instance to its copy's name, and (device path, nfin,
    delvtrand) for every transistor drawn, in the order drawn. The same seed
    gives the same text.
    """
    cells = subcircuits(text)
    draws = []
    names = {}
    added = [f"* delvtrand drawn with seed {seed}, sigma {SIGMA_ONE_FIN * 1e3:g} mV over the root of nfin"]
    for instance in sorted(instances, key=str.lower):
        cell = instances[instance].lower()
        if cell not in cells:
            raise ValueError(f"cell {cell} of {instance} is not in the netlist")
        path = instance.lower()
        added += drawn_copy(cells, cell, path, seed, draws, suffix) + [""]
        names[instance] = f"{cell}_{path}{suffix}"
    return "\n".join(added) + "\n", names, draws


def renamed_instances(deck, instances, names):
    """Deck text with each instance pointing at its drawn copy; every instance must be found once."""
    found = {instance: 0 for instance in names}
    lines = []
    lowered = {instance.lower(): instance for instance in names}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() in lowered:
            instance = lowered[words[0].lower()]
            found[instance] += 1
            cell = instances[instance].lower()
            if words[-1].lower() != cell:
                raise ValueError(f"{instance} is a {words[-1]}, expected {cell}")
            line = " ".join(words[:-1] + [names[instance]])
        lines.append(line)
    missing = [instance for instance, count in found.items() if count != 1]
    if missing:
        raise ValueError("instances not found exactly once: " + " ".join(missing))
    return "\n".join(lines) + "\n"
