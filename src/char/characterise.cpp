#include "char/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>

#include "char/lef.hpp"
#include "char/netlist.hpp"
#include "error.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

namespace workingload::characterise {

namespace fs = std::filesystem;
using liberty::Table;
using liberty::TimingModel;

namespace {

constexpr double picosecond = 1e-12;

// the slew and load at which pin capacitance is measured
constexpr double capacitance_slew_ps = 20;

// a failed measure doubles the half period at most this many times
constexpr int stretch_retries = 2;

std::vector<std::string> pins_of(const liberty::KitCell& cell, const std::string& direction)
{
    std::vector<std::string> names;
    for (const auto& pin : cell.pins)
        if (pin.direction == direction)
            names.push_back(pin.name);
    return names;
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

double threshold(double percent, double vdd)
{
    return percent / 100.0 * vdd;
}

std::string point_block(const PointPlan& plan, const std::string& pin, const std::string& output, bool positive,
                        const liberty::Header& header, double vdd)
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

    const std::string first = spice::number(t.first_edge);
    const std::string second = spice::number(t.second_edge);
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

spice::PoolOptions pool_options(const CellSetup& setup, const Options& options)
{
    spice::PoolOptions pool;
    pool.workers = std::max(1, options.workers);
    pool.run_roots = {options.build_root / "run" / setup.corner.name / setup.cell};
    pool.osdi = setup.osdi;
    if (options.use_cache)
        pool.cache.emplace(options.build_root / "cache");
    pool.progress_label = setup.cell;
    return pool;
}

void tally(const std::vector<spice::Deck>& decks, const std::vector<spice::Outcome>& outcomes,
           Statistics& statistics)
{
    for (std::size_t k = 0; k < decks.size(); ++k) {
        ++statistics.decks;
        if (outcomes[k].cached) {
            ++statistics.cached_decks;
            statistics.cached_transients += decks[k].transients;
        } else {
            statistics.transients += decks[k].transients;
            statistics.cpu_seconds += outcomes[k].cpu_seconds;
        }
    }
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
    };
}

spice::Deck arc_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const liberty::Header& header, const fs::path& netlist)
{
    std::string points;
    int transients = 0;
    for (const auto& plan : plans) {
        points += point_block(plan, job.pin, job.output, job.state.positive, header, setup.corner.vdd);
        ++transients;
    }
    auto values = common;
    values["title"] = job_name(setup, job) + " at " + setup.corner.name;
    values["pin"] = job.pin;
    values["side_sources"] = side_sources(job.state, setup.corner.vdd);
    values["loads"] = output_loads(outputs, "'cload'");
    values["points"] = points;

    spice::Deck deck;
    deck.name = job_name(setup, job);
    deck.text = spice::render(spice::read_template("arc.sp"), values);
    deck.includes = {setup.corner.models, netlist};
    deck.transients = transients;
    return deck;
}

PointTiming point_timing(const liberty::Header& header, double slew, double load, double largest_load,
                         double stretch)
{
    if (slew <= 0 || load <= 0 || largest_load <= 0)
        throw Error("slew and load must be positive");
    const double time_unit = header.seconds_per_time_unit();
    const double rise_span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    const double fall_span = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0;
    if (rise_span <= 0 || fall_span <= 0)
        throw Error("slew thresholds do not span a positive share of the swing");

    PointTiming timing;
    timing.ramp_rise = slew * time_unit * header.slew_derate_from_library / rise_span;
    timing.ramp_fall = slew * time_unit * header.slew_derate_from_library / fall_span;
    const double ramp = std::max(timing.ramp_rise, timing.ramp_fall);

    // The output of a kit cell at its largest load settles within about 1 ns, so the
    // half period scales that with the load; a failed measure doubles it.
    const double settle = 60 * picosecond + 1000 * picosecond * load / largest_load;
    const double half_period = (ramp + settle) * stretch;
    timing.first_edge = 20 * picosecond;
    timing.second_edge = timing.first_edge + half_period;
    timing.stop = timing.second_edge + half_period;
    timing.maximum_step = 1 * picosecond;
    return timing;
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

void check_truth_table(const CellSetup& setup, const liberty::KitCell& kit_cell, const fs::path& netlist,
                       const std::vector<std::string>& ports, const Options& options, Statistics& statistics)
{
    const auto inputs = pins_of(kit_cell, "input");
    const auto outputs = pins_of(kit_cell, "output");
    if (inputs.empty() || outputs.empty())
        throw Error(setup.cell + " has no inputs or no outputs in the kit Liberty");

    std::vector<Function> functions;
    for (const auto& output : outputs) {
        const auto& pin = kit_pin(kit_cell, output);
        if (pin.function.empty())
            throw Error(setup.cell + " output " + output + " has no function");
        functions.emplace_back(pin.function);
    }

    const double vdd = setup.corner.vdd;
    std::string sources;
    for (const auto& input : inputs)
        sources += "vlevel_" + input + " " + input + " 0 0\n";

    std::string vectors;
    const std::size_t count = std::size_t{1} << inputs.size();
    std::vector<std::map<std::string, bool>> assignments;
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> assignment;
        std::string label = "v";
        for (std::size_t k = 0; k < inputs.size(); ++k) {
            bool level = (code >> (inputs.size() - 1 - k)) & 1u;
            assignment[inputs[k]] = level;
            label += level ? "1" : "0";
            vectors += "alter vlevel_" + inputs[k] + " dc=" + spice::number(level ? vdd : 0.0) + "\n";
        }
        assignments.push_back(assignment);
        vectors += "echo \"@point " + label + "\"\n";
        vectors += "op\n";
        for (std::size_t k = 0; k < outputs.size(); ++k) {
            vectors += "let level" + std::to_string(k) + " = v(" + outputs[k] + ")\n";
            vectors += "print level" + std::to_string(k) + "\n";
        }
    }

    auto values = common_values(setup, netlist, ports, kit_cell);
    values["title"] = setup.cell + " truth table at " + setup.corner.name;
    values["input_sources"] = sources;
    values["loads"] = output_loads(outputs, "1f");
    values["vectors"] = vectors;

    spice::Deck deck;
    deck.name = setup.cell + ".truth";
    deck.text = spice::render(spice::read_template("truth.sp"), values);
    deck.includes = {setup.corner.models, netlist};
    deck.transients = 0;

    auto pool = pool_options(setup, options);
    pool.workers = 1;
    auto outcomes = spice::run_pool({deck}, pool);
    tally({deck}, outcomes, statistics);
    const auto& outcome = outcomes.front();
    require_clean_run(outcome, deck.name);
    if (outcome.result.points.size() != assignments.size())
        throw Error(deck.name + ": " + std::to_string(outcome.result.points.size()) + " vectors printed, "
                    + std::to_string(assignments.size()) + " expected");

    for (std::size_t v = 0; v < assignments.size(); ++v) {
        const auto& point = outcome.result.points[v];
        for (std::size_t k = 0; k < outputs.size(); ++k) {
            double level = value_of(point, "level" + std::to_string(k), deck.name);
            bool expected = functions[k].evaluate(assignments[v]);
            bool high = level > 0.9 * vdd;
            bool low = level < 0.1 * vdd;
            if (!high && !low)
                throw Error(fmt::format("{}: at {} output {} settles at {:.3f} V, at neither rail", setup.cell,
                                        point.label, outputs[k], level));
            if (high != expected)
                throw Error(fmt::format("{}: at {} output {} is {} in ngspice but \"{}\" gives {}", setup.cell,
                                        point.label, outputs[k], high ? 1 : 0, functions[k].text(),
                                        expected ? 1 : 0));
        }
    }
}

liberty::CellModel characterise(const CellSetup& setup, const Options& options, Statistics& statistics,
                                liberty::Header& header)
{
    auto started = std::chrono::steady_clock::now();

    auto kit = liberty::read_kit(setup.liberty, {setup.cell});
    header = kit.header;
    const auto& kit_cell = kit.cells.at(setup.cell);
    const auto& slews = kit_cell.slew_index;
    const auto& loads = kit_cell.load_index;
    if (slews.empty() || loads.empty())
        throw Error(setup.cell + " has no index grid in the kit Liberty");

    // prepared netlist
    auto extract = extract_netlist(setup.netlist, setup.cell);
    const fs::path netlist = fs::absolute(options.build_root / "netlists" / setup.corner.name / (setup.cell + ".sp"));
    write_atomically(netlist, "* " + setup.cell + " from " + setup.netlist.string()
                                  + ", M devices renamed to N and W dropped for the OSDI model\n" + extract.text);

    check_truth_table(setup, kit_cell, netlist, extract.ports, options, statistics);

    // arcs and side states
    const auto inputs = pins_of(kit_cell, "input");
    const auto outputs = pins_of(kit_cell, "output");
    std::vector<ArcJob> jobs;
    for (const auto& output : outputs) {
        Function function(kit_pin(kit_cell, output).function);
        for (const auto& pin : inputs)
            for (const auto& state : side_states(function, inputs, pin))
                jobs.push_back({pin, output, state});
    }
    if (jobs.empty())
        throw Error(setup.cell + " has no arc");

    const double time_unit = header.seconds_per_time_unit();
    const double capacitance_unit = header.farads_per_capacitance_unit();
    const double largest_load = loads.back() * capacitance_unit;
    auto common = common_values(setup, netlist, extract.ports, kit_cell);

    auto plan_points = [&](double stretch) {
        std::vector<PointPlan> plans;
        for (std::size_t i = 0; i < slews.size(); ++i) {
            for (std::size_t j = 0; j < loads.size(); ++j) {
                PointPlan plan;
                plan.label = fmt::format("s{}l{}", i, j);
                plan.slew_index = i;
                plan.load_index = j;
                plan.load = loads[j] * capacitance_unit;
                plan.timing = point_timing(header, slews[i], plan.load, largest_load, stretch);
                plans.push_back(plan);
            }
        }
        PointPlan charge;
        charge.label = "capacitance";
        charge.capacitance = true;
        charge.load = loads.front() * capacitance_unit;
        charge.timing = point_timing(header, capacitance_slew_ps * picosecond / time_unit, charge.load, largest_load,
                                     stretch);
        plans.push_back(charge);
        return plans;
    };

    const auto all_points = plan_points(1.0);
    std::vector<std::vector<PointPlan>> pending(jobs.size(), all_points);
    std::vector<std::map<std::string, spice::PointResult>> results(jobs.size());
    auto pool = pool_options(setup, options);

    for (int attempt = 0; attempt <= stretch_retries; ++attempt) {
        std::vector<spice::Deck> decks;
        std::vector<std::size_t> owners;
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            if (pending[k].empty())
                continue;
            decks.push_back(arc_deck(setup, jobs[k], pending[k], common, outputs, header, netlist));
            if (attempt > 0)
                decks.back().name += fmt::format(".stretch{}", 1 << attempt);
            owners.push_back(k);
        }
        if (decks.empty())
            break;

        auto outcomes = spice::run_pool(decks, pool);
        tally(decks, outcomes, statistics);

        const double next_stretch = static_cast<double>(1 << (attempt + 1));
        const auto stretched = plan_points(next_stretch);
        std::map<std::string, PointPlan> stretched_by_label;
        for (const auto& plan : stretched)
            stretched_by_label[plan.label] = plan;

        for (std::size_t d = 0; d < decks.size(); ++d) {
            const std::size_t k = owners[d];
            require_clean_run(outcomes[d], decks[d].name);
            std::map<std::string, const spice::PointResult*> by_label;
            for (const auto& point : outcomes[d].result.points)
                by_label[point.label] = &point;

            std::vector<PointPlan> retry;
            for (const auto& plan : pending[k]) {
                auto found = by_label.find(plan.label);
                if (found == by_label.end())
                    throw Error(decks[d].name + ": point " + plan.label + " printed nothing");
                if (point_failed(*found->second, plan.capacitance)) {
                    if (attempt == stretch_retries) {
                        std::string failed;
                        for (const auto& name : found->second->failed)
                            failed += " " + name;
                        throw Error(fmt::format("{}: point {} failed{} after the half period was doubled {} times "
                                                "(log: {})",
                                                decks[d].name, plan.label, failed, stretch_retries,
                                                outcomes[d].log_path));
                    }
                    retry.push_back(stretched_by_label.at(plan.label));
                    continue;
                }
                results[k][plan.label] = *found->second;
            }
            pending[k] = retry;
        }
    }

    // tables
    std::vector<ArcResult> arcs;
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        ArcResult arc;
        arc.output = jobs[k].output;
        arc.state = jobs[k].state;
        auto& timing = arc.timing;
        timing.related_pin = jobs[k].pin;
        timing.when = arc.state.when();
        timing.sdf_cond = arc.state.sdf_cond();
        timing.timing_sense = arc.state.positive ? "positive_unate" : "negative_unate";
        timing.cell_rise = empty_table(slews, loads);
        timing.rise_transition = timing.cell_rise;
        timing.cell_fall = timing.cell_rise;
        timing.fall_transition = timing.cell_rise;
        const std::string name = job_name(setup, jobs[k]);
        for (std::size_t i = 0; i < slews.size(); ++i) {
            for (std::size_t j = 0; j < loads.size(); ++j) {
                const auto& point = results[k].at(fmt::format("s{}l{}", i, j));
                const double cell_rise = value_of(point, "cell_rise", name) / time_unit;
                const double rise_transition = value_of(point, "rise_transition", name) / time_unit;
                const double cell_fall = value_of(point, "cell_fall", name) / time_unit;
                const double fall_transition = value_of(point, "fall_transition", name) / time_unit;
                if (rise_transition <= 0 || fall_transition <= 0)
                    throw Error(fmt::format("{}: point s{}l{} has a slew of zero or less", name, i, j));
                timing.cell_rise.at(i, j) = cell_rise;
                timing.rise_transition.at(i, j) = rise_transition / header.slew_derate_from_library;
                timing.cell_fall.at(i, j) = cell_fall;
                timing.fall_transition.at(i, j) = fall_transition / header.slew_derate_from_library;
            }
        }
        const auto& charge = results[k].at("capacitance");
        arc.rise_capacitance = -value_of(charge, "charge_rise", name) / setup.corner.vdd / capacitance_unit;
        arc.fall_capacitance = value_of(charge, "charge_fall", name) / setup.corner.vdd / capacitance_unit;
        if (arc.rise_capacitance <= 0 || arc.fall_capacitance <= 0)
            throw Error(fmt::format("{}: pin capacitance of zero or less ({:.4g} rise, {:.4g} fall)", name,
                                    arc.rise_capacitance, arc.fall_capacitance));
        arcs.push_back(arc);
    }

    // cell model
    liberty::CellModel model;
    model.name = setup.cell;
    model.area = lef_area(setup.lef, setup.cell);
    for (const auto& pin : inputs) {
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
    for (const auto& output : outputs) {
        liberty::PinModel pin_model;
        pin_model.name = output;
        pin_model.direction = "output";
        pin_model.function = kit_pin(kit_cell, output).function;
        pin_model.max_capacitance = loads.back();
        pin_model.max_transition = slews.back();
        for (const auto& pin : inputs) {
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

    statistics.wall_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return model;
}

}
