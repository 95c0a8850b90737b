# klayout -zz -r draw/pcell_table.py -rd out=rules/sg13g2.pcells
import sys

import pya

NX_RANGE = range(1, 11)


def um(value):
    return f"{value:.3f}"


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def boxes(reg):
    return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in reg.each()))


def row(out, device, nx, role, layer, box, dbu):
    out.append(" ".join([device, str(nx), role, layer] + [um(v * dbu) for v in box]))


def hbt_rows(layout, out):
    dbu = layout.dbu
    for nx in NX_RANGE:
        cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})

        trans = boxes(region(layout, cell, 26, 0))
        psd = region(layout, cell, 14, 0)
        activ = region(layout, cell, 1, 0)
        metal1 = boxes(region(layout, cell, 8, 0))
        metal2 = boxes(region(layout, cell, 10, 0))
        if len(trans) != 1 or len(metal2) != 1:
            raise SystemExit(f"npn13G2 Nx={nx}: unexpected TRANS or Metal2 shapes")

        row(out, "npn13G2", nx, "trans", "TRANS", trans[0], dbu)
        outline = psd.bbox()
        row(out, "npn13G2", nx, "tie", "pSD", (outline.left, outline.bottom, outline.right, outline.top), dbu)
        tie_activ = [b for b in boxes(activ) if b[0] < trans[0][0]]
        if not tie_activ:
            raise SystemExit(f"npn13G2 Nx={nx}: no substrate tie ring")
        row(out, "npn13G2", nx, "tie", "Activ", tie_activ[0], dbu)
        ring = next(p for p in activ.each() if p.bbox().left < trans[0][0])
        holes = [pya.Polygon(list(ring.each_point_hole(i))).bbox() for i in range(ring.holes())]
        if len(holes) != 1:
            raise SystemExit(f"npn13G2 Nx={nx}: the substrate tie ring has {len(holes)} holes")
        row(out, "npn13G2", nx, "hole", "Activ", (holes[0].left, holes[0].bottom, holes[0].right, holes[0].top), dbu)
        contact = [b for b in boxes(activ) if b[0] > trans[0][0] and b[1] > 0]
        if len(contact) != 1:
            raise SystemExit(f"npn13G2 Nx={nx}: no single collector contact Activ")
        row(out, "npn13G2", nx, "C", "Activ", contact[0], dbu)

        # collector bar on top, base bar below, emitter strips between
        bars = sorted(metal1, key=lambda b: b[1])
        row(out, "npn13G2", nx, "B", "Metal1", bars[0], dbu)
        row(out, "npn13G2", nx, "C", "Metal1", bars[-1], dbu)
        for strip in bars[1:-1]:
            row(out, "npn13G2", nx, "E", "Metal1", strip, dbu)
        row(out, "npn13G2", nx, "E", "Metal2", metal2[0], dbu)


def resistor_rows(layout, out, name):
    dbu = layout.dbu
    width, length = 2.0, 4.0
    cell = layout.create_cell(name, "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    poly = region(layout, cell, 5, 0).bbox()
    body = region(layout, cell, 128, 0).bbox()
    heads = boxes(region(layout, cell, 8, 0))
    implant = region(layout, cell, 14, 0) if name == "rppd" else region(layout, cell, 111, 0)
    implant = implant.bbox()
    if body.left != 0 or body.bottom != 0 or len(heads) != 2:
        raise SystemExit(f"{name}: unexpected origin or heads")

    def offset(role, value):
        out.append(f"{name} - {role} - {um(value * dbu)}")

    offset("head", -poly.bottom)
    offset("metal_in", heads[1][1] - body.top)
    offset("metal_out", heads[1][3] - body.top)
    offset("metal_inset", heads[0][0] - body.left)
    offset("implant", implant.right - body.right)
    salblock = region(layout, cell, 28, 0).bbox()
    if not salblock.empty():
        offset("salblock", salblock.right - body.right)


def via_rows(layout, out):
    dbu = layout.dbu
    cell = layout.create_cell("via_stack", "SG13_dev",
                              {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 2, "vn_rows": 1})
    cuts = boxes(region(layout, cell, 19, 0))
    metal1 = region(layout, cell, 8, 0).bbox()
    metal2 = region(layout, cell, 10, 0).bbox()
    out.append(f"via_stack - cut - {um((cuts[0][2] - cuts[0][0]) * dbu)}")
    out.append(f"via_stack - pitch - {um((cuts[1][0] - cuts[0][0]) * dbu)}")
    out.append(f"via_stack - metal1_end - {um((cuts[0][0] - metal1.left) * dbu)}")
    out.append(f"via_stack - metal1_side - {um((cuts[0][1] - metal1.bottom) * dbu)}")
    out.append(f"via_stack - metal2_end - {um((cuts[0][0] - metal2.left) * dbu)}")
    out.append(f"via_stack - metal2_side - {um((cuts[0][1] - metal2.bottom) * dbu)}")


def tap_rows(layout, out):
    dbu = layout.dbu
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": "5u", "l": "0.5u"})
    activ = region(layout, cell, 1, 0).bbox()
    cuts = region(layout, cell, 6, 0).bbox()
    out.append(f"ptap1 - cont_inset - {um((cuts.bottom - activ.bottom) * dbu)}")


def main():
    target = globals().get("out")
    if not target:
        raise SystemExit("pcell_table.py: give -rd out=FILE")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    if pya.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("pcell_table.py: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")

    out = ["# generated by draw/pcell_table.py from the kit's SG13_dev PCells; do not edit",
           "# device nx role layer x1 y1 x2 y2 (um, PCell origin), or device - name - value"]
    hbt_rows(layout, out)
    resistor_rows(layout, out, "rppd")
    via_rows(layout, out)
    tap_rows(layout, out)
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")


main()
sys.exit(0)
