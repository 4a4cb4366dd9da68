# Slice netlist reader

from dataclasses import dataclass

GRID = 5


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(float(microns) * 1000)


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    w: int = 0
    l: int = 0


def read_subcircuits(paths):
    """Subcircuit bodies by name, with continuation lines joined."""
    subcircuits = {}
    for path in paths:
        with open(path) as handle:
            lines = []
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": [word.lower() for word in words[2:]], "elements": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["elements"].append(words)
            elif not keyword.startswith("."):
                raise SystemExit(f"{path}: '{line.strip()}' lies outside any subcircuit")
        if current is not None:
            raise SystemExit(f"{path}: a subcircuit has no .ends")
    for name in ("slice", "trim_dac", "fvf_comparator"):
        if name not in subcircuits:
            raise SystemExit(f"subcircuit {name} not found in {', '.join(paths)}")
    return subcircuits


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def flatten(subcircuits, name, prefix="", mapping=None):
    """Primitive devices of a subcircuit with flat net names (xcmp/a for net a of XCMP)."""
    body = subcircuits[name]
    mapping = mapping or {port: port for port in body["ports"]}

    def net(local):
        local = local.lower()
        if local in ("0", "gnd"):
            return "vss"
        return mapping.get(local, prefix + local)

    devices = []
    for words in body["elements"]:
        element = words[0]
        values = parameters(words)
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        if element[0] in "xX" and model in subcircuits:
            child = subcircuits[model]
            nodes = positional[:-1]
            if len(nodes) != len(child["ports"]):
                raise SystemExit(f"{element}: {len(nodes)} nodes for {len(child['ports'])} ports of {model}")
            inner = {port: net(node) for port, node in zip(child["ports"], nodes)}
            devices += flatten(subcircuits, model, prefix + element.lower() + "/", inner)
            continue
        full = prefix + element.lower()
        terminals = 4 if "fet_01v8" in model else 2
        if len(positional) < terminals + 1:
            raise SystemExit(f"{full}: {len(positional) - 1} nodes where {model} has {terminals}")
        if "m" in values or "nf" in values:
            raise SystemExit(f"{full}: m and nf are not drawn; repeat the instance")
        missing = [key for key in ("w", "l") if key not in values]
        if missing:
            raise SystemExit(f"{full}: no {' or '.join(missing)}")
        try:
            w, l = nm(values["w"]), nm(values["l"])
        except ValueError:
            raise SystemExit(f"{full}: w={values['w']} l={values['l']} is not a size in um")
        if w <= 0 or l <= 0:
            raise SystemExit(f"{full}: w and l must be positive")
        nodes = [net(node) for node in positional[:terminals]]
        if "nfet_01v8" in model or "pfet_01v8" in model:
            kind = "n" if "nfet" in model else "p"
            devices.append(Device(full, kind, dict(zip("dgsb", nodes)), w, l))
        elif "res_high_po" in model:
            devices.append(Device(full, "r", dict(zip(("a", "b"), nodes)), w, l))
        elif "cap_mim_m3_1" in model:
            devices.append(Device(full, "c", dict(zip(("top", "bottom"), nodes)), w, l))
        else:
            raise SystemExit(f"{full}: no layout for model {model}")
    return devices
