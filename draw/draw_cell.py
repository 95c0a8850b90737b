# klayout -zz -r draw/draw_cell.py -rd plan=build/plan/CELL.json -rd out=build/gds/CELL.gds
import json
import sys

import pya

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Via2": (29, 0), "pSD": (14, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
NUMBERS = {"Nx", "vn_columns", "vn_rows"}


def fail(message):
    print(f"draw_cell.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    plan_path = globals().get("plan")
    out_path = globals().get("out")
    if not plan_path or not out_path:
        fail("give -rd plan=FILE -rd out=FILE")
    try:
        with open(plan_path) as handle:
            plan = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read {plan_path}: {error}")
    if pya.Library.library_by_name("SG13_dev") is None:
        fail("the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(plan["cell"])
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # PCells, each checked against the metal the plan expects of it
    variants = {}
    for inst in plan["instances"]:
        params = {key: (int(value) if key in NUMBERS else str(value)) for key, value in inst["params"].items()}
        key = (inst["pcell"], tuple(sorted(params.items())))
        if key not in variants:
            cell = layout.create_cell(inst["pcell"], "SG13_dev", params)
            if cell is None:
                fail(f"{inst['name']}: the kit has no PCell {inst['pcell']}")
            variants[key] = cell
        cell = variants[key]
        trans = pya.DCplxTrans(1.0, inst["rotation"], False, inst["x"], inst["y"])
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        for name in {entry[0] for entry in inst["metal"]}:
            expected = pya.Region()
            for layer_name, box in inst["metal"]:
                if layer_name == name:
                    expected.insert(pya.DBox(*box).to_itype(layout.dbu))
            drawn = pya.Region(cell.begin_shapes_rec(layer[name])).transformed(trans.to_itrans(layout.dbu))
            if not (drawn.merged() ^ expected.merged()).is_empty():
                fail(f"{inst['name']}: the {inst['pcell']} PCell's {name} differs from the plan")

    # routes, pins and labels
    for shape in plan["shapes"]:
        box = pya.DBox(*shape["box"])
        top.shapes(layer[shape["layer"]]).insert(box)
        if shape["pin"]:
            top.shapes(layout.layer(*PIN[shape["layer"]])).insert(box)
    for label in plan["labels"]:
        text = pya.DText(label["text"], pya.DTrans(label["x"], label["y"]))
        top.shapes(layout.layer(*TEXT[label["layer"]])).insert(text)

    layout.write(out_path)


main()
