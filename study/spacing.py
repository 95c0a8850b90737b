import math

# The thesis's 3x3 array of 8HP HBTs (section 4.4.2, Fig. 4.16 and 4.17) has deep
# trenches 6.0 um across (section 2.8) at 5 um spacing. The devices next to a
# struck one collect about 0.3 pC, and the next ring starts collecting only by
# 80 ns, so X and Y must sit two array pitches apart.
LIMIT_UM = 2 * (6.0 + 5.0)


class Refused(Exception):
    pass


def latches(hbts, load_nets):
    # a side is the two load nets a differential pair collects on; two sides
    # form a latch where storage HBTs take their bases from each and collect on the other
    by_emitter = {}
    for hbt in hbts:
        by_emitter.setdefault(hbt["e"], []).append(hbt)
    sides = set()
    for group in by_emitter.values():
        collectors = frozenset(h["c"] for h in group)
        if len(group) == 2 and len(collectors) == 2 and collectors <= load_nets:
            sides.add(collectors)
    side_of = {net: side for side in sides for net in side}
    links = set()
    for hbt in hbts:
        if hbt["b"] in side_of and hbt["c"] in side_of and side_of[hbt["b"]] != side_of[hbt["c"]]:
            links.add((side_of[hbt["b"]], side_of[hbt["c"]]))

    # a pass pair fed from another latch links one way only
    linked = {frozenset(link) for link in links if (link[1], link[0]) in links}
    return side_of, linked


def distance(a, b):
    return math.hypot(a["x"] - b["x"], a["y"] - b["y"])


def least(first, second):
    found = [distance(a, b) for a in first for b in second if a is not b]
    return min(found) if found else None


# one row for each circuit C latch of a cell; hbts are dicts of x, y and the
# nets c, b and e, load_nets the nets with a load to GND, names the labels
def spacing(variant, hbts, load_nets, names):
    side_of, linked = latches(hbts, load_nets)
    if not linked:
        raise Refused(f"{variant}: no storage HBTs joining two sides of a latch")

    def left(side):
        return min(h["x"] for h in hbts if h["c"] in side)

    rows = []
    for index, pair in enumerate(sorted(linked, key=lambda p: min(left(side) for side in p))):
        side_x, side_y = sorted(pair, key=left)
        collect_x = [h for h in hbts if h["c"] in side_x]
        collect_y = [h for h in hbts if h["c"] in side_y]
        storage = {}
        for hbt in hbts:
            if hbt["b"] in side_of and hbt["c"] in side_of and side_of[hbt["b"]] in pair \
                    and side_of[hbt["c"]] in pair and side_of[hbt["c"]] != side_of[hbt["b"]]:
                storage.setdefault(hbt["e"], []).append(hbt)
        pairs = [group for group in storage.values() if len(group) == 2]
        if len(pairs) != 2:
            raise Refused(f"{variant}: latch {index + 1} has {len(pairs)} storage pairs, not 2")

        # same polarity: a storage HBT's base and the other net of the side it collects on
        partner = {}
        for hbt in pairs[0] + pairs[1]:
            partner[hbt["b"]] = next(net for net in side_of[hbt["c"]] if net != hbt["c"])
        same = [least([h for h in hbts if h["c"] == net], [h for h in hbts if h["c"] == partner[net]])
                for net in side_x if net in partner]
        named = sorted(names[net] for net in side_x | side_y if net in names)
        rows.append({
            "variant": variant,
            "latch": "/".join(named) if named else f"latch {index + 1}",
            "storage_pair_1_um": round(distance(*pairs[0]), 3),
            "storage_pair_2_um": round(distance(*pairs[1]), 3),
            "s1_s2_um": round(least(pairs[0], pairs[1]), 3),
            "x_y_same_polarity_um": round(min(d for d in same if d is not None), 3),
            "x_y_any_um": round(least(collect_x, collect_y), 3),
        })
    return rows


def below(rows, limit=LIMIT_UM):
    return [row for row in rows if row["x_y_any_um"] < limit]
