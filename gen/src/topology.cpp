#include <algorithm>
#include <cmath>
#include <regex>

#include "gleam.hpp"

namespace gleam {

namespace {

const std::vector<std::string> rails = {"VBT", "GND", "VEE"};

StageDef make_lat() {
    StageDef stage;
    stage.name = "lat";
    stage.hbts = {
        {"Q1", "Q_N", "D", "NP"},  {"Q2", "Q", "D_N", "NP"},  // pass pair
        {"Q3", "Q_N", "Q", "NS"},  {"Q4", "Q", "Q_N", "NS"},  // storage pair, cross-coupled
        {"Q5", "NP", "CK", "NT"},  {"Q6", "NS", "CK_N", "NT"},  // clock pair
        {"Q7", "NT", "VBT", "NE"},                              // tail
    };
    stage.resistors = {
        {"RL1", "load", "GND", "Q", Band::Top},
        {"RL2", "load", "GND", "Q_N", Band::Top},
        {"RE1", "emitter", "NE", "VEE", Band::Bottom},
    };
    stage.pairs = {{"Q1", "Q2"}, {"Q3", "Q4"}, {"Q5", "Q6"}};
    for (auto net : {"Q", "Q_N", "NP", "NS", "NT", "NE", "GND", "VEE"}) stage.current[net] = 1.0;
    for (auto net : {"D", "D_N", "CK", "CK_N", "VBT"}) stage.current[net] = 0.0;
    return stage;
}

// One collector side of the circuit C latch: the pass pair and the storage pair
// that collect on X and X_N, with one clock pair and tail. The storage bases
// come from the other side (Y, Y_N), and the clock pair steers its tail between
// this side's pass pair (NP) and the other side's storage pair (NSO). NSH is the
// emitter node of this side's storage pair, fed by the other side's clock pair.
StageDef make_dup() {
    StageDef stage;
    stage.name = "dup";
    stage.hbts = {
        {"Q1", "X_N", "D", "NP"},   {"Q2", "X", "D_N", "NP"},   // pass pair
        {"Q3", "X_N", "Y", "NSH"},  {"Q4", "X", "Y_N", "NSH"},  // storage pair, bases on the other side
        {"Q5", "NP", "CK", "NT"},   {"Q6", "NSO", "CK_N", "NT"},  // clock pair
        {"Q7", "NT", "VBT", "NE"},                                // tail
    };
    stage.resistors = {
        {"RL1", "load", "GND", "X", Band::Top},
        {"RL2", "load", "GND", "X_N", Band::Top},
        {"RE1", "emitter", "NE", "VEE", Band::Bottom},
    };
    stage.pairs = {{"Q1", "Q2"}, {"Q3", "Q4"}, {"Q5", "Q6"}};
    stage.storage_side = {"Q1", "Q2", "Q3", "Q4"};
    stage.apart = {{"X", "Y"}, {"Y", "X"}, {"X_N", "Y_N"}, {"Y_N", "X_N"}};
    for (auto net : {"X", "X_N", "NP", "NSH", "NSO", "NT", "NE", "GND", "VEE"}) stage.current[net] = 1.0;
    for (auto net : {"D", "D_N", "CK", "CK_N", "Y", "Y_N", "VBT"}) stage.current[net] = 0.0;
    return stage;
}

// cml_bias, in five stages. Currents are in units of the 0.5 mA reference Itail,
// a fifth above the largest of the schematic's corners, ff at -40 C.
Nm um(double value) { return to_nm(value); }

ResDef free_res(const std::string& name, const std::string& right, const std::string& left, Band band, double w,
                double l, double current) {
    return {name, "free", right, left, band, Lie::Free, um(w), um(l), current};
}

void currents(StageDef& stage, std::initializer_list<std::pair<const char*, double>> values) {
    for (auto& [net, value] : values) stage.current[net] = value;
}

// Brokaw core: one emitter against eight
StageDef make_bias_core() {
    StageDef stage;
    stage.name = "bias_core";
    stage.hbts = {{"XQ1", "C1E", "B", "M"}};
    for (int i = 1; i <= 8; ++i) stage.hbts.push_back({"XQ2_" + std::to_string(i), "C2E", "B", "E2"});
    stage.resistors = {free_res("XR2", "M", "E2", Band::Bottom, 1.0, 1.3, 0.3),
                       {"XR1", "emitter", "M", "VEE", Band::Bottom, Lie::Upright, um(1.0), um(2.96), 0.6}};
    currents(stage, {{"C1E", 0.3}, {"C2E", 0.3}, {"E2", 0.3}, {"M", 0.6}, {"B", 0.1}, {"VEE", 0.6}, {"GND", 0.0}});
    return stage;
}

// cascodes, their loads and the diode they hang from
StageDef make_bias_cascode() {
    StageDef stage;
    stage.name = "bias_cascode";
    stage.hbts = {{"XQ1C", "C1", "B2", "C1E"}, {"XQ2C", "C2", "B2", "C2E"}, {"XQCT", "GND", "GND", "CT"}};
    stage.resistors = {free_res("XRC1", "C1", "CT", Band::Top, 0.5, 6.22, 0.3),
                       free_res("XRC2", "C2", "CT", Band::Top, 0.5, 6.22, 0.3)};
    stage.pairs = {{"XQ1C", "XQ2C"}};
    currents(stage, {{"C1", 0.3}, {"C2", 0.3}, {"C1E", 0.3}, {"C2E", 0.3}, {"B2", 0.1}, {"CT", 1.4}, {"GND", 1.4}});
    return stage;
}

// error amplifier with its Miller junctions, and the follower onto the core bases
StageDef make_bias_amp() {
    StageDef stage;
    stage.name = "bias_amp";
    stage.hbts = {{"XQB1", "CT", "C1", "BAE"}, {"XQB2", "BA", "C2", "BAE"}, {"XQF", "FC", "BA", "B"},
                  {"XQFC", "GND", "GND", "FCD"}};
    for (int i = 1; i <= 4; ++i) stage.hbts.push_back({"XQM_" + std::to_string(i), "C2", "BA", "BA"});
    stage.resistors = {free_res("XRBT", "BAE", "VEE", Band::Bottom, 0.75, 8.81, 1.1),
                       free_res("XRBL", "BA", "GND", Band::Top, 0.5, 12.0, 0.6),
                       free_res("XRFC", "FC", "FCD", Band::Bottom, 2.0, 2.4, 2.1),
                       free_res("XRN", "B", "VEE", Band::Bottom, 2.0, 6.0, 3.1)};
    stage.pairs = {{"XQB1", "XQB2"}};
    currents(stage, {{"CT", 1.4}, {"BAE", 1.1}, {"BA", 0.6}, {"C1", 0.1}, {"C2", 0.1}, {"FC", 2.1}, {"FCD", 2.1},
                     {"B", 3.1}, {"GND", 2.7}, {"VEE", 4.2}});
    return stage;
}

// level diodes two Vbe above B, and the trim of the replica's current
StageDef make_bias_levels() {
    StageDef stage;
    stage.name = "bias_levels";
    stage.hbts = {{"XQS2", "S", "S", "B2"}};
    for (int i = 1; i <= 7; ++i) stage.hbts.push_back({"XQS_" + std::to_string(i), "B2", "B2", "B"});
    stage.hbts.push_back({"XQK", "N", "B2", "B"});
    stage.resistors = {free_res("XRUP_1", "S", "GND", Band::Top, 1.0, 7.8, 0.9),
                       free_res("XRUP_2", "S", "GND", Band::Top, 1.0, 7.8, 0.9)};
    currents(stage, {{"S", 1.8}, {"B2", 0.9}, {"B", 1.0}, {"N", 0.2}, {"GND", 1.8}});
    return stage;
}

// the tail replica and the follower that drives VBT
StageDef make_bias_replica() {
    StageDef stage;
    stage.name = "bias_replica";
    stage.hbts = {{"XQDC", "N", "N", "DC"}, {"XQD", "DC", "VBT", "X"}, {"XQH", "HC", "N", "VBT"},
                  {"XQHC", "GND", "GND", "HCD"}};
    stage.resistors = {free_res("XRA", "N", "S", Band::Top, 1.0, 5.2, 0.9),
                       free_res("XR5", "X", "VEE", Band::Bottom, 1.0, 7.24, 0.7),
                       free_res("XRHC", "HC", "HCD", Band::Bottom, 2.0, 1.66, 1.6),
                       free_res("XRH", "VBT", "VEE", Band::Bottom, 1.0, 8.4, 1.5)};
    currents(stage, {{"N", 0.9}, {"DC", 0.7}, {"X", 0.7}, {"HC", 1.6}, {"HCD", 1.6}, {"VBT", 1.5}, {"S", 0.9},
                     {"GND", 1.6}, {"VEE", 2.3}});
    stage.vbt_out = 0.3;
    return stage;
}

const std::vector<PortDef> latch_ports = {
    {"D", "INPUT", "SIGNAL"},   {"D_N", "INPUT", "SIGNAL"}, {"CK", "INPUT", "SIGNAL"},
    {"CK_N", "INPUT", "SIGNAL"}, {"Q", "OUTPUT", "SIGNAL"},  {"Q_N", "OUTPUT", "SIGNAL"},
    {"VBT", "INPUT", "ANALOG"},  {"GND", "INOUT", "GROUND"}, {"VEE", "INOUT", "POWER"}};

std::map<std::string, std::string> same(std::initializer_list<const char*> names) {
    std::map<std::string, std::string> nets;
    for (auto name : names) nets[name] = name;
    return nets;
}

// circuit A latch stage, transparent while CK = 1
Topology cml_lat() {
    Topology t;
    t.cell = "cml_lat";
    t.ports = latch_ports;
    t.stages = {{"A", &stage_def("lat"), same({"D", "D_N", "CK", "CK_N", "Q", "Q_N"})}};
    return t;
}

// circuit C latch, two collector sides: X (Q, Q_N) and Y
Topology cml_lat_dup() {
    Topology t;
    t.cell = "cml_lat_dup";
    t.ports = latch_ports;
    auto side_x = same({"D", "D_N", "CK", "CK_N"});
    auto side_y = side_x;
    side_x.insert({{"X", "Q"}, {"X_N", "Q_N"}, {"Y", "Y"}, {"Y_N", "Y_N"}, {"NSH", "NS2"}, {"NSO", "NS1"}});
    side_y.insert({{"X", "Y"}, {"X_N", "Y_N"}, {"Y", "Q"}, {"Y_N", "Q_N"}, {"NSH", "NS1"}, {"NSO", "NS2"}});
    t.stages = {{"A", &stage_def("dup"), side_x}, {"B", &stage_def("dup"), side_y, true}};
    t.apart = {{"Q", "Y"}, {"Q_N", "Y_N"}};
    return t;
}

// circuit C flip-flop: a master latch transparent while CK = 0, whose X side
// drives both pass pairs of a slave latch transparent while CK = 1
Topology cml_dff_dup() {
    Topology t;
    t.cell = "cml_dff_dup";
    t.ports = latch_ports;
    std::map<std::string, std::string> master = {{"D", "D"}, {"D_N", "D_N"}, {"CK", "CK_N"}, {"CK_N", "CK"}};
    std::map<std::string, std::string> slave = {{"D", "MX"}, {"D_N", "MX_N"}, {"CK", "CK"}, {"CK_N", "CK_N"}};
    auto master_x = master, master_y = master, slave_x = slave, slave_y = slave;
    master_x.insert({{"X", "MX"}, {"X_N", "MX_N"}, {"Y", "MY"}, {"Y_N", "MY_N"}, {"NSH", "MNS2"}, {"NSO", "MNS1"}});
    master_y.insert({{"X", "MY"}, {"X_N", "MY_N"}, {"Y", "MX"}, {"Y_N", "MX_N"}, {"NSH", "MNS1"}, {"NSO", "MNS2"}});
    slave_x.insert({{"X", "Q"}, {"X_N", "Q_N"}, {"Y", "SY"}, {"Y_N", "SY_N"}, {"NSH", "SNS2"}, {"NSO", "SNS1"}});
    slave_y.insert({{"X", "SY"}, {"X_N", "SY_N"}, {"Y", "Q"}, {"Y_N", "Q_N"}, {"NSH", "SNS1"}, {"NSO", "SNS2"}});
    t.stages = {{"MA", &stage_def("dup"), master_x},
                {"MB", &stage_def("dup"), master_y, true},
                {"SA", &stage_def("dup"), slave_x},
                {"SB", &stage_def("dup"), slave_y, true}};
    t.apart = {{"MX", "MY"}, {"MX_N", "MY_N"}, {"Q", "SY"}, {"Q_N", "SY_N"}};
    // the clock edge would couple into the stored output, and each input pair
    // (the master's outputs are the slave's D) into itself, counted twice
    t.clear = {{"CK", "Q"}, {"CK", "Q_N"}, {"CK_N", "Q"}, {"CK_N", "Q_N"},
               {"D", "D_N"}, {"CK", "CK_N"}, {"MX", "MX_N"}};
    return t;
}

// the tail bias: VBT is driven here, so the Metal3 track is this cell's output
Topology cml_bias() {
    Topology t;
    t.cell = "cml_bias";
    t.ports = {{"VBT", "OUTPUT", "ANALOG"}, {"GND", "INOUT", "GROUND"}, {"VEE", "INOUT", "POWER"}};
    auto all = same({"B", "B2", "M", "E2", "C1E", "C2E", "C1", "C2", "CT", "BA", "BAE", "FC", "FCD", "S", "N", "DC",
                     "X", "HC", "HCD"});
    for (auto name : {"bias_core", "bias_cascode", "bias_amp", "bias_levels", "bias_replica"})
        t.stages.push_back({std::string(name).substr(5), &stage_def(name), all});
    return t;
}

}  // namespace

const StageDef& stage_def(const std::string& name) {
    static const std::map<std::string, StageDef> stages = {
        {"lat", make_lat()},
        {"dup", make_dup()},
        {"bias_core", make_bias_core()},
        {"bias_cascode", make_bias_cascode()},
        {"bias_amp", make_bias_amp()},
        {"bias_levels", make_bias_levels()},
        {"bias_replica", make_bias_replica()}};
    auto found = stages.find(name);
    if (found == stages.end()) throw InputError("unknown stage " + name);
    return found->second;
}

std::vector<std::string> Topology::signal_pins() const {
    std::vector<std::string> names;
    for (auto& port : ports)
        if (port.use == "SIGNAL") names.push_back(port.name);
    return names;
}

const PortDef* Topology::port(const std::string& name) const {
    for (auto& port : ports)
        if (port.name == name) return &port;
    return nullptr;
}

std::string Topology::net(const StageUse& use, const std::string& role) const {
    if (std::find(rails.begin(), rails.end(), role) != rails.end()) return role;
    auto found = use.nets.find(role);
    return found == use.nets.end() ? use.label + "_" + role : found->second;
}

std::vector<std::string> known_cells() { return {"cml_lat", "cml_lat_dup", "cml_dff_dup", "cml_bias"}; }

Topology topology(const std::string& cell) {
    if (cell == "cml_lat") return cml_lat();
    if (cell == "cml_lat_dup") return cml_lat_dup();
    if (cell == "cml_dff_dup") return cml_dff_dup();
    if (cell == "cml_bias") return cml_bias();
    throw InputError("unknown cell " + cell);
}

Variant parse_variant(const std::string& name, const Library& library, const Rules& rules) {
    static const std::regex pattern(R"((.+)_(nx([0-9]+)_i([0-9]+)p([0-9]+)))");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        throw InputError("variant " + name + " is not named <cell>_nx<Nx>_i<mA>, e.g. cml_lat_nx1_i0p5");
    Variant variant;
    variant.name = name;
    std::string cell = match[1];
    auto listed = library.cells.find(cell);
    auto known = known_cells();
    if (std::find(known.begin(), known.end(), cell) == known.end()) throw InputError("unknown cell " + cell);
    variant.topo = topology(cell);
    if (listed == library.cells.end()) throw InputError("unknown cell " + cell + " (not in drives.toml)");

    std::string drive_name = match[2];
    variant.drive = library.drive(drive_name);
    const Drive& drive = variant.drive;
    int nx_named = std::stoi(match[3]);
    double itail_named = std::stod(std::string(match[4]) + "." + std::string(match[5]));
    if (drive.nx < 1 || drive.nx > 10)
        throw InputError("drive " + drive.name + ": Nx " + std::to_string(drive.nx) + " outside 1..10");
    if (nx_named != drive.nx || std::fabs(itail_named - drive.itail_ma) > 1e-9)
        throw InputError("drive " + drive.name + ": name does not match nx and itail_ma");
    if (drive.itail_ma <= 0) throw InputError("drive " + drive.name + ": Itail must be positive");
    double per_emitter = drive.itail_ma / drive.nx;
    double icmax = rules.value("ICMAX");
    if (per_emitter > icmax) {
        char text[160];
        std::snprintf(text, sizeof text, "drive %s: Itail per emitter %g mA is above npn13G2 ICMAX %g mA",
                      drive.name.c_str(), per_emitter, icmax);
        throw InputError(text);
    }
    Nm wmin = rules.nm("Rppd.a");
    for (auto [what, width] : {std::pair{"rl_w", drive.rl_w}, std::pair{"re_w", drive.re_w}}) {
        if (width < wmin) throw InputError("drive " + drive.name + ": " + what + " below Rppd.a");
        double density = drive.itail_ma / to_um(width);
        if (density > rules.value("IMRPPD"))
            throw InputError("drive " + drive.name + ": " + what + " carries " + std::to_string(density) +
                             " mA/um, above IMRPPD");
    }
    return variant;
}

}  // namespace gleam
