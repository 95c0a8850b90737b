# klayout -zz -r checks/bias_track.py -rd gds="build/gds/CELL.gds ..." [-rd drives=drives.toml]
import os
import sys
import tomllib

METAL3 = (30, 0)
METAL3_TEXT = (30, 25)


class Refused(Exception):
    pass


def template(path):
    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle)["template"]
        track, pitch = values["vbt_track"], values["metal1_pitch"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise Refused(f"{path}: no template with vbt_track and metal1_pitch ({error})")
    if not isinstance(track, int) or isinstance(track, bool) or not isinstance(pitch, (int, float)) or pitch <= 0:
        raise Refused(f"{path}: vbt_track must be a whole number and metal1_pitch positive")
    return track * pitch, pitch


def judge(cell, width, polygons, labels, track_y, pitch, grid=0.001):
    # polygons: bounding boxes of the merged Metal3; labels: (text, x, y) on Metal3.
    # VBT's own via pads widen the wire inside its track, so the merged shape must
    # stay within half a pitch of the track's centre line
    failures = []
    spots = [(x, y) for text, x, y in labels if text == "VBT"]
    if not spots:
        return [f"{cell}: no VBT label on Metal3"]
    if len(spots) > 1:
        failures.append(f"{cell}: {len(spots)} VBT labels on Metal3")
    x, y = spots[0]
    under = [number for number, box in enumerate(polygons) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    if not under:
        return failures + [f"{cell}: the VBT label at ({x:.3f}, {y:.3f}) is on no Metal3 shape"]
    index = under[0]
    box = polygons[index]
    if box[1] < track_y - pitch / 2 - grid / 2 or box[3] > track_y + pitch / 2 + grid / 2:
        failures.append(f"{cell}: VBT's Metal3 reaches y = {box[1]:.3f} to {box[3]:.3f} um, out of its track "
                        f"({track_y - pitch / 2:.3f} to {track_y + pitch / 2:.3f})")
    centre = (box[1] + box[3]) / 2
    if abs(centre - track_y) > grid / 2:
        failures.append(f"{cell}: VBT runs at y = {centre:.3f} um, the template's track is at y = {track_y:.3f} um")
    if box[0] > grid / 2 or box[2] < width - grid / 2:
        failures.append(f"{cell}: VBT spans x = {box[0]:.3f} to {box[2]:.3f} um, not the whole tile (0 to {width:.3f})")
    for text, lx, ly in labels:
        if text != "VBT" and box[0] <= lx <= box[2] and box[1] <= ly <= box[3]:
            failures.append(f"{cell}: net {text} is labelled on VBT's Metal3")
    for number, other in enumerate(polygons):
        if number == index:
            continue
        if other[1] < box[3] and other[3] > box[1]:
            failures.append(f"{cell}: another Metal3 shape ({other[0]:.3f}, {other[1]:.3f}; "
                            f"{other[2]:.3f}, {other[3]:.3f}) lies on the VBT track")
    return failures


def read(path):
    import pya

    if not os.path.isfile(path):
        raise Refused(f"no GDS {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"{path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused(f"{path}: {len(tops)} top cells")
    top = tops[0]
    width = top.dbbox().width()
    if top.dbbox().left != 0:
        raise Refused(f"{path}: the tile does not start at x = 0")
    region = pya.Region(top.begin_shapes_rec(layout.layer(*METAL3))).merged()
    polygons = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        polygons.append((box.left, box.bottom, box.right, box.top))
    labels = []
    for shape in top.shapes(layout.layer(*METAL3_TEXT)).each():
        if shape.is_text():
            text = shape.dtext
            labels.append((text.string, text.x, text.y))
    return top.name, width, polygons, labels


def main():
    paths = globals().get("gds", "").split()
    drives = globals().get("drives", "drives.toml")
    try:
        if not paths:
            raise Refused("give -rd gds=\"CELL.gds ...\"")
        track_y, pitch = template(drives)
        failures = []
        for path in paths:
            failures += judge(*read(path), track_y, pitch)
    except Refused as error:
        print(f"bias_track.py: {error}", file=sys.stderr)
        sys.exit(2)
    for failure in failures:
        print(failure)
    if failures:
        sys.exit(1)
    print(f"bias_track.py: VBT alone on its track in {len(paths)} cell(s)")


if __name__ == "__main__" or "gds" in globals():
    main()
