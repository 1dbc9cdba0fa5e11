#include <fstream>
#include <iostream>
#include <optional>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <fmt/ranges.h>

#include "ceff/clearance.hpp"
#include "ceff/dcalc.hpp"
#include "ceff/stages.hpp"
#include "ceff/validate.hpp"
#include "cell/config.hpp"
#include "char/characterise.hpp"
#include "error.hpp"
#include "liberty/writer.hpp"
#include "net/reduce.hpp"

namespace fs = std::filesystem;
using namespace workingload;

namespace {

void write_file(const fs::path& path, const std::string& text)
{
    if (path.has_parent_path())
        fs::create_directories(path.parent_path());
    fs::path temporary = path;
    temporary += ".tmp";
    {
        std::ofstream file(temporary);
        file << text;
        if (!file)
            throw Error("cannot write " + temporary.string());
    }
    fs::rename(temporary, path);
}

// the cases of a stage list, or the one case of --spef, --verilog and --slew
std::vector<ceff::StageCase> stage_cases(const std::string& command, const fs::path& list, const fs::path& spef,
                                         const fs::path& verilog, const std::vector<double>& slews_ps)
{
    if (!list.empty())
        return ceff::read_stage_list(list);
    if (spef.empty() || verilog.empty() || slews_ps.empty())
        throw Error(command + " needs --stages, or --spef, --verilog and at least one --slew");
    ceff::StageCase single{spef, verilog, {}, 0};
    for (double slew_ps : slews_ps)
        single.slews_seconds.push_back(slew_ps * 1e-12);
    return {single};
}

int run_characterise(const std::vector<std::string>& cells, const std::string& corner, const fs::path& config,
                     int workers, const fs::path& out, const fs::path& out_dir, const fs::path& build_root,
                     bool use_cache, const std::optional<std::string>& solver, const std::optional<bool>& nodeset)
{
    if (!out.empty() && cells.size() != 1)
        throw Error(fmt::format("--out names the Liberty file of one cell, and {} cells are named; use --out-dir",
                                cells.size()));

    characterise::Options options;
    options.workers = workers;
    options.build_root = build_root;
    options.use_cache = use_cache;
    options.out = out;
    options.out_dir = out_dir;
    options.command = "workingload char";
    for (const auto& cell : cells)
        options.command += " --cell " + cell;
    options.command += " --corner " + corner;
    options.solver = solver;
    options.nodeset = nodeset;
    if (solver)
        options.command += " --solver " + *solver;
    if (nodeset)
        options.command += std::string(" --nodeset ") + (*nodeset ? "true" : "false");

    auto run = characterise::characterise(config, cells, corner, options);

    auto line = [](const characterise::Statistics& statistics) {
        return fmt::format("{} transients run and {} from the cache in {} decks, {:.1f} CPU s, {:.1f} s wall, "
                           "{} operating {} by the transient fallback",
                           statistics.transients, statistics.cached_transients, statistics.decks,
                           statistics.cpu_seconds, statistics.wall_seconds, statistics.operating_point_fallbacks,
                           statistics.operating_point_fallbacks == 1 ? "point" : "points");
    };
    auto values = [](const std::vector<double>& list) {
        return list.empty() ? std::string("none") : fmt::format("{:g}", fmt::join(list, " "));
    };
    auto refined = [&](const characterise::RefinementReport& refinement) {
        const std::size_t added = refinement.added_slews_ps.size() + refinement.added_loads_ff.size();
        std::string text = "no index point added";
        if (added > 0)
            text = fmt::format("{} index {} added (slews {} ps, loads {} fF)", added, added == 1 ? "point" : "points",
                               values(refinement.added_slews_ps), values(refinement.added_loads_ff));
        if (!refinement.above_share.empty())
            text += fmt::format(", {} centre {} above the refinement share", refinement.above_share.size(),
                                refinement.above_share.size() == 1 ? "entry" : "entries");
        return text;
    };
    int failed = 0;
    for (const auto& cell : run.cells) {
        if (cell.failure.empty()) {
            std::cout << fmt::format("{}: {}, {}, written to {}\n", cell.cell, line(cell.statistics),
                                     refined(cell.refinement), cell.liberty_path.string());
        } else {
            std::cout << fmt::format("{}: {}, failed\n", cell.cell, line(cell.statistics));
            ++failed;
        }
    }
    std::cout << fmt::format("run of {} {} at {} on {} workers: {}\n", run.cells.size(),
                             run.cells.size() == 1 ? "cell" : "cells", corner, workers, line(run.statistics));

    for (const auto& cell : run.cells)
        if (!cell.failure.empty())
            std::cerr << "workingload: " << cell.failure << "\n";
    return failed == 0 ? 0 : 1;
}

}

int main(int argc, char** argv)
{
    CLI::App app{"workingload: ASAP7 cell characterisation with ngspice"};
    app.require_subcommand(1);

    std::vector<std::string> cells;
    std::string corner = "tt";
    fs::path config = "cells.toml";
    int workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    fs::path out;
    fs::path out_dir;
    fs::path build_root = "build";
    bool no_cache = false;
    std::optional<std::string> solver;
    std::optional<bool> nodeset;
    auto* characterise_command =
        app.add_subcommand("char", "characterise cells at one corner, each into its own Liberty file");
    characterise_command->add_option("--cell", cells, "cell name, e.g. AOI22xp5_ASAP7_75t_R, once for each cell")
        ->required()->allow_extra_args(false);
    characterise_command->add_option("--corner", corner, "corner of cells.toml")->capture_default_str();
    characterise_command->add_option("--config", config, "cells and corners")->capture_default_str();
    characterise_command->add_option("-j,--jobs", workers, "ngspice workers")->capture_default_str()
        ->check(CLI::Range(1, 1024));
    auto* out_option =
        characterise_command->add_option("--out", out, "Liberty file of a single cell (default <out-dir>/<cell>.lib)");
    characterise_command->add_option("--out-dir", out_dir, "folder of <cell>.lib and <cell>.json "
                                     "(default <build>/lib/<corner>)")->excludes(out_option);
    characterise_command->add_option("--build", build_root, "build folder")->capture_default_str();
    characterise_command->add_flag("--no-cache", no_cache, "run every deck even where a cached result exists");
    characterise_command->add_option("--solver", solver, "klu or sparse, in place of each cell's choice in the "
                                     "config")->check(CLI::IsMember({"klu", "sparse"}));
    characterise_command->add_option("--nodeset", nodeset, "true or false, in place of each cell's choice in the "
                                     "config");

    std::string library_name;
    fs::path merged;
    std::vector<fs::path> inputs;
    auto* merge_command = app.add_subcommand("merge", "merge per-cell Liberty files into one library");
    merge_command->add_option("--name", library_name, "library name")->required();
    merge_command->add_option("--out", merged, "merged Liberty file")->required();
    merge_command->add_option("inputs", inputs, "per-cell Liberty files")->required()->check(CLI::ExistingFile);

    fs::path spef;
    fs::path verilog;
    fs::path liberty;
    fs::path json;
    auto* reduce_command = app.add_subcommand("reduce", "reduce each net of a SPEF to a pi model per edge");
    reduce_command->add_option("--spef", spef, "SPEF of the nets")->required();
    reduce_command->add_option("--verilog", verilog, "structural Verilog that gives each instance's cell")
        ->required();
    reduce_command->add_option("--liberty", liberty, "Liberty of the receiver pin capacitance")->required();
    reduce_command->add_option("--json", json, "JSON file of the pi models");

    fs::path dcalc_spef;
    fs::path dcalc_verilog;
    std::vector<fs::path> dcalc_liberty;
    fs::path dcalc_stages;
    fs::path dcalc_json;
    std::vector<double> input_slews_ps;
    std::vector<std::string> dcalc_models{"current"};
    ceff::CurrentOptions current_options;
    current_options.workers = workers;
    bool dcalc_no_cache = false;
    auto* dcalc_command = app.add_subcommand("dcalc", "find Ceff, cell delay and driver slew of each net's driver arcs");
    auto* dcalc_spef_option = dcalc_command->add_option("--spef", dcalc_spef, "SPEF of the nets");
    auto* dcalc_verilog_option =
        dcalc_command->add_option("--verilog", dcalc_verilog, "structural Verilog that gives each instance's cell");
    auto* dcalc_slew_option = dcalc_command->add_option("--slew", input_slews_ps, "input slew at the driver, ps, "
                                                                                  "once for each slew");
    auto* dcalc_stages_option = dcalc_command->add_option("--stages", dcalc_stages, "list of SPEF, Verilog and "
                                                                                    "slews, in place of the three")
                                    ->check(CLI::ExistingFile);
    dcalc_spef_option->needs(dcalc_verilog_option, dcalc_slew_option)->excludes(dcalc_stages_option);
    dcalc_command->add_option("--liberty", dcalc_liberty, "Liberty of the driver tables and receiver "
                                                           "capacitance, once for each file")
        ->required();
    dcalc_command->add_option("--model", dcalc_models, "driver waveform model, current or ramp, once for each")
        ->capture_default_str();
    dcalc_command->add_option("--config", current_options.config, "cells and corners")->capture_default_str();
    dcalc_command->add_option("--corner", current_options.corner, "corner of cells.toml")->capture_default_str();
    dcalc_command->add_option("-j,--jobs", current_options.workers, "ngspice workers of the current data")
        ->capture_default_str()
        ->check(CLI::PositiveNumber);
    dcalc_command->add_option("--build", current_options.build_root, "build folder")->capture_default_str();
    dcalc_command->add_flag("--no-cache", dcalc_no_cache, "run every deck even where a cached result exists");
    bool skip_unfit = false;
    dcalc_command->add_flag("--skip-unfit", skip_unfit, "list, instead of failing on, a stage whose C1 + C2 or "
                                                        "Ceff lies outside the load index, or one of whose sinks "
                                                        "has no receiver_capacitance or a slew outside its index");
    bool whole_swing_receivers = false;
    dcalc_command->add_flag("--whole-swing-receivers", whole_swing_receivers,
                            "load each receiver with its rise_capacitance or fall_capacitance throughout, as the "
                            "fixed-capacitor tree of validate does, instead of its receiver_capacitance tables");
    dcalc_command->add_option("--json", dcalc_json, "JSON file of the results");
    bool dcalc_held_out = false;
    fs::path spec = "spec/accuracy.toml";
    dcalc_command->add_flag("--held-out", dcalc_held_out, "refuse a slew within the specification's index_clearance "
                                                          "of a slew index point of the driver's tables");
    dcalc_command->add_option("--spec", spec, "accuracy limits of the specification")->capture_default_str();

    fs::path validate_spef;
    fs::path validate_verilog;
    std::vector<double> validate_slews_ps;
    fs::path stage_list;
    fs::path validate_json;
    ceff::ValidationOptions validation;
    validation.workers = workers;
    auto* validate_command =
        app.add_subcommand("validate", "run each driver arc into its full RC tree and receivers in ngspice");
    auto* validate_spef_option = validate_command->add_option("--spef", validate_spef, "SPEF of the nets");
    auto* validate_verilog_option = validate_command->add_option(
        "--verilog", validate_verilog, "structural Verilog that gives each instance's cell");
    auto* validate_slew_option =
        validate_command->add_option("--slew", validate_slews_ps, "input slew at the driver, ps, once for each slew")
            ->allow_extra_args(false);
    validate_command->add_option("--stages", stage_list, "list of cases, SPEF VERILOG SLEW_PS... a line")
        ->excludes(validate_spef_option)->excludes(validate_verilog_option)->excludes(validate_slew_option);
    validate_command->add_option("--config", validation.config, "cells and corners")->capture_default_str();
    validate_command->add_option("--corner", validation.corner, "corner of cells.toml")->capture_default_str();
    validate_command->add_option("-j,--jobs", validation.workers, "ngspice workers")->capture_default_str()
        ->check(CLI::Range(1, 1024));
    validate_command->add_option("--build", validation.build_root, "build folder")->capture_default_str();
    bool validate_no_cache = false;
    validate_command->add_flag("--no-cache", validate_no_cache, "run every deck even where a cached result exists");
    validate_command->add_option("--solver", validation.solver, "klu or sparse, for the operating-point study")
        ->capture_default_str()->check(CLI::IsMember({"klu", "sparse"}));
    validate_command->add_option("--nodeset", validation.nodeset, "true or false, for the operating-point study")
        ->capture_default_str();
    validate_command->add_option("--json", validate_json, "JSON file of the results");
    std::vector<fs::path> validate_held_out;
    validate_command->add_option("--held-out", validate_held_out, "Liberty of the drivers, once for each file, whose "
                                                                  "slew index points every slew must clear by the "
                                                                  "specification's index_clearance");
    validate_command->add_option("--spec", spec, "accuracy limits of the specification")->capture_default_str();
    auto* reduction_flag = validate_command->add_flag(
        "--reduction", validation.reduction,
        "also run each stage into its tree with every receiver replaced by its whole-swing pin capacitance, with "
        "ngspice's Ceff measured there, and into its pi model, once for each output edge");
    auto* pin_liberty_option = validate_command->add_option(
        "--liberty", validation.pin_liberty, "Liberty of the receivers' rise_capacitance and fall_capacitance for "
                                             "--reduction, once for each file (--held-out files are not read for "
                                             "it)");
    reduction_flag->needs(pin_liberty_option);
    pin_liberty_option->needs(reduction_flag);

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise_command)
            return run_characterise(cells, corner, config, workers, out, out_dir, build_root, !no_cache, solver,
                                    nodeset);
        if (*merge_command) {
            std::string command = "workingload merge --name " + library_name + " --out " + merged.string();
            for (const auto& input : inputs)
                command += " " + input.string();
            write_file(merged, liberty::merge_libraries(library_name, inputs, "Generated by " + command));
            std::cout << fmt::format("{}: {} cells merged into {}\n", library_name, inputs.size(), merged.string());
            return 0;
        }
        if (*reduce_command) {
            // a JSON file left from an earlier run would be read as this run's result
            if (!json.empty())
                fs::remove(json);
            net::Reduction reduction = net::reduce(spef, verilog, liberty);
            std::cout << net::format_table(reduction);
            if (!json.empty())
                write_file(json, net::to_json(reduction).dump(2) + "\n");
            return 0;
        }
        if (*dcalc_command) {
            // a JSON file left from an earlier run would be read as this run's result
            if (!dcalc_json.empty())
                fs::remove(dcalc_json);
            auto cases = stage_cases("dcalc", dcalc_stages, dcalc_spef, dcalc_verilog, input_slews_ps);
            current_options.use_cache = !dcalc_no_cache;
            auto current_data = [&](const std::vector<ceff::CurrentRequest>& requests) {
                return ceff::take_current_data(requests, current_options);
            };
            std::optional<double> clearance;
            if (dcalc_held_out)
                clearance = ceff::read_index_clearance(spec);
            ceff::DelayCalculation calculation =
                ceff::calculate_delays(cases, dcalc_liberty, dcalc_models, current_data, skip_unfit, clearance,
                                       whole_swing_receivers);
            std::cout << ceff::format_table(calculation);
            if (!dcalc_json.empty())
                write_file(dcalc_json, ceff::to_json(calculation).dump(2) + "\n");
            return 0;
        }
        if (*validate_command) {
            // a JSON file left from an earlier run would be read as this run's result
            if (!validate_json.empty())
                fs::remove(validate_json);
            auto cases = stage_cases("validate", stage_list, validate_spef, validate_verilog, validate_slews_ps);
            validation.use_cache = !validate_no_cache;
            if (!validate_held_out.empty()) {
                validation.held_out_liberty = validate_held_out;
                validation.index_clearance = ceff::read_index_clearance(spec);
            }
            ceff::Validation result = ceff::validate(cases, validation);
            std::cout << ceff::format_table(result);
            if (!validate_json.empty())
                write_file(validate_json, ceff::to_json(result).dump(2) + "\n");
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "workingload: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
