#include <algorithm>
#include <cmath>

#include "plan.hpp"

namespace gleam {

namespace {

const unsigned link_budget = 20000000;
const int link_steps = 8;

// a link net's Metal3 wire: a group of adjacent tracks over the x span of its corridors
struct Wire {
    const LinkNet* link;
    double amps = 0;
    int tracks = 1, rows = 1, columns = 1;
    Nm height = 0, low = 0, high = 0;
    z3::expr first;
};

bool overlap(Nm a_low, Nm a_high, Nm b_low, Nm b_high, Nm gap) { return a_low < b_high + gap && b_low < a_high + gap; }

}  // namespace

void route_links(Plan& plan, const Geometry& g, const Stack& stack, const Topology& topo,
                 const std::vector<LinkNet>& links, const std::vector<PinSite>& pins) {
    if (links.empty()) return;
    const Rules& rules = *g.rules;
    const Nm pitch = g.m1_pitch;

    // The pairs of the topology's clear list keep a free track between their
    // wires where their spans meet. Such a pair joins the model only when a
    // solution has put its wires closer, and the model is solved again, so the
    // wires of a cell that keep clear are placed as without the list.
    std::set<std::pair<std::string, std::string>> clear;
    for (auto& [a, b] : topo.clear) {
        clear.insert({a, b});
        clear.insert({b, a});
    }
    auto quiet = [&](const std::string& a, const std::string& b) { return clear.count({a, b}) > 0; };
    std::set<std::pair<size_t, size_t>> quiet_pairs;
    for (;;) {
        z3::context context;
        Model model(context, link_budget);
        auto num = [&](Nm value) { return context.int_val(static_cast<int64_t>(value)); };

        // each wire's tracks, vias and span
        std::vector<Wire> wires;
        for (auto& link : links) {
            Wire wire{&link, 0, 1, 1, 1, 0, 0, 0, model.integer("link_" + link.net)};
            for (auto& corridor : link.corridors) wire.amps = std::max(wire.amps, corridor.amps);
            Nm need = to_nm(wire.amps / rules.value("JMAXM3"));
            while ((wire.tracks - 1) * pitch + g.w3 < need) ++wire.tracks;
            wire.height = (wire.tracks - 1) * pitch + g.w3;
            wire.rows = std::max(1, g.fit(wire.height, g.m2_side));
            wire.columns = (g.vias_for(wire.amps, "JMAXVIA2") + wire.rows - 1) / wire.rows;
            Nm half = g.array(wire.columns) / 2 + g.m2_end;
            wire.low = wire.high = link.corridors.front().x;
            for (auto& corridor : link.corridors) {
                if (g.array(wire.columns) + 2 * g.m2_side > corridor.width)
                    throw InputError(plan.cell + ": the corridor of " + link.net + " is too narrow for its Via2");
                wire.low = std::min(wire.low, corridor.x - half);
                wire.high = std::max(wire.high, corridor.x + half);
            }
            wires.push_back(wire);
        }

        // tracks inside the corridors, clear of VBT and of its Via2 pads
        int vbt = static_cast<int>(g.vbt_y / pitch);
        for (auto& wire : wires) {
            z3::expr top = wire.first + (wire.tracks - 1);
            model.need("template.corridor", wire.first * static_cast<int>(pitch) - num(stack.corridor_low + g.w3 / 2));
            model.need("template.corridor", num(stack.corridor_high - g.w3 / 2) - top * static_cast<int>(pitch));
            model.fact("template.vbt_track", wire.first > vbt + 1 || top < vbt - 1);
        }

        // wires of different nets whose spans meet take other tracks; a wide wire,
        // the storage nets of one polarity and the pairs that quiet() names keep
        // free tracks between them
        std::set<std::pair<std::string, std::string>> apart;
        for (auto& [a, b] : topo.apart) {
            apart.insert({a, b});
            apart.insert({b, a});
        }
        for (size_t a = 0; a < wires.size(); ++a)
            for (size_t b = a + 1; b < wires.size(); ++b) {
                auto &wa = wires[a], &wb = wires[b];
                if (!overlap(wa.low, wa.high, wb.low, wb.high, g.s3_wide)) continue;
                bool wide = wa.tracks > 1 || wb.tracks > 1;
                bool storage = apart.count({wa.link->net, wb.link->net}) > 0;
                bool kept = quiet_pairs.count({a, b}) > 0;
                int gap = storage ? 2 : (kept || wide) ? 1 : 0;
                std::string rule = storage ? "template.apart" : kept ? "template.link_clear" : wide ? "M3.e" : "M3.b";
                model.fact(rule, wa.first + (wa.tracks + gap) <= wb.first || wb.first + (wb.tracks + gap) <= wa.first);
            }

        // a storage net's wire keeps a track clear of the same-polarity net's
        // Metal1 where they run together for over a micron
        for (auto& wire : wires)
            for (auto& shape : plan.shapes) {
                if (shape.layer != "Metal1" || !apart.count({wire.link->net, shape.net})) continue;
                Nm run = std::min(wire.high, shape.box.x2) - std::max(wire.low, shape.box.x1);
                if (run <= 1000) continue;
                z3::expr low = wire.first * static_cast<int>(pitch) - num(g.w3 / 2);
                z3::expr high = (wire.first + (wire.tracks - 1)) * static_cast<int>(pitch) + num(g.w3 / 2);
                model.fact("template.apart", low >= num(shape.box.y2 + pitch) || high <= num(shape.box.y1 - pitch));
            }

        // pins keep both Metal3 crossings free
        Nm site = g.cut / 2 + g.m2_end + g.s3;
        for (auto& pin : pins)
            for (auto& wire : wires) {
                if (!overlap(wire.low, wire.high, pin.x - site, pin.x + site, 0)) continue;
                model.fact("template.pin",
                           wire.first > pin.first_track + 1 || wire.first + (wire.tracks - 1) < pin.first_track);
            }

        // short corridors: each wire near its landings
        z3::expr length = context.int_val(0);
        for (auto& wire : wires) {
            z3::expr centre = wire.first * static_cast<int>(pitch) + static_cast<int>((wire.tracks - 1) * pitch / 2);
            for (auto& corridor : wire.link->corridors) {
                z3::expr distance = centre - num(corridor.landing_y);
                length = length + z3::ite(distance >= 0, distance, -distance);
            }
        }
        model.solve({length}, link_steps);
        size_t before = quiet_pairs.size();
        for (size_t a = 0; a < wires.size(); ++a)
            for (size_t b = a + 1; b < wires.size(); ++b) {
                auto &wa = wires[a], &wb = wires[b];
                if (!overlap(wa.low, wa.high, wb.low, wb.high, g.s3_wide)) continue;
                if (!quiet(wa.link->net, wb.link->net)) continue;
                Nm first_a = model.value(wa.first), first_b = model.value(wb.first);
                if (first_a + wa.tracks + 1 > first_b && first_b + wb.tracks + 1 > first_a) quiet_pairs.insert({a, b});
            }
        if (quiet_pairs.size() > before) continue;
        model.report(plan.uses, "link");

        // wires, corridors and Via2 arrays. The cuts are drawn without a via_stack:
        // its pads share one orientation, and here Metal2 runs along y and Metal3
        // along x, each holding the end enclosure along its own length.
        Nm m2_area = std::llround(rules.value("M2.d") * 1e6);
        Nm m3_area = std::llround(rules.value("M3.d") * 1e6);
        for (auto& wire : wires) {
            Nm first = model.value(wire.first) * pitch;
            Nm centre = first + (wire.tracks - 1) * pitch / 2;
            Box metal3{wire.low, centre - wire.height / 2, wire.high, centre + wire.height / 2};
            if (metal3.width() * metal3.height() < m3_area)
                throw InputError(plan.cell + ": Metal3 of " + wire.link->net + " below M3.d");
            plan.shapes.push_back({"Metal3", wire.link->net, metal3, false});
            Nm array_x = g.array(wire.columns), array_y = g.array(wire.rows);
            for (auto& corridor : wire.link->corridors) {
                for (int i = 0; i < wire.columns; ++i)
                    for (int j = 0; j < wire.rows; ++j) {
                        Nm cx = corridor.x - array_x / 2 + i * g.cut_pitch, cy = centre - array_y / 2 + j * g.cut_pitch;
                        plan.shapes.push_back({"Via2", wire.link->net, {cx, cy, cx + g.cut, cy + g.cut}, false});
                    }
                Nm low = std::min(corridor.landing_y - corridor.landing_half, centre - array_y / 2 - g.m2_end);
                Nm high = std::max(corridor.landing_y + corridor.landing_half, centre + array_y / 2 + g.m2_end);
                Nm grow = std::max<Nm>(0, (m2_area + corridor.width - 1) / corridor.width - (high - low));
                grow = (grow + 9) / 10 * 10;
                if (high + grow <= stack.corridor_high) high += grow;
                else low -= grow;
                Box metal2{corridor.x - corridor.width / 2, low, corridor.x + corridor.width / 2, high};
                plan.shapes.push_back({"Metal2", wire.link->net, metal2, false});
            }
            auto micro = [](double milliamps) { return static_cast<Nm>(std::llround(milliamps * 1000.0)); };
            note_margin(plan.uses, "JMAXM3", micro(rules.value("JMAXM3") * to_um(wire.height) - wire.amps), "link");
            double via_amps = wire.rows * wire.columns * rules.value("JMAXVIA2");
            note_margin(plan.uses, "JMAXVIA2", micro(via_amps - wire.amps), "link");
            if (wire.tracks == 1) note_margin(plan.uses, "M3.a", 0, "link");
        }
        note_margin(plan.uses, "V2.b", g.cut_pitch - g.cut - rules.nm("V2.b"), "link");
        note_margin(plan.uses, "M3.c", g.m2_side - rules.nm("M3.c"), "link");
        note_margin(plan.uses, "M3.c1", g.m2_end - rules.nm("M3.c1"), "link");
        note_margin(plan.uses, "V2.c", g.m2_side - rules.nm("V2.c"), "link");
        note_margin(plan.uses, "V2.c1", g.m2_end - rules.nm("V2.c1"), "link");
        note_margin(plan.uses, "M3.b", pitch - g.w3 - g.s3, "link");
        break;
    }
}

}  // namespace gleam
