#include <algorithm>
#include <cmath>
#include <set>

#include "plan.hpp"

namespace gleam {

namespace {

const unsigned track_budget = 60000000;
const int track_steps = 8;
const int channels = 3;

struct Track {
    std::string net;
    int channel = 0, tracks = 1, rows = 1;
    z3::expr index, lo, hi;
    Nm wire = 0;   // wire height
    Nm reach = 0;  // half the height of the wire or its via pad, whichever is larger
};

// a vertical Metal2 piece between a terminal, a track or a pin
struct Piece {
    std::string net, what;
    z3::expr x1, x2, y1, y2;
    bool fixed_x = false;
    Nm fx1 = 0, fx2 = 0;
    bool wide = false;
    int group = -1;  // a stub and its pad, or stubs sharing a via array
    double amps = 0;
};

// a connection landing on a track with a via array
struct Landing {
    int track = -1;
    z3::expr x;  // centre of the array
    int columns = 1;
    Nm x1 = 0, x2 = 0;        // the stubs' common x range, for landings of fixed x
    bool fixed = false;
    int group = -1;
    double amps = 0;
};

std::string um_text(Nm value) { return fmt_um(value) + "u"; }

// the vertical stack: rows, guard ring strips and resistor bands, the same for
// every placement of a variant
struct Stack {
    z3::expr y0, y1, ring_low, ring_high;
    std::vector<z3::expr> res_y;
    Nm base_pad_low = 0;
};

Stack stack(Model& model, z3::context& context, const Geometry& g, const std::vector<PlacedRes>& resistors) {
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

}  // namespace

Plan route(const Variant& variant, const Geometry& g, const Placement& placement, z3::context& context,
           std::map<std::string, RuleUse> uses) {
    const Topology& topo = variant.topo;
    const Rules& rules = *g.rules;
    const double itail = variant.drive.itail_ma;
    Model model(context, track_budget);
    auto num = [&](Nm value) { return context.int_val(static_cast<int64_t>(value)); };
    auto current = [&](const std::string& net) {
        auto found = topo.current.find(net);
        return found == topo.current.end() ? 0.0 : found->second * itail;
    };

    const Nm H = g.height, W = placement.width, pitch1 = g.m1_pitch, pitch2 = g.m2_pitch;
    const Nm half_cut = g.cut / 2;

    // vertical positions
    Stack v = stack(model, context, g, placement.resistors);
    z3::expr y0 = v.y0, y1 = v.y1, ring_low = v.ring_low, ring_high = v.ring_high;
    std::vector<z3::expr> row_y = {y0, y1};
    auto& res_y = v.res_y;

    // channel bands for Metal1 tracks
    // the base via pad reaches below the base bar, so a channel ends under the pad
    Nm base_pad_low = v.base_pad_low;
    auto channel_low = [&](int c, Nm space) -> z3::expr {
        if (c == 0) return ring_low + num(g.ring + g.s1_wide);
        return row_y[c - 1] + num(g.bar_c.y2 + space);
    };
    auto channel_high = [&](int c, Nm space) -> z3::expr {
        if (c == channels - 1) return ring_high - num(g.s1_wide);
        return row_y[c] + num(base_pad_low - space);
    };

    // terminals and the channels they reach
    // a heavy channel holds a collector, emitter or resistor terminal, so the
    // net's current flows through it
    std::map<std::string, std::set<int>> reach, heavy;
    auto hbt_channel = [&](const PlacedHbt& h, char pin) { return pin == 'C' ? h.row + 1 : h.row; };
    for (auto& h : placement.hbts) {
        reach[h.def->c].insert(hbt_channel(h, 'C'));
        heavy[h.def->c].insert(hbt_channel(h, 'C'));
        if (h.def->b != "VBT") reach[h.def->b].insert(hbt_channel(h, 'B'));
        reach[h.def->e].insert(hbt_channel(h, 'E'));
        heavy[h.def->e].insert(hbt_channel(h, 'E'));
    }
    for (auto& r : placement.resistors) {
        int c = r.def->band == Band::Top ? channels - 1 : 0;
        auto& net = r.def->band == Band::Top ? r.def->bottom : r.def->top;
        reach[net].insert(c);
        heavy[net].insert(c);
    }
    auto through_current = [&](const std::string& net, int r) {
        auto& list = heavy[net];
        bool below = false, above = false;
        for (int c : list) (c <= r ? below : above) = true;
        return below && above ? current(net) : 0.0;
    };
    auto track_current = [&](const std::string& net, int c) {
        if (heavy[net].count(c) || through_current(net, c - 1) > 0 || through_current(net, c) > 0) return current(net);
        return 0.0;
    };

    // a track in every channel from a net's lowest to its highest
    std::vector<Track> tracks;
    std::map<std::pair<std::string, int>, int> track_of;
    for (auto& [net, reached] : reach) {
        int low = *reached.begin(), high = *reached.rbegin();
        for (int c = low; c <= high; ++c) {
            Track t{net, c, g.tracks_for(track_current(net, c)), 1, model.integer("t_" + net), model.grid("lo_" + net),
                    model.grid("hi_" + net)};
            t.wire = g.wire_height(t.tracks);
            t.rows = t.tracks == 1 ? 1 : std::max(1, g.fit(t.wire + 2 * (g.m1_end / 2), g.m1_end));
            Nm array_half = g.array(t.rows) / 2 + g.m1_end;
            t.reach = std::max(t.wire / 2, array_half);
            track_of[{net, c}] = static_cast<int>(tracks.size());
            tracks.push_back(t);
        }
    }
    auto centre = [&](const Track& t) { return (t.index * 2 + (t.tracks - 1)) * static_cast<int>(pitch1 / 2); };
    Nm m1_area = std::llround(rules.value("M1.d") * 1e6);
    for (auto& t : tracks) {
        Nm space = t.tracks > 1 ? g.s1_wide : g.s1;
        std::string rule = t.tracks > 1 ? "M1.e" : "M1.b";
        model.need(rule, centre(t) - num(t.reach) - channel_low(t.channel, space));
        model.need(rule, channel_high(t.channel, space) - centre(t) - num(t.reach));
        model.need("M1.d", (t.hi - t.lo) * static_cast<int>(t.wire) - num(m1_area));
        model.need("M1.b", t.lo - num(g.ring_metal_edge + g.s1));
        model.need("M1.b", num(W - g.ring_metal_edge - g.s1) - t.hi);
        model.fact("layout", t.lo <= t.hi);
    }

    // tracks of different nets in one channel, apart in index or along the channel
    for (size_t a = 0; a < tracks.size(); ++a)
        for (size_t b = a + 1; b < tracks.size(); ++b) {
            auto &ta = tracks[a], &tb = tracks[b];
            if (ta.channel != tb.channel) continue;
            Nm space = (ta.tracks > 1 || tb.tracks > 1) ? g.s1_wide : g.s1;
            std::string rule = (ta.tracks > 1 || tb.tracks > 1) ? "M1.e" : "M1.b";
            z3::expr apart = ta.index + ta.tracks <= tb.index || tb.index + tb.tracks <= ta.index;
            z3::expr gap_ab = tb.lo - ta.hi - num(space), gap_ba = ta.lo - tb.hi - num(space);
            model.fact(rule, apart || gap_ab >= 0 || gap_ba >= 0);
            model.watch(rule, z3::ite(apart, num(1000000), z3::ite(gap_ab > gap_ba, gap_ab, gap_ba)));
        }

    std::vector<Piece> pieces;
    std::vector<Landing> landings;
    Plan plan;
    plan.cell = variant.name;
    plan.width = W;
    plan.height = H;

    // the via_stack PCell puts its end enclosure along its longer side, along x
    // when square; a square array is turned so that its ends face the track
    auto via_columns = [&](const Track& t, Nm room, double amps, const std::string& what) {
        int need = g.vias_for(amps);
        int columns = (need + t.rows - 1) / t.rows;
        Nm enclosure = columns > t.rows ? g.m2_end : g.m2_side;
        if (g.array(columns) + 2 * enclosure > room)
            throw InputError(variant.name + ": " + what + " is too narrow for " + std::to_string(columns) +
                             " via columns");
        return columns;
    };
    auto track_end = [&](const Track& t, bool above) {
        Nm half = g.array(t.rows) / 2 + g.m2_end;
        return above ? centre(t) + num(half) : centre(t) - num(half);
    };
    // a stub of fixed x from a terminal end to a track
    int groups = 0;
    auto stub = [&](const std::string& net, int channel, Nm x1, Nm x2, z3::expr terminal_end, bool track_above,
                    const std::string& what, double amps) {
        auto& t = tracks[track_of.at({net, channel})];
        int columns = via_columns(t, x2 - x1, amps, what);
        Piece p{net, what, num(x1), num(x2), track_above ? terminal_end : track_end(t, false),
                track_above ? track_end(t, true) : terminal_end, true, x1, x2, x2 - x1 > 390, groups++, amps};
        model.fact("layout", p.y1 < p.y2);

        // stubs of one net meeting one track where their x ranges overlap share one via array
        Nm grid = rules.nm("grid");
        int index = track_of.at({net, channel});
        for (auto& other : landings) {
            if (other.track != index || !other.fixed) continue;
            Nm low = std::max(x1, other.x1), high = std::min(x2, other.x2);
            if (high <= low) continue;
            int shared = std::max(columns, other.columns);
            Nm enclosure = shared > t.rows ? g.m2_end : g.m2_side;
            if (g.array(shared) + 2 * enclosure > high - low) continue;
            other.x = num((low + high) / 2 / grid * grid);
            other.columns = shared;
            other.x1 = low;
            other.x2 = high;
            other.amps = std::max(other.amps, amps);
            p.group = other.group;
            pieces.push_back(p);
            return p.group;
        }
        pieces.push_back(p);
        landings.push_back({index, num((x1 + x2) / 2 / grid * grid), columns, x1, x2, true, p.group, amps});
        return p.group;
    };

    // HBT terminals
    Nm bar_c_mid = (g.bar_c.y1 + g.bar_c.y2) / 2, bar_b_mid = (g.bar_b.y1 + g.bar_b.y2) / 2;
    Nm c_mid_x = (g.bar_c.x1 + g.bar_c.x2) / 2;
    Nm base_x = g.base_x();
    Nm base_top = bar_b_mid + half_cut + g.m2_end;
    Nm emitter_x1 = base_x + half_cut + g.m2_side + g.s2_wide;
    {
        Nm margin = g.pad_e.y1 - base_top - g.s2;
        if (margin < 0) throw Unsat({"M2.b"});
        note_margin(uses, "M2.b", margin, "track");
    }
    std::vector<int> c_columns;
    for (auto& h : placement.hbts) {
        z3::expr yr = row_y[h.row];
        int need = g.vias_for(current(h.def->c));
        int room = g.fit(g.bar_c.width(), g.m1_end);
        if (need > room)
            throw InputError(variant.name + ": the collector bar of " + h.def->name + " holds " +
                             std::to_string(room) + " vias, needs " + std::to_string(need));
        c_columns.push_back(need);
        Nm half = g.array(need) / 2 + g.m2_end;
        Nm cx = h.x + c_mid_x;
        stub(h.def->c, h.row + 1, cx - half, cx + half, yr + num(bar_c_mid - half_cut - g.m2_side), true,
             h.def->name + ".C", current(h.def->c));

        Nm bx = h.x + base_x;
        if (h.def->b == "VBT") {
            Piece p{"VBT", h.def->name + ".B", num(bx - half_cut - g.m2_side), num(bx + half_cut + g.m2_side),
                    num(g.vbt_y - half_cut - g.m2_end), yr + num(base_top), true, bx - half_cut - g.m2_side,
                    bx + half_cut + g.m2_side, false, groups++};
            model.fact("template.vbt_track", p.y1 + num(2 * g.cut) <= p.y2);
            pieces.push_back(p);
        } else {
            stub(h.def->b, h.row, bx - half_cut - g.m2_side, bx + half_cut + g.m2_side, yr + num(base_top), false,
                 h.def->name + ".B", 0.0);
        }
        int emitter = stub(h.def->e, h.row, h.x + emitter_x1, h.x + g.pad_e.x2, yr + num(g.pad_e.y1 + g.w2), false,
                           h.def->name + ".E", current(h.def->e));
        pieces.push_back({h.def->e, h.def->name + ".E.pad", num(h.x + g.pad_e.x1), num(h.x + g.pad_e.x2),
                          yr + num(g.pad_e.y1), yr + num(g.pad_e.y2), true, h.x + g.pad_e.x1, h.x + g.pad_e.x2,
                          true, emitter});
    }

    // resistor heads towards the ring
    std::vector<int> head_columns;
    for (size_t j = 0; j < placement.resistors.size(); ++j) {
        auto& r = placement.resistors[j];
        bool top_band = r.def->band == Band::Top;
        std::string net = top_band ? r.def->bottom : r.def->top;
        int need = g.vias_for(current(net));
        int room = g.fit(r.w - 2 * g.res_inset, g.m1_end);
        if (need > room)
            throw InputError(variant.name + ": " + r.def->name + " head holds " + std::to_string(room) +
                             " vias, needs " + std::to_string(need) + " (widen it)");
        head_columns.push_back(need);
        Nm half = g.array(need) / 2 + g.m2_end;
        Nm cx = r.x + r.w / 2;
        Nm head_mid = (g.res_metal_in + g.res_metal_out) / 2;
        if (top_band)
            stub(net, channels - 1, cx - half, cx + half, res_y[j] - num(head_mid - half_cut - g.m2_side), false,
                 r.def->name + ".head", current(net));
        else
            stub(net, 0, cx - half, cx + half, res_y[j] + num(r.l + head_mid - half_cut - g.m2_side), true,
                 r.def->name + ".head", current(net));
    }

    // feedthroughs across HBT rows, in the gaps between HBTs
    auto hbt_metal2 = [&](const PlacedHbt& h) {
        Nm c_half = g.array(c_columns[&h - &placement.hbts[0]]) / 2 + g.m2_end;
        return std::pair{h.x + std::min({base_x - half_cut - g.m2_side, g.pad_e.x1, c_mid_x - c_half}),
                         h.x + std::max({g.pad_e.x2, c_mid_x + c_half})};
    };
    for (auto& [net, reached] : reach) {
        int low = *reached.begin(), high = *reached.rbegin();
        for (int r = low; r < high; ++r) {
            auto& below = tracks[track_of.at({net, r})];
            double amps = through_current(net, r);
            Nm width = std::max(g.w2, to_nm(amps / rules.value("JMAXM2")));
            int need = g.vias_for(amps);
            int columns = (need + below.rows - 1) / below.rows;
            width = std::max(width, g.array(columns) + 2 * (columns > below.rows ? g.m2_end : g.m2_side));
            width = (width + 9) / 10 * 10;
            z3::expr column = model.integer("through_" + net);
            z3::expr x = column * static_cast<int>(pitch2);
            model.edge(g, x - num(width / 2 + g.edge));
            model.edge(g, num(W - g.edge - width / 2) - x);
            for (auto& h : placement.hbts) {
                if (h.row != r) continue;
                auto [left, right] = hbt_metal2(h);
                model.either("M2.e", {num(left - g.s2_wide - width / 2) - x, x - num(right + g.s2_wide + width / 2)});
            }
            auto& above = tracks[track_of.at({net, r + 1})];
            pieces.push_back({net, net + ".through" + std::to_string(r), x - num(width / 2), x + num(width / 2),
                              track_end(below, false), track_end(above, true), false, 0, 0, width > 390, groups++,
                              amps});
            landings.push_back({track_of.at({net, r}), x, columns, 0, 0, false, -1, amps});
            landings.push_back({track_of.at({net, r + 1}), x, columns, 0, 0, false, -1, amps});
        }
    }

    // signal pins: a Metal2 piece on a routing column across two free Metal3 tracks
    struct Pin {
        std::string net;
        z3::expr column, channel, low, high, cross;
    };
    std::vector<Pin> pins;
    for (auto& net : topo.signal_pins()) {
        if (!reach.count(net)) throw InputError(variant.name + ": pin " + net + " has no terminal");
        Pin pin{net, model.integer("pin_" + net), model.integer("pin_channel_" + net), model.grid("pin_low_" + net),
                model.grid("pin_high_" + net), model.integer("pin_cross_" + net)};
        int low = *reach[net].begin(), high = *reach[net].rbegin();
        model.fact("layout", pin.channel >= low && pin.channel <= high);
        z3::expr x = pin.column * static_cast<int>(pitch2);
        Nm half = g.w2 / 2;
        model.edge(g, x - num(half + g.edge));
        model.edge(g, num(W - g.edge - half) - x);
        Nm via_half = half_cut + g.m2_end;
        model.fact("template.pin", pin.low + num(via_half) <= pin.cross * static_cast<int>(pitch1));
        model.fact("template.pin", (pin.cross + 1) * static_cast<int>(pitch1) + num(via_half) <= pin.high);
        model.fact("template.vbt_track", pin.cross != num(g.vbt_y / pitch1) && pin.cross + 1 != num(g.vbt_y / pitch1));
        for (int c = low; c <= high; ++c) {
            auto& t = tracks[track_of.at({net, c})];
            z3::expr here = pin.channel == c;
            model.fact("layout", z3::implies(here, pin.low >= channel_low(c, g.s1) && pin.high <= channel_high(c, g.s1)));
            Nm array_half = g.array(t.rows) / 2 + g.m2_end;
            model.fact("layout", z3::implies(here, pin.low <= centre(t) - num(array_half) &&
                                                       pin.high >= centre(t) + num(array_half)));
            model.fact("layout", z3::implies(here, t.lo <= x - num(half_cut + g.m1_side) &&
                                                       t.hi >= x + num(half_cut + g.m1_side)));
        }
        pieces.push_back({net, net + ".pin", x - num(half), x + num(half), pin.low, pin.high, false, 0, 0, false,
                          groups++});
        pins.push_back(pin);
    }

    // landings widen their tracks, and keep their via pads apart on one track
    for (auto& landing : landings) {
        auto& t = tracks[landing.track];
        Nm half = g.array(landing.columns) / 2 + g.m1_end;
        model.fact("layout", t.lo <= landing.x - num(half) && t.hi >= landing.x + num(half));
    }
    for (size_t a = 0; a < landings.size(); ++a)
        for (size_t b = a + 1; b < landings.size(); ++b) {
            if (landings[a].track != landings[b].track) continue;
            Nm reach = g.array(landings[a].columns) / 2 + g.array(landings[b].columns) / 2 + 2 * g.m1_end + g.s1;
            model.either("M1.b", {landings[b].x - landings[a].x - num(reach), landings[a].x - landings[b].x - num(reach)});
        }
    for (auto& pin : pins) {
        z3::expr x = pin.column * static_cast<int>(pitch2);
        for (auto& landing : landings) {
            auto& t = tracks[landing.track];
            if (t.net != pin.net) continue;
            Nm reach = g.array(landing.columns) / 2 + g.cut / 2 + 2 * g.m1_end + g.s1;
            model.fact("M1.b", z3::implies(pin.channel == t.channel,
                                           landing.x - x >= num(reach) || x - landing.x >= num(reach)));
        }
    }

    // Metal2 area
    Nm m2_area = std::llround(rules.value("M2.d") * 1e6);
    for (auto& p : pieces) {
        if (p.fixed_x) {
            model.need("M2.d", (p.y2 - p.y1) * static_cast<int>(p.fx2 - p.fx1) - num(m2_area));
        } else {
            model.need("M2.d", (p.y2 - p.y1) * static_cast<int>(g.w2) - num(m2_area));
        }
    }

    // Metal2 pieces of different nets, apart in x or in y
    // M2.e applies to a wide piece with a parallel run over 1 um. Side by side
    // the run is along y. End to end it is the overlap in x, which is known only
    // when both pieces have a fixed x.
    Nm run = 1000;
    for (size_t a = 0; a < pieces.size(); ++a)
        for (size_t b = a + 1; b < pieces.size(); ++b) {
            auto &pa = pieces[a], &pb = pieces[b];
            if (pa.group == pb.group) continue;
            bool wide = pa.wide || pb.wide;
            Nm side = wide ? g.s2_wide : g.s2;
            if (pa.fixed_x && pb.fixed_x && (pa.fx2 + side <= pb.fx1 || pb.fx2 + side <= pa.fx1)) continue;
            bool both_fixed = pa.fixed_x && pb.fixed_x;
            Nm overlap = both_fixed ? std::min(pa.fx2, pb.fx2) - std::max(pa.fx1, pb.fx1) : run + 1;
            Nm end = wide && overlap > run ? g.s2_wide : g.s2;
            model.either(wide ? "M2.e" : "M2.b", {pb.x1 - pa.x2 - num(side), pa.x1 - pb.x2 - num(side),
                                                  pb.y1 - pa.y2 - num(end), pa.y1 - pb.y2 - num(end)});
        }

    // shortest tracks and pins
    z3::expr objective = context.int_val(0);
    for (auto& t : tracks) objective = objective + (t.hi - t.lo) * t.tracks;
    for (auto& pin : pins) objective = objective + (pin.high - pin.low);
    model.solve({objective, ring_high - ring_low}, track_steps);
    model.report(uses, "track");

    // the plan
    Nm row0 = model.value(y0), row1 = model.value(y1);
    Nm low_ring = model.value(ring_low), high_ring = model.value(ring_high);
    std::vector<Nm> rows = {row0, row1};
    auto value_box = [&](const Piece& p) {
        return Box{model.value(p.x1), model.value(p.y1), model.value(p.x2), model.value(p.y2)};
    };
    auto shape = [&](const std::string& layer, const std::string& net, Box box, bool pin = false) {
        plan.shapes.push_back({layer, net, box, pin});
    };
    auto via_stack = [&](const std::string& name, const std::string& bottom, const std::string& top, Nm x, Nm y,
                         int across, int up, bool turned) {
        int columns = turned ? up : across, stack_rows = turned ? across : up;
        Instance v{name, "via_stack", {}, x, y, turned ? 90 : 0, {}};
        v.params = {{"b_layer", bottom}, {"t_layer", top}, {"vn_columns", std::to_string(columns)},
                    {"vn_rows", std::to_string(stack_rows)}};
        bool end_x = (columns >= stack_rows) != turned;
        Nm half_x = g.array(across) / 2, half_y = g.array(up) / 2;
        auto pad = [&](Nm end, Nm side) {
            Nm ex = end_x ? end : side, ey = end_x ? side : end;
            return Box{x - half_x - ex, y - half_y - ey, x + half_x + ex, y + half_y + ey};
        };
        if (bottom == "Metal1") v.metal.push_back({"Metal1", pad(g.m1_end, g.m1_side)});
        v.metal.push_back({"Metal2", pad(g.m2_end, g.m2_side)});
        if (top == "Metal3") v.metal.push_back({"Metal3", pad(g.m2_end, g.m2_side)});
        plan.instances.push_back(v);
    };

    // rails and guard ring
    shape("Metal1", "VEE", {0, 0, W, g.rail}, true);
    shape("Metal1", "GND", {0, H - g.rail, W, H}, true);
    Nm ring_x1 = g.ring_in, ring_x2 = W - g.ring_in;
    auto ring = [&](const std::string& name, Nm x1, Nm y1, Nm x2, Nm y2) {
        Instance tap{name, "ptap1", {{"w", um_text(x2 - x1)}, {"l", um_text(y2 - y1)}}, x1, y1, 0, {}};
        plan.instances.push_back(tap);
    };
    for (Box strip : {Box{ring_x1, low_ring, ring_x2, low_ring + g.ring}, Box{ring_x1, high_ring, ring_x2, high_ring + g.ring},
                      Box{ring_x1, low_ring, ring_x1 + g.ring, high_ring + g.ring},
                      Box{ring_x2 - g.ring, low_ring, ring_x2, high_ring + g.ring}})
        shape("pSD", "VEE", {strip.x1 - g.ring_psd, strip.y1 - g.ring_psd, strip.x2 + g.ring_psd, strip.y2 + g.ring_psd});
    ring("ring_low", ring_x1, low_ring, ring_x2, low_ring + g.ring);
    ring("ring_high", ring_x1, high_ring, ring_x2, high_ring + g.ring);
    ring("ring_left", ring_x1, low_ring + g.ring, ring_x1 + g.ring, high_ring);
    ring("ring_right", ring_x2 - g.ring, low_ring + g.ring, ring_x2, high_ring);
    shape("Metal1", "VEE", {ring_x1, low_ring, ring_x2, low_ring + g.ring});
    shape("Metal1", "VEE", {ring_x1, high_ring, ring_x2, high_ring + g.ring});
    shape("Metal1", "VEE", {ring_x1, 0, ring_x1 + g.ring, high_ring + g.ring});
    shape("Metal1", "VEE", {ring_x2 - g.ring, 0, ring_x2, high_ring + g.ring});

    // devices
    size_t index = 0;
    for (auto& h : placement.hbts) {
        Nm yr = rows[h.row];
        Instance q{h.def->name, "npn13G2", {{"Nx", std::to_string(g.nx)}}, h.x, yr, 0, {}};
        q.metal.push_back({"Metal1", g.bar_c.moved(h.x, yr)});
        q.metal.push_back({"Metal1", g.bar_b.moved(h.x, yr)});
        for (auto& strip : g.strips_e) q.metal.push_back({"Metal1", strip.moved(h.x, yr)});
        q.metal.push_back({"Metal2", g.pad_e.moved(h.x, yr)});
        plan.instances.push_back(q);
        via_stack(h.def->name + ".C", "Metal1", "Metal2", h.x + c_mid_x, yr + bar_c_mid, c_columns[index], 1, false);
        via_stack(h.def->name + ".B", "Metal1", "Metal2", h.x + base_x, yr + bar_b_mid, 1, 1, true);
        if (h.def->b == "VBT") via_stack("VBT", "Metal2", "Metal3", h.x + base_x, g.vbt_y, 1, 1, true);
        ++index;
    }
    for (size_t j = 0; j < placement.resistors.size(); ++j) {
        auto& r = placement.resistors[j];
        Nm y = model.value(res_y[j]);
        Instance res{r.def->name, "rppd", {{"w", um_text(r.w)}, {"l", um_text(r.l)}, {"b", "0"}}, r.x, y, 0, {}};
        Box low_head{r.x + g.res_inset, y - g.res_metal_out, r.x + r.w - g.res_inset, y - g.res_metal_in};
        Box high_head{r.x + g.res_inset, y + r.l + g.res_metal_in, r.x + r.w - g.res_inset, y + r.l + g.res_metal_out};
        res.metal = {{"Metal1", low_head}, {"Metal1", high_head}};
        plan.instances.push_back(res);
        Nm cx = r.x + r.w / 2, head_mid = (g.res_metal_in + g.res_metal_out) / 2;
        if (r.def->band == Band::Top) {
            via_stack(r.def->name + ".head", "Metal1", "Metal2", cx, y - head_mid, head_columns[j], 1, false);
            shape("Metal1", "GND", {high_head.x1, high_head.y1, high_head.x2, H - g.rail / 2});
        } else {
            via_stack(r.def->name + ".head", "Metal1", "Metal2", cx, y + r.l + head_mid, head_columns[j], 1, false);
            shape("Metal1", "VEE", {low_head.x1, g.rail / 2, low_head.x2, low_head.y2});
        }
    }

    // tracks, pieces and their vias
    for (auto& t : tracks) {
        Nm yc = model.value(centre(t));
        shape("Metal1", t.net, {model.value(t.lo), yc - t.wire / 2, model.value(t.hi), yc + t.wire / 2});
    }
    int count = 0;
    for (auto& landing : landings) {
        auto& t = tracks[landing.track];
        via_stack(t.net + ".v" + std::to_string(count++), "Metal1", "Metal2", model.value(landing.x),
                  model.value(centre(t)), landing.columns, t.rows, landing.columns == t.rows);
    }
    for (auto& p : pieces) {
        if (p.what.size() > 4 && p.what.substr(p.what.size() - 4) == ".pad") continue;  // the PCell's own
        bool is_pin = p.what == p.net + ".pin";
        shape("Metal2", p.net, value_box(p), is_pin);
        if (is_pin) {
            Box box = value_box(p);
            plan.labels.push_back({"Metal2", p.net, (box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2});
        }
    }
    for (auto& pin : pins) {
        int c = static_cast<int>(model.value(pin.channel));
        auto& t = tracks[track_of.at({pin.net, c})];
        via_stack(pin.net + ".pin", "Metal1", "Metal2", model.value(pin.column * static_cast<int>(pitch2)),
                  model.value(centre(t)), 1, t.rows, t.rows == 1);
    }
    shape("Metal3", "VBT", {0, g.vbt_y - g.w3 / 2, W, g.vbt_y + g.w3 / 2}, true);
    plan.labels.push_back({"Metal3", "VBT", g.edge / 2, g.vbt_y});
    plan.labels.push_back({"Metal1", "GND", W / 2, H - g.rail / 2});
    plan.labels.push_back({"Metal1", "VEE", W / 2, g.rail / 2});

    // fixed rows of the drawing
    auto fixed = [&](const std::string& rule, Nm margin) { note_margin(uses, rule, margin, "drawn"); };
    bool narrow = false;
    for (auto& t : tracks) narrow = narrow || t.tracks == 1;
    if (narrow) fixed("M1.a", 0);
    fixed("M2.a", 0);
    fixed("npnG2.c", 0);
    fixed("M3.a", 0);
    fixed("V1.a", 0);
    fixed("V2.a", 0);
    fixed("V1.b", g.cut_pitch - g.cut - rules.nm("V1.b"));
    fixed("V1.c", g.m1_side - rules.nm("V1.c"));
    fixed("V1.c1", g.m1_end - rules.nm("V1.c1"));
    fixed("M2.c", g.m2_side - rules.nm("M2.c"));
    fixed("M2.c1", g.m2_end - rules.nm("M2.c1"));
    for (auto& r : placement.resistors) fixed("Rppd.a", r.w - rules.nm("Rppd.a"));

    // current limits, margins in uA
    auto micro = [](double milliamps) { return static_cast<Nm>(std::llround(milliamps * 1000.0)); };
    for (auto& t : tracks) {
        double amps = track_current(t.net, t.channel);
        if (t.tracks == 1) fixed("IMAXM1", micro(rules.value("IMAXM1") - amps));
        else fixed("JMAXM1", micro(rules.value("JMAXM1") * to_um(t.wire) - amps));
    }
    for (auto& landing : landings) {
        auto& t = tracks[landing.track];
        fixed("JMAXVIA1", micro(landing.columns * t.rows * rules.value("JMAXVIA1") - landing.amps));
    }
    for (auto& p : pieces) {
        if (p.amps <= 0) continue;
        Nm width = p.fixed_x ? p.fx2 - p.fx1 : model.value(p.x2) - model.value(p.x1);
        if (width <= 300) fixed("IMAXM2", micro(rules.value("IMAXM2") - p.amps));
        else fixed("JMAXM2", micro(rules.value("JMAXM2") * to_um(width) - p.amps));
    }
    // a rail may carry the tile's whole supply current to one tile edge
    for (auto rail : {"GND", "VEE"}) fixed("JMAXM1", micro(rules.value("JMAXM1") * to_um(g.rail) - current(rail)));
    fixed("ICMAX", micro(rules.value("ICMAX") - itail / g.nx));
    for (auto& r : placement.resistors) fixed("IMRPPD", micro(rules.value("IMRPPD") * to_um(r.w) - itail));
    plan.uses = uses;

    plan.figures["rows"] = fmt_um(row0) + " " + fmt_um(row1);
    plan.figures["ring"] = fmt_um(low_ring) + " " + fmt_um(high_ring);
    plan.figures["columns"] = std::to_string(placement.columns);
    return plan;
}

void check_template(const Variant& variant, const Geometry& g) {
    z3::context context;
    Model model(context, track_budget);
    auto num = [&](Nm value) { return context.int_val(static_cast<int64_t>(value)); };
    std::vector<PlacedRes> resistors;
    for (auto& res : variant.topo.resistors) {
        PlacedRes placed{&res};
        placed.w = res.kind == "load" ? variant.drive.rl_w : variant.drive.re_w;
        placed.l = res.kind == "load" ? variant.drive.rl_l : variant.drive.re_l;
        resistors.push_back(placed);
    }
    Stack v = stack(model, context, g, resistors);

    // every channel holds at least one narrow track with its via pads
    Nm track = 2 * (g.array(1) / 2 + g.m1_end);
    model.need("template.tile_tracks", v.y0 + num(v.base_pad_low - g.s1) - (v.ring_low + num(g.ring + g.s1_wide + track)));
    model.need("template.tile_tracks", v.y1 + num(v.base_pad_low - g.s1) - (v.y0 + num(g.bar_c.y2 + g.s1 + track)));
    model.need("template.tile_tracks", v.ring_high - num(g.s1_wide) - (v.y1 + num(g.bar_c.y2 + g.s1 + track)));
    model.solve({}, 0);
}

}  // namespace gleam
