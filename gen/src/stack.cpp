#include <algorithm>

#include "plan.hpp"

namespace gleam {

namespace {

const unsigned stack_budget = 60000000;

}  // namespace

Rows stack_rows(Model& model, z3::context& context, const Geometry& g, const std::vector<PlacedRes>& resistors) {
    const Rules& rules = *g.rules;
    const Nm H = g.height;
    auto num = [&](Nm value) { return context.int_val(static_cast<int64_t>(value)); };
    z3::expr y0 = model.grid("row0"), y1 = model.grid("row1");
    z3::expr ring_low = model.grid("ring_low"), ring_high = model.grid("ring_high");
    // upper ties out of the lower TRANS and clear of its collector contact
    z3::expr pitch = y1 - y0;
    model.need("TRANS.strict", pitch - num(g.row_pitch_shared));
    model.need("npnG2.d", pitch + num(g.trans.y1 - g.contact_c.y2 - rules.nm("npnG2.d")));
    model.need("pSD.d", pitch + num(g.tie_psd.y1 - g.contact_c.y2 - rules.nm("pSD.d")));
    model.need("Act.b", pitch + num(g.tie_activ.y1 - g.contact_c.y2 - rules.nm("Act.b")));
    z3::expr merged = pitch >= num(g.row_pitch_overlap) && pitch <= num(g.row_pitch_merge);
    z3::expr merge_margin = z3::ite(pitch - num(g.row_pitch_overlap) < num(g.row_pitch_merge) - pitch,
                                    pitch - num(g.row_pitch_overlap), num(g.row_pitch_merge) - pitch);
    model.fact("Act.b", merged || pitch >= num(g.row_pitch_apart));
    model.watch("Act.b", z3::ite(merged, merge_margin, pitch - num(g.row_pitch_apart)));
    Nm psd_rows = g.tie_psd.y2 - g.tie_psd.y1;
    model.either("pSD.b", {num(psd_rows) - pitch, pitch - num(psd_rows + rules.nm("pSD.b"))});

    // guard ring strips share the rows' tie rings, or keep pSD.b from them
    Nm psd_b = rules.nm("pSD.b");
    z3::expr low_shared = ring_low == y0 + num(g.tie_activ.y1);
    z3::expr low_apart = y0 + num(g.tie_psd.y1) - ring_low - num(g.ring + g.ring_psd + psd_b);
    model.fact("pSD.b", low_shared || low_apart >= 0);
    model.watch("pSD.b", z3::ite(low_shared, num(0), low_apart));
    z3::expr high_shared = ring_high + num(g.ring) == y1 + num(g.tie_activ.y2);
    z3::expr high_apart = ring_high - num(g.ring_psd + psd_b) - (y1 + num(g.tie_psd.y2));
    model.fact("pSD.b", high_shared || high_apart >= 0);
    model.watch("pSD.b", z3::ite(high_shared, num(0), high_apart));
    model.need("TRANS.strict", y0 + num(g.trans.y1) - ring_low - num(g.ring + g.ring_psd));
    model.need("TRANS.strict", ring_high - num(g.ring_psd) - (y1 + num(g.trans.y2)));
    model.need("npnG2.e", y0 + num(g.trans.y1) - ring_low - num(g.ring - g.tap_cont_inset + rules.nm("npnG2.e")));
    model.need("npnG2.e", ring_high + num(g.tap_cont_inset) - (y1 + num(g.trans.y2)) - num(rules.nm("npnG2.e")));
    model.need("M1.e", num(H - g.rail) - ring_high - num(g.ring + g.s1_wide));

    // resistor bands
    std::vector<z3::expr> res_y;
    for (auto& res : resistors) {
        z3::expr y = model.grid("y_" + res.def->name);
        res_y.push_back(y);
        Nm l = res.l;
        if (res.def->lie == Lie::Free) {
            // y is the body's lower edge; heads span the body's width, pSD and
            // SalBlock reach beyond it on both sides
            Nm w = res.w, side = std::max(g.res_implant, g.res_salblock);
            if (res.def->band == Band::Bottom) {
                model.edge(g, y - num(side + g.edge));
                model.need("M1.e", y + num(g.res_inset) - num(g.rail + g.s1_wide));
                model.need("M1.e", ring_low - (y + num(w - g.res_inset + g.s1_wide)));
                model.need("pSD.b", ring_low - num(g.ring_psd + psd_b) - (y + num(w + side)));
                model.need("Gat.d", ring_low - (y + num(w + rules.nm("Gat.d"))));
                model.need("npnG2.d1", y0 + num(g.trans.y1) - (y + num(w + rules.nm("npnG2.d1"))));
                model.need("npnG2.d2", y0 + num(g.trans.y1) - (y + num(w + g.res_salblock + rules.nm("npnG2.d2"))));
            } else {
                model.edge(g, num(H - g.edge) - (y + num(w + side)));
                model.need("M1.e", num(H - g.rail - g.s1_wide) - (y + num(w - g.res_inset)));
                model.need("M1.e", y + num(g.res_inset) - ring_high - num(g.ring + g.s1_wide));
                model.need("pSD.b", y - num(side) - (ring_high + num(g.ring + g.ring_psd + psd_b)));
                model.need("Gat.d", y - ring_high - num(g.ring + rules.nm("Gat.d")));
                model.need("npnG2.d1", y - num(rules.nm("npnG2.d1")) - (y1 + num(g.trans.y2)));
                model.need("npnG2.d2", y - num(g.res_salblock + rules.nm("npnG2.d2")) - (y1 + num(g.trans.y2)));
            }
            continue;
        }
        if (res.def->band == Band::Bottom) {
            if (res.def->bottom != "VEE") throw InputError(res.def->name + ": a bottom-band resistor ends on VEE");
            model.edge(g, y - num(g.res_head + g.res_implant + g.edge));
            model.fact("template.rail_width", y - num(g.res_metal_out) <= num(g.rail));
            model.need("M1.e", y + num(l + g.res_metal_in) - num(g.rail + g.s1_wide));
            model.need("M1.e", ring_low - (y + num(l + g.res_metal_out + g.s1_wide)));
            model.need("pSD.b", ring_low - num(g.ring_psd + psd_b) - (y + num(l + g.res_head + g.res_implant)));
            model.need("Gat.d", ring_low - (y + num(l + g.res_head + rules.nm("Gat.d"))));
            model.need("npnG2.d1", y0 + num(g.trans.y1) - (y + num(l + g.res_head + rules.nm("npnG2.d1"))));
            model.need("npnG2.d2", y0 + num(g.trans.y1) - (y + num(l + rules.nm("npnG2.d2"))));
        } else {
            if (res.def->top != "GND") throw InputError(res.def->name + ": a top-band resistor ends on GND");
            model.edge(g, num(H - g.edge) - (y + num(l + g.res_head + g.res_implant)));
            model.fact("template.rail_width", y + num(l + g.res_metal_out) >= num(H - g.rail));
            model.need("M1.e", num(H - g.rail - g.s1_wide) - (y - num(g.res_metal_in)));
            model.need("M1.e", y - num(g.res_metal_out) - ring_high - num(g.ring + g.s1_wide));
            model.need("pSD.b", y - num(g.res_head + g.res_implant) - (ring_high + num(g.ring + g.ring_psd + psd_b)));
            model.need("Gat.d", y - num(g.res_head) - ring_high - num(g.ring + rules.nm("Gat.d")));
            model.need("npnG2.d1", y - num(g.res_head + rules.nm("npnG2.d1")) - (y1 + num(g.trans.y2)));
            model.need("npnG2.d2", y - num(rules.nm("npnG2.d2")) - (y1 + num(g.trans.y2)));
        }
    }

    Nm bar_b_mid_y = (g.bar_b.y1 + g.bar_b.y2) / 2;
    Nm base_pad_low = std::min(g.bar_b.y1, bar_b_mid_y - g.cut / 2 - g.m1_end);
    return {y0, y1, ring_low, ring_high, res_y, base_pad_low};
}


Stack solve_stack(const Drive& drive, const Geometry& g) {
    z3::context context;
    Model model(context, stack_budget);
    auto num = [&](Nm value) { return context.int_val(static_cast<int64_t>(value)); };
    static const ResDef load{"RL", "load", "GND", "OUT", Band::Top};
    static const ResDef emitter{"RE", "emitter", "NE", "VEE", Band::Bottom};
    std::vector<PlacedRes> resistors = {{&load, 0, drive.rl_w, drive.rl_l}, {&emitter, 0, drive.re_w, drive.re_l}};
    Rows v = stack_rows(model, context, g, resistors);

    // every channel holds at least one narrow track with its via pads
    Nm track = 2 * (g.array(1) / 2 + g.m1_end);
    model.need("template.tile_tracks", v.y0 + num(v.base_pad_low - g.s1) - (v.ring_low + num(g.ring + g.s1_wide + track)));
    model.need("template.tile_tracks", v.y1 + num(v.base_pad_low - g.s1) - (v.y0 + num(g.bar_c.y2 + g.s1 + track)));
    model.need("template.tile_tracks", v.ring_high - num(g.s1_wide) - (v.y1 + num(g.bar_c.y2 + g.s1 + track)));

    // the ring as far out as the resistor bands allow
    model.solve({v.ring_low + (num(g.height) - v.ring_high)}, 24);
    Stack stack;
    stack.ring_low = model.value(v.ring_low);
    stack.ring_high = model.value(v.ring_high);
    stack.corridor_low = stack.ring_low + g.ring;
    stack.corridor_high = stack.ring_high;
    return stack;
}

}  // namespace gleam
