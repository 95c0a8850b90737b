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

}  // namespace

int main() {
    std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"lef_directions_follow_topology", lef_directions_follow_topology},
        {"lef_refuses_unknown_direction", lef_refuses_unknown_direction},
        {"least_margin_either_order", least_margin_either_order},
        {"model_report_least_either_order", model_report_least_either_order},
        {"rule_report_states", rule_report_states},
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
