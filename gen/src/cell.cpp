#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <set>

#include "plan.hpp"

namespace gleam {

int placement_attempts = 8;

namespace {

std::string join(const std::set<std::string>& names) {
    std::string text;
    for (auto& name : names) text += (text.empty() ? "" : ",") + name;
    return text;
}

// the nets a stage's devices touch
std::set<std::string> roles(const StageDef& stage) {
    std::set<std::string> names;
    for (auto& hbt : stage.hbts) names.insert({hbt.c, hbt.b, hbt.e});
    for (auto& res : stage.resistors) names.insert({res.top, res.bottom});
    return names;
}

double weight(const StageDef& stage, const std::string& role) {
    auto found = stage.current.find(role);
    return found == stage.current.end() ? 0.0 : found->second;
}

void merge_uses(std::map<std::string, RuleUse>& into, const std::map<std::string, RuleUse>& from) {
    for (auto& [rule, use] : from) {
        if (use.places == 0) continue;
        int places = into[rule].places;
        note_margin(into, rule, use.least, use.how);
        into[rule].places = places + use.places;
    }
}

}  // namespace

StagePlan solve_stage(const StageJob& job, const Geometry& g) {
    z3::context context;
    std::vector<Placement> rejected;
    std::set<std::string> cores;
    for (int attempt = 0; attempt < placement_attempts; ++attempt) {
        std::map<std::string, RuleUse> uses;
        auto placement = place(job, g, context, rejected, uses);
        try {
            return route(job, g, placement, context, uses);
        } catch (const Unsat& unsat) {
            if (std::getenv("GLEAM_DEBUG")) {
                std::cerr << job.name << " attempt " << attempt << ":";
                for (auto& h : placement.hbts) std::cerr << " " << h.def->name << "@" << h.row << "," << h.column;
                for (auto& r : placement.resistors) std::cerr << " " << r.def->name << "@" << fmt_um(r.x);
                std::cerr << " core:";
                for (auto& rule : unsat.core) std::cerr << " " << rule;
                std::cerr << "\n";
            }
            cores.insert(unsat.core.begin(), unsat.core.end());
            rejected.push_back(placement);
        }
    }
    Unsat failure({cores.begin(), cores.end()});
    failure.stage = job.name + " does not route within " + std::to_string(placement_attempts) + " placements";
    throw failure;
}

Plan assemble(const Variant& variant, const Geometry& g, const Stack& stack, std::map<std::string, StagePlan>& solved) {
    const Topology& topo = variant.topo;
    const Rules& rules = *g.rules;
    const double itail = variant.drive.itail_ma;
    Plan plan;
    plan.cell = variant.name;
    plan.height = g.height;

    // where each cell net meets a stage, and the current it carries there
    std::map<std::string, std::set<std::string>> stages_of;
    std::map<std::string, double> total;
    for (auto& use : topo.stages)
        for (auto& role : roles(*use.def)) {
            stages_of[topo.net(use, role)].insert(use.label);
            total[topo.net(use, role)] += weight(*use.def, role);
        }
    auto signal = topo.signal_pins();

    // stages left to right, each solved once for its roles, pins and links
    std::vector<LinkNet> links;
    std::map<std::string, size_t> link_of;
    std::vector<PinSite> pin_sites;
    std::set<std::string> pinned;
    double supply = 0;
    Nm x = 0;
    for (auto& use : topo.stages) {
        StageJob job;
        job.def = use.def;
        job.drive = variant.drive;
        job.ring_low = stack.ring_low;
        job.ring_high = stack.ring_high;
        for (auto& role : roles(*use.def)) {
            double current = weight(*use.def, role);
            std::string net = topo.net(use, role);
            if (net == "VBT" || net == "GND" || net == "VEE") continue;
            // a stage exchanges with the others at most what they carry
            if (stages_of[net].size() > 1) {
                job.links.insert(role);
                job.link_current[role] = std::min(current, total[net] - current);
            }
            if (std::find(signal.begin(), signal.end(), net) != signal.end() && !pinned.count(net)) {
                job.pins.insert(role);
                pinned.insert(net);
            }
        }
        std::string key = use.def->name + "|" + variant.drive.name + "|" + join(job.pins) + "|" + join(job.links);
        for (auto& [role, current] : job.link_current)
            if (current > 0) key += "|" + role + "=" + std::to_string(current);
        job.name = variant.name + " stage " + use.label + " (" + key + ")";
        auto found = solved.find(key);
        if (found == solved.end()) found = solved.emplace(key, solve_stage(job, g)).first;
        const StagePlan& stage = found->second;

        // a flipped stage is mirrored about its own centre line; every PCell is
        // symmetric about its axis, so it moves without being mirrored itself
        const Nm width = stage.plan.width;
        auto at = [&](Nm local) { return x + (use.flipped ? width - local : local); };
        auto span = [&](Box box) {
            return use.flipped ? Box{at(box.x2), box.y1, at(box.x1), box.y2} : box.moved(x, 0);
        };
        auto rename = [&](const std::string& role) { return topo.net(use, role); };
        for (auto inst : stage.plan.instances) {
            inst.name = use.label + "." + inst.name;
            inst.x = use.flipped ? at(inst.x + 2 * inst.axis) : at(inst.x);
            for (auto& [layer, box] : inst.metal) box = span(box);
            plan.instances.push_back(inst);
        }
        for (auto shape : stage.plan.shapes) {
            shape.net = rename(shape.net);
            shape.box = span(shape.box);
            plan.shapes.push_back(shape);
        }
        for (auto label : stage.plan.labels) {
            label.text = rename(label.text);
            label.x = at(label.x);
            plan.labels.push_back(label);
        }
        for (auto site : stage.pins) {
            site.role = rename(site.role);
            site.x = at(site.x);
            pin_sites.push_back(site);
        }
        for (auto corridor : stage.corridors) {
            corridor.role = rename(corridor.role);
            corridor.x = at(corridor.x);
            auto at = link_of.find(corridor.role);
            if (at == link_of.end()) {
                at = link_of.emplace(corridor.role, links.size()).first;
                links.push_back({corridor.role, {}});
            }
            links[at->second].corridors.push_back(corridor);
        }
        merge_uses(plan.uses, stage.plan.uses);
        for (auto& [name, value] : stage.plan.figures) plan.figures[use.label + "." + name] = value;
        supply += weight(*use.def, "GND") * itail;
        x += stage.plan.width;
    }
    plan.width = x;
    const Nm W = plan.width, H = g.height;

    route_links(plan, g, stack, topo, links, pin_sites);

    // rails and VBT across the whole tile
    plan.shapes.push_back({"Metal1", "VEE", {0, 0, W, g.rail}, true});
    plan.shapes.push_back({"Metal1", "GND", {0, H - g.rail, W, H}, true});
    plan.shapes.push_back({"Metal3", "VBT", {0, g.vbt_y - g.w3 / 2, W, g.vbt_y + g.w3 / 2}, true});
    plan.labels.push_back({"Metal3", "VBT", g.edge / 2, g.vbt_y});
    plan.labels.push_back({"Metal1", "GND", W / 2, H - g.rail / 2});
    plan.labels.push_back({"Metal1", "VEE", W / 2, g.rail / 2});

    // a rail may carry the cell's whole supply current to one tile edge
    Nm margin = std::llround((rules.value("JMAXM1") * to_um(g.rail) - supply) * 1000.0);
    for (int rail = 0; rail < 2; ++rail) note_margin(plan.uses, "JMAXM1", margin, "drawn");
    plan.figures["stages"] = std::to_string(topo.stages.size());
    plan.figures["stacked ring"] = fmt_um(stack.ring_low) + " " + fmt_um(stack.ring_high);
    return plan;
}

}  // namespace gleam
