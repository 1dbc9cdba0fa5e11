#include "ceff/dcalc_work.hpp"

#include <cmath>
#include <set>

#include <fmt/format.h>

namespace workingload::ceff::dcalc {

namespace {

// ln 9, the 10 to 90 % time of a single pole over its time constant
const double ln_nine = std::log(9.0);

std::string unfit_reason(const Error& error, double slew)
{
    return fmt::format("at {:g} ps: {}", slew / pico, error.what());
}

// the receiver tables of a cell's pin, each read once
const liberty::ReceiverTables& receiver_tables(Passes& passes, const net::Receiver& receiver)
{
    auto key = std::make_pair(receiver.cell, receiver.pin);
    auto found = passes.receivers.find(key);
    if (found == passes.receivers.end())
        found = passes.receivers.emplace(key, passes.library.receiver_capacitance(receiver.cell, receiver.pin)).first;
    return found->second;
}

// the slowest side state at the input slew and a load, the first on a tie
std::size_t slowest_at(const Work& work, double load, const char* load_name)
{
    std::size_t slowest = 0;
    double largest = 0;
    for (std::size_t k = 0; k < work.tables.size(); ++k) {
        TableLookup lookup(work.tables[k], work.stage.input_slew_seconds, work.names[k], true);
        double delay = lookup.delay(load, load_name);
        if (k == 0 || delay > largest) {
            largest = delay;
            slowest = k;
        }
    }
    return slowest;
}

// the tree and the pi models before and after the delay threshold with each receiver at its slew
void load_receivers(Passes& passes, Work& work, const std::vector<double>& slews)
{
    const net::LoadedNet& net = *work.net;
    StageResult& stage = work.stage;
    std::vector<double> first(net.tree.nodes.size(), 0.0);
    std::vector<double> second(net.tree.nodes.size(), 0.0);
    TreeLoad tree = tree_load(net.tree);
    stage.sinks.clear();
    for (std::size_t k = 0; k < net.receivers.size(); ++k) {
        const net::Receiver& receiver = net.receivers[k];
        auto message = [&](const Error& error) {
            return fmt::format("net {}, arc {}, {} edge: sink {} of cell {} at a slew of {:g} ps: {}", stage.net,
                               stage.arc, stage.edge, receiver.sink, receiver.cell, slews[k] / pico, error.what());
        };
        liberty::ReceiverLoad load;
        try {
            if (passes.whole_swing_receivers) {
                liberty::PinCapacitance pin = passes.library.pin_capacitance(receiver.cell, receiver.pin);
                load.first_farads = load.second_farads = stage.edge == "rise" ? pin.rise_farads : pin.fall_farads;
            } else {
                load = liberty::receiver_load(receiver_tables(passes, receiver), stage.edge, slews[k]);
            }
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
        add_sink(tree, receiver.sink, receiver.node, load.first_farads, load.second_farads);
    }

    // output ports after the receivers, without capacitance, for their slews
    for (const auto& sink : net.tree.sinks)
        if (sink.port)
            add_sink(tree, sink.name, sink.node, 0, 0);
    work.tree = std::move(tree);
    stage.before = net::pi_model(net::admittance_moments(net.tree, first));
    stage.after = net::pi_model(net::admittance_moments(net.tree, second));
}

// one pass of the ramp model and of the current model's requests at these sink slews
void run_pass(Passes& passes, Work& work, const std::vector<double>& sink_slews)
{
    StageResult& stage = work.stage;
    load_receivers(passes, work, sink_slews);
    work.slowest =
        slowest_at(work, stage.before.c1_farads + stage.before.c2_farads, "C1 + C2 before the delay threshold");
    stage.state = work.arc->states[work.slowest].when;
    stage.ramp.reset();
    stage.current.reset();
    if (passes.run_ramp)
        run_ramp(work);
    work.requests.clear();
    if (passes.run_current)
        work.requests = current_requests(work, passes.units);
}

// runs a step of a stage, and lists the stage as skipped where a load or slew is unfit and that is asked for
template <typename Step>
void attempt(const Passes& passes, Work& work, Step step)
{
    try {
        step();
    } catch (const OutsideLoadIndex& error) {
        if (!passes.skip_unfit)
            throw;
        work.skipped = unfit_reason(error, work.stage.input_slew_seconds);
    } catch (const UnfitReceiver& error) {
        if (!passes.skip_unfit)
            throw;
        work.skipped = unfit_reason(error, work.stage.input_slew_seconds);
    } catch (const Error& error) {
        throw Error(fmt::format("{} at {:g} ps: {}", work.stage.spef, work.stage.input_slew_seconds / pico,
                                error.what()));
    }
}

void take_data(Passes& passes, const std::vector<CurrentRequest>& requests)
{
    CurrentRun run = passes.current_data(requests);
    for (auto& [request, each] : run.data)
        passes.data.insert_or_assign(request, std::move(each));
    auto add = [](CurrentCost& sum, const CurrentCost& cost) {
        sum.decks += cost.decks;
        sum.transients += cost.transients;
        sum.cached_transients += cost.cached_transients;
        sum.cpu_seconds += cost.cpu_seconds;
    };
    add(passes.calculation.current_cost, run.cost);
    for (const auto& [cell, cost] : run.cells)
        add(passes.calculation.current_cells[cell], cost);
}

// the current model of every stage that still fits, once its data are there
void run_current_models(Passes& passes, std::vector<Work>& works, const std::vector<CurrentRequest>& requests)
{
    if (!passes.run_current)
        return;
    if (!requests.empty())
        take_data(passes, requests);
    for (auto& work : works)
        if (!work.skipped)
            attempt(passes, work, [&] { run_current(work, passes.data, passes.calculation.tree_cost); });
}

}

void run_passes(Passes& passes, std::vector<Work>& works)
{
    // first pass: every sink at the slowest state's table slew at the whole-swing C1 + C2
    std::vector<CurrentRequest> requests;
    for (auto& work : works) {
        attempt(passes, work, [&] {
            StageResult& stage = work.stage;
            const double whole = stage.whole_swing.c1_farads + stage.whole_swing.c2_farads;
            const std::size_t state = slowest_at(work, whole, "C1 + C2");
            stage.first_pass.sink_slew_seconds =
                TableLookup(work.tables[state], stage.input_slew_seconds, work.names[state], true)
                    .slew(whole, "C1 + C2");
            run_pass(passes, work,
                     std::vector<double>(work.net->receivers.size(), stage.first_pass.sink_slew_seconds));
        });
        if (!work.skipped)
            requests.insert(requests.end(), work.requests.begin(), work.requests.end());
    }
    run_current_models(passes, works, requests);

    // second pass: each sink at its slew from the first pass's tree, or else by the Elmore rule
    requests.clear();
    std::set<CurrentRequest> asked;
    for (const auto& [request, each] : passes.data)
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
        const net::LoadedNet& net = *work.net;
        std::vector<double> sink_slews;
        if (stage.current) {
            for (std::size_t k = 0; k < net.receivers.size(); ++k)
                sink_slews.push_back(stage.current->result.sinks.at(k).slew_seconds);
        } else {
            const auto elmore =
                net::elmore_seconds(net.tree, stage.edge == "rise" ? net.rise_farads : net.fall_farads);
            for (const auto& receiver : net.receivers)
                sink_slews.push_back(
                    std::hypot(stage.ramp->slew_seconds, ln_nine * elmore[static_cast<std::size_t>(receiver.node)]));
        }
        attempt(passes, work, [&] { run_pass(passes, work, sink_slews); });
        if (work.skipped)
            continue;
        for (const auto& request : work.requests)
            if (asked.insert(request).second)
                requests.push_back(request);
    }
    run_current_models(passes, works, requests);
}

}
