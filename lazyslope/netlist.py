# ----------------------------------------------------------------------
# netlist.py   flattened MOS list of the hand-written cells
# ----------------------------------------------------------------------
import re
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the files."""
    found, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif first == ".ends":
                current = None
            elif current and first.startswith("x"):
                plain = [word.lower() for word in words[1:] if "=" not in word]
                found[current][1].append((first, plain[:-1], plain[-1]))
    return found


def flatten(top, nodes, library, prefix=""):
    """[(device path, model, {terminal: node path})] below one instance of top."""
    ports, elements = library[top]
    if len(ports) != len(nodes):
        raise ValueError(f"{top} has {len(ports)} ports, called with {len(nodes)}")
    mapping = dict(zip(ports, nodes))
    devices = []
    for instance, connections, model in elements:
        path = f"{prefix}{instance}"
        outer = [mapping.get(node, f"{prefix}{node}") for node in connections]
        if model in MOS:
            devices.append((path, model, dict(zip("dgsb", outer))))
        elif model in library:
            devices += flatten(model, outer, library, f"{path}.")
    return devices
