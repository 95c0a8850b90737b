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
    Nm x1 = 0, x2 = 0;  // the stubs' common x range, for landings of fixed x
    bool fixed = false;
    int group = -1;
    double amps = 0;
};

// a Metal2 piece on a routing column, landing on its net's track in one channel
struct Access {
    std::string net;
    z3::expr column, channel, low, high, cross;  // low, high and cross for pins only
    Nm width = 0;
    int columns = 1;
    double amps = 0;
};

std::string um_text(Nm value) { return fmt_um(value) + "u"; }

// Metal1 tracks in the channels below, between and above the two HBT rows,
// Metal2 stubs from the terminals to the tracks, feedthroughs across the rows,
// signal pins and the corridors to the Metal3 tracks between stages, all in
// one z3 model of the stage
class StageRouter {
public:
    StageRouter(const StageJob& job, const Geometry& g, const Placement& placement, z3::context& context,
                std::map<std::string, RuleUse> uses)
        : job_(job), g_(g), placed_(placement), context_(context), uses_(std::move(uses)), rules_(*g.rules),
          model_(context, track_budget), v_(stack_rows(model_, context, g, placement.resistors)) {}

    StagePlan run() {
        rows();
        reached();
        metal1_tracks();
        hbt_terminals();
        resistor_heads();
        drops();
        feedthroughs();
        signal_pins();
        corridors();
        landings();
        metal2_spacing();
        solve();
        return draw();
    }

private:
    z3::expr num(Nm value) { return context_.int_val(static_cast<int64_t>(value)); }
    double current(const std::string& net) const {
        auto found = job_.def->current.find(net);
        return found == job_.def->current.end() ? 0.0 : found->second * job_.drive.itail_ma;
    }
    z3::expr centre(const Track& t) {
        return (t.index * 2 + (t.tracks - 1)) * static_cast<int>(g_.m1_pitch / 2);
    }
    z3::expr column_x(const z3::expr& column) { return column * static_cast<int>(g_.m2_pitch); }
    Track& track(const std::string& net, int channel) { return tracks_[track_of_.at({net, channel})]; }

    // a mirrored device has its base via at the other end of the base bar
    Nm base_x(const PlacedHbt& h) const {
        return h.mirrored ? g_.bar_b.x1 + g_.bar_b.x2 - g_.base_x() : g_.base_x();
    }
    std::pair<Nm, Nm> emitter_stub(const PlacedHbt& h) const {
        Nm gap = g_.cut / 2 + g_.m2_side + g_.s2_wide;
        if (h.mirrored) return {g_.pad_e.x1, base_x(h) - gap};
        return {base_x(h) + gap, g_.pad_e.x2};
    }

    void rows();
    void reached();
    void metal1_tracks();
    void hbt_terminals();
    void resistor_heads();
    void drops();
    void feedthroughs();
    void signal_pins();
    void corridors();
    void landings();
    void metal2_spacing();
    void solve();
    StagePlan draw();
    void report(const std::vector<Nm>& rows);

    z3::expr channel_low(int c, Nm space);
    z3::expr channel_high(int c, Nm space);
    double through_current(const std::string& net, int r);
    double track_current(const std::string& net, int c);
    int via_columns(const Track& t, Nm room, double amps, const std::string& what);
    z3::expr track_end(const Track& t, bool above);
    int stub(const std::string& net, int channel, Nm x1, Nm x2, z3::expr terminal_end, bool track_above,
             const std::string& what, double amps);
    void access_landing(const Access& access, Nm half);

    const StageJob& job_;
    const Geometry& g_;
    const Placement& placed_;
    z3::context& context_;
    std::map<std::string, RuleUse> uses_;
    const Rules& rules_;
    Model model_;
    Rows v_;
    std::vector<z3::expr> row_y_;

    std::map<std::string, std::set<int>> reach_, heavy_;
    std::vector<Track> tracks_;
    std::map<std::pair<std::string, int>, int> track_of_;
    std::vector<Piece> pieces_;
    std::vector<Landing> landings_;
    std::vector<int> c_columns_, head_columns_;
    struct Drop {
        std::string net;
        z3::expr x;
        int columns = 1;
    };
    std::vector<Drop> drops_;
    std::vector<Access> pins_, links_;
    int groups_ = 0;
    Plan plan_;
};

// the rows float inside the ring of the drive
void StageRouter::rows() {
    model_.fact("template.ring", v_.ring_low == num(job_.ring_low) && v_.ring_high == num(job_.ring_high));
    row_y_ = {v_.y0, v_.y1};
    plan_.cell = job_.name;
    plan_.width = placed_.width;
    plan_.height = g_.height;
}

// channels span from a row's collector bar to the next row's base via pad
z3::expr StageRouter::channel_low(int c, Nm space) {
    if (c == 0) return v_.ring_low + num(g_.ring + g_.s1_wide);
    return row_y_[c - 1] + num(g_.bar_c.y2 + space);
}

z3::expr StageRouter::channel_high(int c, Nm space) {
    if (c == channels - 1) return v_.ring_high - num(g_.s1_wide);
    return row_y_[c] + num(v_.base_pad_low - space);
}

// the channels each net reaches; a heavy channel holds a collector, emitter or
// resistor terminal, so the net's current flows through it
void StageRouter::reached() {
    for (auto& h : placed_.hbts) {
        if (h.def->c == "VEE" || h.def->b == "VEE" || h.def->e == "VEE")
            throw InputError(job_.name + ": " + h.def->name + " has a terminal on VEE, which only resistors reach");
        reach_[h.def->c].insert(h.row + 1);
        heavy_[h.def->c].insert(h.row + 1);
        if (h.def->b != "VBT") reach_[h.def->b].insert(h.row);
        reach_[h.def->e].insert(h.row);
        heavy_[h.def->e].insert(h.row);
    }
    for (auto& r : placed_.resistors) {
        int c = r.def->band == Band::Top ? channels - 1 : 0;
        for (auto& head : stubbed_heads(g_, r)) {
            reach_[head.net].insert(c);
            heavy_[head.net].insert(c);
        }
    }

    // GND of an HBT rises from the top channel to its rail, VBT of anything but
    // a tail's base drops from channel 0 to its track
    if (reach_.count("GND")) reach_["GND"].insert(channels - 1);
    if (reach_.count("VBT")) reach_["VBT"].insert(0);
}

double StageRouter::through_current(const std::string& net, int r) {
    bool below = false, above = false;
    for (int c : heavy_[net]) (c <= r ? below : above) = true;
    return below && above ? current(net) : 0.0;
}

double StageRouter::track_current(const std::string& net, int c) {
    if (heavy_[net].count(c) || through_current(net, c - 1) > 0 || through_current(net, c) > 0) return current(net);
    return 0.0;
}

// a track in every channel from a net's lowest to its highest, tracks of
// different nets in one channel apart in index or along the channel
void StageRouter::metal1_tracks() {
    for (auto& [net, channels_reached] : reach_) {
        int low = *channels_reached.begin(), high = *channels_reached.rbegin();
        for (int c = low; c <= high; ++c) {
            Track t{net, c, g_.tracks_for(track_current(net, c)), 1, model_.integer("t_" + net),
                    model_.grid("lo_" + net), model_.grid("hi_" + net)};
            t.wire = g_.wire_height(t.tracks);
            t.rows = t.tracks == 1 ? 1 : std::max(1, g_.fit(t.wire + 2 * (g_.m1_end / 2), g_.m1_end));
            t.reach = std::max(t.wire / 2, g_.array(t.rows) / 2 + g_.m1_end);
            track_of_[{net, c}] = static_cast<int>(tracks_.size());
            tracks_.push_back(t);
        }
    }

    const Nm W = placed_.width;
    Nm m1_area = std::llround(rules_.value("M1.d") * 1e6);
    for (auto& t : tracks_) {
        Nm space = t.tracks > 1 ? g_.s1_wide : g_.s1;
        std::string rule = t.tracks > 1 ? "M1.e" : "M1.b";
        model_.need(rule, centre(t) - num(t.reach) - channel_low(t.channel, space));
        model_.need(rule, channel_high(t.channel, space) - centre(t) - num(t.reach));
        model_.need("M1.d", (t.hi - t.lo) * static_cast<int>(t.wire) - num(m1_area));
        // a track's end runs beside a ring side strip for the height of its wire or via
        // pad, at most twice its reach
        bool wide_end = (g_.ring > g_.s1_wide_width || t.wire > g_.s1_wide_width) && 2 * t.reach > g_.s1_wide_run;
        Nm end_space = wide_end ? g_.s1_wide : g_.s1;
        std::string end_rule = wide_end ? "M1.e" : "M1.b";
        model_.need(end_rule, t.lo - num(g_.ring_metal_edge + end_space));
        model_.need(end_rule, num(W - g_.ring_metal_edge - end_space) - t.hi);
        model_.fact("layout", t.lo <= t.hi);
    }

    for (size_t a = 0; a < tracks_.size(); ++a)
        for (size_t b = a + 1; b < tracks_.size(); ++b) {
            auto &ta = tracks_[a], &tb = tracks_[b];
            if (ta.channel != tb.channel) continue;
            bool wide = ta.tracks > 1 || tb.tracks > 1;
            Nm space = wide ? g_.s1_wide : g_.s1;
            std::string rule = wide ? "M1.e" : "M1.b";
            int free = job_.def->apart.count({ta.net, tb.net}) ? 1 : 0;
            if (free) rule = "template.apart";
            z3::expr apart = ta.index + (ta.tracks + free) <= tb.index || tb.index + (tb.tracks + free) <= ta.index;
            z3::expr gap_ab = tb.lo - ta.hi - num(space), gap_ba = ta.lo - tb.hi - num(space);
            model_.fact(rule, apart || gap_ab >= 0 || gap_ba >= 0);
            model_.watch(rule, z3::ite(apart, num(1000000), z3::ite(gap_ab > gap_ba, gap_ab, gap_ba)));
        }
}

// The via_stack PCell puts its end enclosure along its longer side, along x
// when square. A square array is turned so that its ends face the track.
int StageRouter::via_columns(const Track& t, Nm room, double amps, const std::string& what) {
    int need = g_.vias_for(amps);
    int columns = (need + t.rows - 1) / t.rows;
    Nm enclosure = columns > t.rows ? g_.m2_end : g_.m2_side;
    if (g_.array(columns) + 2 * enclosure > room)
        throw InputError(job_.name + ": " + what + " is too narrow for " + std::to_string(columns) + " via columns");
    return columns;
}

z3::expr StageRouter::track_end(const Track& t, bool above) {
    Nm half = g_.array(t.rows) / 2 + g_.m2_end;
    return above ? centre(t) + num(half) : centre(t) - num(half);
}

// a stub of fixed x from a terminal end to a track; stubs of one net meeting
// one track where their x ranges overlap share one via array
int StageRouter::stub(const std::string& net, int channel, Nm x1, Nm x2, z3::expr terminal_end, bool track_above,
                      const std::string& what, double amps) {
    auto& t = track(net, channel);
    int columns = via_columns(t, x2 - x1, amps, what);
    Piece p{net, what, num(x1), num(x2), track_above ? terminal_end : track_end(t, false),
            track_above ? track_end(t, true) : terminal_end, true, x1, x2, x2 - x1 > 390, groups_++, amps};
    model_.fact("layout", p.y1 < p.y2);

    Nm grid = rules_.nm("grid");
    int index = track_of_.at({net, channel});
    for (auto& other : landings_) {
        if (other.track != index || !other.fixed) continue;
        Nm low = std::max(x1, other.x1), high = std::min(x2, other.x2);
        if (high <= low) continue;
        int shared = std::max(columns, other.columns);
        Nm enclosure = shared > t.rows ? g_.m2_end : g_.m2_side;
        if (g_.array(shared) + 2 * enclosure > high - low) continue;
        other.x = num((low + high) / 2 / grid * grid);
        other.columns = shared;
        other.x1 = low;
        other.x2 = high;
        other.amps = std::max(other.amps, amps);
        p.group = other.group;
        pieces_.push_back(p);
        return p.group;
    }
    pieces_.push_back(p);
    landings_.push_back({index, num((x1 + x2) / 2 / grid * grid), columns, x1, x2, true, p.group, amps});
    return p.group;
}

// collector up to the channel above its row, base and emitter down to the one below
void StageRouter::hbt_terminals() {
    const Nm half_cut = g_.cut / 2;
    Nm bar_c_mid = (g_.bar_c.y1 + g_.bar_c.y2) / 2, bar_b_mid = (g_.bar_b.y1 + g_.bar_b.y2) / 2;
    Nm c_mid_x = (g_.bar_c.x1 + g_.bar_c.x2) / 2;
    Nm base_top = bar_b_mid + half_cut + g_.m2_end;
    Nm margin = g_.pad_e.y1 - base_top - g_.s2;
    if (margin < 0) throw Unsat({"M2.b"});
    note_margin(uses_, "M2.b", margin, "track");

    for (auto& h : placed_.hbts) {
        z3::expr yr = row_y_[h.row];
        int need = g_.vias_for(current(h.def->c));
        int room = g_.fit(g_.bar_c.width(), g_.m1_end);
        if (need > room)
            throw InputError(job_.name + ": the collector bar of " + h.def->name + " holds " + std::to_string(room) +
                             " vias, needs " + std::to_string(need));
        c_columns_.push_back(need);
        Nm half = g_.array(need) / 2 + g_.m2_end;
        Nm cx = h.x + c_mid_x;
        stub(h.def->c, h.row + 1, cx - half, cx + half, yr + num(bar_c_mid - half_cut - g_.m2_side), true,
             h.def->name + ".C", current(h.def->c));

        Nm bx = h.x + base_x(h);
        if (h.def->b == "VBT") {
            Piece p{"VBT", h.def->name + ".B", num(bx - half_cut - g_.m2_side), num(bx + half_cut + g_.m2_side),
                    num(g_.vbt_y - half_cut - g_.m2_end), yr + num(base_top), true, bx - half_cut - g_.m2_side,
                    bx + half_cut + g_.m2_side, false, groups_++};
            model_.fact("template.vbt_track", p.y1 + num(2 * g_.cut) <= p.y2);
            pieces_.push_back(p);
        } else {
            stub(h.def->b, h.row, bx - half_cut - g_.m2_side, bx + half_cut + g_.m2_side, yr + num(base_top), false,
                 h.def->name + ".B", 0.0);
        }
        auto [e1, e2] = emitter_stub(h);
        int emitter = stub(h.def->e, h.row, h.x + e1, h.x + e2, yr + num(g_.pad_e.y1 + g_.w2), false,
                           h.def->name + ".E", current(h.def->e));
        pieces_.push_back({h.def->e, h.def->name + ".E.pad", num(h.x + g_.pad_e.x1), num(h.x + g_.pad_e.x2),
                           yr + num(g_.pad_e.y1), yr + num(g_.pad_e.y2), true, h.x + g_.pad_e.x1, h.x + g_.pad_e.x2,
                           true, emitter});
    }
}

// resistor heads up or down to the channel next to the ring
void StageRouter::resistor_heads() {
    const Nm half_cut = g_.cut / 2;
    for (size_t j = 0; j < placed_.resistors.size(); ++j) {
        auto& r = placed_.resistors[j];
        bool top_band = r.def->band == Band::Top;
        if (r.def->lie == Lie::Free) {
            // a column of cuts along the head, and a stub at least as wide as the head
            double amps = r.def->current * job_.drive.itail_ma;
            int need = g_.vias_for(amps);
            int room = g_.fit(r.w - 2 * g_.res_inset, g_.m1_end);
            if (need > room)
                throw InputError(job_.name + ": " + r.def->name + " head holds " + std::to_string(room) +
                                 " vias, needs " + std::to_string(need) + " (widen it)");
            head_columns_.push_back(need);
            Nm pad = g_.array(need) / 2 + g_.m2_end;
            for (auto& head : stubbed_heads(g_, r)) {
                Nm cx = r.x + head.x, half = head_stub_half(g_, amps, track(head.net, top_band ? channels - 1 : 0).rows);
                std::string what = r.def->name + "." + head.net;
                if (top_band)
                    stub(head.net, channels - 1, cx - half, cx + half, v_.res_y[j] + num(r.w / 2 + pad), false, what,
                         amps);
                else
                    stub(head.net, 0, cx - half, cx + half, v_.res_y[j] + num(r.w / 2 - pad), true, what, amps);
            }
            continue;
        }
        std::string net = top_band ? r.def->bottom : r.def->top;
        int need = g_.vias_for(current(net));
        int room = g_.fit(r.w - 2 * g_.res_inset, g_.m1_end);
        if (need > room)
            throw InputError(job_.name + ": " + r.def->name + " head holds " + std::to_string(room) + " vias, needs " +
                             std::to_string(need) + " (widen it)");
        head_columns_.push_back(need);
        Nm half = g_.array(need) / 2 + g_.m2_end;
        Nm cx = r.x + r.w / 2;
        Nm head_mid = (g_.res_metal_in + g_.res_metal_out) / 2;
        if (top_band)
            stub(net, channels - 1, cx - half, cx + half, v_.res_y[j] - num(head_mid - half_cut - g_.m2_side), false,
                 r.def->name + ".head", current(net));
        else
            stub(net, 0, cx - half, cx + half, v_.res_y[j] + num(r.l + head_mid - half_cut - g_.m2_side), true,
                 r.def->name + ".head", current(net));
    }
}

// GND from its track in the top channel up to the rail, and VBT from its
// track in channel 0 down to the Metal3 track, each on a routing column
void StageRouter::drops() {
    const Nm half_cut = g_.cut / 2, W = placed_.width, H = g_.height;
    for (auto& net : {std::string("GND"), std::string("VBT")}) {
        if (!reach_.count(net)) continue;
        bool up = net == "GND";
        int channel = up ? channels - 1 : 0;
        auto& t = track(net, channel);
        double amps = up ? current(net) : job_.def->vbt_out * job_.drive.itail_ma;
        int columns = (g_.vias_for(amps) + t.rows - 1) / t.rows;
        Nm width = std::max({g_.w2, to_nm(amps / rules_.value("JMAXM2")),
                             g_.array(columns) + 2 * (columns > t.rows ? g_.m2_end : g_.m2_side)});
        width = (width + 9) / 10 * 10;
        z3::expr x = column_x(model_.integer("drop_" + net));
        model_.edge(g_, x - num(width / 2 + g_.edge));
        model_.edge(g_, num(W - g_.edge - width / 2) - x);
        z3::expr low = up ? track_end(t, false) : num(g_.vbt_y - half_cut - g_.m2_end);
        z3::expr high = up ? num(H - g_.rail / 2 + g_.array(t.rows) / 2 + g_.m2_end) : track_end(t, true);
        pieces_.push_back({net, net + ".drop", x - num(width / 2), x + num(width / 2), low, high, false, 0, 0,
                           width > 390, groups_++, amps});
        landings_.push_back({track_of_.at({net, channel}), x, columns, 0, 0, false, -1, amps});
        drops_.push_back({net, x, columns});
    }
}

// feedthroughs across HBT rows, in the gaps between HBTs
void StageRouter::feedthroughs() {
    const Nm half_cut = g_.cut / 2, W = placed_.width;
    Nm c_mid_x = (g_.bar_c.x1 + g_.bar_c.x2) / 2;
    auto hbt_metal2 = [&](size_t i) {
        auto& h = placed_.hbts[i];
        Nm c_half = g_.array(c_columns_[i]) / 2 + g_.m2_end;
        return std::pair{h.x + std::min({base_x(h) - half_cut - g_.m2_side, g_.pad_e.x1, c_mid_x - c_half}),
                         h.x + std::max({base_x(h) + half_cut + g_.m2_side, g_.pad_e.x2, c_mid_x + c_half})};
    };
    for (auto& [net, channels_reached] : reach_) {
        int low = *channels_reached.begin(), high = *channels_reached.rbegin();
        for (int r = low; r < high; ++r) {
            auto& below = track(net, r);
            double amps = through_current(net, r);
            Nm width = std::max(g_.w2, to_nm(amps / rules_.value("JMAXM2")));
            int columns = (g_.vias_for(amps) + below.rows - 1) / below.rows;
            width = std::max(width, g_.array(columns) + 2 * (columns > below.rows ? g_.m2_end : g_.m2_side));
            width = (width + 9) / 10 * 10;
            z3::expr x = column_x(model_.integer("through_" + net));
            model_.edge(g_, x - num(width / 2 + g_.edge));
            model_.edge(g_, num(W - g_.edge - width / 2) - x);
            for (size_t i = 0; i < placed_.hbts.size(); ++i) {
                if (placed_.hbts[i].row != r) continue;
                auto [left, right] = hbt_metal2(i);
                model_.either("M2.e", {num(left - g_.s2_wide - width / 2) - x, x - num(right + g_.s2_wide + width / 2)});
            }
            auto& above = track(net, r + 1);
            pieces_.push_back({net, net + ".through" + std::to_string(r), x - num(width / 2), x + num(width / 2),
                               track_end(below, false), track_end(above, true), false, 0, 0, width > 390, groups_++,
                               amps});
            landings_.push_back({track_of_.at({net, r}), x, columns, 0, 0, false, -1, amps});
            landings_.push_back({track_of_.at({net, r + 1}), x, columns, 0, 0, false, -1, amps});
        }
    }
}

// a pin's or corridor's via array on its net's track, clear of the net's other arrays there
void StageRouter::access_landing(const Access& access, Nm half) {
    z3::expr x = column_x(access.column);
    for (auto& landing : landings_) {
        auto& t = tracks_[landing.track];
        if (t.net != access.net) continue;
        Nm reach = g_.array(landing.columns) / 2 + half + g_.m1_end + g_.s1;
        model_.fact("M1.b", z3::implies(access.channel == t.channel,
                                        landing.x - x >= num(reach) || x - landing.x >= num(reach)));
    }
}

// signal pins: a Metal2 piece on a routing column across two free Metal3
// tracks, off the VBT track
void StageRouter::signal_pins() {
    const Nm half_cut = g_.cut / 2, W = placed_.width, pitch1 = g_.m1_pitch;
    for (auto& net : job_.pins) {
        if (!reach_.count(net)) throw InputError(job_.name + ": pin " + net + " has no terminal");
        Access pin{net, model_.integer("pin_" + net), model_.integer("pin_channel_" + net),
                   model_.grid("pin_low_" + net), model_.grid("pin_high_" + net), model_.integer("pin_cross_" + net),
                   g_.w2};
        int low = *reach_[net].begin(), high = *reach_[net].rbegin();
        model_.fact("layout", pin.channel >= low && pin.channel <= high);
        z3::expr x = column_x(pin.column);
        Nm half = g_.w2 / 2;
        model_.edge(g_, x - num(half + g_.edge));
        model_.edge(g_, num(W - g_.edge - half) - x);
        Nm via_half = half_cut + g_.m2_end;
        model_.fact("template.pin", pin.low + num(via_half) <= pin.cross * static_cast<int>(pitch1));
        model_.fact("template.pin", (pin.cross + 1) * static_cast<int>(pitch1) + num(via_half) <= pin.high);
        z3::expr vbt = num(g_.vbt_y / pitch1);
        model_.fact("template.vbt_track", pin.cross != vbt && pin.cross + 1 != vbt);
        for (int c = low; c <= high; ++c) {
            auto& t = track(net, c);
            z3::expr here = pin.channel == c;
            model_.fact("layout", z3::implies(here, pin.low >= channel_low(c, g_.s1) && pin.high <= channel_high(c, g_.s1)));
            Nm array_half = g_.array(t.rows) / 2 + g_.m2_end;
            model_.fact("layout", z3::implies(here, pin.low <= centre(t) - num(array_half) &&
                                                        pin.high >= centre(t) + num(array_half)));
            model_.fact("layout", z3::implies(here, t.lo <= x - num(half_cut + g_.m1_side) &&
                                                        t.hi >= x + num(half_cut + g_.m1_side)));
        }
        pieces_.push_back({net, net + ".pin", x - num(half), x + num(half), pin.low, pin.high, false, 0, 0, false,
                           groups_++});
        pins_.push_back(pin);
    }
}

// corridors: a Metal2 piece across the ring's inside on a routing column,
// landing on the role's track in one channel, for a Metal3 track between stages
void StageRouter::corridors() {
    const Nm W = placed_.width;
    const double itail = job_.drive.itail_ma;
    Nm low_y = job_.ring_low + g_.ring, high_y = job_.ring_high;
    for (auto& net : job_.links) {
        if (!reach_.count(net)) throw InputError(job_.name + ": link " + net + " has no terminal");
        double amps = job_.link_current.at(net) * itail;
        int low = *reach_[net].begin(), high = *reach_[net].rbegin();
        int rows = channels * 100;
        for (int c = low; c <= high; ++c) rows = std::min(rows, track(net, c).rows);
        int columns = (g_.vias_for(amps) + rows - 1) / rows;
        Nm width = std::max({g_.w2, to_nm(amps / rules_.value("JMAXM2")),
                             g_.array(columns) + 2 * (columns > rows ? g_.m2_end : g_.m2_side)});
        width = (width + 9) / 10 * 10;
        Access link{net, model_.integer("link_" + net), model_.integer("link_channel_" + net), num(0), num(0), num(0),
                    width, columns, amps};
        model_.fact("layout", link.channel >= low && link.channel <= high);
        z3::expr x = column_x(link.column);
        model_.edge(g_, x - num(width / 2 + g_.edge));
        model_.edge(g_, num(W - g_.edge - width / 2) - x);
        Nm pad = g_.array(columns) / 2 + g_.m1_end;
        for (int c = low; c <= high; ++c) {
            auto& t = track(net, c);
            model_.fact("layout", z3::implies(link.channel == c, t.lo <= x - num(pad) && t.hi >= x + num(pad)));
        }
        pieces_.push_back({net, net + ".link", x - num(width / 2), x + num(width / 2), num(low_y), num(high_y), false,
                           0, 0, width > 390, groups_++, amps});
        links_.push_back(link);
    }
}

// landings widen their tracks and keep their via pads apart on one track
void StageRouter::landings() {
    for (auto& landing : landings_) {
        auto& t = tracks_[landing.track];
        Nm half = g_.array(landing.columns) / 2 + g_.m1_end;
        model_.fact("layout", t.lo <= landing.x - num(half) && t.hi >= landing.x + num(half));
    }
    for (size_t a = 0; a < landings_.size(); ++a)
        for (size_t b = a + 1; b < landings_.size(); ++b) {
            if (landings_[a].track != landings_[b].track) continue;
            Nm reach = g_.array(landings_[a].columns) / 2 + g_.array(landings_[b].columns) / 2 + 2 * g_.m1_end + g_.s1;
            model_.either("M1.b",
                          {landings_[b].x - landings_[a].x - num(reach), landings_[a].x - landings_[b].x - num(reach)});
        }
    for (auto& pin : pins_) access_landing(pin, g_.cut / 2 + g_.m1_end);
    for (auto& link : links_) {
        Nm half = g_.array(link.columns) / 2 + g_.m1_end;
        access_landing(link, half);
        for (auto& pin : pins_) {
            if (pin.net != link.net) continue;
            Nm reach = half + g_.cut / 2 + g_.m1_end + g_.s1;
            z3::expr pin_x = column_x(pin.column), x = column_x(link.column);
            model_.fact("M1.b", z3::implies(pin.channel == link.channel,
                                            pin_x - x >= num(reach) || x - pin_x >= num(reach)));
        }
    }
}

// Metal2 area, and pieces of different groups apart in x or in y. M2.e applies
// to a wide piece with a parallel run over 1 um. Side by side the run is along
// y. End to end it is the overlap in x, which is known only when both pieces
// have a fixed x.
void StageRouter::metal2_spacing() {
    Nm m2_area = std::llround(rules_.value("M2.d") * 1e6);
    for (auto& p : pieces_) {
        Nm width = p.fixed_x ? p.fx2 - p.fx1 : g_.w2;
        model_.need("M2.d", (p.y2 - p.y1) * static_cast<int>(width) - num(m2_area));
    }
    Nm run = 1000;
    for (size_t a = 0; a < pieces_.size(); ++a)
        for (size_t b = a + 1; b < pieces_.size(); ++b) {
            auto &pa = pieces_[a], &pb = pieces_[b];
            if (pa.group == pb.group) continue;
            bool wide = pa.wide || pb.wide;
            Nm side = wide ? g_.s2_wide : g_.s2;
            // a corridor runs across both rows: one of a same-polarity storage
            // net keeps a free column from the other's pieces
            bool corridor = pa.what == pa.net + ".link" || pb.what == pb.net + ".link";
            if (corridor && job_.def->apart.count({pa.net, pb.net})) side += g_.m2_pitch;
            if (pa.fixed_x && pb.fixed_x && (pa.fx2 + side <= pb.fx1 || pb.fx2 + side <= pa.fx1)) continue;
            bool both_fixed = pa.fixed_x && pb.fixed_x;
            Nm overlap = both_fixed ? std::min(pa.fx2, pb.fx2) - std::max(pa.fx1, pb.fx1) : run + 1;
            Nm end = wide && overlap > run ? g_.s2_wide : g_.s2;
            model_.either(wide ? "M2.e" : "M2.b", {pb.x1 - pa.x2 - num(side), pa.x1 - pb.x2 - num(side),
                                                   pb.y1 - pa.y2 - num(end), pa.y1 - pb.y2 - num(end)});
        }
}

// shortest tracks and pins
void StageRouter::solve() {
    z3::expr objective = context_.int_val(0);
    for (auto& t : tracks_) objective = objective + (t.hi - t.lo) * t.tracks;
    for (auto& pin : pins_) objective = objective + (pin.high - pin.low);
    model_.solve({objective}, track_steps);
    model_.report(uses_, "track");
}

StagePlan StageRouter::draw() {
    const Nm W = placed_.width, H = g_.height;
    Model& m = model_;
    Nm low_ring = m.value(v_.ring_low), high_ring = m.value(v_.ring_high);
    std::vector<Nm> rows = {m.value(v_.y0), m.value(v_.y1)};
    auto shape = [&](const std::string& layer, const std::string& net, Box box, bool pin = false) {
        plan_.shapes.push_back({layer, net, box, pin});
    };
    auto via_stack = [&](const std::string& name, const std::string& bottom, const std::string& top, Nm x, Nm y,
                         int across, int up, bool turned) {
        plan_.instances.push_back(via_instance(g_, name, bottom, top, x, y, across, up, turned));
    };

    // guard ring, open to the VEE rail at both sides
    Nm ring_x1 = g_.ring_in, ring_x2 = W - g_.ring_in;
    auto ring = [&](const std::string& name, Nm x1, Nm y1, Nm x2, Nm y2) {
        plan_.instances.push_back(
            {name, "ptap1", {{"w", um_text(x2 - x1)}, {"l", um_text(y2 - y1)}}, x1, y1, 0, {}, (x2 - x1) / 2});
    };
    for (Box strip : {Box{ring_x1, low_ring, ring_x2, low_ring + g_.ring},
                      Box{ring_x1, high_ring, ring_x2, high_ring + g_.ring},
                      Box{ring_x1, low_ring, ring_x1 + g_.ring, high_ring + g_.ring},
                      Box{ring_x2 - g_.ring, low_ring, ring_x2, high_ring + g_.ring}})
        shape("pSD", "VEE",
              {strip.x1 - g_.ring_psd, strip.y1 - g_.ring_psd, strip.x2 + g_.ring_psd, strip.y2 + g_.ring_psd});
    ring("ring_low", ring_x1, low_ring, ring_x2, low_ring + g_.ring);
    ring("ring_high", ring_x1, high_ring, ring_x2, high_ring + g_.ring);
    ring("ring_left", ring_x1, low_ring + g_.ring, ring_x1 + g_.ring, high_ring);
    ring("ring_right", ring_x2 - g_.ring, low_ring + g_.ring, ring_x2, high_ring);
    shape("Metal1", "VEE", {ring_x1, low_ring, ring_x2, low_ring + g_.ring});
    shape("Metal1", "VEE", {ring_x1, high_ring, ring_x2, high_ring + g_.ring});
    shape("Metal1", "VEE", {ring_x1, 0, ring_x1 + g_.ring, high_ring + g_.ring});
    shape("Metal1", "VEE", {ring_x2 - g_.ring, 0, ring_x2, high_ring + g_.ring});

    // devices
    Nm bar_c_mid = (g_.bar_c.y1 + g_.bar_c.y2) / 2, bar_b_mid = (g_.bar_b.y1 + g_.bar_b.y2) / 2;
    Nm c_mid_x = (g_.bar_c.x1 + g_.bar_c.x2) / 2;
    for (size_t i = 0; i < placed_.hbts.size(); ++i) {
        auto& h = placed_.hbts[i];
        Nm yr = rows[h.row];
        Instance q{h.def->name, "npn13G2", {{"Nx", std::to_string(g_.nx)}}, h.x, yr, 0, {},
                   (g_.tie_psd.x1 + g_.tie_psd.x2) / 2};
        q.metal.push_back({"Metal1", g_.bar_c.moved(h.x, yr)});
        q.metal.push_back({"Metal1", g_.bar_b.moved(h.x, yr)});
        for (auto& strip : g_.strips_e) q.metal.push_back({"Metal1", strip.moved(h.x, yr)});
        q.metal.push_back({"Metal2", g_.pad_e.moved(h.x, yr)});
        plan_.instances.push_back(q);
        via_stack(h.def->name + ".C", "Metal1", "Metal2", h.x + c_mid_x, yr + bar_c_mid, c_columns_[i], 1, false);
        via_stack(h.def->name + ".B", "Metal1", "Metal2", h.x + base_x(h), yr + bar_b_mid, 1, 1, true);
        if (h.def->b == "VBT") via_stack("VBT", "Metal2", "Metal3", h.x + base_x(h), g_.vbt_y, 1, 1, true);
    }
    for (size_t j = 0; j < placed_.resistors.size(); ++j) {
        auto& r = placed_.resistors[j];
        Nm y = m.value(v_.res_y[j]);
        if (r.def->lie == Lie::Free) {
            // turned by 270 degrees: the body runs from x to x + l, its lower edge at y
            Instance res{r.def->name, "rppd", {{"w", um_text(r.w)}, {"l", um_text(r.l)}, {"b", "0"}}, r.x, y + r.w, 270,
                         {}, r.l / 2};
            Box left_head{r.x - g_.res_metal_out, y + g_.res_inset, r.x - g_.res_metal_in, y + r.w - g_.res_inset};
            Box right_head{r.x + r.l + g_.res_metal_in, y + g_.res_inset, r.x + r.l + g_.res_metal_out,
                           y + r.w - g_.res_inset};
            res.metal = {{"Metal1", left_head}, {"Metal1", right_head}};
            plan_.instances.push_back(res);
            bool top_band = r.def->band == Band::Top;
            for (auto [net, head] : {std::pair{r.def->bottom, left_head}, std::pair{r.def->top, right_head}}) {
                if (top_band && net == "GND") shape("Metal1", "GND", {head.x1, head.y1, head.x2, H - g_.rail / 2});
                if (!top_band && net == "VEE") shape("Metal1", "VEE", {head.x1, g_.rail / 2, head.x2, head.y2});
            }
            for (auto& head : stubbed_heads(g_, r))
                via_stack(r.def->name + "." + head.net, "Metal1", "Metal2", r.x + head.x, y + r.w / 2, 1,
                          head_columns_[j], false);
            continue;
        }
        Instance res{r.def->name, "rppd", {{"w", um_text(r.w)}, {"l", um_text(r.l)}, {"b", "0"}}, r.x, y, 0, {}, r.w / 2};
        Box low_head{r.x + g_.res_inset, y - g_.res_metal_out, r.x + r.w - g_.res_inset, y - g_.res_metal_in};
        Box high_head{r.x + g_.res_inset, y + r.l + g_.res_metal_in, r.x + r.w - g_.res_inset, y + r.l + g_.res_metal_out};
        res.metal = {{"Metal1", low_head}, {"Metal1", high_head}};
        plan_.instances.push_back(res);
        Nm cx = r.x + r.w / 2, head_mid = (g_.res_metal_in + g_.res_metal_out) / 2;
        if (r.def->band == Band::Top) {
            via_stack(r.def->name + ".head", "Metal1", "Metal2", cx, y - head_mid, head_columns_[j], 1, false);
            shape("Metal1", "GND", {high_head.x1, high_head.y1, high_head.x2, H - g_.rail / 2});
        } else {
            via_stack(r.def->name + ".head", "Metal1", "Metal2", cx, y + r.l + head_mid, head_columns_[j], 1, false);
            shape("Metal1", "VEE", {low_head.x1, g_.rail / 2, low_head.x2, low_head.y2});
        }
    }

    // tracks, pieces and their vias; corridors are drawn with the Metal3
    // track they reach
    for (auto& t : tracks_) {
        Nm yc = m.value(centre(t));
        shape("Metal1", t.net, {m.value(t.lo), yc - t.wire / 2, m.value(t.hi), yc + t.wire / 2});
    }
    int count = 0;
    for (auto& landing : landings_) {
        auto& t = tracks_[landing.track];
        via_stack(t.net + ".v" + std::to_string(count++), "Metal1", "Metal2", m.value(landing.x), m.value(centre(t)),
                  landing.columns, t.rows, landing.columns == t.rows);
    }
    for (auto& drop : drops_) {
        Nm x = m.value(drop.x);
        if (drop.net == "GND") {
            auto& t = track("GND", channels - 1);
            via_stack("GND.rail", "Metal1", "Metal2", x, H - g_.rail / 2, drop.columns, t.rows, drop.columns == t.rows);
        } else {
            via_stack("VBT", "Metal2", "Metal3", x, g_.vbt_y, drop.columns, 1, drop.columns == 1);
        }
    }
    for (auto& p : pieces_) {
        bool pad = p.what.size() > 4 && p.what.substr(p.what.size() - 4) == ".pad";
        if (pad || p.what == p.net + ".link") continue;
        Box box{m.value(p.x1), m.value(p.y1), m.value(p.x2), m.value(p.y2)};
        bool is_pin = p.what == p.net + ".pin";
        shape("Metal2", p.net, box, is_pin);
        if (is_pin) plan_.labels.push_back({"Metal2", p.net, (box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2});
    }

    StagePlan stage;
    for (auto& pin : pins_) {
        auto& t = track(pin.net, static_cast<int>(m.value(pin.channel)));
        Nm x = m.value(column_x(pin.column));
        via_stack(pin.net + ".pin", "Metal1", "Metal2", x, m.value(centre(t)), 1, t.rows, t.rows == 1);
        stage.pins.push_back({pin.net, x, static_cast<int>(m.value(pin.cross))});
    }
    for (auto& link : links_) {
        auto& t = track(link.net, static_cast<int>(m.value(link.channel)));
        Nm x = m.value(column_x(link.column)), y = m.value(centre(t));
        bool turned = link.columns == t.rows;
        via_stack(link.net + ".link", "Metal1", "Metal2", x, y, link.columns, t.rows, turned);
        Nm half = g_.array(t.rows) / 2 + (turned ? g_.m2_end : g_.m2_side);
        stage.corridors.push_back({link.net, x, link.width, y, half, link.amps});
    }

    report(rows);
    plan_.uses = uses_;
    plan_.figures["rows"] = fmt_um(rows[0]) + " " + fmt_um(rows[1]);
    plan_.figures["ring"] = fmt_um(low_ring) + " " + fmt_um(high_ring);
    plan_.figures["columns"] = std::to_string(placed_.columns);
    stage.plan = plan_;
    return stage;
}

// fixed rows of the drawing and current limits, current margins in uA
void StageRouter::report(const std::vector<Nm>&) {
    auto fixed = [&](const std::string& rule, Nm margin) { note_margin(uses_, rule, margin, "drawn"); };
    bool narrow = false;
    for (auto& t : tracks_) narrow = narrow || t.tracks == 1;
    if (narrow) fixed("M1.a", 0);
    fixed("M2.a", 0);
    fixed("npnG2.c", 0);
    fixed("M3.a", 0);
    fixed("V1.a", 0);
    fixed("V2.a", 0);
    fixed("V1.b", g_.cut_pitch - g_.cut - rules_.nm("V1.b"));
    fixed("V1.c", g_.m1_side - rules_.nm("V1.c"));
    fixed("V1.c1", g_.m1_end - rules_.nm("V1.c1"));
    fixed("M2.c", g_.m2_side - rules_.nm("M2.c"));
    fixed("M2.c1", g_.m2_end - rules_.nm("M2.c1"));
    for (auto& r : placed_.resistors) fixed("Rppd.a", r.w - rules_.nm("Rppd.a"));

    auto micro = [](double milliamps) { return static_cast<Nm>(std::llround(milliamps * 1000.0)); };
    const double itail = job_.drive.itail_ma;
    for (auto& t : tracks_) {
        double amps = track_current(t.net, t.channel);
        if (t.tracks == 1) fixed("IMAXM1", micro(rules_.value("IMAXM1") - amps));
        else fixed("JMAXM1", micro(rules_.value("JMAXM1") * to_um(t.wire) - amps));
    }
    for (auto& landing : landings_) {
        auto& t = tracks_[landing.track];
        fixed("JMAXVIA1", micro(landing.columns * t.rows * rules_.value("JMAXVIA1") - landing.amps));
    }
    for (auto& p : pieces_) {
        if (p.amps <= 0) continue;
        Nm width = p.fixed_x ? p.fx2 - p.fx1 : model_.value(p.x2) - model_.value(p.x1);
        if (width <= 300) fixed("IMAXM2", micro(rules_.value("IMAXM2") - p.amps));
        else fixed("JMAXM2", micro(rules_.value("JMAXM2") * to_um(width) - p.amps));
    }
    double hbt_current = 0;
    for (auto& h : placed_.hbts) hbt_current = std::max(hbt_current, current(h.def->e));
    fixed("ICMAX", micro(rules_.value("ICMAX") - hbt_current / g_.nx));
    for (auto& r : placed_.resistors)
        fixed("IMRPPD", micro(rules_.value("IMRPPD") * to_um(r.w) - itail * r.def->current));
}

}  // namespace

StagePlan route(const StageJob& job, const Geometry& g, const Placement& placement, z3::context& context,
                std::map<std::string, RuleUse> uses) {
    return StageRouter(job, g, placement, context, std::move(uses)).run();
}

}  // namespace gleam
