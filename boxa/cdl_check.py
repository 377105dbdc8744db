# ----------------------------------------------------------------------------
# cdl_check.py: port, device and bulk checks on a cell CDL
# ----------------------------------------------------------------------------

MIN_NFET_WIDTH = 0.42

BULK = {"pfet": "VPB", "nfet": "VNB"}


class CdlParseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlParseError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_params(words):
    params = {}
    text = " ".join(words)
    while text:
        key, equals, text = text.partition("=")
        if not equals:
            raise CdlParseError(f"parameter without a value: {key.strip()}")
        text = text.lstrip()
        if text.startswith("'"):
            value, quote, text = text[1:].partition("'")
            if not quote:
                raise CdlParseError(f"unterminated quote in parameter {key.strip()}")
        else:
            value, _, text = text.partition(" ")
        params[key.strip().lower()] = value.strip()
        text = text.strip()
    return params


def parse(text):
    """Return the first subcircuit as {"name", "ports", "devices"}."""
    subckt = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise CdlParseError(f"line {number}: nested or second .subckt")
            if len(words) < 2:
                raise CdlParseError(f"line {number}: .subckt without a name")
            subckt = {"name": words[1], "ports": words[2:], "devices": [], "ended": False}
        elif keyword == ".ends":
            if subckt is None:
                raise CdlParseError(f"line {number}: .ends without .subckt")
            subckt["ended"] = True
            break
        elif subckt is None:
            continue
        elif keyword.startswith("x"):
            if len(words) < 6 or "=" in "".join(words[:6]):
                raise CdlParseError(f"line {number}: expected name, d g s b and model: {line}")
            subckt["devices"].append({
                "name": words[0][1:],
                "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
                "model": words[5],
                "params": split_params(words[6:]),
                "line": number,
            })
        else:
            raise CdlParseError(f"line {number}: unexpected statement: {line}")
    if subckt is None:
        raise CdlParseError("no .subckt found")
    if not subckt["ended"]:
        raise CdlParseError(f"subckt {subckt['name']} has no .ends")
    return subckt


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def kind(model):
    for name in BULK:
        if name in model:
            return name
    return None


def size(device, key):
    value = device["params"].get(key)
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def check(text, ports, devices):
    """Return a list of errors, empty when the CDL agrees with the cell record.

    ports is cell.toml's port list and devices its [[device]] table. A CDL
    that cannot be parsed raises CdlParseError rather than returning errors.
    """
    subckt = parse(text)
    errors = []

    if subckt["ports"] != list(ports):
        errors.append(f"port order {' '.join(subckt['ports'])} differs from "
                      f"cell.toml {' '.join(ports)}")

    found = [device["name"].lower() for device in subckt["devices"]]
    listed = [device["name"].lower() for device in devices]
    for name in sorted(set(listed) - set(found)):
        errors.append(f"device {name} missing from the CDL")
    for name in sorted(set(found) - set(listed)):
        errors.append(f"device {name} not in the device table")
    for name in sorted({name for name in found if found.count(name) > 1}):
        errors.append(f"device {name} appears more than once")

    records = {device["name"].lower(): device for device in devices}
    for device in subckt["devices"]:
        name = device["name"].lower()
        family = kind(device["model"])
        if family is None:
            errors.append(f"{name}: model {device['model']} is neither nfet nor pfet")
            continue
        if device["bulk"] != BULK[family]:
            errors.append(f"{name}: {family} bulk on {device['bulk']}, "
                          f"expected {BULK[family]}")
        value = size(device, "w")
        length = size(device, "l")
        if value is None:
            errors.append(f"{name}: w is not a number")
        elif family == "nfet" and value < MIN_NFET_WIDTH - 1e-9:
            errors.append(f"{name}: nfet w {value:g} below {MIN_NFET_WIDTH}")
        record = records.get(name)
        if record is None:
            continue
        if device["model"] != record["model"]:
            errors.append(f"{name}: model {device['model']} differs from "
                          f"the device table's {record['model']}")
        if value is not None and abs(value - float(record["w"])) > 1e-6:
            errors.append(f"{name}: w {value:g} differs from the device table's {record['w']}")
        if length is None:
            errors.append(f"{name}: l is not a number")
        elif abs(length - float(record["l"])) > 1e-6:
            errors.append(f"{name}: l {length:g} differs from the device table's {record['l']}")

    return errors
