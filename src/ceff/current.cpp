#include "ceff/current.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "ceff/lookup.hpp"
#include "error.hpp"

namespace workingload::ceff {

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

// A pin that the integration places up to this far before the smallest load's crossing or
// after the largest load's takes that load's current. A net whose C1 + C2 lies just below the
// last load index can trail that load's crossing of the late levels by a few femtoseconds.
constexpr double time_slack_seconds = reversal_seconds;

double blend(double low, double high, double share)
{
    return low + (high - low) * share;
}

// The pi model's state: charge drawn, in farads times shares of the swing, and the pin
// level less the far level.
struct PiState {
    double charge = 0;
    double difference = 0;
};

class PiLoad {
public:
    explicit PiLoad(const net::PiModel& load)
        : near_(load.c1_farads), far_(load.c2_farads), resistance_(load.rpi_ohms), total_(near_ + far_)
    {
        if (resistance_ > 0 && far_ > 0)
            time_constant_ = resistance_ * near_ * far_ / total_;
    }

    double pin(const PiState& state) const { return (state.charge + far_ * state.difference) / total_; }
    double far(const PiState& state) const { return (state.charge - near_ * state.difference) / total_; }

    // the state whose pin and far node stand at these levels
    PiState at(double pin_level, double far_level) const
    {
        return PiState{near_ * pin_level + far_ * far_level, pin_level - far_level};
    }

    // the state after `step` seconds of a current held at `current`, in farads times shares a second
    PiState advance(const PiState& state, double current, double step) const
    {
        PiState next;
        next.charge = state.charge + current * step;
        double settled = current * resistance_ * far_ / total_;
        next.difference = time_constant_ > 0
                              ? settled + (state.difference - settled) * std::exp(-step / time_constant_)
                              : settled;
        return next;
    }

private:
    double near_;
    double far_;
    double resistance_;
    double total_;
    double time_constant_ = 0;
};

}

CurrentSource::CurrentSource(EdgeWaveforms waveforms) : waveforms_(std::move(waveforms))
{
    const auto& levels = waveforms_.levels;
    const auto& loads = waveforms_.loads;
    if (!(waveforms_.swing_volts > 0))
        throw Error(fmt::format("current waveforms have a swing of {} V", waveforms_.swing_volts));
    if (loads.size() < 2 || levels.size() < 3)
        throw Error(fmt::format("current waveforms need two loads and three levels, and have {} and {}", loads.size(),
                                levels.size()));
    for (std::size_t k = 0; k < levels.size(); ++k)
        if (!(levels[k] > 0 && levels[k] < 1) || (k > 0 && !(levels[k] > levels[k - 1])))
            throw Error(fmt::format("current waveform level {} of {} does not increase within 0 to 1", k, levels[k]));

    for (std::size_t j = 0; j < loads.size(); ++j) {
        const auto& load = loads[j];
        if (!(load.load_farads > 0) || (j > 0 && !(load.load_farads > loads[j - 1].load_farads)))
            throw Error(fmt::format("current waveform load {:.4g} fF is not positive or does not increase",
                                    load.load_farads / femto));
        if (load.crossing_seconds.size() != levels.size())
            throw Error(fmt::format("load {:.4g} fF has {} crossings for {} levels", load.load_farads / femto,
                                    load.crossing_seconds.size(), levels.size()));
        for (std::size_t k = 0; k < levels.size(); ++k) {
            double time = load.crossing_seconds[k];
            if (!std::isfinite(time) || (k > 0 && !(time > load.crossing_seconds[k - 1])))
                throw Error(fmt::format("load {:.4g} fF crosses level {:.4g} at {:.6g} ps, not after the level below",
                                        load.load_farads / femto, levels[k], time / pico));
            if (j > 0 && !(time > loads[j - 1].crossing_seconds[k] - reversal_seconds))
                throw Error(fmt::format("load {:.4g} fF crosses level {:.4g} at {:.6g} ps, before the smaller load "
                                        "{:.4g} fF at {:.6g} ps",
                                        load.load_farads / femto, levels[k], time / pico,
                                        loads[j - 1].load_farads / femto, loads[j - 1].crossing_seconds[k] / pico));
        }
    }

    // current at each level from the neighbouring levels
    const std::size_t last = levels.size() - 1;
    for (const auto& load : loads) {
        const auto& times = load.crossing_seconds;
        std::vector<double> amperes(levels.size());
        for (std::size_t k = 0; k <= last; ++k) {
            std::size_t below = k == 0 ? 0 : k - 1;
            std::size_t above = k == last ? last : k + 1;
            amperes[k] = load.load_farads * waveforms_.swing_volts * (levels[above] - levels[below])
                         / (times[above] - times[below]);
        }
        amperes_.push_back(amperes);
    }
}

std::vector<CurrentSource::Sample> CurrentSource::at_level(double level) const
{
    const auto& levels = waveforms_.levels;
    if (!(level >= levels.front() && level <= levels.back()))
        throw Error(fmt::format("level {:.4g} of the swing lies outside the current waveforms' levels {:.4g} to {:.4g}",
                                level, levels.front(), levels.back()));
    std::size_t k = std::upper_bound(levels.begin(), levels.end(), level) - levels.begin();
    k = std::clamp<std::size_t>(k, 1, levels.size() - 1) - 1;
    double share = (level - levels[k]) / (levels[k + 1] - levels[k]);

    std::vector<Sample> samples;
    for (std::size_t j = 0; j < waveforms_.loads.size(); ++j) {
        const auto& times = waveforms_.loads[j].crossing_seconds;
        Sample sample{waveforms_.loads[j].load_farads, blend(times[k], times[k + 1], share),
                      blend(amperes_[j][k], amperes_[j][k + 1], share)};
        if (samples.empty() || sample.seconds > samples.back().seconds)
            samples.push_back(sample);
    }
    if (samples.size() < 2)
        throw Error(fmt::format("at level {:.4g} every load crosses at one time", level));
    return samples;
}

double CurrentSource::current(double seconds, double level, bool hold_after_largest) const
{
    auto samples = at_level(level);
    if (seconds <= samples.front().seconds) {
        if (seconds < samples.front().seconds - time_slack_seconds)
            throw Error(fmt::format("the pin crosses level {:.4g} at {:.6g} ps, before the smallest load {:.4g} fF "
                                    "at {:.6g} ps",
                                    level, seconds / pico, waveforms_.loads.front().load_farads / femto,
                                    samples.front().seconds / pico));
        return samples.front().amperes;
    }
    if (seconds >= samples.back().seconds) {
        if (seconds > samples.back().seconds + time_slack_seconds && !hold_after_largest)
            throw Error(fmt::format("the pin crosses level {:.4g} at {:.6g} ps, after the largest load {:.4g} fF "
                                    "at {:.6g} ps",
                                    level, seconds / pico, waveforms_.loads.back().load_farads / femto,
                                    samples.back().seconds / pico));
        return samples.back().amperes;
    }
    auto above = std::upper_bound(samples.begin(), samples.end(), seconds,
                                  [](double time, const Sample& sample) { return time < sample.seconds; });
    auto below = above - 1;
    return blend(below->amperes, above->amperes, (seconds - below->seconds) / (above->seconds - below->seconds));
}

double CurrentSource::lumped_time(double load_farads, double level) const
{
    const auto& loads = waveforms_.loads;
    if (!(load_farads >= loads.front().load_farads && load_farads <= loads.back().load_farads))
        throw Error(fmt::format("lumped load {:.4g} fF lies outside the current waveforms' loads {:.4g} to {:.4g} fF",
                                load_farads / femto, loads.front().load_farads / femto,
                                loads.back().load_farads / femto));
    auto samples = at_level(level);
    std::size_t j = 0;
    while (j + 2 < samples.size() && load_farads > samples[j + 1].farads)
        ++j;
    return blend(samples[j].seconds, samples[j + 1].seconds,
                 (load_farads - samples[j].farads) / (samples[j + 1].farads - samples[j].farads));
}

double CurrentSource::lumped_load(double seconds, double level) const
{
    const auto& loads = waveforms_.loads;
    auto samples = at_level(level);
    if (!(seconds >= samples.front().seconds && seconds <= samples.back().seconds))
        throw Error(fmt::format("no lumped load of {:.4g} to {:.4g} fF crosses level {:.4g} at {:.6g} ps",
                                loads.front().load_farads / femto, loads.back().load_farads / femto, level,
                                seconds / pico));
    std::size_t j = 0;
    while (j + 2 < samples.size() && seconds > samples[j + 1].seconds)
        ++j;
    return blend(samples[j].farads, samples[j + 1].farads,
                 (seconds - samples[j].seconds) / (samples[j + 1].seconds - samples[j].seconds));
}

CurrentResult current_ceff(const net::PiModel& load, const CurrentSource& source, const EdgeLevels& levels,
                           const ArcTables& tables, double input_slew_seconds, const ArcName& name)
{
    return current_ceff(load, load, source, levels, tables, input_slew_seconds, name);
}

CurrentResult current_ceff(const net::PiModel& before, const net::PiModel& after, const CurrentSource& source,
                           const EdgeLevels& levels, const ArcTables& tables, double input_slew_seconds,
                           const ArcName& name)
{
    for (const net::PiModel* model : {&before, &after}) {
        for (double value : {model->c1_farads, model->rpi_ohms, model->c2_farads})
            if (!(value >= 0) || !std::isfinite(value))
                fail(name, fmt::format("pi model C1 {} F, Rpi {} ohm, C2 {} F has a negative or unreadable element",
                                       model->c1_farads, model->rpi_ohms, model->c2_farads));
        if (!(model->c1_farads + model->c2_farads > 0))
            fail(name, "pi model has no capacitance");
    }
    const double total = before.c1_farads + before.c2_farads;

    const auto& waveforms = source.waveforms();
    const double first = waveforms.levels.front();
    const double last = waveforms.levels.back();
    const double highest = std::max(levels.delay, levels.slew_second);
    if (!(levels.slew_first < levels.slew_second && levels.slew_derate > 0 && levels.delay > 0 && levels.delay < 1))
        fail(name, fmt::format("delay level {} and slew levels {} to {} with derate {} are unusable", levels.delay,
                               levels.slew_first, levels.slew_second, levels.slew_derate));
    if (!(first < std::min(levels.delay, levels.slew_first) && highest <= last))
        fail(name, fmt::format("current waveforms span levels {:.4g} to {:.4g}, short of the delay level {:.4g} and "
                               "slew levels {:.4g} to {:.4g}",
                               first, last, levels.delay, levels.slew_first, levels.slew_second));

    const auto& loads = waveforms.loads;
    if (total < loads.front().load_farads)
        fail(name, fmt::format("C1 + C2 {:.4g} fF lies below the smallest load of the current waveforms, {:.4g} fF",
                               total / femto, loads.front().load_farads / femto));
    if (total > loads.back().load_farads)
        fail(name, fmt::format("C1 + C2 {:.4g} fF lies above the largest load of the current waveforms, {:.4g} fF",
                               total / femto, loads.back().load_farads / femto));

    TableLookup lookup(tables, input_slew_seconds, name);
    CurrentResult result;
    result.lumped_delay_seconds = lookup.delay(total, "C1 + C2");

    const PiLoad first_load(before);
    const PiLoad second_load(after);
    const bool switching = before.c1_farads != after.c1_farads || before.rpi_ohms != after.rpi_ohms
                           || before.c2_farads != after.c2_farads;
    const PiLoad* pi = &first_load;
    const double volts = waveforms.swing_volts;

    // Below the first level, the charge that each load holds at its crossing of that level is
    // drawn at a rate that is constant between the loads' crossing times. A load that crosses
    // no later than a smaller one is passed over, as the current source does.
    std::vector<const LoadResponse*> crossings;
    for (const auto& each : loads)
        if (crossings.empty() || each.crossing_seconds.front() > crossings.back()->crossing_seconds.front())
            crossings.push_back(&each);
    double time = loads.front().crossing_seconds.front();
    PiState state;
    state.charge = loads.front().load_farads * first;
    state.difference = 0;
    long steps = 0;
    bool started = false;
    for (std::size_t j = 0; j + 1 < crossings.size() && !started; ++j) {
        double begin = crossings[j]->crossing_seconds.front();
        double end = crossings[j + 1]->crossing_seconds.front();
        double rate = (crossings[j + 1]->load_farads - crossings[j]->load_farads) * first / (end - begin);
        while (time < end) {
            double step = std::min(current_step_seconds, end - time);
            PiState next = pi->advance(state, rate, step);
            if (++steps > current_step_limit)
                fail(name, fmt::format("the pin has not reached level {:.4g} after {} steps", first, current_step_limit));
            double below = pi->pin(state);
            double above = pi->pin(next);
            if (above >= first) {
                double share = (first - below) / (above - below);
                time += share * step;
                state = pi->advance(state, rate, share * step);
                started = true;
                break;
            }
            time += step;
            state = next;
        }
    }
    if (!started)
        fail(name, fmt::format("the pin has not reached level {:.4g} when the largest load {:.4g} fF does, so C1 + C2 "
                               "{:.4g} fF lies beyond the current waveforms",
                               first, loads.back().load_farads / femto, total / femto));

    // From the first level on, the current at the middle of each step. The pin can sink a
    // little below the first level while C2 draws charge from it, and takes the first level's
    // current there.
    // Times run from the input's threshold crossing, and the pin of a slow input can cross a
    // level before it, so a crossing is marked apart from its time.
    double delay_time = 0;
    bool delay_crossed = false;
    auto charge_rate = [&](double at, const PiState& now) {
        try {
            return source.current(at, std::clamp(pi->pin(now), first, last), delay_crossed) / volts;
        } catch (const Error& error) {
            fail(name, error.what());
        }
    };
    double delay_charge = 0;
    double first_time = 0;
    double second_time = 0;
    bool first_crossed = false;
    bool second_crossed = false;
    while (pi->pin(state) < highest) {
        if (++steps > current_step_limit)
            fail(name, fmt::format("the pin has not reached level {:.4g} after {} steps", highest, current_step_limit));
        double step = current_step_seconds;
        PiState middle = pi->advance(state, charge_rate(time, state), step / 2);
        double rate = charge_rate(time + step / 2, middle);
        PiState next = pi->advance(state, rate, step);

        double below = pi->pin(state);
        double above = pi->pin(next);
        auto crossing = [&](double level) {
            return below < level && above >= level ? (level - below) / (above - below) : -1.0;
        };
        if (double share = crossing(levels.delay); share >= 0 && pi == &first_load) {
            delay_time = time + share * step;
            delay_charge = state.charge + share * (next.charge - state.charge);
            delay_crossed = true;

            // the rest of the step on the second model, from the pin and far levels at the crossing
            if (switching) {
                PiState reached = first_load.advance(state, rate, share * step);
                PiState moved = second_load.at(first_load.pin(reached), first_load.far(reached));
                pi = &second_load;
                next = pi->advance(moved, rate, (1 - share) * step);
                above = pi->pin(next);
            }
        }
        if (double share = crossing(levels.slew_first); share >= 0) {
            first_time = time + share * step;
            first_crossed = true;
        }
        if (double share = crossing(levels.slew_second); share >= 0) {
            second_time = time + share * step;
            second_crossed = true;
        }
        time += step;
        state = next;
    }
    if (!delay_crossed || !first_crossed || !second_crossed)
        fail(name, "the pin passed the delay or a slew level before the integration began");

    result.steps = steps;
    result.pin_delay_seconds = delay_time;
    result.slew_seconds = (second_time - first_time) / levels.slew_derate;
    result.ceff_farads = delay_charge / levels.delay;
    result.ceff_share = result.ceff_farads / total;
    const double slack = 1e-9 * total;
    if (!(result.ceff_farads >= before.c1_farads - slack && result.ceff_farads <= total + slack))
        fail(name, fmt::format("Ceff {:.6g} fF is outside C1 {:.6g} fF to C1 + C2 {:.6g} fF", result.ceff_farads / femto,
                               before.c1_farads / femto, total / femto));
    try {
        result.matched_farads = source.lumped_load(delay_time, levels.delay);
    } catch (const Error& error) {
        fail(name, error.what());
    }
    result.delay_seconds = lookup.delay(result.ceff_farads, "Ceff");
    result.matched_delay_seconds = lookup.delay(result.matched_farads, "matched Ceff");
    return result;
}

}
