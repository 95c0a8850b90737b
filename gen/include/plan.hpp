#pragma once

#include <set>

#include <z3++.h>

#include "gleam.hpp"

namespace gleam {

// a placed PCell; metal lists the PCell's own metal, which draw_cell.py checks
struct Instance {
    std::string name, pcell;
    std::vector<std::pair<std::string, std::string>> params;
    Nm x = 0, y = 0;
    int rotation = 0;  // degrees, counter-clockwise
    std::vector<std::pair<std::string, Box>> metal;
    Nm axis = 0;  // the PCell's axis of left-right symmetry, from its origin
};

struct Shape {
    std::string layer, net;
    Box box;
    bool pin = false;
};

struct Label {
    std::string layer, text;
    Nm x = 0, y = 0;
};

// how close the drawn layout comes to each rule row
struct RuleUse {
    Nm least = 0;  // smallest margin over every place the rule governs
    int places = 0;
    std::string how;
};

// keeps the least margin of each rule over every place it governs; the first
// stage to note a rule names it
void note_margin(std::map<std::string, RuleUse>& uses, const std::string& rule, Nm margin, const std::string& how);

struct Plan {
    std::string cell;
    Nm width = 0, height = 0;
    std::vector<Instance> instances;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::map<std::string, RuleUse> uses;
    std::map<std::string, std::string> figures;
};

// fixed numbers of the template, from the rule table, the PCell table and drives.toml
struct Geometry {
    const Rules* rules = nullptr;
    int nx = 1;
    Nm m1_pitch, m2_pitch, height, rail, ring, vbt_y;
    Nm edge;             // edge band width, half the widest space row
    std::string edge_rule;
    Nm ring_psd;         // pSD around the ring's Activ, as npnG2.c asks of a tie merged with the HBTs'
    Nm ring_in;          // the ring's Activ starts this far inside the tile
    Nm ring_metal_edge;  // inner edge of the ring's side strips
    Nm hbt_pitch_x, row_pitch_shared, row_pitch_apart, row_pitch_merge, row_pitch_overlap;
    Box trans, tie_psd, tie_activ, tie_hole, contact_c, bar_c, bar_b, pad_e;
    std::vector<Box> strips_e;
    Nm cut, cut_pitch, m1_end, m1_side, m2_end, m2_side;
    Nm res_head, res_metal_in, res_metal_out, res_inset, res_implant, res_salblock;
    Nm tap_cont_inset;
    Nm s1, s1_wide, s2, s2_wide, s3, s3_wide, w1, w2, w3;
    Nm s1_wide_width, s1_wide_run;  // M1.e holds beside a line wider than the first, over a run longer than the second

    static Geometry make(const Rules& rules, const Pcells& pcells, const Library& library, int nx);
    int tracks_for(double current_ma) const;
    Nm wire_height(int tracks) const { return (tracks - 1) * m1_pitch + w1; }
    int vias_for(double current_ma, const std::string& rule = "JMAXVIA1") const;
    int fit(Nm room, Nm enclosure) const;  // via cuts in a row that fit in room
    Nm array(int cuts) const { return cuts * cut + (cuts - 1) * (cut_pitch - cut); }
    Nm base_x() const { return bar_b.x1 + cut / 2 + m1_side; }  // base via, at the base bar's left end
};

// a via_stack PCell of across x up cuts, turned by 90 degrees where asked, with
// the metal it draws
Instance via_instance(const Geometry& g, const std::string& name, const std::string& bottom, const std::string& top,
                      Nm x, Nm y, int across, int up, bool turned);

// one HBT or resistor as placed
struct PlacedHbt {
    const HbtDef* def;
    int row = 0, column = 0;
    bool mirrored = false;  // the right device of a symmetric pair: base via and emitter stub mirrored
    Nm x = 0;
};

struct PlacedRes {
    const ResDef* def;
    Nm x = 0, w = 0, l = 0;
};

// a resistor head that a Metal2 stub joins to the channel next to its band;
// x is its centre from the resistor's x
struct Head {
    std::string net;
    Nm x = 0;
};

std::vector<Head> stubbed_heads(const Geometry& g, const PlacedRes& r);

// a free resistor's footprint along x from its x: pSD and EXTBlock beyond the heads
Nm free_end(const Geometry& g);

// half the width of a free head's Metal2 stub: its via array on the track, the
// head itself, and the current
Nm head_stub_half(const Geometry& g, double amps, int rows = 1);

struct Placement {
    std::vector<PlacedHbt> hbts;
    std::vector<PlacedRes> resistors;
    Nm width = 0;
    int columns = 0;
};

// solver help shared by place and tracks: every constraint is tracked under the
// name of the rule row it comes from, so an unsat core names rules
class Model {
public:
    explicit Model(z3::context& context, unsigned budget);
    z3::expr grid(const std::string& name);  // an integer multiple of the 5 nm grid
    z3::expr integer(const std::string& name);
    void need(const std::string& rule, const z3::expr& margin);  // margin >= 0
    void edge(const Geometry& g, const z3::expr& margin);        // tracked under the widest space row too
    void either(const std::string& rule, const std::vector<z3::expr>& margins);
    void fact(const std::string& rule, const z3::expr& condition);
    void watch(const std::string& rule, const z3::expr& margin);  // report only
    // first solution, then each objective in turn within a count of checks
    bool solve(const std::vector<z3::expr>& objectives, int steps);
    z3::model& best() { return best_; }
    Nm value(const z3::expr& e);
    void report(std::map<std::string, RuleUse>& uses, const std::string& how);
    z3::solver& solver() { return solver_; }

private:
    z3::expr tracker(const std::string& rule);
    z3::expr_vector assumptions();
    z3::context& context_;
    z3::solver solver_;
    z3::model best_;
    std::vector<std::pair<std::string, z3::expr>> margins_;
    std::map<std::string, z3::expr> tracks_;
    int counter_ = 0;
    unsigned budget_;
};

// one stage to solve: its roles drawn as pins, and its roles that reach other
// stages through Metal3, each by a Metal2 corridor across the ring's inside
struct StageJob {
    std::string name;  // for messages
    const StageDef* def = nullptr;
    Drive drive;
    std::set<std::string> pins, links;
    std::map<std::string, double> link_current;  // role -> current between stages, in units of Itail
    Nm ring_low = 0, ring_high = 0;
};

// the vertical stack of a drive: guard ring strips as far out as the resistor
// bands allow, shared by every stage of the drive
struct Stack {
    Nm ring_low = 0, ring_high = 0;
    Nm corridor_low = 0, corridor_high = 0;  // the Metal2 corridors' span
};

struct Corridor {
    std::string role;
    Nm x = 0, width = 0;  // centre and Metal2 width
    Nm landing_y = 0;     // centre of its Via1 array on the role's Metal1 track
    Nm landing_half = 0;  // half height of the Metal2 pad of that array
    double amps = 0;
};

// a signal pin's Metal3 crossings, which the inter-stage tracks keep clear
struct PinSite {
    std::string role;
    Nm x = 0;
    int first_track = 0;  // crosses this Metal3 track and the next
};

struct StagePlan {
    Plan plan;  // role nets, in the stage's own coordinates
    std::vector<Corridor> corridors;
    std::vector<PinSite> pins;
};

Placement place(const StageJob& job, const Geometry& geometry, z3::context& context,
                const std::vector<Placement>& rejected, std::map<std::string, RuleUse>& uses);

StagePlan route(const StageJob& job, const Geometry& geometry, const Placement& placement, z3::context& context,
                std::map<std::string, RuleUse> uses);

// the vertical stack as solver terms: rows, guard ring strips and resistor bands
struct Rows {
    z3::expr y0, y1, ring_low, ring_high;
    std::vector<z3::expr> res_y;
    Nm base_pad_low = 0;  // lowest point of the base via pad, from the row
};

Rows stack_rows(Model& model, z3::context& context, const Geometry& g, const std::vector<PlacedRes>& resistors);

// the drive's stack alone, before any placement: a rule that cannot fit the
// tile gives its unsat core at once
Stack solve_stack(const Drive& drive, const Geometry& geometry);

// a stage placed and routed, within a count of placements
StagePlan solve_stage(const StageJob& job, const Geometry& geometry);

// a net that joins stages, with its corridors in cell coordinates
struct LinkNet {
    std::string net;
    std::vector<Corridor> corridors;
};

// Metal3 tracks between the corridors of each link net, drawn into the plan
void route_links(Plan& plan, const Geometry& geometry, const Stack& stack, const Topology& topo,
                 const std::vector<LinkNet>& links, const std::vector<PinSite>& pins);

extern int placement_attempts;

// the stages side by side, joined on Metal3, with rails, ring and VBT
Plan assemble(const Variant& variant, const Geometry& geometry, const Stack& stack,
              std::map<std::string, StagePlan>& solved);

void write_plan_json(const Plan& plan, const std::string& path);
void write_lef(const Plan& plan, const Variant& variant, const std::string& path);
void write_rule_report(const Plan& plan, const Rules& rules, const std::string& path);

}  // namespace gleam
