#include "net/reduce.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/model.hpp"
#include "liberty/parser.hpp"
#include "net/spef.hpp"
#include "net/verilog.hpp"

namespace workingload::net {

namespace {

constexpr double femtofarads = 1e-15;
constexpr double kilohms = 1e3;

struct PinLoad {
    double rise_farads = 0;
    double fall_farads = 0;
};

class Receivers {
public:
    Receivers(const std::filesystem::path& path) : source_(path.string()), library_(liberty::parse_file(path))
    {
        if (library_.type != "library")
            throw Error(fmt::format("{}:{}: expected a library group, found {}", source_, library_.line,
                                    library_.type));
        const liberty::Attribute* unit = library_.find_attribute("capacitive_load_unit");
        if (unit == nullptr)
            throw Error(fmt::format("{}: library has no capacitive_load_unit", source_));
        if (unit->values.size() != 2)
            throw Error(fmt::format("{}:{}: capacitive_load_unit must hold a scale and a unit", source_,
                                    unit->line));
        liberty::Header header;
        header.capacitive_load_unit = unit->values[1].text;
        try {
            header.capacitive_load_scale = std::stod(unit->values[0].text);
            farads_per_unit_ = header.farads_per_capacitance_unit();
        } catch (const std::exception& error) {
            throw Error(fmt::format("{}:{}: {}", source_, unit->line, error.what()));
        }
    }

    // throws a message without location, which the caller puts in front
    PinLoad load(const std::string& cell, const std::string& pin) const
    {
        const liberty::Group* cell_group = library_.find_group("cell", cell);
        if (cell_group == nullptr)
            throw Error(fmt::format("cell {} is not in {}", cell, source_));
        const liberty::Group* pin_group = cell_group->find_group("pin", pin);
        if (pin_group == nullptr)
            throw Error(fmt::format("cell {} has no pin {} in {}", cell, pin, source_));
        PinLoad load;
        load.rise_farads = value(*pin_group, cell, pin, "rise_capacitance");
        load.fall_farads = value(*pin_group, cell, pin, "fall_capacitance");
        return load;
    }

private:
    double value(const liberty::Group& pin_group, const std::string& cell, const std::string& pin,
                 const char* name) const
    {
        const liberty::Attribute* attribute = pin_group.find_attribute(name);
        if (attribute == nullptr)
            throw Error(fmt::format("cell {} pin {} has no {} in {}", cell, pin, name, source_));
        double value = liberty::number(*attribute);
        if (!(value >= 0))
            throw Error(fmt::format("cell {} pin {} has the {} {} in {}", cell, pin, name, value, source_));
        return value * farads_per_unit_;
    }

    std::string source_;
    liberty::Group library_;
    double farads_per_unit_ = 0;
};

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
    Receivers receivers(liberty_path);

    Reduction reduction;
    reduction.spef = spef_path.string();
    for (const auto& net : spef.nets) {
        Tree tree = build_tree(net, spef.source);

        std::vector<double> rise(tree.nodes.size(), 0.0);
        std::vector<double> fall(tree.nodes.size(), 0.0);
        auto at = [&](int line, auto action) {
            try {
                action();
            } catch (const Error& error) {
                throw Error(net_message(spef.source, line, net.name, error.what()));
            }
        };
        if (!tree.driver_is_port)
            at(tree.driver_line, [&] { instance_of(netlist, tree.driver, verilog_path.string()); });
        for (const auto& sink : tree.sinks) {
            if (sink.port)
                continue;
            at(sink.line, [&] {
                const Instance& instance = instance_of(netlist, sink.name, verilog_path.string());
                PinLoad load = receivers.load(instance.cell, instance_and_pin(sink.name).second);
                rise[static_cast<std::size_t>(sink.node)] += load.rise_farads;
                fall[static_cast<std::size_t>(sink.node)] += load.fall_farads;
            });
        }

        NetModels models;
        models.net = net.name;
        models.driver = tree.driver;
        models.rise = pi_model(admittance_moments(tree, rise));
        models.fall = pi_model(admittance_moments(tree, fall));
        reduction.nets.push_back(models);
    }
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
