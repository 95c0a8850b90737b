#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>

#include "plan.hpp"

namespace fs = std::filesystem;
using namespace gleam;

namespace {

const int placement_attempts = 8;

void usage() {
    std::cerr << "usage: gleam-gen [--drives FILE] [--rules FILE] [--pcells FILE] [--out DIR] VARIANT\n"
                 "       VARIANT is <cell>_<drive>, e.g. cml_lat_nx1_i0p5\n";
}

// outputs are written beside their final names and renamed once all exist
struct Outputs {
    std::vector<std::pair<std::string, std::string>> files;
    std::string add(const std::string& path) {
        files.emplace_back(path + ".part", path);
        return path + ".part";
    }
    void commit() {
        for (auto& [part, final_path] : files) fs::rename(part, final_path);
        files.clear();
    }
    ~Outputs() {
        std::error_code ignored;
        for (auto& [part, final_path] : files) fs::remove(part, ignored);
    }
};

}  // namespace

int main(int argc, char** argv) {
    std::string drives = "drives.toml", rules_path = "rules/sg13g2.rules", pcells_path = "rules/sg13g2.pcells";
    std::string out = "build", name;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto next = [&]() -> std::string {
            if (i + 1 >= argc) {
                usage();
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--drives") drives = next();
        else if (arg == "--rules") rules_path = next();
        else if (arg == "--pcells") pcells_path = next();
        else if (arg == "--out") out = next();
        else if (!arg.empty() && arg[0] != '-' && name.empty()) name = arg;
        else {
            std::cerr << "gleam-gen: unknown option " << arg << "\n";
            usage();
            return 2;
        }
    }
    if (name.empty()) {
        usage();
        return 2;
    }

    Outputs outputs;
    try {
        auto rules = Rules::read(rules_path);
        auto library = Library::read(drives);
        auto pcells = Pcells::read(pcells_path);
        auto variant = parse_variant(name, library, rules);
        auto geometry = Geometry::make(rules, pcells, library, variant.drive.nx);

        check_template(variant, geometry);
        z3::context context;
        std::vector<Placement> rejected;
        Plan plan;
        bool routed = false;
        std::set<std::string> cores;
        for (int attempt = 0; attempt < placement_attempts && !routed; ++attempt) {
            std::map<std::string, RuleUse> uses;
            auto placement = place(variant, geometry, context, rejected, uses);
            try {
                plan = route(variant, geometry, placement, context, uses);
                routed = true;
            } catch (const Unsat& unsat) {
                if (std::getenv("GLEAM_DEBUG")) {
                    std::cerr << "attempt " << attempt << ":";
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
        if (!routed) throw Unsat({cores.begin(), cores.end()});

        fs::create_directories(fs::path(out) / "plan");
        fs::create_directories(fs::path(out) / "lef");
        auto base = fs::path(out);
        write_plan_json(plan, outputs.add((base / "plan" / (name + ".json")).string()));
        write_lef(plan, variant, outputs.add((base / "lef" / (name + ".lef")).string()));
        write_rule_report(plan, rules, outputs.add((base / "plan" / (name + ".rules.txt")).string()));
        outputs.commit();
        std::cout << "gleam-gen: " << name << " " << fmt_um(plan.width) << " x " << fmt_um(plan.height) << " um, "
                  << plan.figures["columns"] << " columns, " << rejected.size() + 1 << " placement(s)\n";
        return 0;
    } catch (const InputError& error) {
        std::cerr << "gleam-gen: " << error.what() << "\n";
        return 2;
    } catch (const Unsat& unsat) {
        for (auto& rule : unsat.core) std::cerr << "unsat: " << rule << "\n";
        return 3;
    } catch (const Undecided& undecided) {
        std::cerr << "gleam-gen: undecided: " << undecided.what() << "\n";
        return 4;
    } catch (const z3::exception& error) {
        std::cerr << "gleam-gen: z3: " << error.msg() << "\n";
        return 4;
    }
}
