#include "ceff/dcalc.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "ceff/dcalc_work.hpp"

namespace workingload::ceff {

using namespace dcalc;

namespace {

// ln 9, the 10 to 90 % time of a single pole over its time constant
const double ln_nine = std::log(9.0);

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

std::string unfit_reason(const Error& error, double slew)
{
    return fmt::format("at {:g} ps: {}", slew / pico, error.what());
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

    StageSet stages;
    stages.units.farads_per_capacitance_unit = library.farads_per_capacitance_unit();
    set_up_stages(stages, cases, library, held_out_clearance);
    const double seconds_per_time_unit = stages.units.seconds_per_time_unit;
    const double farads_per_capacitance_unit = stages.units.farads_per_capacitance_unit;
    std::vector<Work>& works = stages.works;

    // receiver tables by cell and pin
    std::map<std::pair<std::string, std::string>, liberty::ReceiverTables> receivers;
    auto receiver_tables = [&](const net::Receiver& receiver) -> const liberty::ReceiverTables& {
        auto key = std::make_pair(receiver.cell, receiver.pin);
        auto found = receivers.find(key);
        if (found == receivers.end())
            found = receivers.emplace(key, library.receiver_capacitance(receiver.cell, receiver.pin)).first;
        return found->second;
    };

    // the slowest side state at the input slew and a load, the first on a tie
    auto slowest_at = [&](const Work& work, double load, const char* load_name) {
        std::size_t slowest = 0;
        double largest = 0;
        for (std::size_t k = 0; k < work.tables.size(); ++k) {
            TableLookup lookup(work.tables[k], work.stage.input_slew_seconds, work.names[k]);
            double delay = lookup.delay(load, load_name);
            if (k == 0 || delay > largest) {
                largest = delay;
                slowest = k;
            }
        }
        return slowest;
    };

    // the pi models before and after the delay threshold with each receiver at its slew
    auto load_receivers = [&](Work& work, const std::vector<double>& slews) {
        const net::LoadedNet& net = *work.net;
        StageResult& stage = work.stage;
        std::vector<double> first(net.tree.nodes.size(), 0.0);
        std::vector<double> second(net.tree.nodes.size(), 0.0);
        stage.sinks.clear();
        for (std::size_t k = 0; k < net.receivers.size(); ++k) {
            const net::Receiver& receiver = net.receivers[k];
            auto message = [&](const Error& error) {
                return fmt::format("net {}, arc {}, {} edge: sink {} of cell {} at a slew of {:g} ps: {}", stage.net,
                                   stage.arc, stage.edge, receiver.sink, receiver.cell, slews[k] / pico, error.what());
            };
            liberty::ReceiverLoad load;
            try {
                load = liberty::receiver_load(receiver_tables(receiver), stage.edge, slews[k]);
            } catch (const liberty::NoReceiverCapacitance& error) {
                throw UnfitReceiver(message(error));
            } catch (const liberty::OutsideReceiverIndex& error) {
                throw UnfitReceiver(message(error));
            } catch (const Error& error) {
                throw Error(message(error));
            }
            first[static_cast<std::size_t>(receiver.node)] += load.first_farads;
            second[static_cast<std::size_t>(receiver.node)] += load.second_farads;
            stage.sinks.push_back({receiver.sink, receiver.cell, slews[k], load.first_farads, load.second_farads});
        }
        stage.before = net::pi_model(net::admittance_moments(net.tree, first));
        stage.after = net::pi_model(net::admittance_moments(net.tree, second));
    };

    // the current data that the stage's state needs, one request an index point around the slew
    auto current_requests = [&](const Work& work) {
        const ArcTables& tables = work.tables[work.slowest];
        const ArcName& name = work.names[work.slowest];
        std::vector<CurrentRequest> requests;
        for (double point : index_points(tables.delay.index_1, work.stage.input_slew_seconds / seconds_per_time_unit)) {
            const double point_seconds = point * seconds_per_time_unit;
            TableLookup at_point(tables, point_seconds, name);
            const double largest = tables.delay.index_2.back() * farads_per_capacitance_unit;
            CurrentRequest request;
            request.cell = work.stage.driver_cell;
            request.pin = work.arc->related_pin;
            request.output = work.arc->output_pin;
            request.state = work.stage.state;
            request.input_slew_seconds = point_seconds;
            request.largest_load_farads = largest;
            request.settle_seconds =
                at_point.delay(largest, "the last load index") + at_point.slew(largest, "the last load index");
            request.first_load_farads = tables.delay.index_2.front() * farads_per_capacitance_unit;
            request.first_settle_seconds = at_point.delay(request.first_load_farads, "the first load index")
                                           + at_point.slew(request.first_load_farads, "the first load index");
            requests.push_back(request);
        }
        return requests;
    };

    // one pass of the ramp model and of the current model's requests at these sink slews
    auto run_pass = [&](Work& work, const std::vector<double>& sink_slews) {
        StageResult& stage = work.stage;
        load_receivers(work, sink_slews);
        work.slowest = slowest_at(work, stage.before.c1_farads + stage.before.c2_farads,
                                  "C1 + C2 before the delay threshold");
        stage.state = work.arc->states[work.slowest].when;
        const ArcTables& tables = work.tables[work.slowest];
        const ArcName& name = work.names[work.slowest];
        stage.ramp.reset();
        stage.current.reset();
        if (run_ramp) {
            stage.ramp = ramp_ceff(stage.before, tables, stage.input_slew_seconds, name);
            stage.ramp->lumped_delay_seconds = TableLookup(tables, stage.input_slew_seconds, name)
                                                   .delay(stage.whole_swing.c1_farads + stage.whole_swing.c2_farads,
                                                          "C1 + C2");
        }
        work.requests.clear();
        if (run_current)
            work.requests = current_requests(work);
    };

    // runs a step of a stage, and lists the stage as skipped where a load or slew is unfit and that is asked for
    auto attempt = [&](Work& work, auto step) {
        try {
            step();
        } catch (const OutsideLoadIndex& error) {
            if (!skip_unfit)
                throw;
            work.skipped = unfit_reason(error, work.stage.input_slew_seconds);
        } catch (const UnfitReceiver& error) {
            if (!skip_unfit)
                throw;
            work.skipped = unfit_reason(error, work.stage.input_slew_seconds);
        }
    };

    std::map<CurrentRequest, CurrentData> data;
    auto take_data = [&](const std::vector<CurrentRequest>& requests) {
        CurrentRun run = current_data(requests);
        for (auto& [request, each] : run.data)
            data.insert_or_assign(request, std::move(each));
        auto add = [](CurrentCost& sum, const CurrentCost& cost) {
            sum.decks += cost.decks;
            sum.transients += cost.transients;
            sum.cached_transients += cost.cached_transients;
            sum.cpu_seconds += cost.cpu_seconds;
        };
        add(calculation.current_cost, run.cost);
        for (const auto& [cell, cost] : run.cells)
            add(calculation.current_cells[cell], cost);
    };

    // the current model of a stage at its one or two index points
    auto run_current_model = [&](Work& work) {
        StageResult& stage = work.stage;
        const bool rise = stage.edge == "rise";
        const ArcTables& tables = work.tables[work.slowest];
        const ArcName& name = work.names[work.slowest];

        if (work.requests.empty())
            fail(name, fmt::format("no slew index point around the input slew of {:g} ps",
                                   stage.input_slew_seconds / pico));
        std::vector<CurrentResult> results;
        CurrentStage current;
        current.state = stage.state;
        for (const auto& request : work.requests) {
            auto found = data.find(request);
            if (found == data.end())
                fail(name, fmt::format("no current data of {} at {:g} ps", request.cell,
                                       request.input_slew_seconds / pico));
            const CurrentData& each = found->second;
            CurrentSource source = [&] {
                try {
                    return CurrentSource(rise ? each.rise : each.fall);
                } catch (const Error& error) {
                    fail(name, error.what());
                }
            }();
            results.push_back(current_ceff(stage.before, stage.after, source,
                                           rise ? each.rise_levels : each.fall_levels, tables,
                                           request.input_slew_seconds, name));
            current.index_slews_seconds.push_back(request.input_slew_seconds);
        }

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
        TableLookup lookup(tables, stage.input_slew_seconds, name);
        result.ceff_share = result.ceff_farads / (stage.before.c1_farads + stage.before.c2_farads);
        result.delay_seconds = lookup.delay(result.ceff_farads, "Ceff");
        result.matched_delay_seconds = lookup.delay(result.matched_farads, "matched Ceff");
        const double whole = stage.whole_swing.c1_farads + stage.whole_swing.c2_farads;
        result.lumped_delay_seconds = lookup.delay(whole, "C1 + C2");
        current.result = result;
        stage.current = current;
    };

    // the current model of every stage that still fits, once its data are there
    auto run_current_models = [&](const std::vector<CurrentRequest>& requests) {
        if (!run_current)
            return;
        if (!requests.empty())
            take_data(requests);
        for (auto& work : works)
            if (!work.skipped)
                attempt(work, [&] { run_current_model(work); });
    };

    // first pass: every sink at the slowest state's table slew at the whole-swing C1 + C2
    std::vector<CurrentRequest> requests;
    for (auto& work : works) {
        attempt(work, [&] {
            StageResult& stage = work.stage;
            const double whole = stage.whole_swing.c1_farads + stage.whole_swing.c2_farads;
            const std::size_t state = slowest_at(work, whole, "C1 + C2");
            stage.first_pass.sink_slew_seconds =
                TableLookup(work.tables[state], stage.input_slew_seconds, work.names[state]).slew(whole, "C1 + C2");
            run_pass(work, std::vector<double>(work.net->receivers.size(), stage.first_pass.sink_slew_seconds));
        });
        if (!work.skipped)
            requests.insert(requests.end(), work.requests.begin(), work.requests.end());
    }
    run_current_models(requests);

    // second pass: each sink at its own slew from the first pass's pin slew and its Elmore delay
    requests.clear();
    std::set<CurrentRequest> asked;
    for (const auto& [request, each] : data)
        asked.insert(request);
    for (auto& work : works) {
        if (work.skipped)
            continue;
        StageResult& stage = work.stage;
        FirstPass& first = stage.first_pass;
        first.state = stage.state;
        if (stage.ramp)
            first.ramp = PassFigures{stage.ramp->delay_seconds, stage.ramp->slew_seconds};
        if (stage.current)
            first.current = PassFigures{stage.current->result.delay_seconds, stage.current->result.slew_seconds};
        const double pin_slew = stage.current ? stage.current->result.slew_seconds : stage.ramp->slew_seconds;

        const net::LoadedNet& net = *work.net;
        const auto elmore = net::elmore_seconds(net.tree, stage.edge == "rise" ? net.rise_farads : net.fall_farads);
        std::vector<double> sink_slews;
        for (const auto& receiver : net.receivers)
            sink_slews.push_back(std::hypot(pin_slew, ln_nine * elmore[static_cast<std::size_t>(receiver.node)]));
        attempt(work, [&] { run_pass(work, sink_slews); });
        if (work.skipped)
            continue;
        for (const auto& request : work.requests)
            if (asked.insert(request).second)
                requests.push_back(request);
    }
    run_current_models(requests);

    calculation.pin_slews = pin_slews(works, library, stages.units);

    for (auto& entry : stages.order) {
        if (auto* port = std::get_if<SkippedNet>(&entry)) {
            calculation.skipped.push_back(*port);
            continue;
        }
        Work& work = works[std::get<std::size_t>(entry)];
        StageResult& stage = work.stage;
        if (work.skipped)
            calculation.skipped.push_back(
                {stage.spef, stage.net, stage.driver, *work.skipped, stage.arc, stage.edge, stage.input_slew_seconds});
        else
            calculation.stages.push_back(std::move(stage));
    }
    return calculation;
}

}
