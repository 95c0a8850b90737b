#include <chrono>
#include <cstdio>
#include <iomanip>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>

#include "plan.hpp"

namespace fs = std::filesystem;
using namespace gleam;

namespace {

void usage() {
    std::cerr << "usage: gleam-gen [--drives FILE] [--rules FILE] [--pcells FILE] [--out DIR] [--placements N] VARIANT...\n"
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
    std::string out = "build";
    std::vector<std::string> names;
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
        else if (arg == "--placements") {
            std::string count = next();
            if (count.empty() || count.find_first_not_of("0123456789") != std::string::npos || count.size() > 3) {
                std::cerr << "gleam-gen: --placements " << count << " is not a count\n";
                return 2;
            }
            placement_attempts = std::stoi(count);
        } else if (!arg.empty() && arg[0] != '-') names.push_back(arg);
        else {
            std::cerr << "gleam-gen: unknown option " << arg << "\n";
            usage();
            return 2;
        }
    }
    if (names.empty()) {
        usage();
        return 2;
    }

    // every variant is checked before any is solved, and nothing is written
    // unless all of them solve
    Outputs outputs;
    try {
        auto rules = Rules::read(rules_path);
        auto library = Library::read(drives);
        auto pcells = Pcells::read(pcells_path);
        std::vector<Variant> variants;
        for (auto& name : names) variants.push_back(parse_variant(name, library, rules));

        std::map<std::string, Stack> stacks;
        std::map<std::string, StagePlan> solved;
        std::vector<std::pair<Plan, const Variant*>> plans;
        for (auto& variant : variants) {
            auto started = std::chrono::steady_clock::now();
            auto geometry = Geometry::make(rules, pcells, library, variant.drive.nx);
            auto stack = stacks.find(variant.drive.name);
            if (stack == stacks.end()) stack = stacks.emplace(variant.drive.name, solve_stack(variant.drive, geometry)).first;
            auto plan = assemble(variant, geometry, stack->second, solved);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
            std::cout << "gleam-gen: " << variant.name << " " << fmt_um(plan.width) << " x " << fmt_um(plan.height)
                      << " um, " << variant.topo.stages.size() << " stage(s), " << std::fixed << std::setprecision(1)
                      << seconds << " s\n";
            plans.emplace_back(plan, &variant);
        }

        fs::create_directories(fs::path(out) / "plan");
        fs::create_directories(fs::path(out) / "lef");
        auto base = fs::path(out);
        for (auto& [plan, variant] : plans) {
            write_plan_json(plan, outputs.add((base / "plan" / (variant->name + ".json")).string()));
            write_lef(plan, *variant, outputs.add((base / "lef" / (variant->name + ".lef")).string()));
            write_rule_report(plan, rules, outputs.add((base / "plan" / (variant->name + ".rules.txt")).string()));
        }
        outputs.commit();
        return 0;
    } catch (const InputError& error) {
        std::cerr << "gleam-gen: " << error.what() << "\n";
        return 2;
    } catch (const Unsat& unsat) {
        if (!unsat.stage.empty()) std::cerr << "gleam-gen: " << unsat.stage << "\n";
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
