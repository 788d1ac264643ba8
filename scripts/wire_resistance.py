#!/usr/bin/env python3
import argparse
import os
import sys
from collections import deque

import klayout.db as db
import numpy as np

try:
    import klayout.pex as pex
except ImportError:
    sys.exit("wire_resistance: no klayout.pex, which KLayout has from 0.30.2")

# IHP SG13G2 LAYERS
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0)}
CUTS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3"),
        "Via3": ((49, 0), "Metal3", "Metal4")}
ABOVE = {"Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
         "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METAL2_PIN = (10, 2)
CUT_SIDE_UM = 0.19

# SHEET AND CUT VALUES
# Magic's ihp-sg13g2 extraction style: the default variant and the high-end corner (hrhc, hrlc)
SHEET_OHM = {
    "typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088},
    "high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103},
}
CUT_OHM = {"typical": 9.0, "high": 20.0}


class WireError(Exception):
    pass


def um(value, dbu):
    return int(round(value / dbu))


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise WireError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise WireError(f"{path}: unreadable layout ({str(e).splitlines()[0]})")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise WireError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise WireError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, layout.cell(tops[0])


def connect(layout, top):
    """Nets of every metal from Metal1 up, named by their text labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
             "TopMetal1", "TopVia2", "TopMetal2"]
    numbers = {**METALS, **{name: cut[0] for name, cut in CUTS.items()}, **ABOVE}
    layers = {name: l2n.make_layer(layout.layer(*numbers[name]), name) for name in stack}
    for name in stack:
        l2n.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal, number in TEXTS.items():
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*number), metal + "_text"))
    l2n.extract_netlist()
    return l2n, layers


def labels(layout, top, metal, name):
    found = []
    shapes = top.begin_shapes_rec(layout.layer(*TEXTS[metal]))
    while not shapes.at_end():
        if shapes.shape().is_text() and shapes.shape().text_string == name:
            found.append(shapes.trans() * shapes.shape().text.trans.disp.to_p())
        shapes.next()
    return found


def pin_box(layout, top, point):
    found = []
    shapes = top.begin_shapes_rec(layout.layer(*METAL2_PIN))
    while not shapes.at_end():
        box = (shapes.trans() * shapes.shape().polygon).bbox()
        if box.contains(point):
            found.append(box)
        shapes.next()
    return found


def net_name(net):
    return net.name or "an unnamed net"


def probes(layout, top, l2n, layers, net, unit_um, label_metal):
    """The net's shapes, the unit's emitter Metal2 port and the label point."""
    dbu = layout.dbu
    points = labels(layout, top, label_metal, net)
    if not points:
        raise WireError(f"no {label_metal} label {net}")
    if len(points) > 1:
        where = ", ".join(f"({p.x * dbu:.3f}, {p.y * dbu:.3f})" for p in points)
        raise WireError(f"{len(points)} {label_metal} labels {net}, at {where}")
    label = points[0]
    label_net = l2n.probe_net(layers[label_metal], label)
    if label_net is None:
        raise WireError(f"the {label_metal} label {net} lies on no {label_metal}")

    unit = db.Point(um(unit_um[0], dbu), um(unit_um[1], dbu))
    boxes = pin_box(layout, top, unit)
    if len(boxes) != 1:
        raise WireError(f"{len(boxes)} Metal2 pin boxes at ({unit_um[0]:.3f}, {unit_um[1]:.3f}), not one")
    pin = boxes[0]
    unit_net = l2n.probe_net(layers["Metal2"], pin.center())
    if unit_net is None:
        raise WireError(f"no Metal2 under the pin box at ({unit_um[0]:.3f}, {unit_um[1]:.3f})")
    if unit_net.cluster_id != label_net.cluster_id:
        raise WireError(f"no path: the unit at ({unit_um[0]:.3f}, {unit_um[1]:.3f}) is on {net_name(unit_net)}, "
                        f"which does not reach the {label_metal} label {net}")

    for name in ABOVE:
        if not l2n.shapes_of_net(label_net, layers[name], True).is_empty():
            raise WireError(f"{net} reaches {name}, above the Metal4 stack this script knows")
    shapes = {name: l2n.shapes_of_net(label_net, layers[name], True) for name in [*METALS, *CUTS]}

    port = db.Region(pin) & shapes["Metal2"]
    if port.count() != 1 or not port[0].is_box():
        raise WireError(f"the Metal2 under the pin box at ({unit_um[0]:.3f}, {unit_um[1]:.3f}) is not one rectangle")
    return shapes, port[0], label


def network(shapes, port, label, label_metal, corner, dbu):
    # layer ids for klayout.pex: metals even, each cut between its two metals
    ids = {"Metal1": 0, "Via1": 1, "Metal2": 2, "Via2": 3, "Metal3": 4, "Via3": 5, "Metal4": 6}
    tech = pex.RExtractorTech()
    for metal, sheet in SHEET_OHM[corner].items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[metal]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    for cut, (_, lower, upper) in CUTS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer = ids[cut]
        via.bottom_conductor = ids[lower]
        via.top_conductor = ids[upper]
        # klayout.pex takes ohm um2 and divides by the cut's area; the kit gives ohm per 0.19 um cut
        via.resistance = CUT_OHM[corner] * CUT_SIDE_UM**2
        tech.add_via(via)
    geometry = {ids[name]: region for name, region in shapes.items()}
    return pex.RNetExtractor(dbu).extract(tech, geometry, {ids[label_metal]: [label]}, {ids["Metal2"]: [port]})


def resistance(rnetwork):
    """Two-port resistance between the polygon port and the vertex port, other nodes floating."""
    index, start, end = {}, None, None
    for node in rnetwork.each_node():
        index[node.object_id()] = len(index)
        if node.type() == pex.RNode.PolygonPort:
            start = index[node.object_id()]
        elif node.type() == pex.RNode.VertexPort:
            end = index[node.object_id()]
    if start is None or end is None:
        raise WireError("a probe fell outside the net's wiring")

    neighbours = [[] for _ in index]
    elements = []
    for element in rnetwork.each_element():
        a, b = index[element.a().object_id()], index[element.b().object_id()]
        elements.append((a, b, 1.0 / element.resistance()))
        neighbours[a].append(b)
        neighbours[b].append(a)
    reached, queue = {start}, deque([start])
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if end not in reached:
        raise WireError("no path between the probes in the resistance network")

    kept = sorted(reached - {end})
    row = {node: k for k, node in enumerate(kept)}
    conductance = np.zeros((len(kept), len(kept)))
    for a, b, g in elements:
        for here, there in ((a, b), (b, a)):
            if here in row:
                conductance[row[here], row[here]] += g
                if there in row:
                    conductance[row[here], row[there]] -= g
    current = np.zeros(len(kept))
    current[row[start]] = 1.0
    return float(np.linalg.solve(conductance, current)[row[start]])


def point(text):
    try:
        x, y = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a point is X,Y in um, not {text}")
    return x, y


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance of one net from a unit's emitter Metal2 to the "
                                     "net's label")
    parser.add_argument("gds")
    parser.add_argument("--net", required=True)
    parser.add_argument("--unit", required=True, type=point, help="X,Y in um inside the unit's Metal2 pin box")
    parser.add_argument("--corner", choices=sorted(SHEET_OHM), default="typical")
    parser.add_argument("--label-metal", choices=list(METALS), default="Metal4")
    parser.add_argument("--cell", help="top cell (default the layout's only one)")
    args = parser.parse_args(argv)

    try:
        layout, top = read_layout(args.gds, args.cell)
        l2n, layers = connect(layout, top)
        shapes, port, label = probes(layout, top, l2n, layers, args.net, args.unit, args.label_metal)
        ohm = resistance(network(shapes, port, label, args.label_metal, args.corner, layout.dbu))
    except WireError as e:
        print(f"wire_resistance: {e}", file=sys.stderr)
        return 1

    dbu = layout.dbu
    print(f"{args.net} {args.corner}: {ohm:.3f} ohm from the Metal2 pin at ({args.unit[0]:.3f}, {args.unit[1]:.3f}) "
          f"to the {args.label_metal} label at ({label.x * dbu:.3f}, {label.y * dbu:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
