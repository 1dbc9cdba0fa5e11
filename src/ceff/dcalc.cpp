#include "ceff/dcalc.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "ceff/lookup.hpp"
#include "error.hpp"
#include "liberty/library.hpp"
#include "net/reduce.hpp"
#include "net/spef.hpp"
#include "net/verilog.hpp"

namespace workingload::ceff {

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;
constexpr double kilo = 1e3;

// One stage whose current model waits for its data.
struct Pending {
    std::size_t stage = 0;
    ArcTables tables;
    std::vector<CurrentRequest> requests;   // one an index point
};

// the one or two slew index points around the slew, in library time units
std::vector<double> index_points(const std::vector<double>& index, double slew)
{
    for (double point : index)
        if (std::abs(point - slew) <= 1e-9 * point)
            return {point};
    auto above = std::upper_bound(index.begin(), index.end(), slew);
    if (above == index.begin() || above == index.end())
        return {};
    return {*(above - 1), *above};
}

double blend(double low, double high, double share)
{
    return low + (high - low) * share;
}

std::string unfit_reason(const OutsideLoadIndex& error, double slew)
{
    return fmt::format("at {:g} ps: {}", slew / pico, error.what());
}

}

DelayCalculation calculate_delays(const std::vector<StageCase>& cases,
                                  const std::vector<std::filesystem::path>& liberty_paths,
                                  const std::vector<std::string>& wanted, const CurrentDataSource& current_data,
                                  bool skip_unfit)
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

    std::deque<std::vector<liberty::DriverArc>> held;   // keeps the tables that ArcTables point into
    std::vector<Pending> pending;
    std::vector<CurrentRequest> requests;

    for (const auto& stage_case : cases) {
        for (double slew : stage_case.slews_seconds)
            if (!(slew > 0))
                throw Error(fmt::format("input slew {} ps is not positive", slew / pico));

        net::Spef spef = net::read_spef(stage_case.spef);
        net::Netlist netlist = net::read_verilog(stage_case.verilog);
        net::Reduction reduction =
            net::reduce(stage_case.spef, spef, netlist, stage_case.verilog.string(), library);

        for (const auto& net : reduction.nets) {
            if (net.driver_is_port) {
                calculation.skipped.push_back(
                    {stage_case.spef.string(), net.net, net.driver, "driven from port " + net.driver, "", "", 0});
                continue;
            }

            try {
                held.push_back(library.driver_arcs(net.driver_cell, net.driver_pin));
            } catch (const Error& error) {
                throw Error(net::net_message(spef.source, net.driver_line, net.net, error.what()));
            }
            const double seconds_per_time_unit = library.seconds_per_time_unit();
            const double farads_per_capacitance_unit = library.farads_per_capacitance_unit();

            for (const auto& arc : held.back()) {
                const std::string arc_name = arc.related_pin + " to " + arc.output_pin;
                held.push_back(library.state_arcs(net.driver_cell, net.driver_pin, arc.related_pin));
                const auto& states = held.back();

                for (const char* edge : {"rise", "fall"}) {
                    const bool rise = std::string(edge) == "rise";
                    const net::PiModel& load = rise ? net.rise : net.fall;
                    const ArcTables tables{rise ? arc.cell_rise : arc.cell_fall,
                                           rise ? arc.rise_transition : arc.fall_transition, seconds_per_time_unit,
                                           farads_per_capacitance_unit, library.slew_span(edge)};
                    const ArcName name{net.net, arc_name, edge};

                    const double total = load.c1_farads + load.c2_farads;

                    for (double slew : stage_case.slews_seconds) {
                        StageResult stage;
                        stage.spef = stage_case.spef.string();
                        stage.net = net.net;
                        stage.driver = net.driver;
                        stage.driver_cell = net.driver_cell;
                        stage.arc = arc_name;
                        stage.edge = edge;
                        stage.input_slew_seconds = slew;
                        stage.load = load;
                        try {
                            TableLookup(tables, slew, name).delay(total, "C1 + C2");
                            if (run_ramp)
                                stage.ramp = ramp_ceff(load, tables, slew, name);
                        } catch (const OutsideLoadIndex& error) {
                            if (!skip_unfit)
                                throw;
                            calculation.skipped.push_back({stage_case.spef.string(), net.net, net.driver,
                                                           unfit_reason(error, slew), arc_name, edge, slew});
                            continue;
                        }
                        calculation.stages.push_back(stage);
                        if (!run_current)
                            continue;

                        // the index points around the slew and the slowest side state at each
                        Pending wait{calculation.stages.size() - 1, tables, {}};
                        TableLookup within_index(tables, slew, name);
                        const auto points = index_points(tables.delay.index_1, slew / seconds_per_time_unit);
                        for (double point : points) {
                            const double point_seconds = point * seconds_per_time_unit;
                            std::string when;
                            double slowest = -1;
                            for (const auto& state : states) {
                                ArcTables state_tables{rise ? state.cell_rise : state.cell_fall,
                                                       rise ? state.rise_transition : state.fall_transition,
                                                       seconds_per_time_unit, farads_per_capacitance_unit,
                                                       tables.slew_span};
                                ArcName state_name{net.net, arc_name + " when " + state.when, edge};
                                double delay = TableLookup(state_tables, point_seconds, state_name).delay(total, "C1 + C2");
                                if (delay > slowest) {
                                    slowest = delay;
                                    when = state.when;
                                }
                            }

                            TableLookup at_point(tables, point_seconds, name);
                            const double largest = tables.delay.index_2.back() * farads_per_capacitance_unit;
                            CurrentRequest request;
                            request.cell = net.driver_cell;
                            request.pin = arc.related_pin;
                            request.output = arc.output_pin;
                            request.state = when;
                            request.input_slew_seconds = point_seconds;
                            request.largest_load_farads = largest;
                            request.settle_seconds = at_point.delay(largest, "the last load index")
                                                     + at_point.slew(largest, "the last load index");
                            request.first_load_farads = tables.delay.index_2.front() * farads_per_capacitance_unit;
                            request.first_settle_seconds =
                                at_point.delay(request.first_load_farads, "the first load index")
                                + at_point.slew(request.first_load_farads, "the first load index");
                            wait.requests.push_back(request);
                            requests.push_back(request);
                        }
                        pending.push_back(wait);
                    }
                }
            }
        }
    }

    if (pending.empty())
        return calculation;

    CurrentRun run = current_data(requests);
    calculation.current_cost = run.cost;
    calculation.current_cells = run.cells;

    std::vector<std::pair<std::size_t, std::string>> unfit;   // stages whose current Ceff lies outside the index
    for (const auto& wait : pending) {
        StageResult& stage = calculation.stages[wait.stage];
        const bool rise = stage.edge == "rise";
        const ArcName name{stage.net, stage.arc, stage.edge};

        std::vector<CurrentResult> results;
        CurrentStage current;
        for (const auto& request : wait.requests) {
            auto found = run.data.find(request);
            if (found == run.data.end())
                fail(name, fmt::format("no current data of {} at {:g} ps", request.cell,
                                       request.input_slew_seconds / pico));
            const CurrentData& data = found->second;
            CurrentSource source = [&] {
                try {
                    return CurrentSource(rise ? data.rise : data.fall);
                } catch (const Error& error) {
                    fail(name, error.what());
                }
            }();
            try {
                results.push_back(current_ceff(stage.load, source, rise ? data.rise_levels : data.fall_levels,
                                               wait.tables, request.input_slew_seconds, name));
            } catch (const OutsideLoadIndex& error) {
                if (!skip_unfit)
                    throw;
                unfit.emplace_back(wait.stage, unfit_reason(error, stage.input_slew_seconds));
                break;
            }
            current.index_slews_seconds.push_back(request.input_slew_seconds);
            if (current.index_slews_seconds.size() == 1)
                current.state = request.state;
            else if (request.state != current.state)
                current.state += " then " + request.state;
        }

        if (!unfit.empty() && unfit.back().first == wait.stage)
            continue;
        CurrentResult result = results.front();
        if (results.size() == 2) {
            const auto& low = results[0];
            const auto& high = results[1];
            const double share = (stage.input_slew_seconds - current.index_slews_seconds[0])
                                 / (current.index_slews_seconds[1] - current.index_slews_seconds[0]);
            result.ceff_farads = blend(low.ceff_farads, high.ceff_farads, share);
            result.matched_farads = blend(low.matched_farads, high.matched_farads, share);
            result.pin_delay_seconds = blend(low.pin_delay_seconds, high.pin_delay_seconds, share);
            result.slew_seconds = blend(low.slew_seconds, high.slew_seconds, share);
            result.steps = low.steps + high.steps;
        }
        TableLookup lookup(wait.tables, stage.input_slew_seconds, name);
        const double total = stage.load.c1_farads + stage.load.c2_farads;
        result.ceff_share = result.ceff_farads / total;
        result.delay_seconds = lookup.delay(result.ceff_farads, "Ceff");
        result.matched_delay_seconds = lookup.delay(result.matched_farads, "matched Ceff");
        result.lumped_delay_seconds = lookup.delay(total, "C1 + C2");
        current.result = result;
        stage.current = current;
    }

    for (auto each = unfit.rbegin(); each != unfit.rend(); ++each) {
        const auto& stage = calculation.stages[each->first];
        calculation.skipped.push_back(
            {stage.spef, stage.net, stage.driver, each->second, stage.arc, stage.edge, stage.input_slew_seconds});
        calculation.stages.erase(calculation.stages.begin() + static_cast<long>(each->first));
    }
    return calculation;
}

std::string format_table(const DelayCalculation& calculation)
{
    std::size_t net_width = 3;
    std::size_t cell_width = 11;
    std::size_t arc_width = 3;
    for (const auto& stage : calculation.stages) {
        net_width = std::max(net_width, stage.net.size());
        cell_width = std::max(cell_width, stage.driver_cell.size());
        arc_width = std::max(arc_width, stage.arc.size());
    }

    std::string text = fmt::format(
        "{:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13}  {:>8}  {:>8}  {:>8}  {:>9}  {:<7}  {:>8}  {:>11}  {:>8}  {:>9}  "
        "{:>14}  {:>5}\n",
        "net", net_width, "driver cell", cell_width, "arc", arc_width, "edge", "input slew ps", "C1 fF", "Rpi kohm",
        "C2 fF", "Ctotal fF", "model", "Ceff fF", "Ceff/Ctotal", "delay ps", "lumped ps", "driver slew ps", "steps");
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.load;
        const double total = load.c1_farads + load.c2_farads;
        auto line = [&](const char* model, double ceff, double share, double delay, double lumped, double slew,
                        long steps) {
            text += fmt::format(
                "{:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:>8.4f}  {:>8.4f}  {:>8.4f}  {:>9.4f}  {:<7}  {:>8.4f}  "
                "{:>11.4f}  {:>8.3f}  {:>9.3f}  {:>14.3f}  {:>5}\n",
                stage.net, net_width, stage.driver_cell, cell_width, stage.arc, arc_width, stage.edge,
                stage.input_slew_seconds / pico, load.c1_farads / femto, load.rpi_ohms / kilo,
                load.c2_farads / femto, total / femto, model, ceff / femto, share, delay / pico, lumped / pico,
                slew / pico, steps);
        };
        for (const auto& model : calculation.models) {
            if (model == "current" && stage.current) {
                const auto& r = stage.current->result;
                line("current", r.ceff_farads, r.ceff_share, r.delay_seconds, r.lumped_delay_seconds, r.slew_seconds,
                     r.steps);
            }
            if (model == "ramp" && stage.ramp) {
                const auto& r = *stage.ramp;
                line("ramp", r.ceff_farads, r.ceff_share, r.delay_seconds, r.lumped_delay_seconds, r.slew_seconds,
                     r.steps);
            }
        }
    }
    for (const auto& net : calculation.skipped)
        text += fmt::format("net {} of {} skipped, {}\n", net.net, net.spef, net.reason);
    const auto& cost = calculation.current_cost;
    if (cost.decks > 0)
        text += fmt::format("current data: {} decks, {} transients run and {} cached, {:.1f} CPU s\n", cost.decks,
                            cost.transients, cost.cached_transients, cost.cpu_seconds);
    return text;
}

nlohmann::ordered_json to_json(const DelayCalculation& calculation)
{
    nlohmann::ordered_json stages = nlohmann::ordered_json::array();
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.load;
        nlohmann::ordered_json entry;
        entry["spef"] = stage.spef;
        entry["net"] = stage.net;
        entry["driver"] = stage.driver;
        entry["driver_cell"] = stage.driver_cell;
        entry["arc"] = stage.arc;
        entry["edge"] = stage.edge;
        entry["input_slew_ps"] = stage.input_slew_seconds / pico;
        entry["c1_ff"] = load.c1_farads / femto;
        entry["rpi_kohm"] = load.rpi_ohms / kilo;
        entry["c2_ff"] = load.c2_farads / femto;
        entry["ctotal_ff"] = (load.c1_farads + load.c2_farads) / femto;
        if (stage.ramp) {
            const auto& r = *stage.ramp;
            entry["ramp"] = {{"ceff_ff", r.ceff_farads / femto},
                             {"ceff_share", r.ceff_share},
                             {"delay_ps", r.delay_seconds / pico},
                             {"lumped_delay_ps", r.lumped_delay_seconds / pico},
                             {"driver_slew_ps", r.slew_seconds / pico},
                             {"steps", r.steps}};
        }
        if (stage.current) {
            const auto& r = stage.current->result;
            nlohmann::ordered_json slews = nlohmann::ordered_json::array();
            for (double slew : stage.current->index_slews_seconds)
                slews.push_back(slew / pico);
            entry["current"] = {{"state", stage.current->state},
                                {"index_slews_ps", slews},
                                {"ceff_ff", r.ceff_farads / femto},
                                {"ceff_share", r.ceff_share},
                                {"delay_ps", r.delay_seconds / pico},
                                {"matched_ceff_ff", r.matched_farads / femto},
                                {"matched_delay_ps", r.matched_delay_seconds / pico},
                                {"lumped_delay_ps", r.lumped_delay_seconds / pico},
                                {"pin_delay_ps", r.pin_delay_seconds / pico},
                                {"driver_slew_ps", r.slew_seconds / pico},
                                {"steps", r.steps}};
        }
        stages.push_back(entry);
    }
    nlohmann::ordered_json skipped = nlohmann::ordered_json::array();
    for (const auto& net : calculation.skipped) {
        nlohmann::ordered_json entry{{"spef", net.spef}, {"net", net.net}, {"driver", net.driver}};
        if (!net.arc.empty()) {
            entry["arc"] = net.arc;
            entry["edge"] = net.edge;
            entry["input_slew_ps"] = net.input_slew_seconds / pico;
        }
        entry["reason"] = net.reason;
        skipped.push_back(entry);
    }

    nlohmann::ordered_json document;
    document["liberty"] = calculation.liberty;
    document["models"] = calculation.models;
    auto cost_json = [](const CurrentCost& cost) {
        return nlohmann::ordered_json{{"decks", cost.decks},
                                      {"transients", cost.transients},
                                      {"cached_transients", cost.cached_transients},
                                      {"cpu_seconds", cost.cpu_seconds}};
    };
    nlohmann::ordered_json cells = nlohmann::ordered_json::object();
    for (const auto& [cell, cost] : calculation.current_cells)
        cells[cell] = cost_json(cost);
    document["current_data"] = cost_json(calculation.current_cost);
    document["current_data"]["cells"] = cells;
    document["stages"] = stages;
    document["skipped"] = skipped;
    return document;
}

}
