# Structure drawing and resistance extraction
#
# $PYTHON_EXE layout/structures.py draw LIST GDS
# $PYTHON_EXE layout/structures.py resistance LIST GDS FOLDER

import math
import sys

import klayout.db as db
import klayout.pex as pex


def fail(message):
    print(f"structures.py: {message}", file=sys.stderr)
    sys.exit(1)


# Read the structure list
def read_list(path):
    layers = {}
    vias = {}
    structures = []
    current = None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                kind = words[0]
                if kind == "dbu":
                    dbu = float(words[1])
                elif kind == "layer":
                    name, drawing, drawing_type, pin, pin_type, text, text_type, sheet = words[1:]
                    layers[name] = dict(
                        drawing=(int(drawing), int(drawing_type)),
                        pin=(int(pin), int(pin_type)),
                        text=(int(text), int(text_type)),
                        sheet=float(sheet),
                    )
                elif kind == "via":
                    name, number, datatype, bottom, top, resistance = words[1:]
                    vias[name] = dict(drawing=(int(number), int(datatype)), bottom=bottom, top=top,
                                      resistance=float(resistance))
                elif kind == "structure":
                    name, layer = words[1:]
                    if layer not in layers:
                        fail(f"{path} line {number}: unknown layer {layer}")
                    current = dict(name=name, layer=layer, shapes=[], pins={}, ports={}, cuts=[], mesh=None)
                elif kind == "shape":
                    layer, net = words[1:3]
                    if layer not in layers and layer not in vias:
                        fail(f"{path} line {number}: unknown layer {layer}")
                    if len(words) != 7:
                        raise ValueError("a shape has four coordinates")
                    current["shapes"].append((layer, net, [float(word) for word in words[3:7]]))
                elif kind in ("pin", "port"):
                    if len(words) != 7:
                        raise ValueError(f"a {kind} has a name, a layer and four coordinates")
                    if words[2] not in layers:
                        fail(f"{path} line {number}: unknown layer {words[2]}")
                    current[kind + "s"][words[1]] = (words[2], [float(word) for word in words[3:7]])
                elif kind == "cut":
                    if len(words) != 5:
                        raise ValueError("a cut has four coordinates")
                    current["cuts"].append([float(word) for word in words[1:5]])
                elif kind == "mesh":
                    if len(words) not in (3, 4) or (len(words) == 4 and words[3] != "all"):
                        raise ValueError("a mesh line has an area, a count and optionally 'all'")
                    current["mesh"] = (float(words[1]), float(words[2]), len(words) == 4)
                elif kind == "end":
                    structures.append(current)
                    current = None
                else:
                    raise ValueError(f"unknown entry {kind}")
            except (ValueError, IndexError, TypeError) as error:
                fail(f"{path} line {number} cannot be read: {line.strip()} ({error})")
    if current is not None:
        fail(f"{path}: structure {current['name']} has no end line")
    if not layers or not structures:
        fail(f"{path} holds no layer or no structure")
    for via in vias.values():
        if via["bottom"] not in layers or via["top"] not in layers:
            fail(f"{path}: a via joins an unknown layer")
    return dbu, layers, vias, structures


# Convert micrometres to a box
def box(dbu, coordinates):
    x1, y1, x2, y2 = (int(round(value / dbu)) for value in coordinates)
    if x2 <= x1 or y2 <= y1:
        fail(f"empty rectangle {coordinates}")
    return db.Box(x1, y1, x2, y2)


# Draw every structure
# One cell a structure, stacked in a top cell named shuttle, 20 um apart.
def draw(list_path, gds_path):
    dbu, layers, vias, structures = read_list(list_path)
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("shuttle")
    indexes = {}
    for name, layer in layers.items():
        for purpose in ("drawing", "pin", "text"):
            indexes[name, purpose] = layout.layer(*layer[purpose])
    for name, via in vias.items():
        indexes[name, "drawing"] = layout.layer(*via["drawing"])
    offset = 0
    for structure in structures:
        cell = layout.create_cell(structure["name"])
        labelled = set()
        for layer, net, coordinates in structure["shapes"]:
            shape = box(dbu, coordinates)
            cell.shapes(indexes[layer, "drawing"]).insert(shape)
            if net != "signal" and net not in labelled:
                cell.shapes(indexes[layer, "text"]).insert(db.Text(net, db.Trans(shape.center())))
                labelled.add(net)
        for name, (layer, coordinates) in structure["pins"].items():
            shape = box(dbu, coordinates)
            cell.shapes(indexes[layer, "pin"]).insert(shape)
            cell.shapes(indexes[layer, "text"]).insert(db.Text(name, db.Trans(shape.center())))
        if cell.bbox().empty():
            continue
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, offset - cell.bbox().bottom)))
        offset += cell.bbox().height() + int(round(20.0 / dbu))
    layout.write(gds_path)
    print(f"structures.py: drew {len(structures)} structures into {gds_path}")


# Tell whether a port spans a whole side of a box
def spans_side(piece, port):
    if port.width() <= 2:
        return port.bottom == piece.bottom and port.top == piece.top
    return port.left == piece.left and port.right == piece.right


# Extract one structure's fine resistor network
# Pieces lie between ports; a strip with a port across each end is exact on any mesh,
# anything else is meshed finely. A mesh line ending in 'all' meshes every piece, for tests.
# A piece over a pin's pad is extracted with the via stack beneath it, down to the pad.
def resistance_network(dbu, layers, vias, structure, cell, layout):
    own = structure["layer"]
    layer = layers[own]
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer["drawing"])))
    region.merge()

    # Sort the ports by layer
    boxes = {}
    pads = {}
    for name, (port_layer, coordinates) in structure["ports"].items():
        if port_layer == own:
            boxes[name] = box(dbu, coordinates)
        else:
            pads[name] = (port_layer, box(dbu, coordinates))
    for index, coordinates in enumerate(structure["cuts"]):
        boxes[f"cut{index}"] = box(dbu, coordinates)
    for pin in ("drive", "load"):
        if pin not in boxes and pin not in pads:
            fail(f"{structure['name']}: no {pin} port")

    # Pick the signal polygon
    anchors = db.Region()
    for port in boxes.values():
        anchors.insert(port)
    for _, port in pads.values():
        anchors.insert(port)
    signal = region.interacting(anchors)
    if signal.count() != 1:
        fail(f"{structure['name']}: the ports touch {signal.count()} polygons on {own}, not one")
    for name, port in list(boxes.items()) + [(name, port) for name, (_, port) in pads.items()]:
        if not (db.Region(port) - signal).is_empty():
            fail(f"{structure['name']}: port {name} is not inside the signal polygon")

    # Split the signal at the ports
    strips = db.Region()
    for port in boxes.values():
        strips.insert(port)
    pieces = signal - strips
    mesh_area, mesh_count, mesh_all = structure["mesh"]
    lines_piece = []
    lines_res = []

    # File the ports by grid square
    # A piece meets only the ports of the squares its box covers.
    square = int(round(5.0 / dbu))
    filed = {}
    for name, port in boxes.items():
        grown = port.enlarged(1, 1)
        for column in range(grown.left // square, grown.right // square + 1):
            for row in range(grown.bottom // square, grown.top // square + 1):
                filed.setdefault((column, row), []).append(name)
    for index, polygon in enumerate(pieces.each()):
        bbox = polygon.bbox()
        candidates = set()
        for column in range(bbox.left // square, bbox.right // square + 1):
            for row in range(bbox.bottom // square, bbox.top // square + 1):
                candidates.update(filed.get((column, row), []))
        touching = []
        for name in sorted(candidates):
            grown = boxes[name].enlarged(1, 1)
            if grown.overlaps(bbox) or grown.touches(bbox):
                if not (db.Region(polygon) & db.Region(grown)).is_empty():
                    touching.append(name)
        stacked = [name for name, (_, port) in sorted(pads.items())
                   if not (db.Region(polygon) & db.Region(port)).is_empty()]
        if not touching and not stacked:
            fail(f"{structure['name']}: a piece of metal at {bbox} touches no port")
        area = polygon.area() * dbu * dbu
        edge = polygon.perimeter() * dbu
        for name in touching:
            port = boxes[name]
            edge -= max(port.width(), port.height()) * dbu
        lines_piece.append(f"piece {index} {area:.9g} {max(edge, 0.0):.9g} {' '.join(touching + stacked)}")
        if len(touching) + len(stacked) < 2:
            continue

        # Set up the conductors
        ids = {own: 0}
        geometry = {0: db.Region(polygon)}
        polygon_ports = {0: []}
        port_names = {}
        for name in touching:
            geometry[0].insert(boxes[name])
            port_names[0, len(polygon_ports[0])] = name
            polygon_ports[0].append(db.Polygon(boxes[name]))
        geometry[0].merge()
        plain = polygon.is_box() and len(touching) == 2 and not stacked
        plain = plain and all(spans_side(bbox, boxes[name]) for name in touching) and not mesh_all
        technology = pex.RExtractorTech()

        # Add the via stack under each pad
        for name in stacked:
            pad_layer, pad = pads[name]
            reach = db.Region(pad.enlarged(1, 1))
            for via_name, via in vias.items():
                for metal in (via["bottom"], via["top"]):
                    if metal not in ids:
                        ids[metal] = len(ids)
                        geometry[ids[metal]] = db.Region()
                        polygon_ports[ids[metal]] = []
                cuts = db.Region(cell.begin_shapes_rec(layout.layer(*via["drawing"]))) & reach
                if cuts.is_empty():
                    continue
                if via_name not in ids:
                    ids[via_name] = len(ids)
                    geometry[ids[via_name]] = db.Region()
                    definition = pex.RExtractorTechVia()
                    definition.cut_layer = ids[via_name]
                    definition.bottom_conductor = ids[via["bottom"]]
                    definition.top_conductor = ids[via["top"]]
                    definition.resistance = via["resistance"]
                    technology.add_via(definition)
                geometry[ids[via_name]] += cuts
            for metal in list(ids):
                if metal in layers and metal != own:
                    found = db.Region(cell.begin_shapes_rec(layout.layer(*layers[metal]["drawing"]))) & reach
                    geometry[ids[metal]] += found
            if pad_layer not in ids:
                fail(f"{structure['name']}: pin {name} sits on {pad_layer}, which no via reaches")
            port_names[ids[pad_layer], len(polygon_ports[ids[pad_layer]])] = name
            polygon_ports[ids[pad_layer]].append(db.Polygon(pad))

        # Mesh the piece
        for metal, number in ids.items():
            if metal not in layers:
                continue
            conductor = pex.RExtractorTechConductor()
            conductor.layer = number
            conductor.resistance = layers[metal]["sheet"]
            conductor.algorithm = pex.RExtractorTechConductor.Tesselation
            if not plain:
                conductor.triangulation_max_area = max(mesh_area, area / mesh_count)
            technology.add_conductor(conductor)
        for number in geometry:
            geometry[number].merge()
        network = pex.RNetExtractor(dbu).extract(technology, geometry, {}, {key: value for key, value in polygon_ports.items() if value})

        # Name the nodes
        names = {}
        internal = 0
        for node in network.each_node():
            if node.type() == pex.RNodeType.PolygonPort:
                names[node.object_id()] = port_names[node.layer(), node.port_index()]
            else:
                names[node.object_id()] = f"p{index}n{internal}"
                internal += 1
        elements = []
        for element in network.each_element():
            value = element.resistance()
            if not math.isfinite(value) or value <= 0:
                fail(f"{structure['name']}: piece {index} gave a resistance of {value}")
            elements.append((names[element.a().object_id()], names[element.b().object_id()], value))

        # Reduce the piece to its ports
        # Internal nodes are eliminated exactly; two ports leave one resistor, and three a
        # triangle, turned into a star so that the whole net stays a tree.
        ports = touching + stacked
        elements = reduce_to_ports(elements, ports, structure["name"], index)
        if len(ports) == 3:
            elements = star(elements, f"p{index}n0")
        elif len(ports) > 3:
            fail(f"{structure['name']}: piece {index} has {len(ports)} ports; a piece joins at most three")
        for a, b, value in elements:
            lines_res.append(f"res {a} {b} {value:.12g}")
    return lines_piece, lines_res


# Eliminate every node that is not a port
# Each internal node is removed by the star-mesh transform, which keeps the network's
# behaviour at the remaining nodes exactly.
def reduce_to_ports(elements, ports, name, index):
    conductance = {}
    for a, b, value in elements:
        if a == b:
            continue
        conductance.setdefault(a, {})
        conductance.setdefault(b, {})
        conductance[a][b] = conductance[a].get(b, 0.0) + 1.0 / value
        conductance[b][a] = conductance[b].get(a, 0.0) + 1.0 / value
    for port in ports:
        if port not in conductance:
            fail(f"{name}: piece {index} leaves port {port} unconnected")
    for node in [node for node in conductance if node not in ports]:
        neighbours = conductance.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del conductance[other][node]
        items = list(neighbours.items())
        for first in range(len(items)):
            for second in range(first + 1, len(items)):
                a, ga = items[first]
                b, gb = items[second]
                added = ga * gb / total
                conductance[a][b] = conductance[a].get(b, 0.0) + added
                conductance[b][a] = conductance[b].get(a, 0.0) + added
    reduced = []
    for first in range(len(ports)):
        for second in range(first + 1, len(ports)):
            value = conductance[ports[first]].get(ports[second], 0.0)
            if value <= 0:
                fail(f"{name}: piece {index} does not join ports {ports[first]} and {ports[second]}")
            reduced.append((ports[first], ports[second], 1.0 / value))
    return reduced


# Transform a triangle of resistors into a star
def star(elements, centre):
    total = sum(value for _, _, value in elements)
    arms = []
    nodes = sorted({node for a, b, _ in elements for node in (a, b)})
    if len(nodes) != 3:
        fail(f"a junction's three resistors join {len(nodes)} nodes")
    for node in nodes:
        touching = [value for a, b, value in elements if node in (a, b)]
        arms.append((node, centre, touching[0] * touching[1] / total))
    return arms


# Extract the resistance of every structure
def resistance(list_path, gds_path, folder):
    dbu, layers, vias, structures = read_list(list_path)
    layout = db.Layout()
    layout.read(gds_path)
    if abs(layout.dbu - dbu) > 1e-12:
        fail(f"{gds_path} has a database unit of {layout.dbu}, the list {dbu}")
    for structure in structures:
        if not structure["cuts"] and not structure["ports"]:
            continue
        cell = layout.cell(structure["name"])
        if cell is None:
            fail(f"{gds_path} has no cell {structure['name']}")
        if structure["mesh"] is None:
            fail(f"{structure['name']} has no mesh line")
        pieces, resistors = resistance_network(dbu, layers, vias, structure, cell, layout)
        path = f"{folder}/{structure['name']}.rnet"
        with open(path, "w") as stream:
            stream.write(f"# Resistor network of {structure['name']}, written by layout/structures.py\n")
            stream.write("\n".join(pieces + resistors) + "\n")
        print(f"structures.py: {structure['name']}: {len(pieces)} pieces, {len(resistors)} resistors")


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "draw":
        draw(arguments[1], arguments[2])
    elif len(arguments) == 4 and arguments[0] == "resistance":
        resistance(arguments[1], arguments[2], arguments[3])
    else:
        fail("usage: structures.py draw LIST GDS | resistance LIST GDS FOLDER")


if __name__ == "__main__":
    main(sys.argv[1:])
