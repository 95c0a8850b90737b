#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "gleam.hpp"

namespace gleam {

Nm to_nm(double um) { return std::llround(um * 1000.0); }
double to_um(Nm nm) { return static_cast<double>(nm) / 1000.0; }

std::string fmt_um(Nm nm) {
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(3);
    out << to_um(nm);
    return out.str();
}

Unsat::Unsat(std::vector<std::string> names)
    : std::runtime_error("unsat"), core(std::move(names)) {}

namespace {

std::string trim(const std::string& text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

std::string strip_comment(const std::string& line) {
    bool quoted = false;
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '"') quoted = !quoted;
        if (line[i] == '#' && !quoted) return line.substr(0, i);
    }
    return line;
}

bool parse_number(const std::string& text, double& value) {
    static const std::regex number(R"([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)");
    if (!std::regex_match(text, number)) return false;
    value = std::stod(text);
    return true;
}

std::vector<std::string> split_fields(const std::string& body) {
    std::istringstream fields(body);
    std::vector<std::string> parts;
    std::string part;
    while (fields >> part) parts.push_back(part);
    return parts;
}

// each row of a whitespace table, comments and blank lines left out
template <typename Row>
void read_rows(const std::string& path, const std::string& missing, Row row) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": " + missing);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string body = trim(strip_comment(line));
        if (!body.empty()) row(number, body, split_fields(body));
    }
}

// The subset of TOML that drives.toml uses: tables, arrays of tables,
// numbers, strings and one-line arrays of strings.
struct TomlValue {
    std::string text;
    bool is_string = false;
    bool is_array = false;
    std::vector<std::string> items;
    int line = 0;
};

using TomlTable = std::map<std::string, TomlValue>;

struct TomlFile {
    std::map<std::string, TomlTable> tables;
    std::map<std::string, std::vector<TomlTable>> arrays;
};

TomlFile parse_toml(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot read");
    TomlFile file;
    TomlTable* current = nullptr;
    std::string line;
    int number = 0;
    static const std::regex table(R"(\[([A-Za-z_]+)\])");
    static const std::regex array(R"(\[\[([A-Za-z_]+)\]\])");
    static const std::regex pair(R"(([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+))");
    while (std::getline(in, line)) {
        ++number;
        std::string body = trim(strip_comment(line));
        if (body.empty()) continue;
        std::smatch match;
        auto where = path + ":" + std::to_string(number) + ": ";
        if (std::regex_match(body, match, array)) {
            auto& list = file.arrays[match[1]];
            list.emplace_back();
            current = &list.back();
        } else if (std::regex_match(body, match, table)) {
            current = &file.tables[match[1]];
        } else if (std::regex_match(body, match, pair)) {
            if (!current) throw InputError(where + "key outside a table: " + body);
            TomlValue value;
            value.line = number;
            std::string text = trim(match[2]);
            if (text.size() >= 2 && text.front() == '"' && text.back() == '"') {
                value.is_string = true;
                value.text = text.substr(1, text.size() - 2);
            } else if (text.size() >= 2 && text.front() == '[' && text.back() == ']') {
                value.is_array = true;
                std::stringstream items(text.substr(1, text.size() - 2));
                std::string item;
                while (std::getline(items, item, ',')) {
                    item = trim(item);
                    if (item.empty()) continue;
                    if (item.size() < 2 || item.front() != '"' || item.back() != '"')
                        throw InputError(where + "array items must be strings: " + body);
                    value.items.push_back(item.substr(1, item.size() - 2));
                }
            } else {
                double ignored;
                if (!parse_number(text, ignored)) throw InputError(where + "not a number or string: " + body);
                value.text = text;
            }
            if (current->count(match[1])) throw InputError(where + "key given twice: " + std::string(match[1]));
            (*current)[match[1]] = value;
        } else {
            throw InputError(where + "cannot read: " + body);
        }
    }
    return file;
}

double number(const TomlTable& table, const std::string& key, const std::string& where) {
    auto found = table.find(key);
    if (found == table.end()) throw InputError(where + ": missing " + key);
    double value;
    if (found->second.is_string || found->second.is_array || !parse_number(found->second.text, value))
        throw InputError(where + ": " + key + " is not a number");
    return value;
}

std::string string(const TomlTable& table, const std::string& key, const std::string& where) {
    auto found = table.find(key);
    if (found == table.end() || !found->second.is_string) throw InputError(where + ": missing string " + key);
    return found->second.text;
}

int whole(const TomlTable& table, const std::string& key, const std::string& where) {
    double value = number(table, key, where);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw InputError(where + ": " + key + " " + table.at(key).text + " is not a whole number");
    return static_cast<int>(value);
}

Nm on_grid(double um, const std::string& what) {
    Nm value = to_nm(um);
    if (std::fabs(um * 1000.0 - static_cast<double>(value)) > 1e-6 || value % 5 != 0)
        throw InputError(what + " " + std::to_string(um) + " is off the 0.005 um grid");
    return value;
}

}  // namespace

Library Library::read(const std::string& path) {
    auto file = parse_toml(path);
    Library library;
    auto& tile = file.tables["template"];
    std::string where = path + " [template]";
    library.tile.tile_tracks = whole(tile, "tile_tracks", where);
    if (library.tile.tile_tracks < 1) throw InputError(where + ": tile_tracks must be positive");
    library.tile.metal1_pitch = on_grid(number(tile, "metal1_pitch", where), "metal1_pitch");
    library.tile.metal2_pitch = on_grid(number(tile, "metal2_pitch", where), "metal2_pitch");
    library.tile.rail_width = on_grid(number(tile, "rail_width", where), "rail_width");
    library.tile.ring_width = on_grid(number(tile, "ring_width", where), "ring_width");
    library.tile.hbt_rows = whole(tile, "hbt_rows", where);
    library.tile.vbt_track = whole(tile, "vbt_track", where);
    if (library.tile.hbt_rows != 2) throw InputError(where + ": hbt_rows must be 2");
    if (library.tile.vbt_track < 1 || library.tile.vbt_track >= library.tile.tile_tracks)
        throw InputError(where + ": vbt_track " + std::to_string(library.tile.vbt_track) + " is outside the " +
                         std::to_string(library.tile.tile_tracks) + "-track tile");

    auto& bias = file.tables["bias"];
    library.vbt = number(bias, "vbt", path + " [bias]");
    library.swing = number(bias, "swing", path + " [bias]");

    for (auto& entry : file.arrays["drive"]) {
        Drive drive;
        std::string at = path + " [[drive]]";
        drive.name = string(entry, "name", at);
        at += " " + drive.name;
        drive.nx = whole(entry, "nx", at);
        drive.itail_ma = number(entry, "itail_ma", at);
        drive.rl_ohm = number(entry, "rl_ohm", at);
        drive.re_ohm = number(entry, "re_ohm", at);
        drive.rl_w = on_grid(number(entry, "rl_w", at), at + " rl_w");
        drive.rl_l = on_grid(number(entry, "rl_l", at), at + " rl_l");
        drive.re_w = on_grid(number(entry, "re_w", at), at + " re_w");
        drive.re_l = on_grid(number(entry, "re_l", at), at + " re_l");
        for (auto& other : library.drives)
            if (other.name == drive.name) throw InputError(at + ": drive given twice");
        library.drives.push_back(drive);
    }
    for (auto& entry : file.arrays["cell"]) {
        std::string at = path + " [[cell]]";
        auto name = string(entry, "name", at);
        auto found = entry.find("drives");
        if (found == entry.end() || !found->second.is_array) throw InputError(at + " " + name + ": missing drives");
        library.cells[name] = found->second.items;
    }
    return library;
}

const Drive& Library::drive(const std::string& name) const {
    for (auto& drive : drives)
        if (drive.name == name) return drive;
    throw InputError("unknown drive " + name + " (not in drives.toml)");
}

Rules Rules::read(const std::string& path) {
    Rules rules;
    static const std::regex name(R"([A-Za-z][A-Za-z0-9]*(\.[A-Za-z0-9]+)*)");
    static const std::regex section(R"((LR|PS)[0-9]+(\.[0-9]+)*)");
    static const std::vector<std::string> kinds = {"grid", "space", "width", "enclosure", "endcap", "area", "current", "density", "condition"};
    read_rows(path, "missing rule table", [&](int number, const std::string& body, const std::vector<std::string>& parts) {
        auto garbled = [&](const std::string& why) {
            return InputError(path + ":" + std::to_string(number) + ": " + why + ": " + body);
        };
        if (parts.size() != 5) throw garbled("a rule row has five fields");
        Rule rule;
        rule.name = parts[0];
        rule.layer = parts[1];
        rule.kind = parts[2];
        rule.section = parts[4];
        rule.line = number;
        if (!std::regex_match(rule.name, name)) throw garbled("bad rule name");
        if (std::find(kinds.begin(), kinds.end(), rule.kind) == kinds.end()) throw garbled("unknown kind " + rule.kind);
        if (!parse_number(parts[3], rule.value) || rule.value < 0) throw garbled("bad value " + parts[3]);
        if (!std::regex_match(rule.section, section)) throw garbled("bad section " + rule.section);
        if (rules.index_.count(rule.name)) throw garbled("rule given twice");
        rules.index_[rule.name] = rules.rows_.size();
        rules.rows_.push_back(rule);
    });
    if (rules.rows_.empty()) throw InputError(path + ": empty rule table");
    Nm grid = to_nm(rules.value("grid"));
    for (auto& rule : rules.rows_) {
        if (rule.is_length() && to_nm(rule.value) % grid != 0)
            throw InputError(path + ":" + std::to_string(rule.line) + ": " + rule.name + " is off the grid");
    }
    return rules;
}

const Rule& Rules::get(const std::string& name) const {
    auto found = index_.find(name);
    if (found == index_.end()) throw InputError("rule table has no row " + name);
    return rows_[found->second];
}

Pcells Pcells::read(const std::string& path) {
    Pcells cells;
    read_rows(path, "missing PCell table (make pcells)",
              [&](int number, const std::string& body, const std::vector<std::string>& parts) {
        auto bad = InputError(path + ":" + std::to_string(number) + ": cannot read: " + body);
        auto number_at = [&](size_t i) {
            double value;
            if (!parse_number(parts[i], value)) throw bad;
            return value;
        };
        if (parts.size() == 8) {
            cells.hbt_[static_cast<int>(number_at(1))].push_back(
                {parts[2], parts[3], {to_nm(number_at(4)), to_nm(number_at(5)), to_nm(number_at(6)), to_nm(number_at(7))}});
        } else if (parts.size() == 5 && parts[1] == "-" && parts[3] == "-") {
            cells.constants_[parts[0] + "." + parts[2]] = to_nm(number_at(4));
        } else {
            throw bad;
        }
    });
    return cells;
}

const std::vector<HbtShape>& Pcells::hbt(int nx) const {
    auto found = hbt_.find(nx);
    if (found == hbt_.end()) throw InputError("PCell table has no npn13G2 with Nx=" + std::to_string(nx));
    return found->second;
}

Box Pcells::hbt_box(int nx, const std::string& role, const std::string& layer) const {
    for (auto& shape : hbt(nx))
        if (shape.role == role && shape.layer == layer) return shape.box;
    throw InputError("PCell table has no npn13G2 " + role + " " + layer);
}

Nm Pcells::constant(const std::string& device, const std::string& name) const {
    auto found = constants_.find(device + "." + name);
    if (found == constants_.end()) throw InputError("PCell table has no " + device + " " + name);
    return found->second;
}

}  // namespace gleam
