#include "char/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <tuple>
#include <chrono>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "char/lef.hpp"
#include "char/netlist.hpp"
#include "error.hpp"
#include "liberty/writer.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

namespace workingload::characterise {

namespace fs = std::filesystem;
using liberty::Table;
using liberty::TimingModel;

namespace {

constexpr double picosecond = 1e-12;
constexpr double femtofarad = 1e-15;

// the slew and load at which pin capacitance is measured
constexpr double capacitance_slew_ps = 20;

// a failed measure or an unsettled output doubles the half period at most this many times
constexpr int stretch_retries = 2;

// An output has settled when it lies within this share of the swing of its rail. A residue
// of 0.5 % shifts the next edge's delay by about 0.25 % of that output's slew.
constexpr double settle_band = 0.005;

// the half period over the settle time that the probes give
constexpr double settle_margin = 1.25;

// the probes' half period over the rough estimate that the load alone gives
constexpr double probe_stretch = 4;

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

const liberty::KitPin& kit_pin(const liberty::KitCell& cell, const std::string& name)
{
    for (const auto& pin : cell.pins)
        if (pin.name == name)
            return pin;
    throw Error(cell.name + " has no pin " + name);
}

std::string port_nodes(const std::vector<std::string>& ports, const liberty::KitCell& cell)
{
    std::string text;
    for (const auto& port : ports) {
        std::string node;
        if (port == "VDD")
            node = "vdd";
        else if (port == "VSS")
            node = "vss";
        else
            node = kit_pin(cell, port).name;
        text += (text.empty() ? "" : " ") + node;
    }
    return text;
}

std::string output_loads(const std::vector<std::string>& outputs, const std::string& value)
{
    std::string text;
    for (const auto& output : outputs)
        text += "cload_" + output + " " + output + " 0 " + value + "\n";
    return text;
}

double threshold(double percent, double vdd)
{
    return percent / 100.0 * vdd;
}

std::string transient_lines(const PointPlan& plan)
{
    const auto& t = plan.timing;
    std::string text;
    text += "alterparam ramp_rise=" + spice::number(t.ramp_rise) + "\n";
    text += "alterparam ramp_fall=" + spice::number(t.ramp_fall) + "\n";
    text += "alterparam cload=" + spice::number(plan.load) + "\n";
    text += "alterparam t1=" + spice::number(t.first_edge) + "\n";
    text += "alterparam t2=" + spice::number(t.second_edge) + "\n";
    text += "reset\n";
    text += "echo \"@point " + plan.label + "\"\n";
    text += "tran " + spice::number(t.maximum_step) + " " + spice::number(t.stop) + " 0 "
            + spice::number(t.maximum_step) + "\n";
    return text;
}

std::string point_block(const PointPlan& plan, const std::string& pin, const std::string& output,
                        const std::vector<std::string>& outputs, bool positive, const liberty::Header& header,
                        double vdd)
{
    const auto& t = plan.timing;
    std::string text = transient_lines(plan);

    const std::string first = spice::number(t.first_edge);
    const std::string second = spice::number(t.second_edge);

    // every output must have settled before the second edge starts
    for (const auto& each : outputs)
        text += "meas tran level_" + lower(each) + " find v(" + each + ") at=" + second + "\n";

    if (plan.capacitance) {
        text += "meas tran charge_rise integ i(vin) from=" + first + " to=" + second + "\n";
        text += "meas tran charge_fall integ i(vin) from=" + second + " to=" + spice::number(t.stop) + "\n";
        return text;
    }

    const std::string in_rise = spice::number(threshold(header.input_threshold_pct_rise, vdd));
    const std::string in_fall = spice::number(threshold(header.input_threshold_pct_fall, vdd));
    const std::string out_rise = spice::number(threshold(header.output_threshold_pct_rise, vdd));
    const std::string out_fall = spice::number(threshold(header.output_threshold_pct_fall, vdd));
    const std::string lower_rise = spice::number(threshold(header.slew_lower_threshold_pct_rise, vdd));
    const std::string upper_rise = spice::number(threshold(header.slew_upper_threshold_pct_rise, vdd));
    const std::string lower_fall = spice::number(threshold(header.slew_lower_threshold_pct_fall, vdd));
    const std::string upper_fall = spice::number(threshold(header.slew_upper_threshold_pct_fall, vdd));

    // the input rises at the first edge and falls at the second
    const std::string output_rises_at = positive ? first : second;
    const std::string output_falls_at = positive ? second : first;
    const std::string input_for_rise = positive ? "rise" : "fall";
    const std::string input_for_fall = positive ? "fall" : "rise";
    const std::string input_level_for_rise = positive ? in_rise : in_fall;
    const std::string input_level_for_fall = positive ? in_fall : in_rise;
    const std::string in = "v(" + pin + ")";
    const std::string out = "v(" + output + ")";

    text += "meas tran cell_rise trig " + in + " val=" + input_level_for_rise + " td=" + output_rises_at + " "
            + input_for_rise + "=1 targ " + out + " val=" + out_rise + " td=" + output_rises_at + " rise=1\n";
    text += "meas tran rise_transition trig " + out + " val=" + lower_rise + " td=" + output_rises_at
            + " rise=1 targ " + out + " val=" + upper_rise + " td=" + output_rises_at + " rise=1\n";
    text += "meas tran cell_fall trig " + in + " val=" + input_level_for_fall + " td=" + output_falls_at + " "
            + input_for_fall + "=1 targ " + out + " val=" + out_fall + " td=" + output_falls_at + " fall=1\n";
    text += "meas tran fall_transition trig " + out + " val=" + upper_fall + " td=" + output_falls_at
            + " fall=1 targ " + out + " val=" + lower_fall + " td=" + output_falls_at + " fall=1\n";
    return text;
}

std::string side_sources(const SideState& state, double vdd)
{
    std::string text;
    for (const auto& [name, value] : state.inputs)
        text += "vside_" + name + " " + name + " 0 " + spice::number(value ? vdd : 0.0) + "\n";
    return text;
}

std::string job_name(const CellSetup& setup, const ArcJob& job)
{
    std::string name = setup.cell + "." + job.pin + "." + job.output;
    if (!job.state.inputs.empty())
        name += "." + job.state.label();
    return name;
}

void require_clean_run(const spice::Outcome& outcome, const std::string& deck_name)
{
    if (!outcome.result.errors.empty()) {
        std::string message = deck_name + ": ngspice failed";
        for (const auto& error : outcome.result.errors)
            message += "\n  " + error;
        if (!outcome.log_path.empty())
            message += "\n  log: " + outcome.log_path;
        throw Error(message);
    }
    if (!outcome.result.complete)
        throw Error(deck_name + ": ngspice stopped before the end of the deck (log: " + outcome.log_path + ")");
}

double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name)
{
    auto found = point.values.find(name);
    if (found == point.values.end())
        throw Error(deck_name + ": point " + point.label + " has no measure " + name);
    return found->second;
}

bool point_failed(const spice::PointResult& point, bool capacitance)
{
    static const std::vector<std::string> delay_names = {"cell_rise", "rise_transition", "cell_fall",
                                                         "fall_transition"};
    static const std::vector<std::string> charge_names = {"charge_rise", "charge_fall"};
    if (!point.failed.empty())
        return true;
    for (const auto& name : capacitance ? charge_names : delay_names)
        if (!point.values.count(name))
            return true;
    return false;
}

Table empty_table(const std::vector<double>& slews, const std::vector<double>& loads)
{
    Table table;
    table.index_1 = slews;
    table.index_2 = loads;
    table.values.assign(slews.size() * loads.size(), 0.0);
    return table;
}

}

std::map<std::string, std::string> common_values(const CellSetup& setup, const fs::path& netlist,
                                                 const std::vector<std::string>& ports,
                                                 const liberty::KitCell& cell)
{
    return {
        {"models", setup.corner.models.string()},
        {"netlist", netlist.string()},
        {"temperature", spice::number(setup.corner.temperature)},
        {"vdd", spice::number(setup.corner.vdd)},
        {"ports", port_nodes(ports, cell)},
        {"cell", setup.cell},
        {"solver", setup.operating_point.solver},
    };
}

std::map<std::string, bool> initial_outputs(const std::vector<std::string>& outputs,
                                            const std::vector<Function>& functions, const std::string& pin,
                                            const SideState& state)
{
    auto inputs = state.inputs;
    inputs[pin] = false;
    return output_levels(outputs, functions, inputs);
}

std::vector<std::string> pins_of(const liberty::KitCell& cell, const std::string& direction)
{
    std::vector<std::string> names;
    for (const auto& pin : cell.pins)
        if (pin.direction == direction)
            names.push_back(pin.name);
    return names;
}

std::vector<Function> output_functions(const liberty::KitCell& cell)
{
    std::vector<Function> functions;
    for (const auto& pin : cell.pins)
        if (pin.direction == "output") {
            if (pin.function.empty())
                throw Error(cell.name + " output " + pin.name + " has no function");
            functions.emplace_back(pin.function);
        }
    return functions;
}

void write_atomically(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    fs::path temporary = path;
    temporary += ".tmp." + std::to_string(::getpid());
    {
        std::ofstream file(temporary);
        file << text;
        if (!file)
            throw Error("cannot write " + temporary.string());
    }
    fs::rename(temporary, path);
}

PreparedCell prepare_cell(const CellSetup& setup, const fs::path& build_root)
{
    PreparedCell cell;
    cell.setup = setup;
    auto kit = liberty::read_kit(setup.liberty, {setup.cell});
    cell.header = kit.header;
    cell.kit_cell = kit.cells.at(setup.cell);
    if (cell.kit_cell.slew_index.empty() || cell.kit_cell.load_index.empty())
        throw Error(setup.cell + " has no index grid in the kit Liberty");
    cell.inputs = pins_of(cell.kit_cell, "input");
    cell.outputs = pins_of(cell.kit_cell, "output");
    if (cell.inputs.empty() || cell.outputs.empty())
        throw Error(setup.cell + " has no inputs or no outputs in the kit Liberty");
    cell.functions = output_functions(cell.kit_cell);

    // prepared netlist
    auto extract = extract_netlist(setup.netlist, setup.cell);
    cell.netlist = fs::absolute(build_root / "netlists" / setup.corner.name / (setup.cell + ".sp"));
    write_atomically(cell.netlist, "* " + setup.cell + " from " + setup.netlist.string()
                                       + ", M devices renamed to N and W dropped for the OSDI model\n"
                                       + extract.text);
    cell.ports = extract.ports;
    cell.common = common_values(setup, cell.netlist, extract.ports, cell.kit_cell);

    // arcs and side states
    for (std::size_t k = 0; k < cell.outputs.size(); ++k)
        for (const auto& pin : cell.inputs)
            for (const auto& state : side_states(cell.functions[k], cell.inputs, pin)) {
                auto switched = state.inputs;
                switched[pin] = true;
                cell.jobs.push_back({pin, cell.outputs[k], state,
                                     initial_outputs(cell.outputs, cell.functions, pin, state),
                                     output_levels(cell.outputs, cell.functions, switched)});
            }
    if (cell.jobs.empty())
        throw Error(setup.cell + " has no arc");
    return cell;
}

namespace {

spice::Deck job_deck(const CellSetup& setup, const ArcJob& job, const std::string& points, int transients,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const fs::path& netlist)
{
    auto values = common;
    values["title"] = job_name(setup, job) + " at " + setup.corner.name;
    values["pin"] = job.pin;
    values["side_sources"] = side_sources(job.state, setup.corner.vdd);
    values["loads"] = output_loads(outputs, "'cload'");
    values["points"] = points;
    values["nodeset"] = "";
    if (setup.operating_point.nodeset) {
        for (const auto& output : outputs) {
            auto level = job.initial_outputs.find(output);
            if (level == job.initial_outputs.end())
                throw Error(job_name(setup, job) + ": no initial level of output " + output + " for its nodeset");
            values["nodeset"] += ".nodeset v(" + output + ")=" + spice::number(level->second ? setup.corner.vdd : 0.0)
                                 + "\n";
        }
    }

    spice::Deck deck;
    deck.name = job_name(setup, job);
    deck.text = spice::render(spice::read_template("arc.sp"), values);
    deck.includes = {setup.corner.models, netlist};
    deck.transients = transients;
    return deck;
}

// Measures, for each output and each half of the transient, the last time that the
// output enters the settle band of the level it ends at, and its level at the end.
std::string probe_block(const PointPlan& plan, const ArcJob& job, const std::vector<std::string>& outputs,
                        double vdd)
{
    const auto& t = plan.timing;
    std::string text = transient_lines(plan);
    const double band = settle_band * vdd;
    const std::pair<const std::map<std::string, bool>*, std::pair<double, double>> halves[] = {
        {&job.switched_outputs, {t.first_edge, t.second_edge}},
        {&job.initial_outputs, {t.second_edge, t.stop - t.maximum_step}},
    };
    int half = 0;
    for (const auto& [levels, span] : halves) {
        ++half;
        for (const auto& output : outputs) {
            auto level = levels->find(output);
            if (level == levels->end())
                throw Error("no level of output " + output + " for the probe");
            const double edge = level->second ? vdd - band : band;
            const std::string name = fmt::format("{}_{}", half, lower(output));
            text += "meas tran settle" + name + " when v(" + output + ")=" + spice::number(edge)
                    + " cross=last from=" + spice::number(span.first) + " to=" + spice::number(span.second) + "\n";
            text += "meas tran end" + name + " find v(" + output + ") at=" + spice::number(span.second) + "\n";
        }
    }
    return text;
}

}

spice::Deck arc_deck_with_points(const CellSetup& setup, const ArcJob& job, const std::string& points,
                                 int transients, const std::map<std::string, std::string>& common,
                                 const std::vector<std::string>& outputs, const fs::path& netlist)
{
    return job_deck(setup, job, points, transients, common, outputs, netlist);
}

spice::Deck arc_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const liberty::Header& header, const fs::path& netlist)
{
    std::string points;
    for (const auto& plan : plans)
        points += point_block(plan, job.pin, job.output, outputs, job.state.positive, header, setup.corner.vdd);
    return job_deck(setup, job, points, static_cast<int>(plans.size()), common, outputs, netlist);
}

spice::Deck probe_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                       const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                       const fs::path& netlist)
{
    std::string points;
    for (const auto& plan : plans)
        points += probe_block(plan, job, outputs, setup.corner.vdd);
    auto deck = job_deck(setup, job, points, static_cast<int>(plans.size()), common, outputs, netlist);
    deck.name += ".probe";
    return deck;
}

PointTiming point_timing(const liberty::Header& header, double slew, double half_period)
{
    if (slew <= 0 || half_period <= 0)
        throw Error("slew and half period must be positive");
    const double time_unit = header.seconds_per_time_unit();
    const double rise_span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    const double fall_span = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0;
    if (rise_span <= 0 || fall_span <= 0)
        throw Error("slew thresholds do not span a positive share of the swing");

    PointTiming timing;
    timing.ramp_rise = slew * time_unit * header.slew_derate_from_library / rise_span;
    timing.ramp_fall = slew * time_unit * header.slew_derate_from_library / fall_span;
    if (half_period <= std::max(timing.ramp_rise, timing.ramp_fall))
        throw Error("the half period does not exceed the input ramp");
    timing.first_edge = 20 * picosecond;
    timing.second_edge = timing.first_edge + half_period;
    timing.maximum_step = 1 * picosecond;

    // Put the stop time half a step off the grid of maximum steps. ngspice 45 stopped with
    // "Timestep too small" at the stop time in 3 of 60 transients of INVx1_ASAP7_75t_R whose
    // stop times lay near that grid, and in none of 60 with this offset.
    timing.stop = (std::floor((timing.second_edge + half_period) / timing.maximum_step) + 0.5) * timing.maximum_step;
    return timing;
}

PointTiming probe_timing(const liberty::Header& header, double slew, double load, double largest_load,
                         double stretch)
{
    if (load <= 0 || largest_load <= 0 || stretch <= 0)
        throw Error("load and stretch must be positive");
    auto ramp = point_timing(header, slew, 1.0);   // one second, only for its ramps

    // The output of a single-stage kit cell at its largest load settles within about
    // 1 ns, and the probe takes several times that.
    const double settle = 60 * picosecond + 1000 * picosecond * load / largest_load;
    const double half_period = (std::max(ramp.ramp_rise, ramp.ramp_fall) + settle) * probe_stretch * stretch;
    return point_timing(header, slew, half_period);
}

double SettleModel::at(double ramp, double load) const
{
    double settle = at_smallest;
    if (largest_ramp > smallest_ramp)
        settle += std::max(0.0, at_largest_ramp - at_smallest) * (ramp - smallest_ramp) / (largest_ramp - smallest_ramp);
    if (largest_load > smallest_load)
        settle += std::max(0.0, at_largest_load - at_smallest) * (load - smallest_load) / (largest_load - smallest_load);
    return settle;
}

double SettleModel::half_period(double ramp, double load) const
{
    return std::max(ramp + 10 * picosecond, settle_margin * at(ramp, load));
}

std::map<std::string, bool> output_levels(const std::vector<std::string>& outputs,
                                          const std::vector<Function>& functions,
                                          const std::map<std::string, bool>& inputs)
{
    if (outputs.size() != functions.size())
        throw Error(fmt::format("{} outputs and {} functions", outputs.size(), functions.size()));
    std::map<std::string, bool> levels;
    for (std::size_t k = 0; k < outputs.size(); ++k)
        levels[outputs[k]] = functions[k].evaluate(inputs);
    return levels;
}

TimingModel slowest_state(const std::vector<TimingModel>& states)
{
    if (states.empty())
        throw Error("no side state to choose from");
    TimingModel result = states.front();
    result.when.clear();
    result.sdf_cond.clear();
    for (const auto& state : states) {
        for (const Table* table : {&state.cell_rise, &state.rise_transition, &state.cell_fall, &state.fall_transition}) {
            if (table->index_1 != result.cell_rise.index_1 || table->index_2 != result.cell_rise.index_2)
                throw Error("side states of " + state.related_pin + " have different grids");
        }
    }
    for (std::size_t i = 0; i < result.cell_rise.index_1.size(); ++i) {
        for (std::size_t j = 0; j < result.cell_rise.index_2.size(); ++j) {
            const TimingModel* slowest_rise = &states.front();
            const TimingModel* slowest_fall = &states.front();
            for (const auto& state : states) {
                if (state.cell_rise.at(i, j) > slowest_rise->cell_rise.at(i, j))
                    slowest_rise = &state;
                if (state.cell_fall.at(i, j) > slowest_fall->cell_fall.at(i, j))
                    slowest_fall = &state;
            }
            result.cell_rise.at(i, j) = slowest_rise->cell_rise.at(i, j);
            result.rise_transition.at(i, j) = slowest_rise->rise_transition.at(i, j);
            result.cell_fall.at(i, j) = slowest_fall->cell_fall.at(i, j);
            result.fall_transition.at(i, j) = slowest_fall->fall_transition.at(i, j);
        }
    }
    return result;
}

std::string timing_sense(const std::vector<SideState>& states)
{
    if (states.empty())
        throw Error("no side state");
    bool any_positive = false;
    bool any_negative = false;
    for (const auto& state : states)
        (state.positive ? any_positive : any_negative) = true;
    if (any_positive && any_negative)
        return "non_unate";
    return any_positive ? "positive_unate" : "negative_unate";
}

std::optional<std::string> unsettled_output(const spice::PointResult& point, const std::vector<std::string>& outputs,
                                            const std::map<std::string, bool>& levels, double vdd,
                                            const std::string& deck_name)
{
    for (const auto& output : outputs) {
        const double level = value_of(point, "level_" + lower(output), deck_name);
        const double rail = levels.at(output) ? vdd : 0.0;
        if (std::abs(level - rail) > settle_band * vdd)
            return fmt::format("output {} at {:.4f} V had not settled at the second edge", output, level);
    }
    return std::nullopt;
}

std::optional<double> probe_settle_time(const spice::PointResult& point, const ArcJob& job,
                                        const std::vector<std::string>& outputs, const PointTiming& timing,
                                        double vdd, const std::string& deck_name, std::string& unsettled)
{
    for (const auto& name : point.failed)
        if (name.rfind("settle", 0) != 0)
            throw Error(deck_name + ": probe " + point.label + " failed " + name);

    const std::pair<const std::map<std::string, bool>*, double> halves[] = {
        {&job.switched_outputs, timing.first_edge},
        {&job.initial_outputs, timing.second_edge},
    };
    double settle = 0;
    int half = 0;
    for (const auto& [levels, edge] : halves) {
        ++half;
        for (const auto& output : outputs) {
            const std::string name = fmt::format("{}_{}", half, lower(output));
            const double end = value_of(point, "end" + name, deck_name);
            const double rail = levels->at(output) ? vdd : 0.0;
            if (std::abs(end - rail) > settle_band * vdd) {
                unsettled = fmt::format("output {} ends half {} at {:.4f} V", output, half, end);
                return std::nullopt;
            }
            auto entered = point.values.find("settle" + name);
            if (entered != point.values.end())
                settle = std::max(settle, entered->second - edge);
        }
    }
    return settle;
}

namespace {

double whole_bound(double simulated_ps, const Refinement& refinement)
{
    return std::max(refinement.bound_pct / 100 * std::abs(simulated_ps), refinement.bound_ps);
}

}

bool misses(double interpolated_ps, double simulated_ps, const Refinement& refinement, double share)
{
    return std::abs(interpolated_ps - simulated_ps) > share * whole_bound(simulated_ps, refinement);
}

CentreError centre_error(const std::string& where, double interpolated_ps, double simulated_ps,
                         const Refinement& refinement)
{
    CentreError error;
    error.where = where;
    error.interpolated_ps = interpolated_ps;
    error.simulated_ps = simulated_ps;
    error.error_ps = interpolated_ps - simulated_ps;
    error.bound_share = std::abs(error.error_ps) / whole_bound(simulated_ps, refinement);
    return error;
}

namespace {

std::size_t interval_of(const std::vector<double>& index, double value)
{
    if (index.size() < 2)
        return 0;
    std::size_t i = 0;
    while (i + 2 < index.size() && value >= index[i + 1])
        ++i;
    return i;
}

// |f''| h^2 / 8 along one axis, for values f at the index points
double curvature_part(const std::vector<double>& x, const std::vector<double>& f, std::size_t i)
{
    if (x.size() < 3)
        return 0;
    auto second = [&](std::size_t a) {
        const double left = (f[a + 1] - f[a]) / (x[a + 1] - x[a]);
        const double right = (f[a + 2] - f[a + 1]) / (x[a + 2] - x[a + 1]);
        return 2 * (right - left) / (x[a + 2] - x[a]);
    };
    double sum = 0;
    int count = 0;
    if (i >= 1) {
        sum += std::abs(second(i - 1));
        ++count;
    }
    if (i + 2 < x.size()) {
        sum += std::abs(second(i));
        ++count;
    }
    const double h = x[i + 1] - x[i];
    return sum / count * h * h / 8;
}

}

std::pair<double, double> axis_parts(const Table& table, double slew, double load)
{
    const auto& slews = table.index_1;
    const auto& loads = table.index_2;
    const std::size_t i = interval_of(slews, slew);
    const std::size_t j = interval_of(loads, load);

    double slew_part = 0;
    for (std::size_t column : {j, std::min(j + 1, loads.size() - 1)}) {
        std::vector<double> f;
        for (std::size_t row = 0; row < slews.size(); ++row)
            f.push_back(table.at(row, column));
        slew_part += curvature_part(slews, f, i) / 2;
    }
    double load_part = 0;
    for (std::size_t row : {i, std::min(i + 1, slews.size() - 1)}) {
        std::vector<double> f;
        for (std::size_t column = 0; column < loads.size(); ++column)
            f.push_back(table.at(row, column));
        load_part += curvature_part(loads, f, j) / 2;
    }
    return {slew_part, load_part};
}

std::pair<bool, bool> axes_to_refine(double slew_part, double load_part)
{
    const double total = slew_part + load_part;
    if (!(total > 0))
        return {true, true};
    return {slew_part >= 0.25 * total, load_part >= 0.25 * total};
}

const CentreError& worse(const CentreError& first, const CentreError& second)
{
    return second.bound_share > first.bound_share ? second : first;
}

std::vector<double> merge_index(const std::vector<double>& index, const std::vector<double>& added)
{
    std::vector<double> merged = index;
    merged.insert(merged.end(), added.begin(), added.end());
    std::sort(merged.begin(), merged.end());
    merged.erase(std::unique(merged.begin(), merged.end()), merged.end());
    return merged;
}

namespace {

using Clock = std::chrono::steady_clock;

// one transient of a phase in library units, planned alike for every job of the cell
struct Point {
    std::string label;
    std::size_t slew_index = 0;
    std::size_t load_index = 0;
    double slew = 0;
    double load = 0;
    bool capacitance = false;
};

// an interval of the grid by the index values at its ends, and the errors at its centre
struct Centre {
    double slew_low = 0;
    double slew_high = 0;
    double load_low = 0;
    double load_high = 0;
    std::vector<CentreError> errors;
};

// one cell on its way through the phases of a run
struct CellWork {
    std::string name;
    CellSetup setup;
    liberty::Header header;
    liberty::KitCell kit_cell;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    fs::path netlist;
    std::map<std::string, std::string> common;

    spice::Deck truth_deck;
    std::vector<std::map<std::string, bool>> assignments;
    std::vector<Function> functions;

    std::vector<ArcJob> jobs;
    std::vector<std::vector<PointPlan>> probes;
    std::vector<std::map<std::string, double>> probe_settle;   // seconds, by probe label
    std::vector<SettleModel> settle;
    std::vector<double> slews;   // the kit's index and the points that refinement adds
    std::vector<double> loads;
    std::vector<Point> points;   // of the phase running
    std::vector<std::vector<PointPlan>> pending;
    std::vector<std::map<std::string, spice::PointResult>> results;   // of the phase running, by label
    std::vector<std::map<std::pair<double, double>, spice::PointResult>> grid_results;   // by slew and load
    std::vector<spice::PointResult> charges;
    std::vector<ArcResult> arcs;
    liberty::CellModel model;

    std::vector<std::pair<std::size_t, std::size_t>> due;   // intervals whose centres are checked next
    std::vector<Centre> centres;                            // every centre checked
    RefinementReport refinement;
    std::string refinement_miss;   // fails the cell once its model is built

    std::string failure;
    bool left_out = false;   // failed on the refinement miss alone, with its model built
    Statistics statistics;
    std::optional<Clock::time_point> first_start;
    std::optional<Clock::time_point> last_end;
};

double seconds(Clock::duration span)
{
    return std::chrono::duration<double>(span).count();
}

void fail(CellWork& cell, const std::string& message)
{
    cell.failure = message.find(cell.name) == std::string::npos ? cell.name + ": " + message : message;
}

// runs one step for a cell still in the run; an error takes the cell out
template <typename Step>
void attempt(CellWork& cell, Step step)
{
    if (!cell.failure.empty())
        return;
    try {
        step();
    } catch (const std::exception& error) {
        fail(cell, error.what());
    }
}

template <typename Step>
void for_each_cell(std::vector<CellWork>& cells, Step step)
{
    for (auto& cell : cells)
        attempt(cell, [&] { step(cell); });
}

void tally(const spice::Deck& deck, const spice::Outcome& outcome, CellWork& cell)
{
    auto& statistics = cell.statistics;
    ++statistics.decks;
    if (outcome.cached) {
        ++statistics.cached_decks;
        statistics.cached_transients += deck.transients;
    } else {
        statistics.transients += deck.transients;
        statistics.cpu_seconds += outcome.cpu_seconds;
    }
    statistics.operating_point_fallbacks += outcome.result.operating_point_fallbacks();
    if (!cell.first_start || outcome.started < *cell.first_start)
        cell.first_start = outcome.started;
    if (!cell.last_end || outcome.finished > *cell.last_end)
        cell.last_end = outcome.finished;
}

// One pool run for the decks of several cells, each cell in its own run root. A failed
// deck comes back as its outcome, and only the pool's own errors, such as a locked run
// folder, are thrown.
std::vector<spice::Outcome> run_decks(std::vector<spice::Deck>& decks, const std::vector<CellWork*>& owners,
                                      const std::string& corner, const Options& options)
{
    if (decks.empty())
        return {};

    spice::PoolOptions pool;
    pool.workers = std::max(1, options.workers);
    pool.osdi = owners.front()->setup.osdi;
    if (options.use_cache)
        pool.cache.emplace(options.build_root / "cache");
    pool.progress_label = "char " + corner;

    std::map<const CellWork*, std::size_t> roots;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        const CellWork& cell = *owners[d];
        if (cell.setup.osdi != pool.osdi)
            throw Error(cell.name + " loads " + cell.setup.osdi.string() + ", and the other cells of the run load "
                        + pool.osdi.string());
        auto [root, added] = roots.emplace(&cell, pool.run_roots.size());
        if (added)
            pool.run_roots.push_back(options.build_root / "run" / corner / cell.name);
        decks[d].run_root = root->second;
    }

    auto outcomes = spice::run_pool(decks, pool);
    for (std::size_t d = 0; d < decks.size(); ++d)
        tally(decks[d], outcomes[d], *owners[d]);
    return outcomes;
}

double ramp_of(const liberty::Header& header, double slew)
{
    auto timing = point_timing(header, slew, 1.0);   // one second, only for its ramps
    return std::max(timing.ramp_rise, timing.ramp_fall);
}

const char* const probe_at_smallest = "probe_smallest";
const char* const probe_at_largest_ramp = "probe_largest_ramp";
const char* const probe_at_largest_load = "probe_largest_load";

std::vector<PointPlan> plan_probes(const CellWork& cell, double stretch)
{
    const auto& slews = cell.kit_cell.slew_index;
    const auto& loads = cell.kit_cell.load_index;
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const double largest_load = loads.back() * capacitance_unit;

    std::vector<PointPlan> plans;
    const std::tuple<const char*, std::size_t, std::size_t> points[] = {
        {probe_at_smallest, 0, 0},
        {probe_at_largest_ramp, slews.size() - 1, 0},
        {probe_at_largest_load, 0, loads.size() - 1},
    };
    for (const auto& [label, i, j] : points) {
        PointPlan plan;
        plan.label = label;
        plan.slew_index = i;
        plan.load_index = j;
        plan.load = loads[j] * capacitance_unit;
        plan.timing = probe_timing(cell.header, slews[i], plan.load, largest_load, stretch);
        plans.push_back(plan);
    }
    return plans;
}

std::vector<PointPlan> plan_points(const CellWork& cell, std::size_t job, double stretch)
{
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const auto& settle = cell.settle.at(job);

    std::vector<PointPlan> plans;
    for (const auto& point : cell.points) {
        PointPlan plan;
        plan.label = point.label;
        plan.slew_index = point.slew_index;
        plan.load_index = point.load_index;
        plan.capacitance = point.capacitance;
        plan.load = point.load * capacitance_unit;
        const double half_period = settle.half_period(ramp_of(cell.header, point.slew), plan.load) * stretch;
        plan.timing = point_timing(cell.header, point.slew, half_period);
        plans.push_back(plan);
    }
    return plans;
}

void start_phase(CellWork& cell, std::vector<Point> points)
{
    cell.points = std::move(points);
    cell.pending.clear();
    for (std::size_t k = 0; k < cell.jobs.size(); ++k)
        cell.pending.push_back(plan_points(cell, k, 1.0));
    cell.results.assign(cell.jobs.size(), {});
}

// the points of the cell's grid that `wanted` takes by slew and load, row by row
template <typename Wanted>
std::vector<Point> grid_points(const CellWork& cell, Wanted wanted)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i < cell.slews.size(); ++i)
        for (std::size_t j = 0; j < cell.loads.size(); ++j)
            if (wanted(cell.slews[i], cell.loads[j]))
                points.push_back({fmt::format("s{}l{}", i, j), i, j, cell.slews[i], cell.loads[j], false});
    return points;
}

std::string centre_label(std::size_t i, std::size_t j)
{
    return fmt::format("m{}_{}", i, j);
}

std::vector<Point> centre_points(const CellWork& cell)
{
    std::vector<Point> points;
    for (const auto& [i, j] : cell.due)
        points.push_back({centre_label(i, j), i, j, 0.5 * (cell.slews[i] + cell.slews[i + 1]),
                          0.5 * (cell.loads[j] + cell.loads[j + 1]), false});
    return points;
}

void plan_truth_table(CellWork& cell)
{
    const auto& setup = cell.setup;
    const double vdd = setup.corner.vdd;
    std::string sources;
    for (const auto& input : cell.inputs)
        sources += "vlevel_" + input + " " + input + " 0 0\n";

    std::string vectors;
    const std::size_t count = std::size_t{1} << cell.inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> assignment;
        std::string label = "v";
        for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
            bool level = (code >> (cell.inputs.size() - 1 - k)) & 1u;
            assignment[cell.inputs[k]] = level;
            label += level ? "1" : "0";
            vectors += "alter vlevel_" + cell.inputs[k] + " dc=" + spice::number(level ? vdd : 0.0) + "\n";
        }
        cell.assignments.push_back(assignment);
        vectors += "echo \"@point " + label + "\"\n";
        vectors += "op\n";
        for (std::size_t k = 0; k < cell.outputs.size(); ++k) {
            vectors += "let level" + std::to_string(k) + " = v(" + cell.outputs[k] + ")\n";
            vectors += "print level" + std::to_string(k) + "\n";
        }
    }

    auto values = cell.common;
    values["title"] = setup.cell + " truth table at " + setup.corner.name;
    values["input_sources"] = sources;
    values["loads"] = output_loads(cell.outputs, "1f");
    values["vectors"] = vectors;

    cell.truth_deck.name = setup.cell + ".truth";
    cell.truth_deck.text = spice::render(spice::read_template("truth.sp"), values);
    cell.truth_deck.includes = {setup.corner.models, cell.netlist};
    cell.truth_deck.transients = 0;
}

void prepare(CellWork& cell, const Options& options)
{
    const auto& setup = cell.setup;
    const auto& refinement = setup.refinement;
    if (!(refinement.bound_pct > 0 && refinement.bound_ps > 0 && refinement.share > 0 && refinement.share <= 1
          && refinement.rounds >= 0))
        throw Error(setup.cell + " has no refinement bound, share and rounds");

    auto prepared = prepare_cell(setup, options.build_root);
    cell.header = prepared.header;
    cell.kit_cell = prepared.kit_cell;
    cell.inputs = prepared.inputs;
    cell.outputs = prepared.outputs;
    cell.functions = prepared.functions;
    cell.netlist = prepared.netlist;
    cell.common = prepared.common;
    cell.jobs = prepared.jobs;

    plan_truth_table(cell);

    cell.probes.assign(cell.jobs.size(), plan_probes(cell, 1.0));
    cell.probe_settle.assign(cell.jobs.size(), {});
    cell.settle.assign(cell.jobs.size(), {});
    cell.pending.assign(cell.jobs.size(), {});
    cell.results.assign(cell.jobs.size(), {});

    // the kit's grid and every interval due for its centre
    cell.slews = cell.kit_cell.slew_index;
    cell.loads = cell.kit_cell.load_index;
    cell.grid_results.assign(cell.jobs.size(), {});
    cell.charges.assign(cell.jobs.size(), {});
    for (std::size_t i = 0; i + 1 < cell.slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < cell.loads.size(); ++j)
            cell.due.emplace_back(i, j);
}

// the kit's grid and the capacitance point, planned once the arc's settle model is known
void start_grid(CellWork& cell)
{
    auto points = grid_points(cell, [](double, double) { return true; });
    Point charge;
    charge.label = "capacitance";
    charge.capacitance = true;
    charge.slew = capacitance_slew_ps * picosecond / cell.header.seconds_per_time_unit();
    charge.load = cell.loads.front();
    points.push_back(charge);
    start_phase(cell, points);
}

// Compares the truth table from ngspice with each output's function. A mismatch or an
// output that settles at neither rail fails the cell.
void check_truth_table(const CellWork& cell, const spice::Outcome& outcome)
{
    const auto& deck = cell.truth_deck;
    require_clean_run(outcome, deck.name);
    if (outcome.result.points.size() != cell.assignments.size())
        throw Error(deck.name + ": " + std::to_string(outcome.result.points.size()) + " vectors printed, "
                    + std::to_string(cell.assignments.size()) + " expected");

    const double vdd = cell.setup.corner.vdd;
    for (std::size_t v = 0; v < cell.assignments.size(); ++v) {
        const auto& point = outcome.result.points[v];
        for (std::size_t k = 0; k < cell.outputs.size(); ++k) {
            double level = value_of(point, "level" + std::to_string(k), deck.name);
            bool expected = cell.functions[k].evaluate(cell.assignments[v]);
            bool high = level > 0.9 * vdd;
            bool low = level < 0.1 * vdd;
            if (!high && !low)
                throw Error(fmt::format("{}: at {} output {} settles at {:.3f} V, at neither rail", cell.name,
                                        point.label, cell.outputs[k], level));
            if (high != expected)
                throw Error(fmt::format("{}: at {} output {} is {} in ngspice but \"{}\" gives {}", cell.name,
                                        point.label, cell.outputs[k], high ? 1 : 0, cell.functions[k].text(),
                                        expected ? 1 : 0));
        }
    }
}

// the points of a deck that ran to its end, by label
std::map<std::string, const spice::PointResult*> points_by_label(const spice::Deck& deck, const spice::Outcome& outcome)
{
    require_clean_run(outcome, deck.name);
    std::map<std::string, const spice::PointResult*> points;
    for (const auto& point : outcome.result.points)
        points[point.label] = &point;
    return points;
}

std::map<std::string, PointPlan> plans_by_label(const std::vector<PointPlan>& plans)
{
    std::map<std::string, PointPlan> keyed;
    for (const auto& plan : plans)
        keyed[plan.label] = plan;
    return keyed;
}

// the factor on the half period in a retry round
double stretch_of(int round)
{
    return static_cast<double>(1 << round);
}

std::string failed_names(const spice::PointResult& point)
{
    std::string names;
    for (const auto& name : point.failed)
        names += " " + name;
    return names;
}

// Takes the settle time of each probe of one arc, and plans the probes whose outputs had
// not settled again with a doubled half period. A settle measure fails where an output
// never left its band, and its settle time is then zero.
void take_probe_outcome(CellWork& cell, std::size_t job, const spice::Deck& deck, const spice::Outcome& outcome,
                        int round)
{
    const auto by_label = points_by_label(deck, outcome);
    const auto stretched = round < stretch_retries ? plans_by_label(plan_probes(cell, stretch_of(round + 1)))
                                                   : std::map<std::string, PointPlan>{};

    std::vector<PointPlan> retry;
    for (const auto& plan : cell.probes[job]) {
        auto found = by_label.find(plan.label);
        if (found == by_label.end())
            throw Error(deck.name + ": probe " + plan.label + " printed nothing");
        const auto& point = *found->second;
        for (const auto& name : point.failed)
            if (name.rfind("settle", 0) != 0)
                throw Error(fmt::format("{}: probe {} failed{} (log: {})", deck.name, plan.label,
                                        failed_names(point), outcome.log_path));

        std::string unsettled;
        auto settle = probe_settle_time(point, cell.jobs[job], cell.outputs, plan.timing, cell.setup.corner.vdd,
                                        deck.name, unsettled);
        if (!settle) {
            if (round == stretch_retries)
                throw Error(fmt::format("{}: probe {}: {} after the half period was doubled {} times (log: {})",
                                        deck.name, plan.label, unsettled, stretch_retries, outcome.log_path));
            retry.push_back(stretched.at(plan.label));
            continue;
        }
        cell.probe_settle[job][plan.label] = *settle;
    }
    cell.probes[job] = retry;
    if (!retry.empty())
        return;

    // settle model
    const auto& slews = cell.kit_cell.slew_index;
    const auto& loads = cell.kit_cell.load_index;
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const auto& settle = cell.probe_settle[job];
    SettleModel model;
    model.smallest_ramp = ramp_of(cell.header, slews.front());
    model.largest_ramp = ramp_of(cell.header, slews.back());
    model.smallest_load = loads.front() * capacitance_unit;
    model.largest_load = loads.back() * capacitance_unit;
    model.at_smallest = settle.at(probe_at_smallest);
    model.at_largest_ramp = settle.at(probe_at_largest_ramp);
    model.at_largest_load = settle.at(probe_at_largest_load);
    cell.settle[job] = model;
}

// Keeps the good points of one arc deck and plans the failed ones again with a doubled
// half period, until the last round, where a failed point fails the cell. A point whose
// outputs had not settled when the second edge started counts as failed.
void take_arc_outcome(CellWork& cell, std::size_t job, const spice::Deck& deck, const spice::Outcome& outcome,
                      int round)
{
    const auto by_label = points_by_label(deck, outcome);
    const auto stretched = round < stretch_retries ? plans_by_label(plan_points(cell, job, stretch_of(round + 1)))
                                                   : std::map<std::string, PointPlan>{};

    std::vector<PointPlan> retry;
    for (const auto& plan : cell.pending[job]) {
        auto found = by_label.find(plan.label);
        if (found == by_label.end())
            throw Error(deck.name + ": point " + plan.label + " printed nothing");
        const auto& point = *found->second;
        std::optional<std::string> problem;
        if (point_failed(point, plan.capacitance))
            problem = "failed" + failed_names(point);
        else
            problem = unsettled_output(point, cell.outputs, cell.jobs[job].switched_outputs, cell.setup.corner.vdd,
                                       deck.name);
        if (problem) {
            if (round == stretch_retries)
                throw Error(fmt::format("{}: point {}: {} after the half period was doubled {} times (log: {})",
                                        deck.name, plan.label, *problem, stretch_retries, outcome.log_path));
            retry.push_back(stretched.at(plan.label));
            continue;
        }
        cell.results[job][plan.label] = point;
    }
    cell.pending[job] = retry;
}

// files the results of a phase of grid points by slew and load
void keep_grid_results(CellWork& cell)
{
    for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
        for (const auto& point : cell.points) {
            auto found = cell.results[k].find(point.label);
            if (found == cell.results[k].end())
                throw Error(job_name(cell.setup, cell.jobs[k]) + ": point " + point.label + " has no result");
            if (point.capacitance)
                cell.charges[k] = found->second;
            else
                cell.grid_results[k][{point.slew, point.load}] = found->second;
        }
    }
}

// delay and slew of one point in library units, the slews divided by the derate as the
// tables hold them
liberty::TimingModel measured_model(const spice::PointResult& point, const liberty::Header& header,
                                    const std::string& name, double slew, double load)
{
    const double time_unit = header.seconds_per_time_unit();
    const double rise_transition = value_of(point, "rise_transition", name) / time_unit;
    const double fall_transition = value_of(point, "fall_transition", name) / time_unit;
    if (rise_transition <= 0 || fall_transition <= 0)
        throw Error(fmt::format("{}: point {} has a slew of zero or less", name, point.label));

    liberty::TimingModel model;
    model.cell_rise = empty_table({slew}, {load});
    model.rise_transition = model.cell_rise;
    model.cell_fall = model.cell_rise;
    model.fall_transition = model.cell_rise;
    model.cell_rise.at(0, 0) = value_of(point, "cell_rise", name) / time_unit;
    model.rise_transition.at(0, 0) = rise_transition / header.slew_derate_from_library;
    model.cell_fall.at(0, 0) = value_of(point, "cell_fall", name) / time_unit;
    model.fall_transition.at(0, 0) = fall_transition / header.slew_derate_from_library;
    return model;
}

// the tables of every job over the cell's present grid, and its pin capacitance
void build_arcs(CellWork& cell)
{
    const auto& setup = cell.setup;
    const auto& slews = cell.slews;
    const auto& loads = cell.loads;
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();

    cell.arcs.clear();
    for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
        const auto& job = cell.jobs[k];
        ArcResult arc;
        arc.output = job.output;
        arc.state = job.state;
        auto& timing = arc.timing;
        timing.related_pin = job.pin;
        timing.when = arc.state.when();
        timing.sdf_cond = arc.state.sdf_cond();
        timing.timing_sense = arc.state.positive ? "positive_unate" : "negative_unate";
        timing.cell_rise = empty_table(slews, loads);
        timing.rise_transition = timing.cell_rise;
        timing.cell_fall = timing.cell_rise;
        timing.fall_transition = timing.cell_rise;
        const std::string name = job_name(setup, job);
        for (std::size_t i = 0; i < slews.size(); ++i) {
            for (std::size_t j = 0; j < loads.size(); ++j) {
                auto found = cell.grid_results[k].find({slews[i], loads[j]});
                if (found == cell.grid_results[k].end())
                    throw Error(fmt::format("{}: no result at grid point s{}l{}", name, i, j));
                auto point = measured_model(found->second, cell.header, name, slews[i], loads[j]);
                timing.cell_rise.at(i, j) = point.cell_rise.at(0, 0);
                timing.rise_transition.at(i, j) = point.rise_transition.at(0, 0);
                timing.cell_fall.at(i, j) = point.cell_fall.at(0, 0);
                timing.fall_transition.at(i, j) = point.fall_transition.at(0, 0);
            }
        }
        const auto& charge = cell.charges[k];
        arc.rise_capacitance = -value_of(charge, "charge_rise", name) / setup.corner.vdd / capacitance_unit;
        arc.fall_capacitance = value_of(charge, "charge_fall", name) / setup.corner.vdd / capacitance_unit;
        if (arc.rise_capacitance <= 0 || arc.fall_capacitance <= 0)
            throw Error(fmt::format("{}: pin capacitance of zero or less ({:.4g} rise, {:.4g} fall)", name,
                                    arc.rise_capacitance, arc.fall_capacitance));
        cell.arcs.push_back(arc);
    }
}

std::optional<double> error_percent(const CentreError& error)
{
    if (error.simulated_ps == 0)
        return std::nullopt;
    return 100 * error.error_ps / std::abs(error.simulated_ps);
}

std::string describe(const CentreError& error)
{
    auto percent = error_percent(error);
    return fmt::format("{}, where the table gives {:.3f} ps and ngspice {:.3f} ps ({:+.3f} ps, {})", error.where,
                       error.interpolated_ps, error.simulated_ps, error.error_ps,
                       percent ? fmt::format("{:+.2f} %", *percent) : std::string("no percent of 0 ps"));
}

// Each side state's tables and the default group's against ngspice at one centre, in
// picoseconds. The default group is held against the state with the largest simulated
// delay there, with that state's slew, as slowest_state builds it from the grid.
std::vector<CentreError> centre_errors(const CellWork& cell, const std::string& label, double slew, double load)
{
    const auto& header = cell.header;
    const double picoseconds = header.seconds_per_time_unit() / picosecond;
    const double femtofarads = header.farads_per_capacitance_unit() / femtofarad;
    const std::string point = fmt::format("{:g} ps and {:g} fF", slew * picoseconds, load * femtofarads);

    std::vector<CentreError> errors;
    auto compare = [&](const TimingModel& tables, const TimingModel& simulated, const std::string& arc) {
        const std::pair<const char*, const Table TimingModel::*> quantities[] = {
            {"cell_rise", &TimingModel::cell_rise},
            {"rise_transition", &TimingModel::rise_transition},
            {"cell_fall", &TimingModel::cell_fall},
            {"fall_transition", &TimingModel::fall_transition},
        };
        for (const auto& [quantity, table] : quantities) {
            errors.push_back(centre_error(fmt::format("{} {} at {}", arc, quantity, point),
                                          (tables.*table).lookup(slew, load) * picoseconds,
                                          (simulated.*table).at(0, 0) * picoseconds, cell.setup.refinement));
            std::tie(errors.back().slew_part, errors.back().load_part) = axis_parts(tables.*table, slew, load);
        }
    };

    // jobs of one pin and output, in the order of the jobs
    std::vector<std::vector<std::size_t>> groups;
    for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
        auto same = std::find_if(groups.begin(), groups.end(), [&](const std::vector<std::size_t>& group) {
            const auto& first = cell.jobs[group.front()];
            return first.pin == cell.jobs[k].pin && first.output == cell.jobs[k].output;
        });
        if (same == groups.end())
            groups.push_back({k});
        else
            same->push_back(k);
    }

    for (const auto& group : groups) {
        const std::string arc = cell.jobs[group.front()].pin + " to " + cell.jobs[group.front()].output;
        std::vector<TimingModel> tables;
        std::vector<TimingModel> simulated;
        for (std::size_t k : group) {
            const std::string name = job_name(cell.setup, cell.jobs[k]);
            auto found = cell.results[k].find(label);
            if (found == cell.results[k].end())
                throw Error(name + ": centre " + label + " has no result");
            tables.push_back(cell.arcs[k].timing);
            simulated.push_back(measured_model(found->second, header, name, slew, load));
            if (group.size() > 1)
                compare(tables.back(), simulated.back(), arc + " when " + cell.jobs[k].state.when());
        }
        compare(slowest_state(tables), slowest_state(simulated), arc + " default");
    }
    return errors;
}

// The worst error over the centres of the final grid and the entries that still miss the
// share. An entry that misses the whole bound fails the cell after its model is built, so
// that its tables can be kept apart from every library.
void finish_refinement(CellWork& cell)
{
    const auto& refinement = cell.setup.refinement;
    auto interval = [](const std::vector<double>& index, double low, double high) {
        auto at = std::find(index.begin(), index.end(), low);
        return at != index.end() && at + 1 != index.end() && *(at + 1) == high;
    };

    auto& report = cell.refinement;
    int beyond = 0;
    for (const auto& centre : cell.centres) {
        if (!interval(cell.slews, centre.slew_low, centre.slew_high)
            || !interval(cell.loads, centre.load_low, centre.load_high))
            continue;
        for (const auto& error : centre.errors) {
            report.worst = report.worst ? worse(*report.worst, error) : error;
            if (misses(error.interpolated_ps, error.simulated_ps, refinement, refinement.share))
                report.above_share.push_back(error);
            if (misses(error.interpolated_ps, error.simulated_ps, refinement, 1.0))
                ++beyond;
        }
    }
    if (beyond > 0)
        cell.refinement_miss = fmt::format("{}: {} {} at interval centres beyond {:g} % or {:g} ps after {} {} of "
                                           "grid refinement, the worst being {}",
                                           cell.name, beyond, beyond == 1 ? "table entry lies" : "table entries lie",
                                           refinement.bound_pct, refinement.bound_ps, refinement.rounds,
                                           refinement.rounds == 1 ? "round" : "rounds", describe(*report.worst));
}

// Compares the tables with ngspice at the centres of the due intervals. Before the last
// round, a centre that misses the share adds the midpoint of its interval to the index of
// each axis that axes_to_refine names, every job gets the new rows and columns planned,
// and the centres of the new intervals fall due. Returns whether points were added.
bool check_centres(CellWork& cell, int round)
{
    if (cell.due.empty())
        return false;
    const auto& refinement = cell.setup.refinement;

    // centres
    std::set<double> new_slews;
    std::set<double> new_loads;
    for (const auto& [i, j] : cell.due) {
        Centre centre{cell.slews[i], cell.slews[i + 1], cell.loads[j], cell.loads[j + 1], {}};
        const double slew = 0.5 * (centre.slew_low + centre.slew_high);
        const double load = 0.5 * (centre.load_low + centre.load_high);
        centre.errors = centre_errors(cell, centre_label(i, j), slew, load);
        for (const auto& error : centre.errors) {
            if (misses(error.interpolated_ps, error.simulated_ps, refinement, refinement.share)) {
                auto [add_slew, add_load] = axes_to_refine(error.slew_part, error.load_part);
                if (add_slew)
                    new_slews.insert(slew);
                if (add_load)
                    new_loads.insert(load);
            }
        }
        cell.centres.push_back(centre);
    }
    cell.refinement.centres_checked += static_cast<int>(cell.due.size());
    cell.due.clear();
    if ((new_slews.empty() && new_loads.empty()) || round == refinement.rounds) {
        finish_refinement(cell);
        return false;
    }

    // grid
    const double picoseconds = cell.header.seconds_per_time_unit() / picosecond;
    const double femtofarads = cell.header.farads_per_capacitance_unit() / femtofarad;
    for (double slew : new_slews)
        cell.refinement.added_slews_ps.push_back(slew * picoseconds);
    for (double load : new_loads)
        cell.refinement.added_loads_ff.push_back(load * femtofarads);
    cell.slews = merge_index(cell.slews, {new_slews.begin(), new_slews.end()});
    cell.loads = merge_index(cell.loads, {new_loads.begin(), new_loads.end()});

    // new intervals and points
    for (std::size_t i = 0; i + 1 < cell.slews.size(); ++i) {
        for (std::size_t j = 0; j + 1 < cell.loads.size(); ++j) {
            const bool split_slew = new_slews.count(cell.slews[i]) || new_slews.count(cell.slews[i + 1]);
            const bool split_load = new_loads.count(cell.loads[j]) || new_loads.count(cell.loads[j + 1]);
            if (split_slew || split_load)
                cell.due.emplace_back(i, j);
        }
    }
    start_phase(cell, grid_points(cell, [&](double slew, double load) {
        return new_slews.count(slew) || new_loads.count(load);
    }));
    return true;
}

void build_model(CellWork& cell)
{
    const auto& setup = cell.setup;
    const auto& slews = cell.kit_cell.slew_index;
    const auto& loads = cell.kit_cell.load_index;
    const auto& arcs = cell.arcs;

    // cell model
    auto& model = cell.model;
    model.name = setup.cell;
    model.area = lef_area(setup.lef, setup.cell);
    for (const auto& pin : cell.inputs) {
        liberty::PinModel input;
        input.name = pin;
        input.direction = "input";
        input.max_transition = slews.back();
        for (const auto& arc : arcs) {
            if (arc.timing.related_pin != pin)
                continue;
            input.rise_capacitance = std::max(input.rise_capacitance, arc.rise_capacitance);
            input.fall_capacitance = std::max(input.fall_capacitance, arc.fall_capacitance);
        }
        model.pins.push_back(input);
    }
    for (const auto& output : cell.outputs) {
        liberty::PinModel pin_model;
        pin_model.name = output;
        pin_model.direction = "output";
        pin_model.function = kit_pin(cell.kit_cell, output).function;
        pin_model.max_capacitance = loads.back();
        pin_model.max_transition = slews.back();
        for (const auto& pin : cell.inputs) {
            std::vector<TimingModel> conditioned;
            std::vector<SideState> states;
            for (const auto& arc : arcs) {
                if (arc.timing.related_pin != pin || arc.output != output)
                    continue;
                conditioned.push_back(arc.timing);
                states.push_back(arc.state);
            }
            if (conditioned.empty())
                continue;
            if (!conditioned.front().when.empty())
                for (const auto& timing : conditioned)
                    pin_model.timing.push_back(timing);
            auto fallback = slowest_state(conditioned);
            fallback.timing_sense = timing_sense(states);
            pin_model.timing.push_back(fallback);
        }
        model.pins.push_back(pin_model);
    }
}

// The JSON summary of a cell, with its failure where it failed, so that the statistics of
// a failed cell are kept too.
void write_summary(const CellWork& cell, const fs::path& summary_path, const Run& run,
                   const std::vector<std::string>& names, const std::string& corner, const Options& options,
                   const fs::path& left_out_liberty = {})
{
    const auto& statistics = cell.statistics;
    nlohmann::json summary = {
        {"cell", cell.name},
        {"corner", corner},
        {"command", options.command},
        {"decks", statistics.decks},
        {"cached_decks", statistics.cached_decks},
        {"transients", statistics.transients},
        {"cached_transients", statistics.cached_transients},
        {"cpu_seconds", statistics.cpu_seconds},
        {"wall_seconds", statistics.wall_seconds},
        {"run_wall_seconds", run.statistics.wall_seconds},
        {"cells_in_run", names},
        {"workers", options.workers},
        {"operating_point_fallbacks", statistics.operating_point_fallbacks},
        {"solver", cell.setup.operating_point.solver},
        {"nodeset", cell.setup.operating_point.nodeset},
    };

    // refinement
    const auto& refinement = cell.refinement;
    auto error_json = [](const CentreError& error) {
        auto percent = error_percent(error);
        return nlohmann::json{
            {"where", error.where},
            {"interpolated_ps", error.interpolated_ps},
            {"simulated_ps", error.simulated_ps},
            {"error_ps", error.error_ps},
            {"error_pct", percent ? nlohmann::json(*percent) : nlohmann::json(nullptr)},
            {"bound_share", error.bound_share},
        };
    };
    nlohmann::json above_share = nlohmann::json::array();
    for (const auto& error : refinement.above_share)
        above_share.push_back(error_json(error));
    summary["refinement"] = {
        {"centres_checked", refinement.centres_checked},
        {"midpoint_transients", refinement.midpoint_transients},
        {"cached_midpoint_transients", refinement.cached_midpoint_transients},
        {"added_point_transients", refinement.added_point_transients},
        {"cached_added_point_transients", refinement.cached_added_point_transients},
        {"added_slews_ps", refinement.added_slews_ps},
        {"added_loads_ff", refinement.added_loads_ff},
        {"worst", refinement.worst ? error_json(*refinement.worst) : nlohmann::json(nullptr)},
        {"above_share", above_share},
    };
    if (!cell.failure.empty())
        summary["failure"] = cell.failure;
    if (!left_out_liberty.empty())
        summary["left_out_liberty"] = left_out_liberty.string();
    write_atomically(summary_path, summary.dump(2) + "\n");
}

void write_outputs(const CellWork& cell, const fs::path& liberty_path, const Run& run,
                   const std::vector<std::string>& names, const std::string& corner, const Options& options)
{
    write_atomically(liberty_path,
                     liberty::write_library(cell.name, cell.header, {cell.model}, "Generated by " + options.command));
    fs::path summary_path = liberty_path;
    summary_path.replace_extension(".json");
    write_summary(cell, summary_path, run, names, corner, options);
}

// Runs, round by round, the deck that `deck_of` makes for each job whose `pending` list is
// not empty, each round in one pool run, and hands each outcome to `take`. A cell whose
// step throws is taken out with its message.
template <typename Pending, typename DeckOf, typename Take>
void run_rounds(std::vector<CellWork>& cells, const std::string& corner, const Options& options,
                const std::string& phase, Pending pending, DeckOf deck_of, Take take)
{
    for (int round = 0; round <= stretch_retries; ++round) {
        struct Entry {
            spice::Deck deck;
            CellWork* owner;
            std::size_t job;
            double simulated = 0;
        };
        std::vector<Entry> entries;
        for_each_cell(cells, [&](CellWork& cell) {
            std::vector<Entry> own;
            for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
                const auto& plans = pending(cell, k);
                if (plans.empty())
                    continue;
                Entry entry{deck_of(cell, k), &cell, k};
                if (!phase.empty())
                    entry.deck.name += "." + phase;
                if (round > 0)
                    entry.deck.name += fmt::format(".stretch{}", 1 << round);
                for (const auto& plan : plans)
                    entry.simulated += plan.timing.stop;
                own.push_back(std::move(entry));
            }
            entries.insert(entries.end(), own.begin(), own.end());
        });
        if (entries.empty())
            break;

        // The pool takes decks in order, so the decks with the most simulated time go first
        // and the round does not end on one long deck with the other workers idle.
        std::stable_sort(entries.begin(), entries.end(),
                         [](const Entry& a, const Entry& b) { return a.simulated > b.simulated; });
        std::vector<spice::Deck> decks;
        std::vector<CellWork*> owners;
        std::vector<std::size_t> jobs;
        for (auto& entry : entries) {
            decks.push_back(std::move(entry.deck));
            owners.push_back(entry.owner);
            jobs.push_back(entry.job);
        }

        auto outcomes = run_decks(decks, owners, corner, options);
        for (std::size_t d = 0; d < decks.size(); ++d)
            attempt(*owners[d], [&] { take(*owners[d], jobs[d], decks[d], outcomes[d], round); });
    }
}

// Runs the planned points of every cell still in the run, with each retry round in one
// pool run, and returns the transients that the phase added to each cell's statistics.
std::vector<Statistics> run_points(std::vector<CellWork>& cells, const std::string& corner, const Options& options,
                                   const std::string& phase)
{
    std::vector<Statistics> before;
    for (const auto& cell : cells)
        before.push_back(cell.statistics);

    run_rounds(
        cells, corner, options, phase, [](const CellWork& cell, std::size_t k) -> const auto& { return cell.pending[k]; },
        [](const CellWork& cell, std::size_t k) {
            return arc_deck(cell.setup, cell.jobs[k], cell.pending[k], cell.common, cell.outputs, cell.header,
                            cell.netlist);
        },
        take_arc_outcome);

    std::vector<Statistics> spent(cells.size());
    for (std::size_t c = 0; c < cells.size(); ++c) {
        spent[c].transients = cells[c].statistics.transients - before[c].transients;
        spent[c].cached_transients = cells[c].statistics.cached_transients - before[c].cached_transients;
    }
    return spent;
}

// from the kit to the cell models, for the cells whose setup is resolved
void run_phases(std::vector<CellWork>& cells, const std::string& corner, const Options& options)
{
    // kit and netlist
    for_each_cell(cells, [&](CellWork& cell) { prepare(cell, options); });

    // truth tables
    {
        std::vector<spice::Deck> decks;
        std::vector<CellWork*> owners;
        for (auto& cell : cells) {
            if (!cell.failure.empty())
                continue;
            decks.push_back(cell.truth_deck);
            owners.push_back(&cell);
        }
        auto outcomes = run_decks(decks, owners, corner, options);
        for (std::size_t d = 0; d < decks.size(); ++d)
            attempt(*owners[d], [&] { check_truth_table(*owners[d], outcomes[d]); });
    }

    // settle probes
    run_rounds(
        cells, corner, options, "", [](const CellWork& cell, std::size_t k) -> const auto& { return cell.probes[k]; },
        [](const CellWork& cell, std::size_t k) {
            return probe_deck(cell.setup, cell.jobs[k], cell.probes[k], cell.common, cell.outputs, cell.netlist);
        },
        take_probe_outcome);

    // arcs over the kit's grid
    for_each_cell(cells, [&](CellWork& cell) { start_grid(cell); });
    run_points(cells, corner, options, "");
    for_each_cell(cells, [&](CellWork& cell) {
        keep_grid_results(cell);
        build_arcs(cell);
    });

    // centres of the due intervals, and the rows and columns that their misses add
    for (int round = 0;; ++round) {
        for_each_cell(cells, [&](CellWork& cell) { start_phase(cell, centre_points(cell)); });
        auto spent = run_points(cells, corner, options, fmt::format("midpoints{}", round));
        for (std::size_t c = 0; c < cells.size(); ++c) {
            cells[c].refinement.midpoint_transients += spent[c].transients;
            cells[c].refinement.cached_midpoint_transients += spent[c].cached_transients;
        }

        bool added = false;
        for_each_cell(cells, [&](CellWork& cell) { added = check_centres(cell, round) || added; });
        if (!added)
            break;

        spent = run_points(cells, corner, options, fmt::format("refine{}", round + 1));
        for (std::size_t c = 0; c < cells.size(); ++c) {
            cells[c].refinement.added_point_transients += spent[c].transients;
            cells[c].refinement.cached_added_point_transients += spent[c].cached_transients;
        }
        for_each_cell(cells, [&](CellWork& cell) {
            keep_grid_results(cell);
            build_arcs(cell);
        });
    }

    // cell models
    for_each_cell(cells, [&](CellWork& cell) { build_model(cell); });

    // refinement misses
    for (auto& cell : cells) {
        if (cell.refinement_miss.empty())
            continue;
        cell.left_out = cell.failure.empty();
        cell.failure = cell.refinement_miss;
    }

    for (auto& cell : cells)
        if (cell.first_start)
            cell.statistics.wall_seconds = seconds(*cell.last_end - *cell.first_start);
}

}

Run characterise(const fs::path& config, const std::vector<std::string>& names, const std::string& corner,
                 const Options& options)
{
    const auto started = Clock::now();
    if (names.empty())
        throw Error("no cell to characterise");
    std::set<std::string> seen;
    for (const auto& name : names)
        if (!seen.insert(name).second)
            throw Error("cell " + name + " is named twice");
    if (options.solver)
        check_solver(*options.solver, "the run's");
    if (!options.out.empty() && names.size() != 1)
        throw Error(fmt::format("one Liberty file is named for {} cells", names.size()));

    std::vector<CellWork> cells(names.size());
    for (std::size_t k = 0; k < names.size(); ++k)
        cells[k].name = names[k];
    for_each_cell(cells, [&](CellWork& cell) {
        cell.setup = resolve_cell(config, cell.name, corner, options.solver, options.nodeset);
    });
    run_phases(cells, corner, options);

    Run run;
    for (const auto& cell : cells) {
        const auto& statistics = cell.statistics;
        run.statistics.decks += statistics.decks;
        run.statistics.cached_decks += statistics.cached_decks;
        run.statistics.transients += statistics.transients;
        run.statistics.cached_transients += statistics.cached_transients;
        run.statistics.cpu_seconds += statistics.cpu_seconds;
        run.statistics.operating_point_fallbacks += statistics.operating_point_fallbacks;
    }
    run.statistics.wall_seconds = seconds(Clock::now() - started);

    // files
    const fs::path out_dir = options.out_dir.empty() ? options.build_root / "lib" / corner : options.out_dir;
    for (auto& cell : cells) {
        CellResult result;
        result.cell = cell.name;
        attempt(cell, [&] {
            const fs::path path = options.out.empty() ? out_dir / (cell.name + ".lib") : options.out;
            write_outputs(cell, path, run, names, corner, options);
            result.liberty_path = path;
        });
        if (cell.left_out && options.out.empty()) {
            const fs::path path = out_dir / "left_out" / (cell.name + ".lib");
            try {
                const std::string comment =
                    fmt::format("{}. {}. Generated by {}", liberty::left_out_mark, cell.failure, options.command);
                write_atomically(path, liberty::write_library(cell.name, cell.header, {cell.model}, comment));
                result.left_out_liberty_path = path;
            } catch (const std::exception& error) {
                cell.failure += fmt::format(", and its tables were not kept apart: {}", error.what());
            }
        }
        if (!cell.failure.empty() && options.out.empty())
            write_summary(cell, out_dir / (cell.name + ".json"), run, names, corner, options,
                          result.left_out_liberty_path);
        result.failure = cell.failure;
        result.statistics = cell.statistics;
        result.refinement = cell.refinement;
        run.cells.push_back(result);
    }
    return run;
}

liberty::CellModel characterise(const CellSetup& setup, const Options& options, Statistics& statistics,
                                liberty::Header& header)
{
    std::vector<CellWork> cells(1);
    cells.front().name = setup.cell;
    cells.front().setup = setup;
    run_phases(cells, setup.corner.name, options);

    const auto& cell = cells.front();
    if (!cell.failure.empty())
        throw Error(cell.failure);
    statistics = cell.statistics;
    header = cell.header;
    return cell.model;
}

}
