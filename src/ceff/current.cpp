#include "ceff/current.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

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

double CurrentSource::current(double seconds, double level, bool hold_after_largest, bool hold_before_smallest) const
{
    auto samples = at_level(level);
    if (seconds <= samples.front().seconds) {
        if (seconds < samples.front().seconds - time_slack_seconds && !hold_before_smallest)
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

}
