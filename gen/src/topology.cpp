#include <cmath>
#include <regex>

#include "gleam.hpp"

namespace gleam {

namespace {

// circuit A latch stage: pass pair, cross-coupled storage pair, clock pair, tail
Topology cml_lat() {
    Topology t;
    t.cell = "cml_lat";
    t.ports = {{"D", "INPUT", "SIGNAL"},   {"D_N", "INPUT", "SIGNAL"}, {"CK", "INPUT", "SIGNAL"},
               {"CK_N", "INPUT", "SIGNAL"}, {"Q", "OUTPUT", "SIGNAL"},  {"Q_N", "OUTPUT", "SIGNAL"},
               {"VBT", "INPUT", "ANALOG"},  {"GND", "INOUT", "GROUND"}, {"VEE", "INOUT", "POWER"}};
    t.hbts = {
        {"Q1", "Q_N", "D", "NP"},
        {"Q2", "Q", "D_N", "NP"},
        {"Q3", "Q_N", "Q", "NS"},
        {"Q4", "Q", "Q_N", "NS"},
        {"Q5", "NP", "CK", "NT"},
        {"Q6", "NS", "CK_N", "NT"},
        {"Q7", "NT", "VBT", "NE"},
    };
    t.resistors = {
        {"RL1", "load", "GND", "Q", Band::Top},
        {"RL2", "load", "GND", "Q_N", Band::Top},
        {"RE1", "emitter", "NE", "VEE", Band::Bottom},
    };
    for (auto net : {"Q", "Q_N", "NP", "NS", "NT", "NE", "GND", "VEE"}) t.current[net] = 1.0;
    for (auto net : {"D", "D_N", "CK", "CK_N", "VBT"}) t.current[net] = 0.0;
    return t;
}

}  // namespace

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

std::vector<std::string> known_cells() { return {"cml_lat"}; }

Topology topology(const std::string& cell) {
    if (cell == "cml_lat") return cml_lat();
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
