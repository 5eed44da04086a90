class NetlistError(Exception):
    pass


def read_subcircuits(text):
    circuits, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name or len(words) < 3:
                raise NetlistError(f"line {number}: a .subckt inside {name} or with no ports")
            name = words[1]
            circuits[name] = {"ports": words[2:], "devices": []}
        elif keyword == ".ends":
            if not name:
                raise NetlistError(f"line {number}: .ends with no open .subckt")
            name = None
        elif name and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 3:
                raise NetlistError(f"line {number}: {words[0]} has too few nodes")
            circuits[name]["devices"].append((keyword, nodes[:-1], nodes[-1], params))
    if name:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return circuits


def flatten(circuits, top):
    """Devices of one subcircuit with its own subcircuits expanded, named outer.inner.

    Inner nets that are not ports become outer_net, as the extracted netlist names them."""
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = {}
    for name, nodes, model, params in circuits[top]["devices"]:
        if model in circuits:
            inner = circuits[model]
            if len(nodes) != len(inner["ports"]):
                raise NetlistError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner['ports'])}")
            mapping = dict(zip(inner["ports"], nodes))
            for inner_name, inner_nodes, inner_model, inner_params in inner["devices"]:
                local = [mapping.get(node, f"{name}_{node}") for node in inner_nodes]
                devices[f"{name}.{inner_name}"] = (inner_model, local, inner_params)
        else:
            if name in devices:
                raise NetlistError(f"{name} appears twice in {top}")
            devices[name] = (model, nodes, params)
    return devices
