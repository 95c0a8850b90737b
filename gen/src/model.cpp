#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cmath>
#include <cstdlib>

#include "plan.hpp"

namespace gleam {

namespace {

Nm ceil_to(Nm value, Nm step) { return (value + step - 1) / step * step; }

}  // namespace

Geometry Geometry::make(const Rules& rules, const Pcells& pcells, const Library& library, int nx) {
    Geometry g;
    g.rules = &rules;
    g.nx = nx;
    const Template& tile = library.tile;
    g.m1_pitch = tile.metal1_pitch;
    g.m2_pitch = tile.metal2_pitch;
    g.height = tile.tile_tracks * tile.metal1_pitch;
    g.rail = tile.rail_width;
    g.ring = tile.ring_width;
    g.vbt_y = tile.vbt_track * tile.metal1_pitch;

    g.trans = pcells.hbt_box(nx, "trans", "TRANS");
    g.tie_psd = pcells.hbt_box(nx, "tie", "pSD");
    g.tie_activ = pcells.hbt_box(nx, "tie", "Activ");
    g.tie_hole = pcells.hbt_box(nx, "hole", "Activ");
    g.contact_c = pcells.hbt_box(nx, "C", "Activ");
    g.bar_c = pcells.hbt_box(nx, "C", "Metal1");
    g.bar_b = pcells.hbt_box(nx, "B", "Metal1");
    g.pad_e = pcells.hbt_box(nx, "E", "Metal2");
    for (auto& shape : pcells.hbt(nx))
        if (shape.role == "E" && shape.layer == "Metal1") g.strips_e.push_back(shape.box);

    g.cut = pcells.constant("via_stack", "cut");
    g.cut_pitch = pcells.constant("via_stack", "pitch");
    g.m1_end = pcells.constant("via_stack", "metal1_end");
    g.m1_side = pcells.constant("via_stack", "metal1_side");
    g.m2_end = pcells.constant("via_stack", "metal2_end");
    g.m2_side = pcells.constant("via_stack", "metal2_side");
    g.res_head = pcells.constant("rppd", "head");
    g.res_metal_in = pcells.constant("rppd", "metal_in");
    g.res_metal_out = pcells.constant("rppd", "metal_out");
    g.res_inset = pcells.constant("rppd", "metal_inset");
    g.res_implant = pcells.constant("rppd", "implant");
    g.res_salblock = pcells.constant("rppd", "salblock");
    g.tap_cont_inset = pcells.constant("ptap1", "cont_inset");

    // the kit's via_stack is drawn as it is: a rule it cannot meet has no solution
    if (g.cut != rules.nm("V1.a")) throw Unsat({"V1.a"});
    if (g.cut != rules.nm("V2.a")) throw Unsat({"V2.a"});
    if (g.cut_pitch - g.cut < rules.nm("V1.b")) throw Unsat({"V1.b"});
    if (g.m1_side < rules.nm("V1.c")) throw Unsat({"V1.c"});
    if (g.m1_end < rules.nm("V1.c1")) throw Unsat({"V1.c1"});
    if (g.m2_side < rules.nm("M2.c")) throw Unsat({"M2.c"});
    if (g.m2_end < rules.nm("M2.c1")) throw Unsat({"M2.c1"});
    if (g.cut_pitch - g.cut < rules.nm("V2.b")) throw Unsat({"V2.b"});
    if (g.m2_side < rules.nm("V2.c") || g.m2_side < rules.nm("M3.c")) throw Unsat({"V2.c", "M3.c"});
    if (g.m2_end < rules.nm("V2.c1") || g.m2_end < rules.nm("M3.c1")) throw Unsat({"V2.c1", "M3.c1"});

    g.s1 = rules.nm("M1.b");
    g.s1_wide = rules.nm("M1.e");
    g.s1_wide_width = rules.nm("M1.e.width");
    g.s1_wide_run = rules.nm("M1.e.run");
    g.s2 = rules.nm("M2.b");
    g.s2_wide = rules.nm("M2.e");
    g.w1 = rules.nm("M1.a");
    g.w2 = rules.nm("M2.a");
    g.w3 = rules.nm("M3.a");
    g.s3 = rules.nm("M3.b");
    g.s3_wide = rules.nm("M3.e");
    if (g.m1_pitch - g.w3 < g.s3) throw Unsat({"M3.a", "M3.b", "template.metal1_pitch"});

    // neighbouring tracks: a narrow wire beside a via pad, and beside a wide wire
    Nm pad_half = g.cut / 2 + g.m1_end;
    if (g.m1_pitch - pad_half - g.w1 / 2 < g.s1) throw Unsat({"M1.a", "M1.b", "template.metal1_pitch"});
    if (g.m1_pitch - g.w1 < g.s1_wide) throw Unsat({"M1.a", "M1.e", "template.metal1_pitch"});

    // neighbours share their substrate ties (npnG2.f), each tie kept out of the
    // other HBT's TRANS; ties merge where their Activ strips overlap
    g.hbt_pitch_x = g.trans.x2 - g.tie_psd.x1 + rules.nm("TRANS.strict");
    g.row_pitch_shared = g.trans.y2 - g.tie_psd.y1 + rules.nm("TRANS.strict");
    g.row_pitch_merge = g.tie_activ.y2 - g.tie_activ.y1;
    g.row_pitch_overlap = g.tie_hole.y2 - g.tie_hole.y1;
    g.row_pitch_apart = g.row_pitch_merge + rules.nm("Act.b");

    Nm widest = 0;
    for (auto& rule : rules.rows())
        if (rule.kind == "space" && to_nm(rule.value) > widest) {
            widest = to_nm(rule.value);
            g.edge_rule = rule.name;
        }
    Nm grid = rules.nm("grid");
    g.edge = ceil_to((widest + 1) / 2, grid);
    g.ring_psd = rules.nm("npnG2.c");
    g.ring_in = g.ring_psd;
    g.ring_metal_edge = g.ring_in + g.ring;
    return g;
}

int Geometry::tracks_for(double current_ma) const {
    if (current_ma <= rules->value("IMAXM1")) return 1;
    Nm need = to_nm(current_ma / rules->value("JMAXM1"));
    int tracks = 1;
    while (wire_height(tracks) < need) ++tracks;
    return tracks;
}

int Geometry::vias_for(double current_ma, const std::string& rule) const {
    return std::max(1, static_cast<int>(std::ceil(current_ma / rules->value(rule) - 1e-9)));
}

int Geometry::fit(Nm room, Nm enclosure) const {
    Nm usable = room - 2 * enclosure;
    if (usable < cut) return 0;
    return static_cast<int>((usable - cut) / cut_pitch) + 1;
}

Model::Model(z3::context& context, unsigned budget)
    : context_(context), solver_(context), best_(context), budget_(budget) {
    z3::params params(context);
    params.set("rlimit", budget);
    params.set("random_seed", 1u);
    solver_.set(params);
}

z3::expr Model::integer(const std::string& name) {
    return context_.int_const((name + "#" + std::to_string(counter_++)).c_str());
}

z3::expr Model::grid(const std::string& name) { return integer(name) * 5; }

z3::expr Model::tracker(const std::string& rule) {
    auto found = tracks_.find(rule);
    if (found != tracks_.end()) return found->second;
    auto literal = context_.bool_const(rule.c_str());
    tracks_.emplace(rule, literal);
    return literal;
}

z3::expr_vector Model::assumptions() {
    z3::expr_vector all(context_);
    for (auto& [rule, literal] : tracks_) all.push_back(literal);
    return all;
}

void Model::need(const std::string& rule, const z3::expr& margin) {
    solver_.add(z3::implies(tracker(rule), margin >= 0));
    margins_.emplace_back(rule, margin);
}

void Model::edge(const Geometry& g, const z3::expr& margin) {
    solver_.add(z3::implies(tracker("template.edge") && tracker(g.edge_rule), margin >= 0));
    margins_.emplace_back("template.edge", margin);
}

void Model::either(const std::string& rule, const std::vector<z3::expr>& margins) {
    z3::expr_vector options(context_);
    for (auto& margin : margins) options.push_back(margin >= 0);
    solver_.add(z3::implies(tracker(rule), z3::mk_or(options)));
    z3::expr largest = margins.front();
    for (size_t i = 1; i < margins.size(); ++i) largest = z3::ite(margins[i] > largest, margins[i], largest);
    margins_.emplace_back(rule, largest);
}

void Model::watch(const std::string& rule, const z3::expr& margin) { margins_.emplace_back(rule, margin); }

void Model::fact(const std::string& rule, const z3::expr& condition) {
    solver_.add(z3::implies(tracker(rule), condition));
}

bool Model::solve(const std::vector<z3::expr>& objectives, int steps) {
    auto assumed = assumptions();
    auto result = solver_.check(assumed);
    if (result == z3::unsat) {
        std::vector<std::string> names;
        auto core = solver_.unsat_core();
        for (unsigned i = 0; i < core.size(); ++i) names.push_back(core[i].to_string());
        std::sort(names.begin(), names.end());
        names.erase(std::unique(names.begin(), names.end()), names.end());
        throw Unsat(names);
    }
    if (result == z3::unknown) throw Undecided("solver gave up: " + solver_.reason_unknown());
    best_ = solver_.get_model();

    // each objective in turn by bisection, within a count of checks for each
    // and a tenth of the budget for each check; a check that runs out of budget
    // ends that objective's search
    z3::params step_params(context_);
    step_params.set("rlimit", budget_ / 10);
    solver_.set(step_params);
    solver_.push();
    for (auto& objective : objectives) {
        Nm high = value(objective), low = 0;
        int left = steps;
        // within 2 % of the best bound is close enough
        while (low < high && (high - low) * 50 > high && left-- > 0) {
            Nm middle = low + (high - low) / 2;
            solver_.push();
            solver_.add(objective <= context_.int_val(static_cast<int64_t>(middle)));
            auto started = std::chrono::steady_clock::now();
            auto step = solver_.check(assumed);
            if (std::getenv("GLEAM_DEBUG"))
                std::fprintf(stderr, "  step %lld..%lld: %s %.2f s\n", (long long)low, (long long)high,
                             step == z3::sat ? "sat" : step == z3::unsat ? "unsat" : "unknown",
                             std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
            if (step == z3::sat) {
                best_ = solver_.get_model();
                high = value(objective);
            } else if (step == z3::unsat) {
                low = middle + 1;
            } else {
                left = 0;
            }
            solver_.pop();
        }
        solver_.add(objective <= context_.int_val(static_cast<int64_t>(high)));
    }
    solver_.pop();
    z3::params full(context_);
    full.set("rlimit", budget_);
    solver_.set(full);
    return true;
}

Nm Model::value(const z3::expr& e) {
    auto result = best_.eval(e, true);
    int64_t number = 0;
    if (!result.is_numeral_i64(number)) throw Undecided("no value for " + e.to_string());
    return number;
}

Instance via_instance(const Geometry& g, const std::string& name, const std::string& bottom, const std::string& top,
                      Nm x, Nm y, int across, int up, bool turned) {
    int columns = turned ? up : across, stack_rows = turned ? across : up;
    Instance v{name, "via_stack", {}, x, y, turned ? 90 : 0, {}};
    v.params = {{"b_layer", bottom}, {"t_layer", top}, {"vn_columns", std::to_string(columns)},
                {"vn_rows", std::to_string(stack_rows)}};

    // the PCell puts its end enclosure along its longer side, along x when square
    bool end_x = (columns >= stack_rows) != turned;
    Nm half_x = g.array(across) / 2, half_y = g.array(up) / 2;
    auto pad = [&](Nm end, Nm side) {
        Nm ex = end_x ? end : side, ey = end_x ? side : end;
        return Box{x - half_x - ex, y - half_y - ey, x + half_x + ex, y + half_y + ey};
    };
    if (bottom == "Metal1") v.metal.push_back({"Metal1", pad(g.m1_end, g.m1_side)});
    v.metal.push_back({"Metal2", pad(g.m2_end, g.m2_side)});
    if (top == "Metal3") v.metal.push_back({"Metal3", pad(g.m2_end, g.m2_side)});
    return v;
}

void note_margin(std::map<std::string, RuleUse>& uses, const std::string& rule, Nm margin, const std::string& how) {
    auto& use = uses[rule];
    if (use.places == 0 || margin < use.least) use.least = margin;
    use.places += 1;
    if (use.how.empty()) use.how = how;
}

void Model::report(std::map<std::string, RuleUse>& uses, const std::string& how) {
    for (auto& [rule, margin] : margins_) note_margin(uses, rule, value(margin), how);
}

}  // namespace gleam
