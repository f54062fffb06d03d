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
    """The schematic's MOS devices of more than one finger."""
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
        if values["nf"] > 1:
            device["size"] = values
            devices.append(device)
    return devices


def _key(model, gate, body, length, drain, source):
    return (model.lower(), gate.lower(), body.lower(), round(length, 6), frozenset((drain.lower(), source.lower())))


def merge(netlist, schematic):
    """The extracted netlist with each device's fingers as one repeated finger and shorted dummies dropped.

    Returns the netlist and a count of (fingers merged, devices written, dummies dropped).
    """
    wanted = {}
    for device in schematic_devices(schematic):
        drain, gate, source, body = device["nets"]
        key = _key(device["model"], gate, body, device["size"]["l"], drain, source)
        if key in wanted:
            raise FingerError(f"{wanted[key]['name']} and {device['name']} join the same nets, so their fingers cannot be told apart")
        wanted[key] = device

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
        target = wanted[key]
        size = target["size"]
        width = sum(_number(device, "w") for _, device in fingers)
        if len(fingers) != round(size["nf"]):
            raise FingerError(f"{target['name']} has {len(fingers)} fingers drawn and nf={size['nf']:g} in the schematic")
        if abs(width - size["w"]) > 1e-6 * size["w"]:
            raise FingerError(f"{target['name']} has {width:g} um drawn and W={size['w']:g} in the schematic")
        if target["name"].lower() in names:
            raise FingerError(f"{target['name']} is already an instance of the extracted netlist")
        merged[key] = target
    missing = [device["name"] for key, device in wanted.items() if key not in merged]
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
            out.append(_instance(merged[item], spelling) + "\n")
            count += len(groups[item])
        else:
            out.extend(groups[item][0][0])
    return "".join(out), (count, len(merged), dropped)


def _instance(device, spelling):
    """One finger repeated nf times, with the schematic's junctions shared among the fingers.

    The kit's models pick their bin and scale their corner shifts by the width of
    one instance, so a single instance of the whole width would not behave as the
    drawn fingers do. One finger with m and mult of nf does, and mult scales its
    mismatch with the whole area.
    """
    size = device["size"]
    count = round(size["nf"])
    nets = " ".join(spelling.get(net.lower(), net) for net in device["nets"])
    junctions = []
    for key in JUNCTIONS:
        if key not in device["parameters"]:
            raise FingerError(f"{device['name']} in the schematic has no {key}")
        junctions.append(f"{key}={evaluate(device['parameters'][key], size) / count:.6g}")
    return (f"{device['name']} {nets} {device['model']} {' '.join(junctions)} "
            f"w={size['w'] / count:g} l={size['l']:g} nf=1 mult={count} m={count}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m measure.fingers SCHEMATIC.spice EXTRACTED.spice > MERGED.spice")
    schematic_path, netlist_path = argv[1:]
    print(f"fingers: merging {netlist_path} against {schematic_path}", file=sys.stderr)
    try:
        text, (fingers, devices, dummies) = merge(open(netlist_path).read(), open(schematic_path).read())
    except FingerError as error:
        sys.exit(f"fingers: {error}")
    print(f"fingers: {fingers} fingers merged into {devices} devices, {dummies} shorted dummies dropped", file=sys.stderr)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
