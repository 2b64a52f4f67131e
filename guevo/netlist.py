"""Subcircuits and kit transistors read from a SPICE netlist, for benches that copy devices."""


class NetlistError(Exception):
    pass


def subckt_lines(text, name):
    """The ports and element lines of one subcircuit, continuation lines joined."""
    name = name.lower()
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, body = [], None
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if body is not None or found:
                raise NetlistError(f"{name} is defined twice in the netlist")
            body = [" ".join(fields[2:])]
        elif body is not None and keyword == ".ends":
            found, body = body, None
        elif body is not None and not keyword.startswith("*"):
            body.append(" ".join(line.split("$")[0].split()))
    if not found:
        raise NetlistError(f"no complete subcircuit {name} in the netlist")
    return found[0].split(), found[1:]


def transistors(lines):
    """The kit nfet and pfet instances among element lines, with their pins, model and parameters."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        if "nfet" in model or "pfet" in model:
            found.append({"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
                          "body": fields[4], "model": fields[5], "params": fields[6:],
                          "kind": "nfet" if "nfet" in model else "pfet"})
    return found


def transistor(text, subckt, name):
    """The one transistor of a subcircuit with the given instance name."""
    _, lines = subckt_lines(text, subckt)
    found = [device for device in transistors(lines) if device["name"].lower() == name.lower()]
    if len(found) != 1:
        raise NetlistError(f"{subckt} holds {len(found)} transistors named {name}, not one")
    return found[0]
