"""Merged fingers of an extracted netlist."""

import ast
import re
import sys

# MOS devices of the kit, by model name
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
PARAMETER = re.compile(r"(\w+)=('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")

# Junction parameters that the schematic computes for its whole device
JUNCTIONS = ("ad", "pd", "as", "ps")


class FingerError(ValueError):
    """A netlist whose fingers cannot be merged into the schematic's devices."""


def _logical_lines(text):
    """Group each line with its continuation lines, keeping the original text."""
    groups = []
    for raw in text.splitlines(keepends=True):
        if raw.startswith("+"):
            if not groups:
                raise FingerError("continuation line with nothing to continue")
            groups[-1].append(raw)
        else:
            groups.append([raw])
    return groups


def _device(name, fields):
    """Nets, model and parameters of one MOS instance line, or None for another element."""
    words = [word for word in fields if "=" not in word]
    if len(words) != 5 or not MOS.match(words[4]):
        return None
    parameters = {key.lower(): value.strip("'\"{}") for key, value in PARAMETER.findall(" ".join(fields))}
    return {"name": name, "nets": words[:4], "model": words[4], "parameters": parameters}


def _split(logical):
    """Name and fields of a logical line, with quoted expressions kept whole."""
    text = " ".join(part.lstrip("+").strip() for part in logical)
    fields = re.findall(r"\w+=(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)|\S+", text)
    return fields[0], fields[1:]


def _number(device, key):
    """A numeric parameter of an extracted finger."""
    try:
        return float(device["parameters"][key])
    except KeyError:
        raise FingerError(f"{device['name']} has no {key}") from None
    except ValueError:
        raise FingerError(f"{device['name']} has {key}={device['parameters'][key]}, not a number") from None


def evaluate(expression, values):
    """Value of a schematic parameter expression in W, L and nf."""
    names = {key.lower(): value for key, value in values.items()}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise FingerError(f"'{expression}' names {node.id}, which the device does not give")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise FingerError(f"'{expression}' divides by zero")
            return left / right
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "int"
                and len(node.args) == 1 and not node.keywords):
            return float(int(walk(node.args[0])))
        raise FingerError(f"cannot evaluate '{expression}'")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise FingerError(f"cannot read '{expression}'") from None
    return walk(tree)


def schematic_devices(text):
    """The schematic's MOS devices with their sizes."""
    devices = []
    for logical in _logical_lines(text):
        if not logical[0].strip() or logical[0].lstrip()[0] in "*.":
            continue
        name, fields = _split(logical)
        device = _device(name, fields)
        if device is None:
            continue
        parameters = device["parameters"]
        try:
            values = {key: float(parameters[key]) for key in ("w", "l", "nf")}
        except KeyError as missing:
            raise FingerError(f"{name} in the schematic has no {missing}") from None
        except ValueError:
            raise FingerError(f"{name} in the schematic has a size that is not a number") from None
        for key in ("m", "mult"):
            if float(parameters.get(key, 1)) != 1:
                raise FingerError(f"{name} in the schematic is multiplied, which the merge does not handle")
        device["size"] = values
        devices.append(device)
    return devices


def _key(model, gate, body, length, drain, source):
    return (model.lower(), gate.lower(), body.lower(), round(length, 6), frozenset((drain.lower(), source.lower())))


def merge(netlist, schematic, junctions="schematic"):
    """The extracted netlist with each device's fingers as one repeated finger and shorted dummies dropped.

    Schematic devices in parallel on the same nets share their fingers, each taking
    as many as its nf. The junctions are the schematic's expressions, or with
    junctions="extracted" the fingers' own areas and perimeters, shared out evenly.
    Returns the netlist and a count of (fingers merged, devices written, dummies dropped).
    """
    if junctions not in ("schematic", "extracted"):
        raise FingerError(f"junctions must be schematic or extracted, not {junctions}")
    wanted = {}
    for device in schematic_devices(schematic):
        drain, gate, source, body = device["nets"]
        key = _key(device["model"], gate, body, device["size"]["l"], drain, source)
        wanted.setdefault(key, []).append(device)
    wanted = {key: devices for key, devices in wanted.items() if sum(device["size"]["nf"] for device in devices) > 1}

    # Sort the extracted fingers
    groups = {}
    names = set()
    lines = []
    dropped = 0
    for logical in _logical_lines(netlist):
        first = logical[0].lstrip()
        if not first or first[0] not in "xX":
            lines.append(("text", logical))
            continue
        name, fields = _split(logical)
        names.add(name.lower())
        device = _device(name, fields)
        if device is None:
            lines.append(("text", logical))
            continue
        drain, gate, source, body = device["nets"]
        if drain.lower() == gate.lower() == source.lower():
            dropped += 1
            continue
        key = _key(device["model"], gate, body, _number(device, "l"), drain, source)
        if key not in groups:
            groups[key] = []
            lines.append(("group", key))
        groups[key].append((logical, device))

    # Check each device's fingers against the schematic
    merged = {}
    for key, fingers in groups.items():
        if len(fingers) == 1 and key not in wanted:
            continue
        if key not in wanted:
            device = fingers[0][1]
            raise FingerError(f"{len(fingers)} parallel fingers of {device['model']} on gate {device['nets'][1]} "
                              "have no device of more than one finger in the schematic")
        targets = wanted[key]
        label = " and ".join(target["name"] for target in targets)
        count = sum(round(target["size"]["nf"]) for target in targets)
        total = sum(target["size"]["w"] for target in targets)
        width = sum(_number(device, "w") for _, device in fingers)
        if len(fingers) != count:
            raise FingerError(f"{label} has {len(fingers)} fingers drawn and nf={count:g} in the schematic")
        if abs(width - total) > 1e-6 * total:
            raise FingerError(f"{label} has {width:g} um drawn and W={total:g} in the schematic")
        for target in targets:
            if target["name"].lower() in names:
                raise FingerError(f"{target['name']} is already an instance of the extracted netlist")
        shares = {}
        if junctions == "extracted":
            shares = {target["name"]: _finger_junctions(fingers, target["nets"][0]) for target in targets}
        merged[key] = (targets, shares)
    missing = [device["name"] for key, devices in wanted.items() if key not in merged for device in devices]
    if missing:
        raise FingerError(f"no parallel fingers found for {', '.join(missing)}")

    # Write each merged device where its first finger stood
    spelling = {}
    for fingers in groups.values():
        for _, device in fingers:
            for net in device["nets"]:
                spelling.setdefault(net.lower(), net)
    out = []
    count = 0
    for kind, item in lines:
        if kind == "text":
            out.extend(item)
        elif item in merged:
            targets, shares = merged[item]
            for target in targets:
                out.append(_instance(target, spelling, shares.get(target["name"])) + "\n")
            count += len(groups[item])
        else:
            out.extend(groups[item][0][0])
    written = sum(len(targets) for targets, _ in merged.values())
    return "".join(out), (count, written, dropped)


def _finger_junctions(fingers, drain):
    """Mean ad, pd, as and ps of one finger, with drain and source taken on the schematic's drain net."""
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for _, device in fingers:
        flipped = device["nets"][0].lower() != drain.lower()
        for key in JUNCTIONS:
            side = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}[key] if flipped else key
            sums[key] += _number(device, side)
    return {key: value / len(fingers) for key, value in sums.items()}


def _instance(device, spelling, shares=None):
    """One finger repeated nf times, with the junctions shared among the fingers.

    The kit's models pick their bin and scale their corner shifts by the width of
    one instance, so a single instance of the whole width would not behave as the
    drawn fingers do. One finger with m and mult of nf does, and mult scales its
    mismatch with the whole area. shares gives one finger's extracted junctions,
    oriented to the schematic's drain; without it the schematic's expressions are
    shared out.
    """
    size = device["size"]
    count = round(size["nf"])
    nets = " ".join(spelling.get(net.lower(), net) for net in device["nets"])
    junctions = []
    for key in JUNCTIONS:
        if shares is not None:
            junctions.append(f"{key}={shares[key]:.6g}")
            continue
        if key not in device["parameters"]:
            raise FingerError(f"{device['name']} in the schematic has no {key}")
        junctions.append(f"{key}={evaluate(device['parameters'][key], size) / count:.6g}")
    return (f"{device['name']} {nets} {device['model']} {' '.join(junctions)} "
            f"w={size['w'] / count:g} l={size['l']:g} nf=1 mult={count} m={count}")


def main(argv):
    junctions = "schematic"
    if len(argv) == 5 and argv[1] == "--junctions":
        junctions = argv[2]
        argv = argv[:1] + argv[3:]
    if len(argv) != 3:
        sys.exit("usage: python -m measure.fingers [--junctions schematic|extracted] SCHEMATIC.spice EXTRACTED.spice"
                 " > MERGED.spice")
    schematic_path, netlist_path = argv[1:]
    print(f"fingers: merging {netlist_path} against {schematic_path}, {junctions} junctions", file=sys.stderr)
    try:
        text, (fingers, devices, dummies) = merge(open(netlist_path).read(), open(schematic_path).read(), junctions)
    except FingerError as error:
        sys.exit(f"fingers: {error}")
    print(f"fingers: {fingers} fingers merged into {devices} devices, {dummies} shorted dummies dropped", file=sys.stderr)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
