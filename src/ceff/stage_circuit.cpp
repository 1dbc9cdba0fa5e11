#include "ceff/stage_circuit.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "ceff/stage_detail.hpp"
#include "cell/netlist.hpp"
#include "cell/prepare.hpp"
#include "error.hpp"
#include "files.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "net/reduce.hpp"
#include "net/spef.hpp"
#include "net/tree.hpp"
#include "net/verilog.hpp"
#include "spice/render.hpp"

namespace workingload::ceff {

namespace fs = std::filesystem;

using cell::SideState;
using spice::lower;

namespace {

// The kit sizes each cell's load index to its drive. At the largest load, the output time
// constant of the set's cells (rise slew slope over the two largest loads, over ln 9) lies
// between 130 and 270 ps in the committed R tables, so the window takes the driver as this
// time over its largest load index.
constexpr double driver_time_constant = 300 * picosecond;

// a receiver pin in the window's estimate, the largest input pin capacitance of the set
constexpr double receiver_pin_estimate = 1.2 * femtofarad;

// a longer prepared netlist name gives way to a hash of its text
constexpr std::size_t longest_netlist_name = 200;

std::pair<std::string, std::string> instance_and_pin(const std::string& name)
{
    const std::size_t colon = name.rfind(':');
    return {name.substr(0, colon), name.substr(colon + 1)};
}

std::uint64_t fnv1a(const std::string& text)
{
    std::uint64_t hash = 1469598103934665603ull;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

// runs the read and names the file in front of its message
template <typename Read>
auto in_file(const fs::path& path, Read read)
{
    try {
        return read();
    } catch (const Error& error) {
        const std::string message = error.what();
        if (message.rfind(path.string(), 0) == 0)
            throw;
        throw Error(fmt::format("{}: {}", path.string(), message));
    }
}

}

std::string sanitised(const std::string& name)
{
    std::string text = name;
    for (auto& c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            c = '_';
    return text;
}

const liberty::Header& Kit::header(const fs::path& path)
{
    auto found = headers_.find(path);
    if (found == headers_.end())
        found = headers_.emplace(path, in_file(path, [&] { return liberty::read_header(library(path)); })).first;
    return found->second;
}

const liberty::KitCell& Kit::cell(const fs::path& path, const std::string& name)
{
    auto key = std::make_pair(path, name);
    auto found = cells_.find(key);
    if (found == cells_.end()) {
        found = cells_.emplace(key, in_file(path, [&] {
            const liberty::Group* group = library(path).find_group("cell", name);
            if (group == nullptr)
                throw Error(fmt::format("no cell {}", name));
            return liberty::read_cell(*group);
        })).first;
    }
    return found->second;
}

const cell::Netlist& Kit::netlist(const fs::path& spice, const std::string& cell)
{
    auto key = std::make_pair(spice, cell);
    auto found = netlists_.find(key);
    if (found == netlists_.end()) {
        auto text = spice_texts_.find(spice);
        if (text == spice_texts_.end()) {
            std::ifstream file(spice);
            if (!file)
                throw Error("cannot read kit netlist " + spice.string());
            std::stringstream buffer;
            buffer << file.rdbuf();
            text = spice_texts_.emplace(spice, buffer.str()).first;
        }
        found = netlists_.emplace(key, cell::extract_netlist_text(text->second, cell, spice.string())).first;
    }
    return found->second;
}

const liberty::Group& Kit::library(const fs::path& path)
{
    auto found = libraries_.find(path);
    if (found == libraries_.end())
        found = libraries_.emplace(path, liberty::parse_file(path)).first;
    return found->second;
}

namespace {

bool contains(const std::vector<std::string>& names, const std::string& name)
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

// everything a case needs while its circuits are built
struct CaseContext {
    const StageCase& stage_case;
    const ValidationOptions& options;
    Kit& kit;
    const net::Spef& spef;
    const net::Netlist& netlist;
    const std::vector<net::Tree>& trees;
    std::map<std::string, std::size_t> net_of_driver;   // by inst:pin
    std::map<std::string, cell::CellSetup> setups;
    const liberty::CellLibrary* pins = nullptr;   // for the reduction runs

    // runs the step and puts the SPEF line and net in front of its message
    template <typename Step>
    decltype(auto) at(int line, const std::string& net, Step step)
    {
        try {
            return step();
        } catch (const Error& error) {
            const std::string prefix = spef.source + ":";
            if (std::string(error.what()).rfind(prefix, 0) == 0)
                throw;
            throw Error(net::net_message(spef.source, line, net, error.what()));
        }
    }

    const net::Instance& instance(const std::string& name) const
    {
        auto found = netlist.instances.find(name);
        if (found == netlist.instances.end())
            throw Error(fmt::format("instance {} is not in {}", name, stage_case.verilog.string()));
        return found->second;
    }

    const net::Instance& instance_of_pin(const std::string& pin_name) const
    {
        auto [name, pin] = instance_and_pin(pin_name);
        const net::Instance& found = instance(name);
        if (!found.pins.count(pin))
            throw Error(fmt::format("instance {} of {} connects no pin {} in {}", name, found.cell, pin,
                                    stage_case.verilog.string()));
        return found;
    }

    const cell::CellSetup& setup(const std::string& cell)
    {
        auto found = setups.find(cell);
        if (found == setups.end())
            found = setups.emplace(cell, cell::resolve_cell(options.config, cell, options.corner,
                                                                    options.solver, options.nodeset))
                        .first;
        return found->second;
    }
};

// The deck nodes of one net's SPEF nodes. A net without resistors is one node, and the two
// nodes of a 0 ohm resistor are one, as in the tree, because ngspice 45 gives a 0 ohm resistor
// 1e-12 ohm and the driver's slew measure then failed on such a net.
StageNet stage_net(const net::Net& spef_net, const net::Tree& tree, const std::string& output)
{
    StageNet net;
    net.name = spef_net.name;
    net.output = output;
    net.driver_node = wire_node(tree.driver);
    const bool lumped = spef_net.resistors.empty();

    // each tree node's name, or its parent's across 0 ohm
    std::map<std::string, std::string> joined;
    for (const auto& each : tree.nodes) {
        const bool shorted = each.parent >= 0 && each.ohms_to_parent == 0;
        joined[each.name] =
            shorted ? joined.at(tree.nodes[static_cast<std::size_t>(each.parent)].name) : each.name;
    }

    std::map<std::string, std::string> named;
    auto node = [&](const std::string& spef_node) {
        if (lumped)
            return net.driver_node;
        auto found_join = joined.find(spef_node);
        const std::string& name = found_join == joined.end() ? spef_node : found_join->second;
        const std::string deck_node = wire_node(name);
        auto [found, added] = named.emplace(lower(deck_node), name);
        if (!added && found->second != name)
            throw Error(fmt::format("nodes {} and {} both become deck node {}", found->second, name, deck_node));
        return deck_node;
    };
    node(tree.driver);

    for (const auto& resistor : spef_net.resistors)
        if (resistor.ohms != 0)
            net.resistors.push_back({node(resistor.first), node(resistor.second), resistor.ohms, resistor.line});
    for (const auto& capacitor : spef_net.capacitors)
        net.capacitors.push_back({node(capacitor.node), capacitor.farads, capacitor.line});
    for (const auto& sink : tree.sinks)
        net.sinks.push_back({sink.name, node(tree.nodes[static_cast<std::size_t>(sink.node)].name), {}, {}});
    return net;
}

// the net's Elmore delay to its furthest node plus the estimated driver resistance times
// its whole capacitance, each receiver pin counted at its estimate
double settle_constant(const net::Tree& tree, double driver_ohms)
{
    std::vector<double> below(tree.nodes.size(), 0.0);
    for (std::size_t i = 0; i < tree.nodes.size(); ++i)
        below[i] = tree.nodes[i].farads;
    for (const auto& sink : tree.sinks)
        if (!sink.port)
            below[static_cast<std::size_t>(sink.node)] += receiver_pin_estimate;
    for (std::size_t i = tree.nodes.size(); i-- > 1;)
        below[static_cast<std::size_t>(tree.nodes[i].parent)] += below[i];

    std::vector<double> elmore(tree.nodes.size(), 0.0);
    double furthest = 0;
    for (std::size_t i = 1; i < tree.nodes.size(); ++i) {
        const auto& node = tree.nodes[i];
        elmore[i] = elmore[static_cast<std::size_t>(node.parent)] + node.ohms_to_parent * below[i];
        furthest = std::max(furthest, elmore[i]);
    }
    return driver_ohms * below[0] + furthest;
}

Receiver make_receiver(CaseContext& context, const net::Sink& sink, const std::string& net_name,
                       const std::string& node)
{
    const net::Instance& instance = context.instance_of_pin(sink.name);
    const auto& setup = context.setup(instance.cell);
    const auto& kit_cell = context.kit.cell(setup.liberty, instance.cell);
    const auto& cell_netlist = context.kit.netlist(setup.netlist, instance.cell);

    Receiver receiver;
    receiver.instance = instance.name;
    receiver.cell = instance.cell;
    receiver.pin = instance_and_pin(sink.name).second;
    receiver.net = net_name;
    receiver.outputs = cell::pins_of(kit_cell, "output");
    receiver.functions = cell::output_functions(kit_cell);
    const auto inputs = cell::pins_of(kit_cell, "input");
    if (!contains(inputs, receiver.pin))
        throw Error(fmt::format("pin {} of {} is not an input of {} in the kit", receiver.pin, instance.name,
                                instance.cell));

    // the first output that depends on the pin, in its first side state
    std::optional<SideState> state;
    for (const auto& function : receiver.functions) {
        auto states = cell::side_states(function, inputs, receiver.pin);
        if (!states.empty()) {
            state = states.front();
            break;
        }
    }
    if (!state)
        throw Error(fmt::format("no output of {} depends on pin {}", instance.cell, receiver.pin));
    receiver.side_levels = state->inputs;

    const std::string prefix = "r_" + sanitised(instance.name) + "_";
    for (const auto& port : cell_netlist.ports) {
        if (port == "VDD")
            receiver.nodes.push_back("vdd");
        else if (port == "VSS")
            receiver.nodes.push_back("vss");
        else if (port == receiver.pin)
            receiver.nodes.push_back(node);
        else if (contains(inputs, port) || contains(receiver.outputs, port))
            receiver.nodes.push_back(prefix + sanitised(port));
        else
            throw Error(fmt::format("port {} of {} is neither a supply nor a pin of the kit cell", port,
                                    instance.cell));
        if (contains(receiver.outputs, port))
            receiver.output_nodes[port] = receiver.nodes.back();
    }
    return receiver;
}

std::string netlist_text(CaseContext& context, const std::vector<std::string>& cells)
{
    std::string text;
    for (const auto& cell : cells) {
        const auto& setup = context.setup(cell);
        text += "* " + cell + " from " + setup.netlist.string()
                + ", M devices renamed to N and W dropped for the OSDI model\n";
        text += context.kit.netlist(setup.netlist, cell).text;
    }
    return text;
}

// fails where two names of the deck become one node or instance, as ngspice reads them
void check_unique(const StageCircuit& circuit)
{
    std::map<std::string, std::string> nodes;
    auto add = [&](const std::string& node, const std::string& what) {
        auto [found, added] = nodes.emplace(lower(node), what);
        if (!added && found->second != what)
            throw Error(fmt::format("{} and {} both become deck node {}", found->second, what, node));
    };
    add("vdd", "the supply");
    add("vss", "the ground");
    add("0", "the ground");
    for (const auto& input : circuit.inputs)
        add("in_" + sanitised(input), "driver input " + input);
    for (const auto& net : circuit.nets) {
        add(net.driver_node, "a node of net " + net.name);
        for (const auto& resistor : net.resistors) {
            add(resistor.first, "a node of net " + net.name);
            add(resistor.second, "a node of net " + net.name);
        }
    }
    std::set<std::string> instances{lower("xd_" + sanitised(circuit.instance))};
    for (const auto& receiver : circuit.receivers) {
        if (!instances.insert(lower("xr_" + sanitised(receiver.instance))).second)
            throw Error(fmt::format("receiver {} becomes an instance name that another instance holds",
                                    receiver.instance));
        for (std::size_t k = 0; k < receiver.nodes.size(); ++k) {
            const auto& node = receiver.nodes[k];
            if (node.rfind("r_", 0) == 0)
                add(node, "receiver " + receiver.instance + " node " + node);
        }
    }
}

// each sink's whole-swing pin capacitance and the net's pi models, as reduce gives them
void set_pin_loads(CaseContext& context, StageNet& net, std::size_t spef_index)
{
    const auto& tree = context.trees[spef_index];
    for (std::size_t s = 0; s < tree.sinks.size(); ++s) {
        const auto& sink = tree.sinks[s];
        if (sink.port)
            continue;
        context.at(sink.line, tree.net, [&] {
            const net::Instance& instance = context.instance_of_pin(sink.name);
            const std::string pin = instance_and_pin(sink.name).second;
            auto& stage_sink = net.sinks[s];
            stage_sink.cell = instance.cell;
            try {
                stage_sink.capacitance = context.pins->pin_capacitance(instance.cell, pin);
            } catch (const Error& error) {
                throw Error(fmt::format("sink {}: {}", sink.name, error.what()));
            }
        });
    }

    net::Spef single;
    single.source = context.spef.source;
    single.seconds_per_time_unit = context.spef.seconds_per_time_unit;
    single.farads_per_capacitance_unit = context.spef.farads_per_capacitance_unit;
    single.ohms_per_resistance_unit = context.spef.ohms_per_resistance_unit;
    single.nets = {context.spef.nets[spef_index]};
    const auto loaded = net::load_nets(single, context.netlist, context.stage_case.verilog.string(), *context.pins);
    net.pi_rise = loaded.front().models.rise;
    net.pi_fall = loaded.front().models.fall;
}

std::shared_ptr<StageCircuit> make_circuit(CaseContext& context, const std::string& instance_name,
                                           const net::Tree& first_tree)
{
    const std::string& net_name = first_tree.net;
    const int line = first_tree.driver_line;
    const net::Instance& instance = context.at(
        line, net_name, [&]() -> const net::Instance& { return context.instance_of_pin(first_tree.driver); });

    auto circuit = std::make_shared<StageCircuit>();
    circuit->spef = context.spef.source;
    circuit->verilog = context.stage_case.verilog.string();
    circuit->instance = instance_name;
    double driver_ohms = 0;
    context.at(line, net_name, [&] {
        circuit->driver = context.setup(instance.cell);
        circuit->header = context.kit.header(circuit->driver.liberty);
        const auto& kit_cell = context.kit.cell(circuit->driver.liberty, instance.cell);
        circuit->inputs = cell::pins_of(kit_cell, "input");
        circuit->outputs = cell::pins_of(kit_cell, "output");
        circuit->functions = cell::output_functions(kit_cell);
        circuit->operating_point = circuit->driver.operating_point;
        if (kit_cell.load_index.empty())
            throw Error(fmt::format("{} has no load index in the kit Liberty", instance.cell));
        driver_ohms = driver_time_constant
                      / (kit_cell.load_index.back() * circuit->header.farads_per_capacitance_unit());
    });

    // every output with its net, because an open output upsets the operating point
    for (const auto& output : circuit->outputs) {
        const std::string driver_pin = instance_name + ":" + output;
        auto found = context.net_of_driver.find(driver_pin);
        if (found == context.net_of_driver.end())
            throw Error(net::net_message(context.spef.source, line, net_name,
                                         fmt::format("output {} of driver {} ({}) drives no net of the SPEF, and "
                                                     "every output of a driver must carry its net",
                                                     output, instance_name, instance.cell)));
        const auto& tree = context.trees[found->second];
        const auto& spef_net = context.spef.nets[found->second];
        circuit->nets.push_back(
            context.at(tree.driver_line, tree.net, [&] { return stage_net(spef_net, tree, output); }));
        circuit->settle_seconds += settle_constant(tree, driver_ohms);
        if (context.pins != nullptr)
            set_pin_loads(context, circuit->nets.back(), found->second);
    }

    // receivers
    std::set<std::string> placed;
    for (std::size_t n = 0; n < circuit->nets.size(); ++n) {
        const auto& tree = context.trees[context.net_of_driver.at(instance_name + ":" + circuit->outputs[n])];
        for (std::size_t s = 0; s < tree.sinks.size(); ++s) {
            const auto& sink = tree.sinks[s];
            if (sink.port)
                continue;
            context.at(sink.line, tree.net, [&] {
                const std::string receiver_instance = instance_and_pin(sink.name).first;
                if (receiver_instance == instance_name)
                    throw Error(fmt::format("{} feeds the net back into its own driver, which a deck cannot hold",
                                            sink.name));
                if (!placed.insert(receiver_instance).second)
                    throw Error(fmt::format("{} is the second pin of receiver {} on the driver's nets, and a deck "
                                            "holds each receiver at one pin",
                                            sink.name, receiver_instance));
                circuit->receivers.push_back(
                    make_receiver(context, sink, tree.net, circuit->nets[n].sinks[s].node));
            });
        }
    }

    // driver ports
    std::map<std::string, std::string> output_nodes;
    for (const auto& net : circuit->nets)
        output_nodes[net.output] = net.driver_node;
    context.at(line, net_name, [&] {
        const auto& ports = context.kit.netlist(circuit->driver.netlist, instance.cell).ports;
        for (const auto& port : ports) {
            if (port == "VDD")
                circuit->driver_nodes.push_back("vdd");
            else if (port == "VSS")
                circuit->driver_nodes.push_back("vss");
            else if (contains(circuit->inputs, port))
                circuit->driver_nodes.push_back("in_" + sanitised(port));
            else if (contains(circuit->outputs, port))
                circuit->driver_nodes.push_back(output_nodes.at(port));
            else
                throw Error(fmt::format("port {} of {} is neither a supply nor a pin of the kit cell", port,
                                        instance.cell));
        }
        check_unique(*circuit);
    });

    // prepared netlist
    std::vector<std::string> cells{instance.cell};
    for (const auto& receiver : circuit->receivers)
        if (!contains(cells, receiver.cell))
            cells.push_back(receiver.cell);
    const std::string text = context.at(line, net_name, [&] { return netlist_text(context, cells); });
    std::vector<std::string> sorted = cells;
    std::sort(sorted.begin(), sorted.end());
    std::string name;
    for (const auto& cell : sorted)
        name += (name.empty() ? "" : "+") + cell;
    if (name.size() > longest_netlist_name)
        name = fmt::format("cells{}_{:016x}", sorted.size(), fnv1a(text));
    circuit->netlist = fs::absolute(context.options.build_root / "netlists" / context.options.corner / "validate"
                                    / (name + ".sp"));
    write_atomically(circuit->netlist, text);
    circuit->pin_loads = context.pins != nullptr;
    return circuit;
}

std::string circuit_name(const StageCircuit& circuit)
{
    return fs::path(circuit.spef).stem().string();
}

}

std::map<std::string, bool> driver_levels(const StageJob& job, bool pin_level)
{
    auto inputs = job.state.inputs;
    inputs[job.pin] = pin_level;
    return cell::output_levels(job.circuit->outputs, job.circuit->functions, inputs);
}

std::string wire_node(const std::string& spef_node)
{
    return "w_" + sanitised(spef_node);
}

std::string StageJob::name() const
{
    std::string text = circuit_name(*circuit) + "." + circuit->nets.at(net).name + "." + pin + "."
                       + circuit->nets.at(net).output;
    if (!state.inputs.empty())
        text += "." + state.label();
    return text;
}

CasePlan plan_with_kit(const StageCase& stage_case, const ValidationOptions& options, Kit& kit,
                       const liberty::CellLibrary* pins)
{
    cell::check_solver(options.solver, "the validation's");
    if (stage_case.slews_seconds.empty())
        throw Error(fmt::format("{}: no input slew", stage_case.spef.string()));
    for (double slew : stage_case.slews_seconds)
        if (!(slew > 0) || !std::isfinite(slew))
            throw Error(fmt::format("{}: input slew {:g} ps is not positive", stage_case.spef.string(),
                                    slew / picosecond));

    const net::Spef spef = net::read_spef(stage_case.spef);
    const net::Netlist netlist = net::read_verilog(stage_case.verilog);
    std::vector<net::Tree> trees;
    for (const auto& spef_net : spef.nets)
        trees.push_back(net::build_tree(spef_net, spef.source));

    CaseContext context{stage_case, options, kit, spef, netlist, trees, {}, {}, pins};
    for (std::size_t k = 0; k < trees.size(); ++k)
        if (!trees[k].driver_is_port)
            context.net_of_driver[trees[k].driver] = k;

    CasePlan plan;
    std::map<std::string, std::shared_ptr<StageCircuit>> circuits;
    for (const auto& tree : trees) {
        if (tree.driver_is_port) {
            plan.skipped.push_back(
                {spef.source, stage_case.verilog.string(), tree.net, tree.driver, "driven from port " + tree.driver});
            continue;
        }
        const auto [instance, output] = instance_and_pin(tree.driver);
        auto& circuit = circuits[instance];
        if (!circuit)
            circuit = make_circuit(context, instance, tree);

        const auto found = std::find(circuit->outputs.begin(), circuit->outputs.end(), output);
        if (found == circuit->outputs.end())
            throw Error(net::net_message(spef.source, tree.driver_line, tree.net,
                                         fmt::format("{} is not an output of {}", tree.driver, circuit->driver.cell)));
        const auto index = static_cast<std::size_t>(found - circuit->outputs.begin());

        std::size_t before = plan.jobs.size();
        for (const auto& pin : circuit->inputs)
            for (const auto& state : cell::side_states(circuit->functions[index], circuit->inputs, pin))
                plan.jobs.push_back({circuit, index, pin, state, stage_case.slews_seconds});
        if (plan.jobs.size() == before)
            throw Error(net::net_message(spef.source, tree.driver_line, tree.net,
                                         fmt::format("output {} of {} depends on no input", output,
                                                     circuit->driver.cell)));
    }
    return plan;
}

liberty::CellLibrary pin_library(const ValidationOptions& options)
{
    if (options.pin_liberty.empty())
        throw Error("the reduction runs need a Liberty file of the receivers' pin capacitance");
    return liberty::CellLibrary(options.pin_liberty);
}

CasePlan plan_case(const StageCase& stage_case, const ValidationOptions& options)
{
    Kit kit;
    if (!options.reduction)
        return plan_with_kit(stage_case, options, kit);
    const liberty::CellLibrary pins = pin_library(options);
    return plan_with_kit(stage_case, options, kit, &pins);
}

}
