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
    return t;
}

}  // namespace

const StageDef& stage_def(const std::string& name) {
    static const std::map<std::string, StageDef> stages = {{"lat", make_lat()}, {"dup", make_dup()}};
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

std::vector<std::string> known_cells() { return {"cml_lat", "cml_lat_dup", "cml_dff_dup"}; }

Topology topology(const std::string& cell) {
    if (cell == "cml_lat") return cml_lat();
    if (cell == "cml_lat_dup") return cml_lat_dup();
    if (cell == "cml_dff_dup") return cml_dff_dup();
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
