#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <unistd.h>

#include "plan.hpp"

using namespace gleam;
namespace fs = std::filesystem;

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    if (condition) return;
    std::cerr << "FAIL: " << what << "\n";
    ++failures;
}

std::string read(const fs::path& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

fs::path scratch(const std::string& name) {
    auto folder = fs::temp_directory_path() / ("gleam-unit-" + std::to_string(::getpid()));
    fs::create_directories(folder);
    return folder / name;
}

// the PIN block of one port, as written
std::string pin_block(const std::string& lef, const std::string& port) {
    auto begin = lef.find("  PIN " + port + "\n");
    auto end = lef.find("  END " + port + "\n", begin);
    if (begin == std::string::npos || end == std::string::npos) return "";
    return lef.substr(begin, end - begin);
}

Variant mux_like() {
    Variant variant;
    variant.name = "test_mux_nx1_i0p5";
    variant.topo.cell = "test_mux";
    variant.topo.ports = {{"A", "INPUT", "SIGNAL"}, {"SEL", "INPUT", "SIGNAL"}, {"Y", "OUTPUT", "SIGNAL"},
                          {"VBT", "OUTPUT", "ANALOG"}, {"GND", "INOUT", "GROUND"}, {"VEE", "INOUT", "POWER"}};
    return variant;
}

Plan plan_with_pins(const Variant& variant) {
    Plan plan;
    plan.cell = variant.name;
    plan.width = 10000;
    plan.height = 26880;
    Nm x = 1000;
    for (auto& port : variant.topo.ports) {
        std::string layer = port.use == "SIGNAL" ? "Metal2" : port.name == "VBT" ? "Metal3" : "Metal1";
        plan.shapes.push_back({layer, port.name, {x, 2000, x + 200, 3000}, true});
        x += 1000;
    }
    return plan;
}

void lef_directions_follow_topology() {
    auto variant = mux_like();
    auto path = scratch("mux.lef");
    write_lef(plan_with_pins(variant), variant, path.string());
    auto lef = read(path);
    expect(pin_block(lef, "A").find("DIRECTION INPUT ;") != std::string::npos, "A is an input");
    expect(pin_block(lef, "SEL").find("DIRECTION INPUT ;") != std::string::npos, "SEL is an input");
    expect(pin_block(lef, "Y").find("DIRECTION OUTPUT ;") != std::string::npos, "Y is an output");
    expect(pin_block(lef, "VBT").find("DIRECTION OUTPUT ;") != std::string::npos, "a cell that drives VBT");
    expect(pin_block(lef, "VBT").find("USE ANALOG ;") != std::string::npos, "VBT is analog");
    expect(pin_block(lef, "GND").find("USE GROUND ;") != std::string::npos, "GND is ground, as ECL names it");
    expect(pin_block(lef, "VEE").find("USE POWER ;") != std::string::npos, "VEE is the supply");
}

void lef_refuses_unknown_direction() {
    auto variant = mux_like();
    variant.topo.ports[0].direction = "SIDEWAYS";
    bool refused = false;
    try {
        write_lef(plan_with_pins(variant), variant, scratch("bad.lef").string());
    } catch (const InputError& error) {
        refused = std::string(error.what()).find("port A has direction SIDEWAYS") != std::string::npos;
    }
    expect(refused, "a port with an unknown direction is refused");
}

void least_margin_either_order() {
    for (auto order : {std::vector<Nm>{300, 100}, std::vector<Nm>{100, 300}}) {
        std::map<std::string, RuleUse> uses;
        for (Nm margin : order) note_margin(uses, "M1.b", margin, order[0] == 300 ? "place" : "track");
        expect(uses["M1.b"].least == 100, "least of unequal margins, first " + std::to_string(order[0]));
        expect(uses["M1.b"].places == 2, "both places counted");
        expect(uses["M1.b"].how == (order[0] == 300 ? "place" : "track"), "the first stage names the rule");
    }
}

void model_report_least_either_order() {
    for (auto order : {std::vector<int>{3, -1}, std::vector<int>{-1, 3}}) {
        z3::context context;
        Model model(context, 1000000);
        auto x = model.integer("x");
        model.fact("layout", x == 2);
        for (int offset : order) model.watch("M2.b", x + offset);
        model.solve({}, 0);
        std::map<std::string, RuleUse> uses;
        model.report(uses, "track");
        expect(uses["M2.b"].least == 1, "model report keeps the least margin, first " + std::to_string(order[0]));
    }
}

void rule_report_states() {
    Rules rules = Rules::read("rules/sg13g2.rules");
    Plan plan;
    plan.cell = "states";
    note_margin(plan.uses, "M1.b", 0, "track");
    note_margin(plan.uses, "M2.b", 5, "track");
    note_margin(plan.uses, "M1.e", -5, "place");
    auto path = scratch("states.rules.txt");
    write_rule_report(plan, rules, path.string());
    std::map<std::string, std::string> states;
    std::istringstream lines(read(path));
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name, value, margin, state;
        fields >> name >> value >> margin >> state;
        states[name] = state;
    }
    expect(states["M1.b"] == "binding", "margin 0 is binding");
    expect(states["M2.b"] == "slack", "margin 0.005 is slack");
    expect(states["M1.e"] == "VIOLATED", "margin -0.005 is violated");
    expect(states["Sal.b"] == "unused", "a length row with no place is unused");
}

Geometry geometry_of_kit() {
    static Rules rules = Rules::read("rules/sg13g2.rules");
    static Pcells pcells = Pcells::read("rules/sg13g2.pcells");
    static Library library = Library::read("drives.toml");
    return Geometry::make(rules, pcells, library, 1);
}

bool refused(const std::function<void()>& action, const std::string& message) {
    try {
        action();
    } catch (const InputError& error) {
        return std::string(error.what()).find(message) != std::string::npos;
    }
    return false;
}

void free_heads_leave_the_bands_rail() {
    auto g = geometry_of_kit();
    Nm head_mid = (g.res_metal_in + g.res_metal_out) / 2;
    for (auto [right, left] : {std::pair{"GND", "S"}, std::pair{"S", "GND"}}) {
        ResDef def{"XR", "free", right, left, Band::Top, Lie::Free, 1000, 7800, 1.0};
        PlacedRes placed{&def, 0, 1000, 7800};
        auto heads = stubbed_heads(g, placed);
        expect(heads.size() == 1 && heads[0].net == "S", std::string("one stub, the GND head on the rail, right ") + right);
        expect(heads.size() == 1 && heads[0].x == (right == std::string("S") ? 7800 + head_mid : -head_mid),
               std::string("the stub sits on the head that is not GND, right ") + right);
    }
    ResDef inner{"XR", "free", "C1", "CT", Band::Bottom, Lie::Free, 500, 6220, 0.3};
    PlacedRes placed{&inner, 0, 500, 6220};
    expect(stubbed_heads(g, placed).size() == 2, "a resistor between inner nets has both heads stubbed");
    ResDef upright{"RL", "load", "GND", "Q", Band::Top};
    PlacedRes load{&upright, 0, 1000, 2065};
    auto heads = stubbed_heads(g, load);
    expect(heads.size() == 1 && heads[0].net == "Q" && heads[0].x == 500, "an upright load keeps its inner head");
}

void free_head_on_the_far_rail_is_refused() {
    auto g = geometry_of_kit();
    ResDef high{"XRV", "free", "VEE", "S", Band::Top, Lie::Free, 1000, 5000, 1.0};
    PlacedRes high_placed{&high, 0, 1000, 5000};
    expect(refused([&] { stubbed_heads(g, high_placed); }, "XRV: a free resistor in the upper band cannot reach VEE"),
           "VEE head in the upper band");
    ResDef low{"XRG", "free", "S", "GND", Band::Bottom, Lie::Free, 1000, 5000, 1.0};
    PlacedRes low_placed{&low, 0, 1000, 5000};
    expect(refused([&] { stubbed_heads(g, low_placed); }, "XRG: a free resistor in the lower band cannot reach GND"),
           "GND head in the lower band");
}

void stub_width_follows_current_and_rows() {
    auto g = geometry_of_kit();
    Nm head = (g.res_metal_out - g.res_metal_in) / 2;
    expect(head_stub_half(g, 0.1) == head, "a light stub is as wide as the head");
    Nm three = head_stub_half(g, 1.1), two_rows = head_stub_half(g, 1.1, 2);
    expect(three == g.array(3) / 2 + g.m2_end, "three cuts in one row set the width");
    expect(two_rows == g.array(2) / 2 + g.m2_end, "three cuts in two rows take two columns");
    expect(head_stub_half(g, 3.0, 8) >= to_nm(3.0 / 2.0) / 2, "3 mA needs 1.5 um of Metal2");
}

void hbt_on_vee_is_refused() {
    auto g = geometry_of_kit();
    StageDef stage;
    stage.name = "test";
    stage.hbts = {{"Q1", "C", "B", "VEE"}};
    stage.current = {{"C", 1.0}, {"B", 0.0}};
    StageJob job;
    job.name = "test stage";
    job.def = &stage;
    job.drive = Library::read("drives.toml").drive("nx1_i0p5");
    job.ring_low = 6055;
    job.ring_high = 21980;
    expect(refused([&] { solve_stage(job, g); }, "Q1 has a terminal on VEE, which only resistors reach"),
           "an emitter on VEE");
}

}  // namespace

int main() {
    std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"lef_directions_follow_topology", lef_directions_follow_topology},
        {"lef_refuses_unknown_direction", lef_refuses_unknown_direction},
        {"least_margin_either_order", least_margin_either_order},
        {"model_report_least_either_order", model_report_least_either_order},
        {"rule_report_states", rule_report_states},
        {"free_heads_leave_the_bands_rail", free_heads_leave_the_bands_rail},
        {"free_head_on_the_far_rail_is_refused", free_head_on_the_far_rail_is_refused},
        {"stub_width_follows_current_and_rows", stub_width_follows_current_and_rows},
        {"hbt_on_vee_is_refused", hbt_on_vee_is_refused},
    };
    for (auto& [name, test] : tests) {
        int before = failures;
        try {
            test();
        } catch (const std::exception& error) {
            std::cerr << "FAIL: " << name << " threw " << error.what() << "\n";
            ++failures;
        }
        std::cout << (failures == before ? "ok   " : "FAIL ") << name << "\n";
    }
    fs::remove_all(scratch("").parent_path());
    return failures == 0 ? 0 : 1;
}
