import os
from dataclasses import dataclass

ARRAY = "loop_core"
MODEL = "npn13g2"


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


@dataclass
class Unit:
    path: str  # instance path below the top, lower case as ngspice names it (xarray.xqz_1)
    name: str  # the unit's own instance name as written (XQZ_1)
    nets: list  # its nets as seen from the top


# READING
def logical_lines(text):
    """Lines with continuations joined, without comments and blank lines."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text, origin="netlist"):
    """Top-level lines and subcircuits by lower-case name."""
    top, subcircuits, current = [], {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{origin}: a .subckt line inside {current.name}")
            if len(fields) < 2:
                raise NetlistError(f"{origin}: a .subckt line names no cell")
            if fields[1].lower() in subcircuits:
                raise NetlistError(f"{origin}: {fields[1]} is defined twice")
            ports = [f for f in fields[2:] if "=" not in f and f.lower() != "params:"]
            current = Subcircuit(fields[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{origin}: .ends outside a subcircuit")
            subcircuits[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"{origin}: {current.name} has no .ends")
    return top, subcircuits


def instance(fields):
    """Nets and subcircuit of an X line; the subcircuit is its last field without '='."""
    plain = [k for k, field in enumerate(fields) if k > 0 and "=" not in field and field.lower() != "params:"]
    if not plain:
        return [], ""
    return fields[1:plain[-1]], fields[plain[-1]]


# HIERARCHY
def units(text, top=None, model=MODEL, origin="netlist"):
    """Every X instance of model reached from the subcircuit top, or from the top level when top is None."""
    lines, subcircuits = parse(text, origin)
    if top is not None:
        if top.lower() not in subcircuits:
            raise NetlistError(f"{origin}: no subcircuit {top}")
        lines = subcircuits[top.lower()].body
    found = []
    _walk(lines, subcircuits, "", {}, model, found, {(top or "").lower()})
    return found


def _walk(lines, subcircuits, prefix, outside, model, found, above):
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "xX":
            continue
        nodes, name = instance(fields)
        nets = [outside.get(node.lower(), node if node == "0" or not prefix else prefix + node.lower())
                for node in nodes]
        path = prefix + fields[0].lower()
        if name.lower() == model:
            found.append(Unit(path, fields[0], nets))
            continue
        inner = subcircuits.get(name.lower())
        if inner is None:
            continue
        if inner.name.lower() in above:
            raise NetlistError(f"{fields[0]} instantiates {inner.name} inside itself")
        if len(nodes) != len(inner.ports):
            raise NetlistError(f"{fields[0]} has {len(nodes)} nets for the {len(inner.ports)} ports of {inner.name}")
        ports = {port.lower(): net for port, net in zip(inner.ports, nets)}
        _walk(inner.body, subcircuits, path + ".", ports, model, found, above | {inner.name.lower()})


def array_path(cell_path):
    """loop_core's schematic for a cell's netlist.

    build/<cell>/<cell>.spice takes build/loop_core/loop_core.spice, any other the loop_core.spice beside it (views/)."""
    folder = os.path.dirname(os.path.abspath(cell_path))
    stem = os.path.splitext(os.path.basename(cell_path))[0]
    if os.path.basename(folder) == stem:
        return os.path.join(os.path.dirname(folder), ARRAY, f"{ARRAY}.spice")
    return os.path.join(folder, f"{ARRAY}.spice")


def _array_ports(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"{path}: {e.strerror}")
    _, subcircuits = parse(text, path)
    if ARRAY not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {ARRAY}")
    return text, subcircuits[ARRAY].ports


def with_array(text, path, schematic=None, replacement=None):
    """The cell's netlist text with loop_core's subcircuit ahead of it when the cell instantiates loop_core.

    loop_core's schematic comes from schematic, by default array_path(path). replacement, another
    netlist of loop_core such as the extracted one, takes its place and must carry the schematic's
    ports in the same order.
    """
    top, subcircuits = parse(text, path)
    calls = [fields for body in [top, *(s.body for s in subcircuits.values())] for fields in map(str.split, body)
             if fields[0][0] in "xX" and instance(fields)[1].lower() == ARRAY]
    if not calls:
        if replacement is not None:
            raise NetlistError(f"{path} does not instantiate {ARRAY}, so {replacement} replaces nothing")
        return text
    # signoff adds loop_core from its own cell entry, so the cell's file must not define it again
    if ARRAY in subcircuits:
        raise NetlistError(f"{path} defines {ARRAY} itself")

    schematic = schematic or array_path(path)
    array_text, ports = _array_ports(schematic)
    if replacement is not None:
        array_text, replaced = _array_ports(replacement)
        if [p.upper() for p in replaced] != [p.upper() for p in ports]:
            raise NetlistError(f"{replacement}: {ARRAY} has ports {' '.join(replaced)}, "
                               f"not those of {schematic} ({' '.join(ports)})")
    for fields in calls:
        nodes, _ = instance(fields)
        if len(nodes) != len(ports):
            raise NetlistError(f"{path}: {fields[0]} has {len(nodes)} nets for the {len(ports)} ports of {ARRAY}")
    return array_text.rstrip("\n") + "\n" + text
