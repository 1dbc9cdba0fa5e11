#include "ceff/dcalc.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <map>
#include <set>
#include <tuple>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "ceff/clearance.hpp"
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

using PinEdge = std::tuple<std::string, std::string, std::string, std::string, double>;

PinEdge pin_edge(const std::string& spef, const std::string& net, const std::string& driver, const std::string& edge,
                 double input_slew_seconds)
{
    return {spef, net, driver, edge, input_slew_seconds};
}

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

// "A to Y", or "A to Y when (B)" for a side state
std::string state_arc(const std::string& arc, const std::string& when)
{
    return when.empty() ? arc : arc + " when " + when;
}

}

DelayCalculation calculate_delays(const std::vector<StageCase>& cases,
                                  const std::vector<std::filesystem::path>& liberty_paths,
                                  const std::vector<std::string>& wanted, const CurrentDataSource& current_data,
                                  bool skip_unfit, std::optional<double> held_out_clearance)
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

    std::deque<std::vector<liberty::InputArc>> held;   // keeps the tables that ArcTables point into
    std::vector<const liberty::InputArc*> stage_arcs;  // one a stage
    std::set<PinEdge> incomplete;                      // pin edges with a skipped stage
    std::vector<Pending> pending;
    std::vector<CurrentRequest> requests;

    auto tables_of = [&](const liberty::DriverArc& state, const std::string& edge) {
        const bool rise = edge == "rise";
        return ArcTables{rise ? state.cell_rise : state.cell_fall, rise ? state.rise_transition : state.fall_transition,
                         library.seconds_per_time_unit(), library.farads_per_capacitance_unit(),
                         library.slew_span(edge)};
    };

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
                held.push_back(library.input_arcs(net.driver_cell, net.driver_pin));
            } catch (const Error& error) {
                throw Error(net::net_message(spef.source, net.driver_line, net.net, error.what()));
            }
            const double seconds_per_time_unit = library.seconds_per_time_unit();
            const double farads_per_capacitance_unit = library.farads_per_capacitance_unit();

            for (const auto& arc : held.back()) {
                const std::string arc_name = arc.related_pin + " to " + arc.output_pin;

                for (const char* edge : {"rise", "fall"}) {
                    const net::PiModel& load = std::string(edge) == "rise" ? net.rise : net.fall;
                    const double total = load.c1_farads + load.c2_farads;
                    std::vector<ArcTables> tables;
                    std::vector<ArcName> names;
                    for (const auto& state : arc.states) {
                        tables.push_back(tables_of(state, edge));
                        names.push_back({net.net, state_arc(arc_name, state.when), edge});
                    }

                    for (double slew : stage_case.slews_seconds) {
                        if (held_out_clearance)
                            check_arc_clearance(library, arc, slew, *held_out_clearance, net.driver_cell);
                        StageResult stage;
                        stage.spef = stage_case.spef.string();
                        stage.net = net.net;
                        stage.driver = net.driver;
                        stage.driver_cell = net.driver_cell;
                        stage.arc = arc_name;
                        stage.edge = edge;
                        stage.input_slew_seconds = slew;
                        stage.load = load;

                        // the slowest side state at the input slew and C1 + C2, the first on a tie
                        std::size_t slowest = 0;
                        try {
                            double largest = 0;
                            for (std::size_t k = 0; k < tables.size(); ++k) {
                                double delay = TableLookup(tables[k], slew, names[k]).delay(total, "C1 + C2");
                                if (k == 0 || delay > largest) {
                                    largest = delay;
                                    slowest = k;
                                }
                            }
                            stage.state = arc.states[slowest].when;
                            if (run_ramp)
                                stage.ramp = ramp_ceff(load, tables[slowest], slew, names[slowest]);
                        } catch (const OutsideLoadIndex& error) {
                            if (!skip_unfit)
                                throw;
                            calculation.skipped.push_back({stage_case.spef.string(), net.net, net.driver,
                                                           unfit_reason(error, slew), arc_name, edge, slew});
                            incomplete.insert(pin_edge(stage.spef, stage.net, stage.driver, edge, slew));
                            continue;
                        }
                        calculation.stages.push_back(stage);
                        stage_arcs.push_back(&arc);
                        if (!run_current)
                            continue;

                        // the index points around the slew, each in the slowest state at the slew
                        const ArcTables& state_tables = tables[slowest];
                        Pending wait{calculation.stages.size() - 1, state_tables, {}};
                        const auto points = index_points(state_tables.delay.index_1, slew / seconds_per_time_unit);
                        for (double point : points) {
                            const double point_seconds = point * seconds_per_time_unit;
                            TableLookup at_point(state_tables, point_seconds, names[slowest]);
                            const double largest = state_tables.delay.index_2.back() * farads_per_capacitance_unit;
                            CurrentRequest request;
                            request.cell = net.driver_cell;
                            request.pin = arc.related_pin;
                            request.output = arc.output_pin;
                            request.state = stage.state;
                            request.input_slew_seconds = point_seconds;
                            request.largest_load_farads = largest;
                            request.settle_seconds = at_point.delay(largest, "the last load index")
                                                     + at_point.slew(largest, "the last load index");
                            request.first_load_farads =
                                state_tables.delay.index_2.front() * farads_per_capacitance_unit;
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

    std::set<std::size_t> unfit;   // stages whose current Ceff lies outside the index
    std::map<std::size_t, std::string> unfit_reasons;
    if (!pending.empty()) {
        CurrentRun run = current_data(requests);
        calculation.current_cost = run.cost;
        calculation.current_cells = run.cells;

        for (const auto& wait : pending) {
            StageResult& stage = calculation.stages[wait.stage];
            const bool rise = stage.edge == "rise";
            const std::string arc_name = state_arc(stage.arc, stage.state);
            const ArcName name{stage.net, arc_name, stage.edge};

            std::vector<CurrentResult> results;
            CurrentStage current;
            current.state = stage.state;
            bool fits = true;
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
                    unfit.insert(wait.stage);
                    unfit_reasons[wait.stage] = unfit_reason(error, stage.input_slew_seconds);
                    fits = false;
                    break;
                }
                current.index_slews_seconds.push_back(request.input_slew_seconds);
            }
            if (!fits)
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
    }
    for (std::size_t k : unfit) {
        const auto& stage = calculation.stages[k];
        incomplete.insert(pin_edge(stage.spef, stage.net, stage.driver, stage.edge, stage.input_slew_seconds));
    }

    // the largest slew over every arc and side state at each pin edge, each state at its own stage's Ceff
    std::map<PinEdge, std::size_t> pin_slew_of;
    for (std::size_t k = 0; k < calculation.stages.size(); ++k) {
        const StageResult& stage = calculation.stages[k];
        const PinEdge key = pin_edge(stage.spef, stage.net, stage.driver, stage.edge, stage.input_slew_seconds);
        if (unfit.count(k) || incomplete.count(key))
            continue;
        const double ceff = stage.current ? stage.current->result.ceff_farads : stage.ramp->ceff_farads;
        const liberty::InputArc& arc = *stage_arcs[k];

        auto found = pin_slew_of.find(key);
        if (found == pin_slew_of.end()) {
            found = pin_slew_of.emplace(key, calculation.pin_slews.size()).first;
            calculation.pin_slews.push_back({stage.spef, stage.net, stage.driver, stage.driver_cell, stage.edge,
                                             stage.input_slew_seconds, -1, "", ""});
        }
        PinSlew& pin = calculation.pin_slews[found->second];
        for (const auto& state : arc.states) {
            const ArcTables tables = tables_of(state, stage.edge);
            const ArcName name{stage.net, state_arc(stage.arc, state.when), stage.edge};
            const double slew = TableLookup(tables, stage.input_slew_seconds, name).slew(ceff, "Ceff");
            if (slew > pin.slew_seconds) {
                pin.slew_seconds = slew;
                pin.arc = stage.arc;
                pin.state = state.when;
            }
        }
    }

    for (auto each = unfit.rbegin(); each != unfit.rend(); ++each) {
        const auto& stage = calculation.stages[*each];
        calculation.skipped.push_back({stage.spef, stage.net, stage.driver, unfit_reasons[*each], stage.arc,
                                       stage.edge, stage.input_slew_seconds});
        calculation.stages.erase(calculation.stages.begin() + static_cast<long>(*each));
    }
    return calculation;
}

std::string format_table(const DelayCalculation& calculation)
{
    std::size_t net_width = 3;
    std::size_t cell_width = 11;
    std::size_t arc_width = 3;
    std::size_t state_width = 5;
    std::size_t driver_width = 6;
    auto state_text = [](const std::string& state) { return state.empty() ? std::string("-") : state; };
    for (const auto& stage : calculation.stages) {
        net_width = std::max(net_width, stage.net.size());
        cell_width = std::max(cell_width, stage.driver_cell.size());
        arc_width = std::max(arc_width, stage.arc.size());
        state_width = std::max(state_width, state_text(stage.state).size());
    }
    for (const auto& pin : calculation.pin_slews) {
        net_width = std::max(net_width, pin.net.size());
        driver_width = std::max(driver_width, pin.driver.size());
        arc_width = std::max(arc_width, pin.arc.size());
    }

    std::string text = fmt::format(
        "{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13}  {:>8}  {:>8}  {:>8}  {:>9}  {:<7}  {:>8}  {:>11}  {:>8}  "
        "{:>9}  {:>14}  {:>5}\n",
        "net", net_width, "driver cell", cell_width, "arc", arc_width, "state", state_width, "edge", "input slew ps",
        "C1 fF", "Rpi kohm", "C2 fF", "Ctotal fF", "model", "Ceff fF", "Ceff/Ctotal", "delay ps", "lumped ps",
        "driver slew ps", "steps");
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.load;
        const double total = load.c1_farads + load.c2_farads;
        auto line = [&](const char* model, double ceff, double share, double delay, double lumped, double slew,
                        long steps) {
            text += fmt::format(
                "{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:>8.4f}  {:>8.4f}  {:>8.4f}  {:>9.4f}  {:<7}  "
                "{:>8.4f}  {:>11.4f}  {:>8.3f}  {:>9.3f}  {:>14.3f}  {:>5}\n",
                stage.net, net_width, stage.driver_cell, cell_width, stage.arc, arc_width, state_text(stage.state),
                state_width, stage.edge, stage.input_slew_seconds / pico, load.c1_farads / femto,
                load.rpi_ohms / kilo, load.c2_farads / femto, total / femto, model, ceff / femto, share,
                delay / pico, lumped / pico, slew / pico, steps);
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

    if (!calculation.pin_slews.empty()) {
        text += fmt::format("\n{:<{}}  {:<{}}  {:<4}  {:>13}  {:>11}  {:<{}}  state\n", "net", net_width, "driver",
                            driver_width, "edge", "input slew ps", "pin slew ps", "arc", arc_width);
        for (const auto& pin : calculation.pin_slews)
            text += fmt::format("{:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:>11.3f}  {:<{}}  {}\n", pin.net, net_width,
                                pin.driver, driver_width, pin.edge, pin.input_slew_seconds / pico,
                                pin.slew_seconds / pico, pin.arc, arc_width, state_text(pin.state));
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
        entry["state"] = stage.state;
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
    nlohmann::ordered_json pin_slews = nlohmann::ordered_json::array();
    for (const auto& pin : calculation.pin_slews)
        pin_slews.push_back({{"spef", pin.spef},
                             {"net", pin.net},
                             {"driver", pin.driver},
                             {"driver_cell", pin.driver_cell},
                             {"edge", pin.edge},
                             {"input_slew_ps", pin.input_slew_seconds / pico},
                             {"slew_ps", pin.slew_seconds / pico},
                             {"arc", pin.arc},
                             {"state", pin.state}});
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
    document["pin_slews"] = pin_slews;
    document["skipped"] = skipped;
    return document;
}

}
