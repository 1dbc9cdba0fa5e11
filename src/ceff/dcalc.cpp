#include "ceff/dcalc.hpp"

#include <algorithm>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "ceff/dcalc_work.hpp"

namespace workingload::ceff {

DelayCalculation calculate_delays(const std::vector<StageCase>& cases,
                                  const std::vector<std::filesystem::path>& liberty_paths,
                                  const std::vector<std::string>& wanted, const CurrentDataSource& current_data,
                                  bool skip_unfit, std::optional<double> held_out_clearance,
                                  bool whole_swing_receivers)
{
    if (wanted.empty())
        throw Error("no driver model named");
    std::set<std::string> seen;
    for (const auto& model : wanted) {
        if (std::find(models.begin(), models.end(), model) == models.end())
            throw Error(fmt::format("unknown driver model '{}', the models are {}", model, fmt::join(models, ", ")));
        if (!seen.insert(model).second)
            throw Error(fmt::format("driver model '{}' is named twice", model));
    }
    const bool run_ramp = seen.count("ramp") > 0;
    const bool run_current = seen.count("current") > 0;
    if (cases.empty())
        throw Error("no case to calculate");

    liberty::CellLibrary library(liberty_paths);
    DelayCalculation calculation;
    calculation.liberty = library.source();
    calculation.models = wanted;

    dcalc::StageSet stages;
    stages.units.farads_per_capacitance_unit = library.farads_per_capacitance_unit();
    dcalc::set_up_stages(stages, cases, library, held_out_clearance);

    dcalc::Passes passes{library,  stages.units, run_ramp, run_current, skip_unfit, whole_swing_receivers,
                         current_data, calculation, {}, {}};
    dcalc::run_passes(passes, stages.works);

    calculation.pin_slews = dcalc::pin_slews(stages.works, library, stages.units);

    for (auto& entry : stages.order) {
        if (auto* port = std::get_if<SkippedNet>(&entry)) {
            calculation.skipped.push_back(*port);
            continue;
        }
        dcalc::Work& work = stages.works[std::get<std::size_t>(entry)];
        StageResult& stage = work.stage;
        if (work.skipped)
            calculation.skipped.push_back(
                {stage.spef, stage.verilog, stage.net, stage.driver, *work.skipped, stage.arc, stage.edge,
                 stage.input_slew_seconds});
        else
            calculation.stages.push_back(std::move(stage));
    }
    return calculation;
}

}
