#pragma once

#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace gleam {

// lengths are integer nanometres
using Nm = long long;

Nm to_nm(double um);
double to_um(Nm nm);
std::string fmt_um(Nm nm);

struct Box {
    Nm x1 = 0, y1 = 0, x2 = 0, y2 = 0;
    Nm width() const { return x2 - x1; }
    Nm height() const { return y2 - y1; }
    Box moved(Nm dx, Nm dy) const { return {x1 + dx, y1 + dy, x2 + dx, y2 + dy}; }
};

// exit 2: bad drive, cell, rule table or option
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// exit 3: the constraints have no solution; names the rules of the unsat core
struct Unsat : std::runtime_error {
    std::vector<std::string> core;
    std::string stage;  // the stage that did not solve, where one did not
    explicit Unsat(std::vector<std::string> names);
};

// exit 4: the solver gave up within its resource count
struct Undecided : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// rule table

struct Rule {
    std::string name, layer, kind, section;
    double value = 0;
    int line = 0;
    bool is_length() const { return kind == "space" || kind == "width" || kind == "enclosure" || kind == "endcap"; }
};

class Rules {
public:
    static Rules read(const std::string& path);
    const Rule& get(const std::string& name) const;
    Nm nm(const std::string& name) const { return to_nm(get(name).value); }
    double value(const std::string& name) const { return get(name).value; }
    const std::vector<Rule>& rows() const { return rows_; }

private:
    std::vector<Rule> rows_;
    std::map<std::string, size_t> index_;
};

// PCell footprints, written by draw/pcell_table.py

struct HbtShape {
    std::string role, layer;  // role: trans, tie, C, B, E
    Box box;
};

class Pcells {
public:
    static Pcells read(const std::string& path);
    const std::vector<HbtShape>& hbt(int nx) const;
    Box hbt_box(int nx, const std::string& role, const std::string& layer) const;
    Nm constant(const std::string& device, const std::string& name) const;

private:
    std::map<int, std::vector<HbtShape>> hbt_;
    std::map<std::string, Nm> constants_;
};

// drives.toml

struct Drive {
    std::string name;
    int nx = 0;
    double itail_ma = 0;
    double rl_ohm = 0, re_ohm = 0;
    Nm rl_w = 0, rl_l = 0, re_w = 0, re_l = 0;
};

struct Template {
    int tile_tracks = 0;
    Nm metal1_pitch = 0, metal2_pitch = 0, rail_width = 0, ring_width = 0;
    int hbt_rows = 0;
    int vbt_track = 0;
};

struct Library {
    Template tile;
    double vbt = 0, swing = 0;
    std::vector<Drive> drives;
    std::map<std::string, std::vector<std::string>> cells;  // cell -> drive names
    static Library read(const std::string& path);
    const Drive& drive(const std::string& name) const;
};

// cell topology

struct HbtDef {
    std::string name, c, b, e;
};

enum class Band { Top, Bottom };

// an upright resistor stands across its band with one head on the band's rail;
// a free one lies along x, both heads reaching the channel next to its band
// unless a head is on that rail
enum class Lie { Upright, Free };

struct ResDef {
    std::string name, kind;  // kind: load or emitter
    std::string top, bottom;  // nets at the two heads; free: the right and the left head
    Band band;
    Lie lie = Lie::Upright;
    Nm w = 0, l = 0;       // own body; 0 takes the drive's size of its kind
    double current = 1.0;  // through it, in units of Itail
};

// a port as the LEF states it: direction INPUT, OUTPUT or INOUT; use SIGNAL,
// ANALOG, POWER or GROUND. Signal ports are drawn as Metal2 pins.
struct PortDef {
    std::string name, direction, use;
};

// A stage is one placement group, solved alone in a sub-tile of two HBT rows.
// Its nets are roles, which each use of the stage maps to nets of the cell.
struct StageDef {
    std::string name;
    std::vector<HbtDef> hbts;
    std::vector<ResDef> resistors;
    std::vector<std::pair<std::string, std::string>> pairs;  // symmetric pairs, left device first
    std::map<std::string, double> current;                   // role -> DC current in units of Itail
    std::set<std::string> storage_side;  // HBTs that take the columns nearest the stage's left edge
    // same-polarity storage nets: a free Metal1 track or Metal2 column between them
    std::set<std::pair<std::string, std::string>> apart;
    // a stage whose VBT reaches the channels drops it once to the Metal3 track,
    // which carries this much to other cells, in units of Itail
    double vbt_out = 0.0;
};

struct StageUse {
    std::string label;  // prefix of the stage's device names in the cell
    const StageDef* def = nullptr;
    std::map<std::string, std::string> nets;  // role -> cell net; others are the stage's own
    bool flipped = false;                     // drawn mirrored left to right
};

struct Topology {
    std::string cell;
    std::vector<PortDef> ports;  // order of the CDL's .SUBCKT line
    std::vector<StageUse> stages;  // left to right
    // same-polarity storage nets: never on adjacent Metal3 tracks over a common span
    std::vector<std::pair<std::string, std::string>> apart;
    // nets whose Metal3 wires keep a free track between them over a common span
    std::vector<std::pair<std::string, std::string>> clear;
    std::vector<std::string> signal_pins() const;
    const PortDef* port(const std::string& name) const;
    std::string net(const StageUse& use, const std::string& role) const;
};

Topology topology(const std::string& cell);
std::vector<std::string> known_cells();
const StageDef& stage_def(const std::string& name);

// a variant to generate
struct Variant {
    std::string name;
    Topology topo;
    Drive drive;
};

Variant parse_variant(const std::string& name, const Library& library, const Rules& rules);

}  // namespace gleam
