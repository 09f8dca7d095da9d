"""Gate loads read from the block schematics, so that reduced decks follow every resize."""

import re
from functools import lru_cache
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"
DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet)_01v8")


@lru_cache(maxsize=None)
def subcircuit(name):
    """Ports and body lines of the subcircuit in spice/NAME.spice."""
    ports, body = None, []
    for line in (SPICE / f"{name}.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0].lower() == ".ends":
            break
        elif ports is not None:
            body.append(fields)
    if ports is None:
        raise ValueError(f"spice/{name}.spice holds no .subckt {name}")
    return ports, body


def gates(lines, net):
    """(kind, w, l) of every transistor gate on net, through the instance lines given and the
    subcircuits they instantiate."""
    found = []
    for fields in lines:
        if not fields[0].lower().startswith("x"):
            continue
        model = fields[-1] if "=" not in fields[-1] else next(f for f in reversed(fields) if "=" not in f)
        match = DEVICE.fullmatch(model)
        if match:
            if fields[2] == net:
                size = dict(field.split("=") for field in fields if "=" in field)
                found.append((match[1], float(size["w"]), float(size["l"])))
            continue
        nodes = fields[1:fields.index(model)]
        ports, body = subcircuit(model)
        for port, node in zip(ports, nodes):
            if node == net:
                found += gates(body, port)
    return found
