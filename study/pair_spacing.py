# klayout -zz -r study/pair_spacing.py -rd gds="build/gds/CELL.gds ..." -rd out=build/study/spacing.csv [-rd limit=22.4]
import csv
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spacing import LIMIT_UM, Refused, below, spacing  # noqa: E402

METAL = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def connectivity(layout, top):
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in METAL.items()}
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for name in order:
        l2n.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, number in TEXT.items():
        text = l2n.make_text_layer(layout.layer(*number), name + "_text")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return l2n, layers


def terminals(layout, cell, instance):
    # the PCell's own metal: base bar lowest, collector bar highest on Metal1, emitter on Metal2
    metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL["Metal1"]))).merged()
    metal2 = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL["Metal2"]))).merged()
    bars = sorted((polygon.bbox() for polygon in metal1.each()), key=lambda box: box.center().y)
    if len(bars) < 3 or metal2.is_empty():
        raise Refused(f"npn13G2 {cell.name} lacks its bars or emitter pad")
    trans = instance.dcplx_trans
    dbu = layout.dbu
    point = lambda box: trans * box.center().to_dtype(dbu)
    return {"c": ("Metal1", point(bars[-1])), "b": ("Metal1", point(bars[0])),
            "e": ("Metal2", point(metal2.bbox()))}


def devices(layout, top):
    # terminal points from the PCell instances, then nets from the flattened cell,
    # so that every probe answers in the top circuit
    hbts, heads = [], []
    for instance in top.each_inst():
        cell = instance.cell
        base = cell.basic_name() if cell.is_pcell_variant() or cell.is_library_cell() else cell.name
        if base.startswith("npn13G2"):
            position = instance.dcplx_trans.disp
            hbts.append({"x": position.x, "y": position.y, "points": terminals(layout, cell, instance)})
        elif base.startswith("rppd"):
            metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL["Metal1"]))).merged()
            points = [instance.dcplx_trans * polygon.bbox().center().to_dtype(layout.dbu) for polygon in metal1.each()]
            if len(points) != 2:
                raise Refused(f"rppd {cell.name} has {len(points)} heads")
            heads.append(points)
    top.flatten(-1, True)
    l2n, layers = connectivity(layout, top)

    def net_at(layer, point):
        net = l2n.probe_net(layers[layer], point)
        if net is None:
            raise Refused(f"{top.name}: no net at {point} on {layer}")
        return net.cluster_id

    for hbt in hbts:
        hbt.update({role: net_at(layer, point) for role, (layer, point) in hbt.pop("points").items()})
    loads = [tuple(net_at("Metal1", point) for point in points) for points in heads]
    circuit = l2n.netlist().circuit_by_name(top.name)
    names = {net.cluster_id: net.name for net in circuit.each_net() if net.name} if circuit else {}
    ground = next((cluster for cluster, name in names.items() if name == "GND"), None)
    if ground is None:
        raise Refused(f"{top.name}: no GND label")
    load_nets = {b if a == ground else a for a, b in loads if ground in (a, b)}
    return hbts, load_nets, names


def measure(path):
    if not os.path.isfile(path):
        raise Refused(f"no such GDS: {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"cannot read {path}: {str(error).splitlines()[0]}")
    variant = os.path.splitext(os.path.basename(path))[0]
    top = layout.cell(variant)
    if top is None:
        raise Refused(f"{path} has no top cell {variant}")
    hbts, load_nets, names = devices(layout, top)
    return spacing(variant, hbts, load_nets, names)


def main():
    paths = (globals().get("gds") or "").split()
    out = globals().get("out")
    limit = float(globals().get("limit") or LIMIT_UM)
    if not paths or not out:
        print('pair_spacing.py: give -rd gds="A.gds ..." -rd out=FILE', file=sys.stderr)
        sys.exit(2)
    rows = []
    try:
        for path in paths:
            rows += measure(path)
    except Refused as error:
        print(f"pair_spacing.py: {error}", file=sys.stderr)
        sys.exit(2)
    os.makedirs(os.path.dirname(os.path.abspath(out)) or ".", exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    short = below(rows, limit)
    for row in rows:
        print(f"{row['variant']} {row['latch']} x_y_any_um = {row['x_y_any_um']} "
              f"(limit {limit:.1f}) {'BELOW' if row in short else 'ok'}")
    sys.exit(1 if short else 0)


main()
