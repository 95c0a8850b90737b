#include <algorithm>

#include "plan.hpp"

namespace gleam {

namespace {

const unsigned place_budget = 40000000;
const int place_steps = 8;

}  // namespace

Nm free_end(const Geometry& g) { return g.res_head + g.res_implant; }

Nm head_stub_half(const Geometry& g, double amps, int rows) {
    int columns = (g.vias_for(amps) + rows - 1) / rows;
    Nm half = std::max({g.array(columns) / 2 + g.m2_end, (g.res_metal_out - g.res_metal_in) / 2,
                        to_nm(amps / g.rules->value("JMAXM2")) / 2});
    return (half + 4) / 5 * 5;
}

std::vector<Head> stubbed_heads(const Geometry& g, const PlacedRes& r) {
    const ResDef& def = *r.def;
    bool top_band = def.band == Band::Top;
    if (def.lie == Lie::Upright) return {{top_band ? def.bottom : def.top, r.w / 2}};
    std::string rail = top_band ? "GND" : "VEE", other = top_band ? "VEE" : "GND";
    if (def.top == other || def.bottom == other)
        throw InputError(def.name + ": a free resistor in the " + (top_band ? "upper" : "lower") + " band cannot reach " +
                         other);
    Nm head_mid = (g.res_metal_in + g.res_metal_out) / 2;
    std::vector<Head> heads;
    if (def.bottom != rail) heads.push_back({def.bottom, -head_mid});
    if (def.top != rail) heads.push_back({def.top, r.l + head_mid});
    return heads;
}

// HBTs go into columns of a shared-ring grid, two rows; resistors into the
// bands above and below the ring. Width first, then wire length, then left.
Placement place(const StageJob& job, const Geometry& g, z3::context& context,
                const std::vector<Placement>& rejected, std::map<std::string, RuleUse>& uses) {
    const StageDef& topo = *job.def;
    const Drive& drive = job.drive;
    const Rules& rules = *g.rules;
    Model model(context, place_budget);
    int count = static_cast<int>(topo.hbts.size());
    int rows = 2;

    z3::expr x_first = model.grid("x_first");
    z3::expr columns = model.integer("columns");
    z3::expr width = columns * static_cast<int>(g.m2_pitch);
    std::vector<z3::expr> row, column, x;
    for (auto& hbt : topo.hbts) {
        row.push_back(model.integer("row_" + hbt.name));
        column.push_back(model.integer("column_" + hbt.name));
        x.push_back(x_first + column.back() * static_cast<int>(g.hbt_pitch_x));
    }

    for (int i = 0; i < count; ++i) {
        model.fact("layout", row[i] >= 0 && row[i] < rows && column[i] >= 0 && column[i] < count);
        if (topo.hbts[i].b == "VBT") model.fact("template.vbt_track", row[i] == 0);
        for (int j = i + 1; j < count; ++j) model.fact("layout", row[i] != row[j] || column[i] != column[j]);
    }

    // symmetric pairs side by side in one row, in the same order at every drive
    auto index_of = [&](const std::string& name) {
        for (int i = 0; i < count; ++i)
            if (topo.hbts[i].name == name) return i;
        throw InputError("stage " + topo.name + ": no HBT " + name + " for a pair");
    };
    for (auto& [left, right] : topo.pairs) {
        int a = index_of(left), b = index_of(right);
        model.fact("layout.pairs", row[a] == row[b] && column[b] == column[a] + 1);
    }

    // the storage side's HBTs in the columns nearest the left edge, away from
    // the stage that collects the other copy of the bit
    for (auto& name : topo.storage_side) {
        int a = index_of(name);
        for (int j = 0; j < count; ++j)
            if (!topo.storage_side.count(topo.hbts[j].name)) model.fact("layout.storage_side", column[a] < column[j]);
    }

    // the left column shares its tie ring with the guard ring's side strip; the
    // right column shares it too, or keeps pSD.b from the strip's pSD
    Nm psd_b = rules.nm("pSD.b");
    model.fact("template.ring", x_first == static_cast<int>(g.ring_in - g.tie_activ.x1));
    model.edge(g, x_first + static_cast<int>(g.tie_psd.x1));
    for (int i = 0; i < count; ++i) {
        z3::expr shared = width - x[i] == static_cast<int>(g.ring_in + g.tie_activ.x2);
        z3::expr apart = width - x[i] - static_cast<int>(g.tie_psd.x2 + psd_b + 2 * g.ring_psd + g.ring);
        model.fact("pSD.b", shared || apart >= 0);
        model.watch("pSD.b", z3::ite(shared, context.int_val(0), apart));
    }

    // resistors in their bands, clear of the edge bands and of each other
    std::vector<z3::expr> res_x;
    std::vector<PlacedRes> placed_res;
    for (auto& res : topo.resistors) {
        PlacedRes placed{&res};
        placed.w = res.w > 0 ? res.w : res.kind == "load" ? drive.rl_w : drive.re_w;
        placed.l = res.l > 0 ? res.l : res.kind == "load" ? drive.rl_l : drive.re_l;
        placed_res.push_back(placed);
        z3::expr left = model.grid("x_" + res.name);
        res_x.push_back(left);
        if (res.lie == Lie::Free) {
            Nm end = free_end(g);
            model.edge(g, left - static_cast<int>(end + g.edge));
            model.edge(g, width - left - static_cast<int>(placed.l + end + g.edge));
            model.need("M1.e", left - static_cast<int>(g.res_metal_out + g.ring_metal_edge + g.s1_wide));
            model.need("M1.e", width - left - static_cast<int>(placed.l + g.res_metal_out + g.ring_metal_edge + g.s1_wide));
            continue;
        }
        model.edge(g, left - static_cast<int>(g.res_salblock + g.edge));
        model.edge(g, width - left - static_cast<int>(placed.w + g.res_salblock + g.edge));
        model.need("M1.e", left + static_cast<int>(g.res_inset - g.ring_metal_edge - g.s1_wide));
        model.need("M1.e", width - left - static_cast<int>(placed.w - g.res_inset + g.ring_metal_edge + g.s1_wide));
    }

    // footprints along x: an upright resistor's SalBlock, a free one's pSD
    Nm salblock_gap = rules.nm("Sal.b");
    auto low_of = [&](size_t i) { return topo.resistors[i].lie == Lie::Free ? -free_end(g) : -g.res_salblock; };
    auto high_of = [&](size_t i) {
        return topo.resistors[i].lie == Lie::Free ? placed_res[i].l + free_end(g) : placed_res[i].w + g.res_salblock;
    };
    for (size_t i = 0; i < topo.resistors.size(); ++i)
        for (size_t j = i + 1; j < topo.resistors.size(); ++j) {
            if (topo.resistors[i].band != topo.resistors[j].band) continue;
            Nm reach_i = high_of(i) - low_of(j) + salblock_gap;
            Nm reach_j = high_of(j) - low_of(i) + salblock_gap;
            model.either("Sal.b", {res_x[j] - res_x[i] - static_cast<int>(reach_i),
                                   res_x[i] - res_x[j] - static_cast<int>(reach_j)});
        }

    // the tail's base runs down to the VBT track past the bottom band: keep the
    // emitter resistors' stubs off its column
    for (int i = 0; i < count; ++i) {
        if (topo.hbts[i].b != "VBT") continue;
        z3::expr base = x[i] + static_cast<int>(g.base_x());
        Nm base_half = g.cut / 2 + g.m2_side;
        for (size_t j = 0; j < topo.resistors.size(); ++j) {
            auto& res = topo.resistors[j];
            if (res.band != Band::Bottom) continue;
            for (auto& head : stubbed_heads(g, placed_res[j])) {
                double amps = res.lie == Lie::Free ? drive.itail_ma * res.current
                                                   : drive.itail_ma * topo.current.at(res.top);
                Nm half = res.lie == Lie::Free ? head_stub_half(g, amps) : g.array(g.vias_for(amps)) / 2 + g.m2_end;
                z3::expr centre = res_x[j] + static_cast<int>(head.x);
                model.either("M2.e", {centre - static_cast<int>(half + g.s2_wide + base_half) - base,
                                      base - static_cast<int>(half + g.s2_wide + base_half) - centre});
            }
        }
    }

    // placements tried before that did not route
    for (auto& old : rejected) {
        z3::expr_vector differs(context);
        for (int i = 0; i < count; ++i)
            differs.push_back(row[i] != old.hbts[i].row || column[i] != old.hbts[i].column);
        model.fact("layout", z3::mk_or(differs));
    }

    // wire length: each net's span over its terminals, and a column's width
    // for every HBT row a net has to cross
    std::map<std::string, std::vector<z3::expr>> points;
    std::map<std::string, std::vector<z3::expr>> channels;
    for (int i = 0; i < count; ++i) {
        auto& hbt = topo.hbts[i];
        for (auto [net, above] : {std::pair{hbt.c, 1}, std::pair{hbt.b, 0}, std::pair{hbt.e, 0}}) {
            points[net].push_back(x[i]);
            if (net != "VBT") channels[net].push_back(row[i] + above);
        }
    }
    for (size_t j = 0; j < topo.resistors.size(); ++j) {
        auto& res = topo.resistors[j];
        for (auto& head : stubbed_heads(g, placed_res[j])) {
            points[head.net].push_back(res_x[j] + static_cast<int>(head.x));
            channels[head.net].push_back(context.int_val(res.band == Band::Top ? rows : 0));
        }
    }
    z3::expr length = context.int_val(0);
    for (auto& [net, list] : points) {
        if (net == "GND" || net == "VEE" || net == "VBT" || list.size() < 2) continue;
        z3::expr lo = model.grid("lo_" + net), hi = model.grid("hi_" + net);
        for (auto& point : list) model.fact("layout", lo <= point && point <= hi);
        length = length + (hi - lo);
        auto& crossed = channels[net];
        for (int r = 0; r < rows; ++r) {
            z3::expr_vector below(context), above(context);
            for (auto& c : crossed) {
                below.push_back(c <= r);
                above.push_back(c >= r + 1);
            }
            length = length + z3::ite(z3::mk_or(below) && z3::mk_or(above),
                                      context.int_val(static_cast<int>(g.hbt_pitch_x)), context.int_val(0));
        }
    }
    z3::expr packed = x_first;
    for (auto& left : res_x) packed = packed + left / 16;
    model.fact("layout", columns >= 1 && columns <= 1000);
    model.solve({columns, length, packed}, place_steps);
    model.report(uses, "place");

    Placement result;
    result.columns = 0;
    Nm first = model.value(x_first);
    for (int i = 0; i < count; ++i) {
        PlacedHbt hbt{&topo.hbts[i]};
        hbt.row = static_cast<int>(model.value(row[i]));
        hbt.column = static_cast<int>(model.value(column[i]));
        hbt.x = first + hbt.column * g.hbt_pitch_x;
        result.columns = std::max(result.columns, hbt.column + 1);
        for (auto& [left, right] : topo.pairs) hbt.mirrored = hbt.mirrored || hbt.def->name == right;
        result.hbts.push_back(hbt);
    }
    for (size_t j = 0; j < placed_res.size(); ++j) {
        placed_res[j].x = model.value(res_x[j]);
        result.resistors.push_back(placed_res[j]);
    }
    result.width = model.value(width);

    // neighbours in a row: tie at the edge of the next TRANS, collector contact
    // and tie Activ well clear of it
    for (auto& a : result.hbts)
        for (auto& b : result.hbts)
            if (a.row == b.row && b.column == a.column + 1) {
                Nm pitch = b.x - a.x;
                note_margin(uses, "TRANS.strict", pitch - (g.trans.x2 - g.tie_psd.x1), "place");
                note_margin(uses, "npnG2.d", pitch + g.trans.x1 - g.contact_c.x2 - rules.nm("npnG2.d"), "place");
                note_margin(uses, "pSD.d", pitch + g.tie_psd.x1 - g.contact_c.x2 - rules.nm("pSD.d"), "place");
            }
    return result;
}

}  // namespace gleam
