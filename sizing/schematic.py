import re
from dataclasses import dataclass
from pathlib import Path

from . import SizingError


@dataclass
class Instance:
    symbol: str
    name: str
    properties: dict


def _closing_brace(text, start):
    """Index of the brace that closes the one at start, honouring backslash escapes."""
    depth = 0
    position = start
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position
        position += 1
    raise SizingError(f"unbalanced braces from offset {start}")


def parse_properties(text):
    properties = {}
    position = 0
    pattern = re.compile(r"\s*([A-Za-z_][\w]*)\s*=\s*")
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            if text[position:].strip():
                position += 1
                continue
            break
        key = match.group(1)
        position = match.end()
        if position < len(text) and text[position] == '"':
            end = position + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            value = text[position + 1:end]
            position = end + 1
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
            value = text[position:end]
            position = end
        properties[key] = value
    return properties


def parse_schematic(path):
    """Component instances of an xschem schematic."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: schematic missing")
    text = path.read_text()
    instances = []
    for match in re.finditer(r"^C \{([^}]*)\}", text, flags=re.MULTILINE):
        brace = text.find("{", match.end())
        if brace < 0:
            raise SizingError(f"{path}: instance of {match.group(1)} has no properties")
        end = _closing_brace(text, brace)
        properties = parse_properties(text[brace + 1:end])
        instances.append(Instance(match.group(1), properties.get("name", ""), properties))
    return instances


def _number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def compare_sizes(document, xschem_folder):
    """Differences between the sizes in the sizing document and the schematics."""
    problems = []
    cells = {}
    for name, entry in document["devices"].items():
        cell = entry["cell"]
        if cell not in cells:
            cells[cell] = {i.name: i for i in parse_schematic(Path(xschem_folder) / f"{cell}.sch")}
        instances = cells[cell]
        expected = set(entry["instances"])
        pattern = re.compile(rf"^{re.escape(name)}(_\d+)?$")
        found = {n for n in instances if pattern.match(n)}
        for missing in sorted(expected - found):
            problems.append(f"{cell}: {missing} missing")
        for extra in sorted(found - expected):
            problems.append(f"{cell}: {extra} not in the sizing")
        for instance_name in sorted(expected & found):
            properties = instances[instance_name].properties
            model = properties.get("model", Path(instances[instance_name].symbol).stem)
            if model != entry["model"]:
                problems.append(f"{cell}: {instance_name} model {model}, sizing {entry['model']}")
            fields = (("L", "l"),) if entry["model"].startswith("res_") else (("W", "w"), ("L", "l"), ("nf", "nf"))
            for key, field in fields:
                if field not in entry:
                    problems.append(f"{cell}: {instance_name} has no {field} in the sizing")
                    continue
                wanted = entry[field]
                have = _number(properties.get(key))
                if have is None or abs(have - wanted) > 1e-6:
                    problems.append(f"{cell}: {instance_name} {key}={properties.get(key)}, "
                                    f"sizing {wanted:g}")
            mult = _number(properties.get("mult", "1"))
            if mult != 1:
                problems.append(f"{cell}: {instance_name} mult={properties.get('mult')}")
    return problems
