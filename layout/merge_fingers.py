import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    text = text.lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise MergeError(f"unreadable value {text!r}") from None


def parse(line):
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise MergeError(f"unreadable device line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise MergeError(f"unreadable parameter {field!r} in: {line}")
        params[key.lower()] = value
    return name, (drain, gate, source, bulk), model, params


def merge(lines, instances=None):
    """Joins the extracted fingers of each MOS into one device with ng fingers and the summed width. Fingers
    join when they share gate, bulk, model and length, and the same pair of diffusion nets in either order.

    The joined device leaves its junction areas and perimeters to the kit's model, which computes them from w
    and ng for the PCell's own diffusion, as in the schematic. With the extracted areas summed onto one
    multi-finger device, the whole IP's operating point did not converge at tt.

    With instances (the schematic's devices, from schematic_instances), the fingers under one key are shared
    out again as the schematic's instances with that key, each with its own width and fingers, so that each
    keeps its own mismatch draw as in the schematic. The extracted and schematic widths must then agree."""
    merged, out = {}, []
    for line in lines:
        fields = line.split()
        if not line.startswith("X") or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse(line)
        if "l" not in params or "w" not in params:
            raise MergeError(f"device without w or l: {line}")
        key = (gate, bulk, model, round(number(params["l"]) * 1e9), frozenset((drain, source)))
        if key not in merged:
            merged[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "params": {field: value for field, value in params.items() if field not in JUNCTIONS},
                           "fingers": int(params.get("ng", "1")), "width": number(params["w"]), "names": [name]}
            out.append(key)
            continue
        merged[key]["width"] += number(params["w"])
        merged[key]["fingers"] += int(params.get("ng", "1"))
        merged[key]["names"].append(name)
    if instances is not None:
        drawn = {key for key in merged}
        if drawn != set(instances):
            raise MergeError(f"{len(drawn - set(instances))} extracted devices have no schematic instance and "
                             f"{len(set(instances) - drawn)} schematic instances no extracted device")
    text = []
    for line in out:
        if isinstance(line, str):
            text.append(line)
        elif instances is None:
            text.append(device_line(merged[line]))
        else:
            text += shared_out(merged[line], instances[line])
    return text


def schematic_instances(text, cell):
    """The MOS instances of one subcircuit by the key that merge joins fingers under, each as (width, fingers,
    drain)."""
    found, inside = {}, False
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and len(fields) >= 6 and fields[5] in MOS:
            _, (drain, gate, source, bulk), model, params = parse(" ".join(fields))
            key = (gate, bulk, model, round(number(params["l"]) * 1e9), frozenset((drain, source)))
            found.setdefault(key, []).append((number(params["w"]), int(params.get("ng", "1")), drain))
    if not found:
        raise MergeError(f"no MOS instance in a subcircuit {cell}")
    return found


def shared_out(device, instances):
    width = sum(instance[0] for instance in instances)
    fingers = sum(instance[1] for instance in instances)
    if abs(device["width"] - width) > 0.01 * width or device["fingers"] != fingers:
        raise MergeError(f"{device['name']} on {' '.join(device['nets'])}: {device['fingers']} fingers of "
                         f"{device['width']:.4g} m drawn, {fingers} of {width:.4g} m in the schematic")
    # Magic names either side of a finger the drain. With ng even the kit's model gives the drain the
    # inner diffusions, as the PCell draws them, so each instance takes the schematic's drain.
    lines = []
    for index, (instance_width, instance_fingers, drain) in enumerate(instances):
        name = device["names"][index] if index < len(device["names"]) else f"{device['name']}_{index}"
        first, gate, second, bulk = device["nets"]
        nets = (first, gate, second, bulk) if drain == first else (second, gate, first, bulk)
        lines.append(device_line(dict(device, name=name, nets=nets, width=instance_width, fingers=instance_fingers)))
    return lines


def device_line(device):
    params = dict(device["params"])
    params["w"] = f"{device['width']:.6g}"
    params["ng"] = str(device["fingers"])
    fields = [f"{key}={value}" for key, value in params.items()]
    return " ".join([device["name"], *device["nets"], device["model"], *fields])


def main(source, target, schematic=None, cell=None):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} holds no subcircuit")
    instances = schematic_instances(Path(schematic).read_text(), cell) if schematic else None
    text = "\n".join(merge(lines, instances)) + "\n"
    origin = f"{source} and the instances of {cell} in {schematic}" if schematic else source
    Path(target).write_text(f"* Generated by layout/merge_fingers.py from {origin}\n" + text)


if __name__ == "__main__":
    try:
        if len(sys.argv) not in (3, 5):
            raise MergeError("usage: merge_fingers.py EXTRACTED TARGET [SCHEMATIC CELL]")
        main(*sys.argv[1:])
    except (MergeError, OSError, IndexError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
