#include "ceff/validation_report.hpp"

#include <algorithm>
#include <filesystem>

#include <fmt/format.h>

#include "ceff/stage_detail.hpp"
#include "ceff/validate.hpp"

namespace workingload::ceff {

namespace fs = std::filesystem;

std::string format_table(const Validation& validation)
{
    std::size_t case_width = 4;
    std::size_t net_width = 3;
    std::size_t driver_width = 6;
    std::size_t cell_width = 11;
    std::size_t arc_width = 3;
    std::size_t state_width = 5;
    for (const auto& row : validation.rows) {
        case_width = std::max(case_width, fs::path(row.spef).stem().string().size());
        net_width = std::max(net_width, row.net.size());
        driver_width = std::max(driver_width, row.driver.size());
        cell_width = std::max(cell_width, row.driver_cell.size());
        arc_width = std::max(arc_width, row.arc.size());
        state_width = std::max(state_width, row.state.size());
    }

    std::string text = fmt::format("{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>8}  {:>8}  {:>8}  "
                                   "{:<7}  {}\n",
                                   "case", case_width, "net", net_width, "driver", driver_width, "driver cell",
                                   cell_width, "arc", arc_width, "state", state_width, "edge", "slew ps", "delay ps",
                                   "slew ps", "slowest", "sinks (pin delay ps / slew ps)");
    for (const auto& row : validation.rows) {
        std::string sinks;
        for (const auto& sink : row.sinks)
            sinks += fmt::format("{}{} {:.3f} / {:.3f}", sinks.empty() ? "" : ", ", sink.pin,
                                 sink.delay_seconds / picosecond, sink.slew_seconds / picosecond);
        if (row.operating_point_fallback)
            sinks += ", operating point by the transient fallback";
        text += fmt::format("{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>8.2f}  {:>8.3f}  {:>8.3f}  "
                            "{:<7}  {}\n",
                            fs::path(row.spef).stem().string(), case_width, row.net, net_width, row.driver,
                            driver_width, row.driver_cell, cell_width, row.arc, arc_width,
                            row.state.empty() ? "-" : row.state, state_width, row.edge,
                            row.input_slew_seconds / picosecond, row.cell_delay_seconds / picosecond,
                            row.driver_slew_seconds / picosecond, row.slowest ? "yes" : "", sinks);
    }
    for (const auto& skip : validation.skipped)
        text += fmt::format("net {} of {} skipped, {}\n", skip.net, skip.spef, skip.reason);
    text += fmt::format("{} transients run and {} from the cache, {:.1f} CPU s, {} operating {} by the transient "
                        "fallback\n",
                        validation.transients, validation.cached_transients, validation.cpu_seconds,
                        validation.operating_point_fallbacks,
                        validation.operating_point_fallbacks == 1 ? "point" : "points");
    return text;
}

nlohmann::ordered_json to_json(const Validation& validation)
{
    nlohmann::ordered_json stages = nlohmann::ordered_json::array();
    for (const auto& row : validation.rows) {
        nlohmann::ordered_json sinks = nlohmann::ordered_json::array();
        for (const auto& sink : row.sinks) {
            nlohmann::ordered_json entry;
            entry["pin"] = sink.pin;
            entry["delay_ps"] = sink.delay_seconds / picosecond;
            entry["slew_ps"] = sink.slew_seconds / picosecond;
            sinks.push_back(entry);
        }
        nlohmann::ordered_json entry;
        entry["spef"] = row.spef;
        entry["verilog"] = row.verilog;
        entry["net"] = row.net;
        entry["driver"] = row.driver;
        entry["driver_cell"] = row.driver_cell;
        entry["arc"] = row.arc;
        entry["state"] = row.state;
        entry["edge"] = row.edge;
        entry["input_slew_ps"] = row.input_slew_seconds / picosecond;
        entry["cell_delay_ps"] = row.cell_delay_seconds / picosecond;
        entry["driver_slew_ps"] = row.driver_slew_seconds / picosecond;
        entry["slowest"] = row.slowest;
        entry["operating_point_fallback"] = row.operating_point_fallback;
        entry["sinks"] = sinks;
        stages.push_back(entry);
    }
    nlohmann::ordered_json skipped = nlohmann::ordered_json::array();
    for (const auto& skip : validation.skipped)
        skipped.push_back({{"spef", skip.spef},
                           {"verilog", skip.verilog},
                           {"net", skip.net},
                           {"driver", skip.driver},
                           {"reason", skip.reason}});

    nlohmann::ordered_json document;
    document["corner"] = validation.corner;
    document["transients"] = validation.transients;
    document["cached_transients"] = validation.cached_transients;
    document["cpu_seconds"] = validation.cpu_seconds;
    document["operating_point_fallbacks"] = validation.operating_point_fallbacks;
    document["stages"] = stages;
    document["skipped"] = skipped;
    return document;
}

}
