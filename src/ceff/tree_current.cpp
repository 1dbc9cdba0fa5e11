#include "ceff/tree_current.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "ceff/lookup.hpp"
#include "error.hpp"

namespace workingload::ceff {

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

// TR-BDF2 with the trapezoidal stage to gamma of the step
const double gamma_share = 2 - std::sqrt(2.0);
const double bdf_new = 1 / (gamma_share * (2 - gamma_share));
const double bdf_old = (1 - gamma_share) * (1 - gamma_share) / (gamma_share * (2 - gamma_share));
const double bdf_scale = (1 - gamma_share) / (2 - gamma_share);

double blend(double low, double high, double share)
{
    return low + (high - low) * share;
}

// the level at which a rising level crosses `level` within a step, as a share of the step, or -1
double crossing_share(double below, double above, double level)
{
    return below < level && above >= level ? (level - below) / (above - below) : -1.0;
}

}

double TreeLoad::driver_node_farads() const
{
    double farads = this->farads.empty() ? 0.0 : this->farads.front();
    for (const auto& sink : sinks)
        if (sink.node == 0)
            farads += sink.first_farads;
    return farads;
}

double TreeLoad::total_farads() const
{
    double farads = 0;
    for (double each : this->farads)
        farads += each;
    for (const auto& sink : sinks)
        farads += sink.first_farads;
    return farads;
}

TreeLoad tree_load(const net::Tree& tree, std::size_t node_limit)
{
    auto fail = [&](const std::string& message) { throw Error(fmt::format("net {}: {}", tree.net, message)); };
    if (tree.nodes.empty())
        fail("the tree has no node");

    TreeLoad load;
    load.net = tree.net;
    load.joined.assign(tree.nodes.size(), -1);
    for (std::size_t i = 0; i < tree.nodes.size(); ++i) {
        const net::Node& node = tree.nodes[i];
        if (!(node.farads >= 0) || !std::isfinite(node.farads))
            fail(fmt::format("node {} has a capacitance of {} F", node.name, node.farads));
        if (i == 0) {
            if (node.parent != -1)
                fail(fmt::format("the driver node {} has a parent", node.name));
        } else {
            if (node.parent < 0 || static_cast<std::size_t>(node.parent) >= i)
                fail(fmt::format("node {} is not listed after its parent", node.name));
            if (!(node.ohms_to_parent >= 0) || !std::isfinite(node.ohms_to_parent))
                fail(fmt::format("node {} has a resistance of {} ohm to its parent", node.name, node.ohms_to_parent));
        }

        int parent = i == 0 ? -1 : load.joined[static_cast<std::size_t>(node.parent)];
        if (i > 0 && node.ohms_to_parent == 0) {
            load.joined[i] = parent;
            load.farads[static_cast<std::size_t>(parent)] += node.farads;
            continue;
        }
        if (load.farads.size() == node_limit)
            fail(fmt::format("the tree has more than {} nodes once 0 ohm resistors are joined, the limit of the "
                             "integration",
                             node_limit));
        load.joined[i] = static_cast<int>(load.farads.size());
        load.farads.push_back(node.farads);
        load.parent.push_back(parent);
        load.ohms.push_back(i == 0 ? 0.0 : node.ohms_to_parent);
    }
    return load;
}

void add_sink(TreeLoad& load, const std::string& name, int tree_node, double first_farads, double second_farads)
{
    if (tree_node < 0 || static_cast<std::size_t>(tree_node) >= load.joined.size())
        throw Error(fmt::format("net {}: sink {} is at node {}, outside the tree", load.net, name, tree_node));
    for (double farads : {first_farads, second_farads})
        if (!(farads >= 0) || !std::isfinite(farads))
            throw Error(fmt::format("net {}: sink {} has a capacitance of {} F", load.net, name, farads));
    load.sinks.push_back({name, load.joined[static_cast<std::size_t>(tree_node)], first_farads, second_farads});
}

TreeNetwork::TreeNetwork(const TreeLoad& load)
    : farads_(load.farads), parent_(load.parent), siemens_(load.ohms.size(), 0.0)
{
    if (farads_.empty() || parent_.size() != farads_.size() || load.ohms.size() != farads_.size())
        throw Error(fmt::format("net {}: the tree's nodes, parents and resistances do not match", load.net));
    for (std::size_t i = 1; i < farads_.size(); ++i) {
        if (!(load.ohms[i] > 0))
            throw Error(fmt::format("net {}: node {} has {} ohm to its parent, which tree_load joins", load.net, i,
                                    load.ohms[i]));
        siemens_[i] = 1 / load.ohms[i];
    }
    for (const auto& sink : load.sinks)
        farads_[static_cast<std::size_t>(sink.node)] += sink.first_farads;
    double total = 0;
    for (double farads : farads_)
        total += farads;
    if (!(total > 0))
        throw Error(fmt::format("net {}: the tree and its sinks hold no capacitance", load.net));
    levels_.assign(farads_.size(), 0.0);
    start_.assign(farads_.size(), 0.0);
    work_.assign(farads_.size(), 0.0);
}

void TreeNetwork::settle_at(double level)
{
    std::fill(levels_.begin(), levels_.end(), level);
    delivered_ = 0;
    for (double farads : farads_)
        delivered_ += farads * level;
}

void TreeNetwork::set_farads(std::size_t node, double farads)
{
    farads_[node] = farads;
    factors_.clear();
}

// Eliminates (C + scale G) leaves first into their parents. A step cut at a crossing brings a
// scale of its own, so the factors are kept in a few slots taken in turn.
const TreeNetwork::Factor& TreeNetwork::factor(double scale)
{
    for (const auto& each : factors_)
        if (each.scale == scale)
            return each;

    constexpr std::size_t slots = 6;
    if (factors_.size() < slots)
        factors_.emplace_back();
    Factor& made = factors_[next_factor_ % factors_.size()];
    next_factor_ = (next_factor_ + 1) % slots;

    const std::size_t count = farads_.size();
    made.scale = scale;
    made.inverse.assign(farads_.begin(), farads_.end());
    made.ratio.assign(count, 0.0);
    std::vector<double>& diagonal = made.inverse;
    for (std::size_t i = 1; i < count; ++i) {
        diagonal[i] += scale * siemens_[i];
        diagonal[static_cast<std::size_t>(parent_[i])] += scale * siemens_[i];
    }
    for (std::size_t i = count; i-- > 1;) {
        const double coupling = scale * siemens_[i];
        made.ratio[i] = coupling / diagonal[i];
        diagonal[static_cast<std::size_t>(parent_[i])] -= coupling * made.ratio[i];
    }
    for (double& value : diagonal)
        value = 1 / value;
    return made;
}

// Solves (C + scale G) x = right in place, leaves first into their parents, then from the
// driver out.
void TreeNetwork::solve(double scale, std::vector<double>& right)
{
    const Factor& made = factor(scale);
    const std::size_t count = farads_.size();
    for (std::size_t i = count; i-- > 1;)
        right[static_cast<std::size_t>(parent_[i])] += made.ratio[i] * right[i];
    right[0] *= made.inverse[0];
    for (std::size_t i = 1; i < count; ++i)
        right[i] = right[i] * made.inverse[i] + made.ratio[i] * right[static_cast<std::size_t>(parent_[i])];
}

void TreeNetwork::step(double current, double seconds)
{
    const std::size_t count = farads_.size();
    std::copy(levels_.begin(), levels_.end(), start_.begin());
    const std::vector<double>& start = start_;

    // trapezoidal stage: (C + g h/2 G) x = (C - g h/2 G) v + g h b
    const double half = gamma_share * seconds / 2;
    for (std::size_t i = 0; i < count; ++i)
        work_[i] = farads_[i] * start[i];
    for (std::size_t i = 1; i < count; ++i) {
        const auto up = static_cast<std::size_t>(parent_[i]);
        const double flow = half * siemens_[i] * (start[i] - start[up]);
        work_[i] -= flow;
        work_[up] += flow;
    }
    work_[0] += gamma_share * seconds * current;
    solve(half, work_);

    // BDF2 stage: (C + d h G) v' = C (a x - c v) + d h b
    for (std::size_t i = 0; i < count; ++i)
        levels_[i] = farads_[i] * (bdf_new * work_[i] - bdf_old * start[i]);
    levels_[0] += bdf_scale * seconds * current;
    solve(bdf_scale * seconds, levels_);

    delivered_ += current * seconds;
}

void TreeNetwork::save(State& state) const
{
    state.levels.assign(levels_.begin(), levels_.end());
    state.delivered = delivered_;
}

void TreeNetwork::restore(const State& state)
{
    std::copy(state.levels.begin(), state.levels.end(), levels_.begin());
    delivered_ = state.delivered;
}

TreeResult tree_ceff(const TreeLoad& load, const CurrentSource& source, const EdgeLevels& levels,
                     const ArcTables& tables, double input_slew_seconds, const ArcName& name)
{
    TreeNetwork network = [&] {
        try {
            return TreeNetwork(load);
        } catch (const Error& error) {
            fail(name, error.what());
        }
    }();
    TreeResult result;
    result.nodes = network.nodes();
    result.driver_node_farads = load.driver_node_farads();
    result.total_farads = load.total_farads();
    const double total = result.total_farads;

    const auto& waveforms = source.waveforms();
    const double first = waveforms.levels.front();
    const double last = waveforms.levels.back();
    if (!(levels.slew_first < levels.slew_second && levels.slew_derate > 0 && levels.delay > 0 && levels.delay < 1))
        fail(name, fmt::format("delay level {} and slew levels {} to {} with derate {} are unusable", levels.delay,
                               levels.slew_first, levels.slew_second, levels.slew_derate));
    if (!(first < std::min(levels.delay, levels.slew_first) && std::max(levels.delay, levels.slew_second) <= last))
        fail(name, fmt::format("current waveforms span levels {:.4g} to {:.4g}, short of the delay level {:.4g} and "
                               "slew levels {:.4g} to {:.4g}",
                               first, last, levels.delay, levels.slew_first, levels.slew_second));

    const auto& loads = waveforms.loads;
    if (total < loads.front().load_farads)
        fail(name, fmt::format("the tree's {:.4g} fF lies below the smallest load of the current waveforms, {:.4g} fF",
                               total / femto, loads.front().load_farads / femto));
    if (total > loads.back().load_farads)
        fail(name, fmt::format("the tree's {:.4g} fF lies above the largest load of the current waveforms, {:.4g} fF",
                               total / femto, loads.back().load_farads / femto));

    TableLookup lookup(tables, input_slew_seconds, name, true);
    const double volts = waveforms.swing_volts;
    long steps = 0;
    auto count_step = [&](double level) {
        if (++steps > current_step_limit)
            fail(name, fmt::format("the pin or a sink has not reached level {:.4g} after {} steps", level,
                                   current_step_limit));
    };

    // Below the first level, the charge that each load holds at its crossing of that level is
    // drawn at a rate that is constant between the loads' crossing times. A load that crosses
    // no later than a smaller one is passed over, as the current source does.
    std::vector<const LoadResponse*> crossings;
    for (const auto& each : loads)
        if (crossings.empty() || each.crossing_seconds.front() > crossings.back()->crossing_seconds.front())
            crossings.push_back(&each);
    double time = loads.front().crossing_seconds.front();
    TreeNetwork::State before;
    TreeNetwork::State middle;
    network.settle_at(loads.front().load_farads * first / total);
    bool started = network.level(0) >= first;
    for (std::size_t j = 0; j + 1 < crossings.size() && !started; ++j) {
        const double end = crossings[j + 1]->crossing_seconds.front();
        const double rate = (crossings[j + 1]->load_farads - crossings[j]->load_farads) * first
                            / (end - crossings[j]->crossing_seconds.front());
        while (time < end) {
            count_step(first);
            const double step = std::min(current_step_seconds, end - time);
            const double below = network.level(0);
            network.save(before);
            network.step(rate, step);
            if (network.level(0) >= first) {
                const double share = (first - below) / (network.level(0) - below);
                network.restore(before);
                network.step(rate, share * step);
                time += share * step;
                started = true;
                break;
            }
            time += step;
        }
    }
    if (!started)
        fail(name, fmt::format("the pin has not reached level {:.4g} when the largest load {:.4g} fF does, so the "
                               "tree's {:.4g} fF lies beyond the current waveforms",
                               first, loads.back().load_farads / femto, total / femto));

    // From the first level on, the current at the middle of each step. The pin can sink a
    // little below the first level while the tree draws charge from it, and takes the first
    // level's current there. A driver node lighter than the smallest load lets the pin run
    // ahead of that load's crossings, and it takes that load's current at its level there,
    // because the smallest load lies far below the cell's own output capacitance and a lighter
    // one hardly moves the driver's current. Times run from the input's threshold crossing,
    // and the pin of a slow input can cross a level before it, so a crossing is marked apart
    // from its time.
    bool delay_crossed = false;
    auto charge_rate = [&](double at, double pin) {
        try {
            if (pin > last)
                return source.current(at, last, true, true) / volts * std::max(0.0, (1 - pin) / (1 - last));
            return source.current(at, std::max(pin, first), delay_crossed, true) / volts;
        } catch (const Error& error) {
            fail(name, error.what());
        }
    };
    auto advance = [&](double at, double step) {
        const double pin = network.level(0);
        network.save(middle);
        network.step(charge_rate(at, pin), step / 2);
        const double halfway = network.level(0);
        network.restore(middle);
        network.step(charge_rate(at + step / 2, halfway), step);
    };

    // the watched nodes, the pin first, then each sink
    struct Watch {
        std::size_t node = 0;
        double delay_time = 0;
        double first_time = 0;
        double second_time = 0;
        bool delay_crossed = false;
        bool first_crossed = false;
        bool second_crossed = false;
        int sink = -1;
    };
    std::vector<Watch> watches{Watch{}};
    for (std::size_t k = 0; k < load.sinks.size(); ++k) {
        Watch watch;
        watch.node = static_cast<std::size_t>(load.sinks[k].node);
        watch.sink = static_cast<int>(k);
        watches.push_back(watch);
    }
    auto done = [&] {
        for (const auto& watch : watches)
            if (!watch.delay_crossed || !watch.first_crossed || !watch.second_crossed)
                return false;
        return true;
    };

    const double highest = std::max(levels.delay, levels.slew_second);
    double delay_charge = 0;
    while (!done()) {
        count_step(highest);
        double step = current_step_seconds;
        network.save(before);
        const double delivered_before = network.delivered();
        advance(time, step);

        // cut the step at the first sink that crosses the delay level in it, and switch that sink
        double earliest = 2;
        int switching = -1;
        for (std::size_t w = 1; w < watches.size(); ++w) {
            if (watches[w].delay_crossed)
                continue;
            double share =
                crossing_share(before.levels[watches[w].node], network.level(watches[w].node), levels.delay);
            if (share >= 0 && share < earliest) {
                earliest = share;
                switching = static_cast<int>(w);
            }
        }
        if (switching >= 0 && earliest < 1) {
            step *= earliest;
            network.restore(before);
            advance(time, step);
        }

        for (auto& watch : watches) {
            const double below = before.levels[watch.node];
            const double above = network.level(watch.node);
            if (double share = crossing_share(below, above, levels.delay); share >= 0 && !watch.delay_crossed) {
                watch.delay_time = time + share * step;
                watch.delay_crossed = true;
                if (watch.sink < 0) {
                    delay_charge = blend(delivered_before, network.delivered(), share);
                    delay_crossed = true;
                }
            }
            if (double share = crossing_share(below, above, levels.slew_first); share >= 0 && !watch.first_crossed) {
                watch.first_time = time + share * step;
                watch.first_crossed = true;
            }
            if (double share = crossing_share(below, above, levels.slew_second); share >= 0 && !watch.second_crossed) {
                watch.second_time = time + share * step;
                watch.second_crossed = true;
            }
        }
        if (switching >= 0) {
            Watch& watch = watches[static_cast<std::size_t>(switching)];
            if (!watch.delay_crossed) {
                watch.delay_time = time + step;
                watch.delay_crossed = true;
            }
            const TreeSink& sink = load.sinks[static_cast<std::size_t>(watch.sink)];
            network.set_farads(watch.node, network.farads(watch.node) - sink.first_farads + sink.second_farads);
        }
        time += step;
    }

    const Watch& pin = watches.front();
    result.steps = steps;
    result.pin_delay_seconds = pin.delay_time;
    result.slew_seconds = (pin.second_time - pin.first_time) / levels.slew_derate;
    for (std::size_t w = 1; w < watches.size(); ++w)
        result.sinks.push_back({load.sinks[static_cast<std::size_t>(watches[w].sink)].name, watches[w].delay_time,
                                (watches[w].second_time - watches[w].first_time) / levels.slew_derate});

    result.ceff_farads = delay_charge / levels.delay;
    result.ceff_share = result.ceff_farads / total;
    const double slack = 1e-6 * total;
    if (!(result.ceff_farads >= result.driver_node_farads - slack && result.ceff_farads <= total + slack))
        fail(name, fmt::format("Ceff {:.6g} fF is outside the driver node's {:.6g} fF to the tree's {:.6g} fF",
                               result.ceff_farads / femto, result.driver_node_farads / femto, total / femto));
    try {
        result.matched_farads = source.lumped_load(pin.delay_time, levels.delay);
    } catch (const Error& error) {
        fail(name, error.what());
    }
    result.extrapolated = lookup.below_index(result.ceff_farads);
    result.delay_seconds = lookup.delay(result.ceff_farads, "Ceff");
    result.matched_delay_seconds = lookup.delay(result.matched_farads, "matched Ceff");
    return result;
}

}
