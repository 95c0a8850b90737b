#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include "plan.hpp"

namespace gleam {

namespace {

std::string quoted(const std::string& text) {
    std::string out = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\') out += '\\';
        out += c;
    }
    return out + "\"";
}

std::string box_json(const Box& b) {
    return "[" + fmt_um(b.x1) + ", " + fmt_um(b.y1) + ", " + fmt_um(b.x2) + ", " + fmt_um(b.y2) + "]";
}

std::ofstream open(const std::string& path) {
    std::ofstream out(path);
    if (!out) throw InputError(path + ": cannot write");
    return out;
}

bool inside(const Box& inner, const Box& outer) {
    return inner.x1 >= outer.x1 && inner.y1 >= outer.y1 && inner.x2 <= outer.x2 && inner.y2 <= outer.y2;
}

}  // namespace

void write_plan_json(const Plan& plan, const std::string& path) {
    auto out = open(path);
    out << "{\n";
    out << "  \"generator\": \"gleam-gen\",\n";
    out << "  \"cell\": " << quoted(plan.cell) << ",\n";
    out << "  \"width\": " << fmt_um(plan.width) << ",\n";
    out << "  \"height\": " << fmt_um(plan.height) << ",\n";
    out << "  \"instances\": [\n";
    for (size_t i = 0; i < plan.instances.size(); ++i) {
        auto& inst = plan.instances[i];
        out << "    {\"name\": " << quoted(inst.name) << ", \"pcell\": " << quoted(inst.pcell) << ", \"params\": {";
        for (size_t p = 0; p < inst.params.size(); ++p) {
            auto& [key, value] = inst.params[p];
            bool number = key == "Nx" || key == "vn_columns" || key == "vn_rows";
            out << (p ? ", " : "") << quoted(key) << ": " << (number ? value : quoted(value));
        }
        out << "}, \"x\": " << fmt_um(inst.x) << ", \"y\": " << fmt_um(inst.y) << ", \"rotation\": " << inst.rotation
            << ", \"metal\": [";
        for (size_t m = 0; m < inst.metal.size(); ++m)
            out << (m ? ", " : "") << "[" << quoted(inst.metal[m].first) << ", " << box_json(inst.metal[m].second) << "]";
        out << "]}" << (i + 1 < plan.instances.size() ? "," : "") << "\n";
    }
    out << "  ],\n  \"shapes\": [\n";
    for (size_t i = 0; i < plan.shapes.size(); ++i) {
        auto& s = plan.shapes[i];
        out << "    {\"layer\": " << quoted(s.layer) << ", \"net\": " << quoted(s.net) << ", \"box\": " << box_json(s.box)
            << ", \"pin\": " << (s.pin ? "true" : "false") << "}" << (i + 1 < plan.shapes.size() ? "," : "") << "\n";
    }
    out << "  ],\n  \"labels\": [\n";
    for (size_t i = 0; i < plan.labels.size(); ++i) {
        auto& l = plan.labels[i];
        out << "    {\"layer\": " << quoted(l.layer) << ", \"text\": " << quoted(l.text) << ", \"x\": " << fmt_um(l.x)
            << ", \"y\": " << fmt_um(l.y) << "}" << (i + 1 < plan.labels.size() ? "," : "") << "\n";
    }
    out << "  ]\n}\n";
}

void write_lef(const Plan& plan, const Variant& variant, const std::string& path) {
    auto out = open(path);
    auto rect = [&](const Box& b) {
        out << "        RECT " << fmt_um(b.x1) << " " << fmt_um(b.y1) << " " << fmt_um(b.x2) << " " << fmt_um(b.y2)
            << " ;\n";
    };
    out << "# written by gleam-gen from the plan of " << plan.cell << "\n";
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << plan.cell << "\n";
    out << "  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN " << plan.cell << " 0 0 ;\n";
    out << "  SIZE " << fmt_um(plan.width) << " BY " << fmt_um(plan.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";

    std::vector<Shape> pins;
    for (auto& s : plan.shapes)
        if (s.pin) pins.push_back(s);
    static const std::set<std::string> directions = {"INPUT", "OUTPUT", "INOUT"};
    static const std::set<std::string> uses = {"SIGNAL", "ANALOG", "POWER", "GROUND"};
    for (auto& port : variant.topo.ports) {
        if (!directions.count(port.direction) || !uses.count(port.use))
            throw InputError(plan.cell + ": port " + port.name + " has direction " + port.direction + " and use " +
                             port.use);
        out << "  PIN " << port.name << "\n    DIRECTION " << port.direction << " ;\n    USE " << port.use << " ;\n";
        if (port.use == "POWER" || port.use == "GROUND") out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        std::string layer;
        for (auto& s : pins) {
            if (s.net != port.name) continue;
            if (s.layer != layer) out << "      LAYER " << s.layer << " ;\n";
            layer = s.layer;
            rect(s.box);
        }
        if (layer.empty()) throw InputError(plan.cell + ": port " + port.name + " has no pin shape");
        out << "    END\n  END " << port.name << "\n";
    }

    // every other piece of metal is an obstruction
    std::map<std::string, std::vector<Box>> blocked;
    auto block = [&](const std::string& layer, const Box& box) {
        if (layer.rfind("Metal", 0) != 0) return;
        for (auto& p : pins)
            if (p.layer == layer && inside(box, p.box)) return;
        blocked[layer].push_back(box);
    };
    for (auto& s : plan.shapes)
        if (!s.pin) block(s.layer, s.box);
    for (auto& inst : plan.instances)
        for (auto& [layer, box] : inst.metal) block(layer, box);
    out << "  OBS\n";
    for (auto& [layer, boxes] : blocked) {
        out << "      LAYER " << layer << " ;\n";
        for (auto& box : boxes) rect(box);
    }
    out << "  END\nEND " << plan.cell << "\n\nEND LIBRARY\n";
}

void write_rule_report(const Plan& plan, const Rules& rules, const std::string& path) {
    auto out = open(path);
    out << "# rule rows against the layout of " << plan.cell << ", written by gleam-gen\n";
    out << "# binding: the layout sits at the value somewhere; slack: the least margin the grid leaves\n";
    out << "# margin in um, um2 for areas, mA for currents; rails as if all of the tile's current ran to one edge\n";
    out << "# not in this report: the PCells' own metal and contacts, rail currents as a block straps them\n";
    out << "# rule        value      margin     state       places  stage\n";
    for (auto& rule : rules.rows()) {
        std::ostringstream line;
        line << std::left << std::setw(12) << rule.name << " " << std::setw(10) << rule.value << " ";
        auto found = plan.uses.find(rule.name);
        bool length = rule.is_length();
        bool area = rule.kind == "area";
        bool current = rule.kind == "current" || rule.kind == "density";
        if (found == plan.uses.end() || found->second.places == 0) {
            line << std::setw(10) << "-" << " " << (length || area ? "unused" : "read");
        } else {
            // lengths in nm, areas in nm2, currents in uA
            auto& use = found->second;
            std::ostringstream margin;
            margin.setf(std::ios::fixed);
            margin.precision(3);
            if (area) margin << use.least / 1e6;
            else if (current) margin << use.least / 1e3;
            else margin << to_um(use.least);
            std::string state = use.least < 0 ? "VIOLATED" : current ? "margin" : use.least == 0 ? "binding" : "slack";
            line << std::setw(10) << margin.str() << " " << std::setw(11) << state << " " << std::setw(7) << use.places
                 << " " << use.how;
        }
        out << line.str() << "\n";
    }
    for (auto& [name, value] : plan.figures) out << "# " << name << " " << value << "\n";
}

}  // namespace gleam
