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
    bool reduction = false;
    for (const auto& row : validation.rows) {
        reduction = reduction || row.fixed_tree || row.pi;
        case_width = std::max(case_width, fs::path(row.spef).stem().string().size());
        net_width = std::max(net_width, row.net.size());
        driver_width = std::max(driver_width, row.driver.size());
        cell_width = std::max(cell_width, row.driver_cell.size());
        arc_width = std::max(arc_width, row.arc.size());
        state_width = std::max(state_width, row.state.size());
    }

    std::string text = fmt::format("{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>8}  {:>8}  {:>8}  ",
                                   "case", case_width, "net", net_width, "driver", driver_width, "driver cell",
                                   cell_width, "arc", arc_width, "state", state_width, "edge", "slew ps", "delay ps",
                                   "slew ps");
    if (reduction)
        text += fmt::format("{:>10}  {:>9}  {:>7}  {:>8}  {:>8}  ", "tree delay", "tree slew", "Ceff fF", "pi delay",
                            "pi slew");
    text += fmt::format("{:<7}  {}\n", "slowest",
                        reduction ? "sinks (pin delay ps / slew ps, on the fixed tree in parentheses)"
                                  : "sinks (pin delay ps / slew ps)");
    for (const auto& row : validation.rows) {
        std::string sinks;
        for (std::size_t k = 0; k < row.sinks.size(); ++k) {
            const auto& sink = row.sinks[k];
            sinks += fmt::format("{}{} {:.3f} / {:.3f}", sinks.empty() ? "" : ", ", sink.pin,
                                 sink.delay_seconds / picosecond, sink.slew_seconds / picosecond);
            if (row.fixed_tree && k < row.fixed_tree->sinks.size())
                sinks += fmt::format(" ({:.3f} / {:.3f})", row.fixed_tree->sinks[k].delay_seconds / picosecond,
                                     row.fixed_tree->sinks[k].slew_seconds / picosecond);
        }
        if (row.operating_point_fallback)
            sinks += ", operating point by the transient fallback";
        text += fmt::format("{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>8.2f}  {:>8.3f}  {:>8.3f}  ",
                            fs::path(row.spef).stem().string(), case_width, row.net, net_width, row.driver,
                            driver_width, row.driver_cell, cell_width, row.arc, arc_width,
                            row.state.empty() ? "-" : row.state, state_width, row.edge,
                            row.input_slew_seconds / picosecond, row.cell_delay_seconds / picosecond,
                            row.driver_slew_seconds / picosecond);
        if (reduction) {
            auto column = [](bool present, double value, int width) {
                return present ? fmt::format("{:>{}.3f}  ", value, width) : fmt::format("{:>{}}  ", "-", width);
            };
            const auto& tree = row.fixed_tree;
            const auto& pi = row.pi;
            text += column(tree.has_value(), tree ? tree->cell_delay_seconds / picosecond : 0, 10);
            text += column(tree.has_value(), tree ? tree->driver_slew_seconds / picosecond : 0, 9);
            text += column(tree.has_value(), tree ? tree->ceff_farads / femtofarad : 0, 7);
            text += column(pi.has_value(), pi ? pi->cell_delay_seconds / picosecond : 0, 8);
            text += column(pi.has_value(), pi ? pi->driver_slew_seconds / picosecond : 0, 8);
        }
        text += fmt::format("{:<7}  {}\n", row.slowest ? "yes" : "", sinks);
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
        if (row.fixed_tree) {
            nlohmann::ordered_json tree_sinks = nlohmann::ordered_json::array();
            for (const auto& sink : row.fixed_tree->sinks) {
                nlohmann::ordered_json each;
                each["pin"] = sink.pin;
                each["delay_ps"] = sink.delay_seconds / picosecond;
                each["slew_ps"] = sink.slew_seconds / picosecond;
                tree_sinks.push_back(each);
            }
            nlohmann::ordered_json tree;
            tree["cell_delay_ps"] = row.fixed_tree->cell_delay_seconds / picosecond;
            tree["driver_slew_ps"] = row.fixed_tree->driver_slew_seconds / picosecond;
            tree["ceff_ff"] = row.fixed_tree->ceff_farads / femtofarad;
            tree["sinks"] = tree_sinks;
            entry["fixed_tree"] = tree;
        }
        if (row.pi) {
            nlohmann::ordered_json pi;
            pi["cell_delay_ps"] = row.pi->cell_delay_seconds / picosecond;
            pi["driver_slew_ps"] = row.pi->driver_slew_seconds / picosecond;
            entry["pi"] = pi;
        }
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
