#include "net/reduce.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/library.hpp"
#include "net/spef.hpp"
#include "net/verilog.hpp"

namespace workingload::net {

namespace {

constexpr double femtofarads = 1e-15;
constexpr double kilohms = 1e3;

// splits inst:pin at its last colon
std::pair<std::string, std::string> instance_and_pin(const std::string& name)
{
    std::size_t colon = name.rfind(':');
    return {name.substr(0, colon), name.substr(colon + 1)};
}

const Instance& instance_of(const Netlist& netlist, const std::string& pin_name, const std::string& verilog)
{
    auto [instance, pin] = instance_and_pin(pin_name);
    auto found = netlist.instances.find(instance);
    if (found == netlist.instances.end())
        throw Error(fmt::format("instance {} is not in {}", instance, verilog));
    if (!found->second.pins.count(pin))
        throw Error(fmt::format("instance {} of {} connects no pin {} in {}", instance, found->second.cell, pin,
                                verilog));
    return found->second;
}

}

Reduction reduce(const std::filesystem::path& spef_path, const std::filesystem::path& verilog_path,
                 const std::filesystem::path& liberty_path)
{
    Spef spef = read_spef(spef_path);
    Netlist netlist = read_verilog(verilog_path);
    liberty::CellLibrary library(liberty_path);
    return reduce(spef_path, spef, netlist, verilog_path.string(), library);
}

std::vector<LoadedNet> load_nets(const Spef& spef, const Netlist& netlist, const std::string& verilog,
                                 const liberty::CellLibrary& library)
{
    std::vector<LoadedNet> nets;
    for (const auto& net : spef.nets) {
        LoadedNet loaded;
        loaded.tree = build_tree(net, spef.source);
        const Tree& tree = loaded.tree;

        loaded.rise_farads.assign(tree.nodes.size(), 0.0);
        loaded.fall_farads.assign(tree.nodes.size(), 0.0);
        auto at = [&](int line, auto action) {
            try {
                action();
            } catch (const Error& error) {
                throw Error(net_message(spef.source, line, net.name, error.what()));
            }
        };
        NetModels& models = loaded.models;
        models.net = net.name;
        models.driver = tree.driver;
        models.driver_is_port = tree.driver_is_port;
        models.driver_line = tree.driver_line;
        if (!tree.driver_is_port)
            at(tree.driver_line, [&] {
                models.driver_cell = instance_of(netlist, tree.driver, verilog).cell;
                models.driver_pin = instance_and_pin(tree.driver).second;
            });
        for (const auto& sink : tree.sinks) {
            if (sink.port)
                continue;
            at(sink.line, [&] {
                const Instance& instance = instance_of(netlist, sink.name, verilog);
                const std::string pin = instance_and_pin(sink.name).second;
                liberty::PinCapacitance load = library.pin_capacitance(instance.cell, pin);
                loaded.rise_farads[static_cast<std::size_t>(sink.node)] += load.rise_farads;
                loaded.fall_farads[static_cast<std::size_t>(sink.node)] += load.fall_farads;
                loaded.receivers.push_back({sink.name, instance.cell, pin, sink.node, sink.line});
            });
        }

        models.rise = pi_model(admittance_moments(tree, loaded.rise_farads));
        models.fall = pi_model(admittance_moments(tree, loaded.fall_farads));
        nets.push_back(std::move(loaded));
    }
    return nets;
}

Reduction reduce(const std::filesystem::path& spef_path, const Spef& spef, const Netlist& netlist,
                 const std::string& verilog, const liberty::CellLibrary& library)
{
    Reduction reduction;
    reduction.spef = spef_path.string();
    for (auto& net : load_nets(spef, netlist, verilog, library))
        reduction.nets.push_back(std::move(net.models));
    return reduction;
}

std::string format_table(const Reduction& reduction)
{
    std::size_t net_width = 3;
    std::size_t driver_width = 6;
    for (const auto& net : reduction.nets) {
        net_width = std::max(net_width, net.net.size());
        driver_width = std::max(driver_width, net.driver.size());
    }

    std::string text = fmt::format("{:<{}}  {:<{}}  {:<4}  {:>10}  {:>10}  {:>10}  {:>10}\n", "net", net_width,
                                   "driver", driver_width, "edge", "C1 fF", "Rpi kohm", "C2 fF", "Ctotal fF");
    for (const auto& net : reduction.nets) {
        for (const auto& [edge, model] : {std::pair{"rise", net.rise}, std::pair{"fall", net.fall}}) {
            text += fmt::format("{:<{}}  {:<{}}  {:<4}  {:>10.4f}  {:>10.4f}  {:>10.4f}  {:>10.4f}\n", net.net,
                                net_width, net.driver, driver_width, edge, model.c1_farads / femtofarads,
                                model.rpi_ohms / kilohms, model.c2_farads / femtofarads,
                                (model.c1_farads + model.c2_farads) / femtofarads);
        }
    }
    return text;
}

nlohmann::ordered_json to_json(const Reduction& reduction)
{
    auto model_json = [](const PiModel& model) {
        nlohmann::ordered_json values;
        values["c1_ff"] = model.c1_farads / femtofarads;
        values["rpi_kohm"] = model.rpi_ohms / kilohms;
        values["c2_ff"] = model.c2_farads / femtofarads;
        values["ctotal_ff"] = (model.c1_farads + model.c2_farads) / femtofarads;
        return values;
    };
    nlohmann::ordered_json nets = nlohmann::ordered_json::array();
    for (const auto& net : reduction.nets) {
        nlohmann::ordered_json entry;
        entry["net"] = net.net;
        entry["driver"] = net.driver;
        entry["models"]["rise"] = model_json(net.rise);
        entry["models"]["fall"] = model_json(net.fall);
        nets.push_back(entry);
    }
    nlohmann::ordered_json document;
    document["spef"] = reduction.spef;
    document["nets"] = nets;
    return document;
}

}
