#include "ceff/validate.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

#include <unistd.h>

#include <fmt/format.h>

#include "cell/netlist.hpp"
#include "cell/prepare.hpp"
#include "error.hpp"
#include "files.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "net/spef.hpp"
#include "net/tree.hpp"
#include "net/verilog.hpp"
#include "spice/render.hpp"

namespace workingload::ceff {

namespace fs = std::filesystem;

using cell::Function;
using cell::SideState;
using cell::settle_band;
using cell::stretch_retries;
using spice::lower;

namespace {

constexpr double picosecond = 1e-12;
constexpr double femtofarad = 1e-15;

// Every receiver output carries this load, about one small receiver pin.
constexpr double receiver_output_load = 1 * femtofarad;

// The first half period is window_base + the input ramp + settle_constants time constants
// of the slowest net. A node enters the settle band about 5.3 time constants after its edge.
constexpr double window_base = 50 * picosecond;
constexpr double settle_constants = 7;

// The kit sizes each cell's load index to its drive. At the largest load, the output time
// constant of the set's cells (rise slew slope over the two largest loads, over ln 9) lies
// between 130 and 270 ps in the committed R tables, so the window takes the driver as this
// time over its largest load index.
constexpr double driver_time_constant = 300 * picosecond;

// a receiver pin in the window's estimate, the largest input pin capacitance of the set
constexpr double receiver_pin_estimate = 1.2 * femtofarad;

// a longer prepared netlist name gives way to a hash of its text
constexpr std::size_t longest_netlist_name = 200;

std::string sanitised(const std::string& name)
{
    std::string text = name;
    for (auto& c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            c = '_';
    return text;
}

std::pair<std::string, std::string> instance_and_pin(const std::string& name)
{
    const std::size_t colon = name.rfind(':');
    return {name.substr(0, colon), name.substr(colon + 1)};
}

double threshold(double percent, double vdd)
{
    return percent / 100.0 * vdd;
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

// kit Liberty files and netlists, each read once a run
class Kit {
public:
    const liberty::Header& header(const fs::path& path)
    {
        auto found = headers_.find(path);
        if (found == headers_.end())
            found = headers_.emplace(path, in_file(path, [&] { return liberty::read_header(library(path)); })).first;
        return found->second;
    }

    const liberty::KitCell& cell(const fs::path& path, const std::string& name)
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

    const cell::Netlist& netlist(const fs::path& spice, const std::string& cell)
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
            found = netlists_.emplace(key, cell::extract_netlist_text(text->second, cell, spice.string()))
                        .first;
        }
        return found->second;
    }

private:
    const liberty::Group& library(const fs::path& path)
    {
        auto found = libraries_.find(path);
        if (found == libraries_.end())
            found = libraries_.emplace(path, liberty::parse_file(path)).first;
        return found->second;
    }

    std::map<fs::path, liberty::Group> libraries_;
    std::map<fs::path, liberty::Header> headers_;
    std::map<std::pair<fs::path, std::string>, liberty::KitCell> cells_;
    std::map<fs::path, std::string> spice_texts_;
    std::map<std::pair<fs::path, std::string>, cell::Netlist> netlists_;
};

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

// the deck nodes of one net's SPEF nodes; a net without resistors is one node
StageNet stage_net(const net::Net& spef_net, const net::Tree& tree, const std::string& output)
{
    StageNet net;
    net.name = spef_net.name;
    net.output = output;
    net.driver_node = wire_node(tree.driver);
    const bool lumped = spef_net.resistors.empty();
    std::map<std::string, std::string> named;
    auto node = [&](const std::string& name) {
        if (lumped)
            return net.driver_node;
        const std::string deck_node = wire_node(name);
        auto [found, added] = named.emplace(lower(deck_node), name);
        if (!added && found->second != name)
            throw Error(fmt::format("nodes {} and {} both become deck node {}", found->second, name, deck_node));
        return deck_node;
    };
    node(tree.driver);

    for (const auto& resistor : spef_net.resistors)
        net.resistors.push_back({node(resistor.first), node(resistor.second), resistor.ohms, resistor.line});
    for (const auto& capacitor : spef_net.capacitors)
        net.capacitors.push_back({node(capacitor.node), capacitor.farads, capacitor.line});
    for (const auto& sink : tree.sinks)
        net.sinks.push_back({sink.name, node(tree.nodes[static_cast<std::size_t>(sink.node)].name)});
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

std::shared_ptr<StageCircuit> make_circuit(CaseContext& context, const std::string& instance_name,
                                           const net::Tree& first_tree)
{
    const std::string& net_name = first_tree.net;
    const int line = first_tree.driver_line;
    const net::Instance& instance = context.at(
        line, net_name, [&]() -> const net::Instance& { return context.instance_of_pin(first_tree.driver); });

    auto circuit = std::make_shared<StageCircuit>();
    circuit->spef = context.spef.source;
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
    return circuit;
}

std::string arc_name(const StageJob& job)
{
    return job.pin + " to " + job.circuit->nets.at(job.net).output;
}

// each output's level with the switching pin at the given level
std::map<std::string, bool> driver_levels(const StageJob& job, bool pin_level)
{
    auto inputs = job.state.inputs;
    inputs[job.pin] = pin_level;
    return cell::output_levels(job.circuit->outputs, job.circuit->functions, inputs);
}

// the nodes whose settling each point checks: every net's driver pin and sinks
struct CheckedNode {
    std::string node;
    std::string what;
    std::string output;
};

std::vector<CheckedNode> checked_nodes(const StageCircuit& circuit)
{
    std::vector<CheckedNode> nodes;
    std::set<std::string> seen;
    for (const auto& net : circuit.nets) {
        if (seen.insert(net.driver_node).second)
            nodes.push_back({net.driver_node, "driver pin " + circuit.instance + ":" + net.output, net.output});
        for (const auto& sink : net.sinks)
            if (seen.insert(sink.node).second)
                nodes.push_back({sink.node, "sink " + sink.pin + " of net " + net.name, net.output});
    }
    return nodes;
}

std::string edge_measures(const std::string& name, const std::string& in, const std::string& out, bool rising,
                          const std::string& input_edge, const std::string& input_level, const std::string& at,
                          const liberty::Header& header, double vdd)
{
    const std::string edge = rising ? "rise" : "fall";
    const std::string level = spice::number(
        threshold(rising ? header.output_threshold_pct_rise : header.output_threshold_pct_fall, vdd));
    const std::string lower_level = spice::number(
        threshold(rising ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall, vdd));
    const std::string upper_level = spice::number(
        threshold(rising ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall, vdd));
    const std::string& first = rising ? lower_level : upper_level;
    const std::string& last = rising ? upper_level : lower_level;
    const std::string v_in = "v(" + in + ")";
    const std::string v_out = "v(" + out + ")";

    std::string text;
    text += "meas tran " + name + "_" + edge + " trig " + v_in + " val=" + input_level + " td=" + at + " "
            + input_edge + "=1 targ " + v_out + " val=" + level + " td=" + at + " " + edge + "=1\n";
    text += "meas tran " + name + "_" + edge + "_transition trig " + v_out + " val=" + first + " td=" + at + " "
            + edge + "=1 targ " + v_out + " val=" + last + " td=" + at + " " + edge + "=1\n";
    return text;
}

std::string sink_measure(std::size_t k)
{
    return fmt::format("sink{}", k + 1);
}

std::string point_block(const StageJob& job, const StagePoint& point)
{
    const auto& circuit = *job.circuit;
    const auto& net = circuit.nets.at(job.net);
    const auto& header = circuit.header;
    const double vdd = circuit.driver.corner.vdd;
    const auto& t = point.timing;
    const std::string first = spice::number(t.first_edge);
    const std::string second = spice::number(t.second_edge);

    std::string text;
    text += "alterparam ramp_rise=" + spice::number(t.ramp_rise) + "\n";
    text += "alterparam ramp_fall=" + spice::number(t.ramp_fall) + "\n";
    text += "alterparam t1=" + first + "\n";
    text += "alterparam t2=" + second + "\n";
    text += "reset\n";
    text += "echo \"@point " + point.label + "\"\n";
    text += "tran " + spice::number(t.maximum_step) + " " + spice::number(t.stop) + " 0 "
            + spice::number(t.maximum_step) + "\n";

    // every net node must have settled before the second edge and at the end
    const auto nodes = checked_nodes(circuit);
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        text += fmt::format("meas tran level_{} find v({}) at={}\n", k + 1, nodes[k].node, second);
        text += fmt::format("meas tran end_{} find v({}) at={}\n", k + 1, nodes[k].node,
                            spice::number(t.stop - t.maximum_step));
    }

    // the input rises at the first edge and falls at the second
    const bool positive = job.state.positive;
    const std::string in = "in_" + sanitised(job.pin);
    const std::string in_rise = spice::number(threshold(header.input_threshold_pct_rise, vdd));
    const std::string in_fall = spice::number(threshold(header.input_threshold_pct_fall, vdd));
    for (bool rising : {true, false}) {
        const bool at_first = rising == positive;
        const std::string at = at_first ? first : second;
        const std::string input_edge = at_first ? "rise" : "fall";
        const std::string& input_level = at_first ? in_rise : in_fall;
        text += edge_measures("cell", in, net.driver_node, rising, input_edge, input_level, at, header, vdd);
        for (std::size_t k = 0; k < net.sinks.size(); ++k)
            text += edge_measures(sink_measure(k), in, net.sinks[k].node, rising, input_edge, input_level, at,
                                  header, vdd);
    }
    return text;
}

std::string side_source(const std::string& node, bool level, double vdd)
{
    return "v" + node + " " + node + " 0 " + spice::number(level ? vdd : 0.0) + "\n";
}

std::string circuit_name(const StageCircuit& circuit)
{
    return fs::path(circuit.spef).stem().string();
}

double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name)
{
    auto found = point.values.find(name);
    if (found == point.values.end())
        throw Error(deck_name + ": point " + point.label + " has no measure " + name);
    return found->second;
}

std::vector<std::string> expected_measures(const StageJob& job)
{
    std::vector<std::string> names;
    const auto nodes = checked_nodes(*job.circuit);
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        names.push_back(fmt::format("level_{}", k + 1));
        names.push_back(fmt::format("end_{}", k + 1));
    }
    std::vector<std::string> prefixes{"cell"};
    for (std::size_t k = 0; k < job.circuit->nets.at(job.net).sinks.size(); ++k)
        prefixes.push_back(sink_measure(k));
    for (const auto& prefix : prefixes)
        for (const char* edge : {"rise", "fall"}) {
            names.push_back(prefix + "_" + edge);
            names.push_back(prefix + "_" + edge + "_transition");
        }
    return names;
}

std::string describe_failure(const spice::Outcome& outcome, const std::string& deck_name)
{
    std::string message = deck_name + ": ngspice failed";
    for (const auto& error : outcome.result.errors)
        message += "\n  " + error;
    if (!outcome.log_path.empty())
        message += "\n  log: " + outcome.log_path;
    return message;
}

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

namespace {

CasePlan plan_with_kit(const StageCase& stage_case, const ValidationOptions& options, Kit& kit)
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

    CaseContext context{stage_case, options, kit, spef, netlist, trees, {}, {}};
    for (std::size_t k = 0; k < trees.size(); ++k)
        if (!trees[k].driver_is_port)
            context.net_of_driver[trees[k].driver] = k;

    CasePlan plan;
    std::map<std::string, std::shared_ptr<StageCircuit>> circuits;
    for (const auto& tree : trees) {
        if (tree.driver_is_port) {
            plan.skipped.push_back({spef.source, tree.net, tree.driver, "driven from port " + tree.driver});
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

}

std::optional<std::string> point_problem(const StageJob& job, const spice::PointResult& point,
                                         const std::string& deck_name)
{
    for (const auto& name : point.failed)
        if (name == spice::simulation_failure || name == spice::unparsed_line)
            throw Error(fmt::format("{}: point {} failed with a {} line", deck_name, point.label, name));
    if (!point.failed.empty())
        return "measure " + point.failed.front() + " failed";
    for (const auto& name : expected_measures(job))
        if (!point.values.count(name))
            return "measure " + name + " is missing";

    const double vdd = job.circuit->driver.corner.vdd;
    const auto switched = driver_levels(job, true);
    const auto initial = driver_levels(job, false);
    const auto nodes = checked_nodes(*job.circuit);
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        const std::pair<const char*, const std::map<std::string, bool>*> moments[] = {
            {"level", &switched},
            {"end", &initial},
        };
        for (const auto& [moment, levels] : moments) {
            const double level = value_of(point, fmt::format("{}_{}", moment, k + 1), deck_name);
            const double rail = levels->at(nodes[k].output) ? vdd : 0.0;
            if (std::abs(level - rail) > settle_band * vdd)
                return fmt::format("{} at {:.4f} V had not settled {}", nodes[k].what, level,
                                   std::string(moment) == "level" ? "at the second edge" : "at the stop time");
        }
    }
    return std::nullopt;
}

CasePlan plan_case(const StageCase& stage_case, const ValidationOptions& options)
{
    Kit kit;
    return plan_with_kit(stage_case, options, kit);
}

std::vector<StagePoint> plan_points(const StageJob& job, double stretch)
{
    const auto& header = job.circuit->header;
    const double time_unit = header.seconds_per_time_unit();
    std::vector<StagePoint> points;
    for (std::size_t k = 0; k < job.slews_seconds.size(); ++k) {
        StagePoint point;
        point.label = fmt::format("s{}", k);
        point.slew_seconds = job.slews_seconds[k];
        const double slew = point.slew_seconds / time_unit;
        auto ramps = cell::point_timing(header, slew, 1.0);   // one second, only for its ramps
        const double ramp = std::max(ramps.ramp_rise, ramps.ramp_fall);
        const double half_period = (window_base + ramp + settle_constants * job.circuit->settle_seconds) * stretch;
        point.timing = cell::point_timing(header, slew, half_period);
        points.push_back(point);
    }
    return points;
}

spice::Deck stage_deck(const StageJob& job, const std::vector<StagePoint>& points)
{
    const auto& circuit = *job.circuit;
    const auto& setup = circuit.driver;
    const double vdd = setup.corner.vdd;

    // driver
    std::string side_sources;
    for (const auto& [pin, level] : job.state.inputs)
        side_sources += side_source("in_" + sanitised(pin), level, vdd);
    std::string driver = "xd_" + sanitised(circuit.instance);
    for (const auto& node : circuit.driver_nodes)
        driver += " " + node;
    driver += " " + setup.cell + "\n";

    // wires
    std::string wires;
    int resistors = 0;
    int capacitors = 0;
    for (const auto& net : circuit.nets) {
        wires += "* net " + net.name + " from " + circuit.instance + ":" + net.output + "\n";
        for (const auto& resistor : net.resistors)
            wires += fmt::format("rw{} {} {} {}\n", ++resistors, resistor.first, resistor.second,
                                 spice::number(resistor.ohms));
        for (const auto& capacitor : net.capacitors)
            wires += fmt::format("cw{} {} 0 {}\n", ++capacitors, capacitor.node, spice::number(capacitor.farads));
    }

    // receivers
    std::string receivers;
    for (const auto& receiver : circuit.receivers) {
        receivers += "* " + receiver.instance + ":" + receiver.pin + " on net " + receiver.net + "\n";
        for (const auto& [pin, level] : receiver.side_levels)
            receivers += side_source("r_" + sanitised(receiver.instance) + "_" + sanitised(pin), level, vdd);
        std::string line = "xr_" + sanitised(receiver.instance);
        for (const auto& node : receiver.nodes)
            line += " " + node;
        receivers += line + " " + receiver.cell + "\n";
        for (const auto& output : receiver.outputs) {
            const auto& node = receiver.output_nodes.at(output);
            receivers += "c" + node + " " + node + " 0 " + spice::number(receiver_output_load) + "\n";
        }
    }

    // every net node and receiver output at its level before the first edge
    std::string nodeset;
    if (circuit.operating_point.nodeset) {
        const auto initial = driver_levels(job, false);
        std::map<std::string, bool> levels;
        for (const auto& net : circuit.nets) {
            const bool level = initial.at(net.output);
            levels[net.driver_node] = level;
            for (const auto& resistor : net.resistors) {
                levels[resistor.first] = level;
                levels[resistor.second] = level;
            }
            for (const auto& capacitor : net.capacitors)
                levels[capacitor.node] = level;
            for (const auto& receiver : circuit.receivers) {
                if (receiver.net != net.name)
                    continue;
                auto inputs = receiver.side_levels;
                inputs[receiver.pin] = level;
                const auto outputs = cell::output_levels(receiver.outputs, receiver.functions, inputs);
                for (const auto& [output, output_level] : outputs)
                    levels[receiver.output_nodes.at(output)] = output_level;
            }
        }
        for (const auto& [node, level] : levels)
            nodeset += ".nodeset v(" + node + ")=" + spice::number(level ? vdd : 0.0) + "\n";
    }

    std::string text_points;
    for (const auto& point : points)
        text_points += point_block(job, point);

    std::map<std::string, std::string> values = {
        {"title", job.name() + " at " + setup.corner.name},
        {"models", setup.corner.models.string()},
        {"netlist", circuit.netlist.string()},
        {"temperature", spice::number(setup.corner.temperature)},
        {"solver", circuit.operating_point.solver},
        {"vdd", spice::number(vdd)},
        {"input", "in_" + sanitised(job.pin)},
        {"side_sources", side_sources},
        {"driver", driver},
        {"wires", wires},
        {"receivers", receivers},
        {"nodeset", nodeset},
        {"points", text_points},
    };

    spice::Deck deck;
    deck.name = job.name();
    deck.text = spice::render(spice::read_template("validate.sp"), values);
    deck.includes = {setup.corner.models, circuit.netlist};
    deck.transients = static_cast<int>(points.size());
    return deck;
}

void mark_slowest(std::vector<ValidationRow>& rows)
{
    using Key = std::tuple<std::string, std::string, std::string, std::string, double>;
    std::map<Key, std::size_t> slowest;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& row = rows[k];
        Key key{row.spef, row.net, row.arc, row.edge, row.input_slew_seconds};
        auto [found, added] = slowest.emplace(key, k);
        if (!added && row.cell_delay_seconds > rows[found->second].cell_delay_seconds)
            found->second = k;
    }
    for (auto& row : rows)
        row.slowest = false;
    for (const auto& [key, k] : slowest)
        rows[k].slowest = true;
}

Validation validate(const std::vector<StageCase>& cases, const ValidationOptions& options)
{
    if (cases.empty())
        throw Error("no case to validate");
    if (options.workers < 1)
        throw Error("validation needs at least one worker");

    Validation validation;
    validation.corner = options.corner;
    Kit kit;
    std::vector<StageJob> jobs;
    for (const auto& stage_case : cases) {
        auto plan = plan_with_kit(stage_case, options, kit);
        jobs.insert(jobs.end(), plan.jobs.begin(), plan.jobs.end());
        validation.skipped.insert(validation.skipped.end(), plan.skipped.begin(), plan.skipped.end());
    }
    if (jobs.empty())
        throw Error("no net of the cases is driven by a cell, so nothing is validated");

    spice::PoolOptions pool;
    pool.workers = options.workers;
    pool.osdi = jobs.front().circuit->driver.osdi;
    for (const auto& job : jobs)
        if (job.circuit->driver.osdi != pool.osdi)
            throw Error(job.circuit->driver.cell + " loads " + job.circuit->driver.osdi.string()
                        + ", and the other cells of the run load " + pool.osdi.string());
    if (options.use_cache)
        pool.cache.emplace(options.build_root / "cache");
    pool.run_roots = {options.build_root / "run" / "validate" / options.corner};
    pool.progress_label = "validate " + options.corner;

    // rounds, the later ones with the half period doubled
    std::vector<std::vector<StagePoint>> pending;
    for (const auto& job : jobs)
        pending.push_back(plan_points(job, 1.0));
    std::vector<std::map<std::string, spice::PointResult>> results(jobs.size());
    for (int round = 0; round <= stretch_retries; ++round) {
        std::vector<std::size_t> order;
        for (std::size_t k = 0; k < jobs.size(); ++k)
            if (!pending[k].empty())
                order.push_back(k);
        if (order.empty())
            break;

        // the decks with the most simulated time go first, so that a round does not end on one
        // long deck with the other workers idle
        auto simulated = [&](std::size_t k) {
            double total = 0;
            for (const auto& point : pending[k])
                total += point.timing.stop;
            return total;
        };
        std::stable_sort(order.begin(), order.end(),
                         [&](std::size_t a, std::size_t b) { return simulated(a) > simulated(b); });
        std::vector<spice::Deck> decks;
        for (std::size_t k : order) {
            decks.push_back(stage_deck(jobs[k], pending[k]));
            if (round > 0)
                decks.back().name += fmt::format(".stretch{}", 1 << round);
        }

        auto outcomes = spice::run_pool(decks, pool);
        for (std::size_t d = 0; d < decks.size(); ++d) {
            const auto& deck = decks[d];
            const auto& outcome = outcomes[d];
            if (outcome.cached) {
                validation.cached_transients += deck.transients;
            } else {
                validation.transients += deck.transients;
                validation.cpu_seconds += outcome.cpu_seconds;
            }
            validation.operating_point_fallbacks += outcome.result.operating_point_fallbacks();
        }

        for (std::size_t d = 0; d < decks.size(); ++d) {
            const std::size_t k = order[d];
            const auto& deck = decks[d];
            const auto& outcome = outcomes[d];
            if (!outcome.result.errors.empty())
                throw Error(describe_failure(outcome, deck.name));
            if (!outcome.result.complete)
                throw Error(deck.name + ": ngspice stopped before the end of the deck (log: " + outcome.log_path + ")");

            std::map<std::string, const spice::PointResult*> by_label;
            for (const auto& point : outcome.result.points)
                by_label[point.label] = &point;
            std::map<std::string, StagePoint> stretched;
            for (const auto& point : plan_points(jobs[k], static_cast<double>(2 << round)))
                stretched[point.label] = point;

            std::vector<StagePoint> retry;
            for (const auto& point : pending[k]) {
                auto found = by_label.find(point.label);
                if (found == by_label.end())
                    throw Error(fmt::format("{}: point {} printed nothing (log: {})", deck.name, point.label,
                                            outcome.log_path));
                auto problem = point_problem(jobs[k], *found->second, deck.name);
                if (problem) {
                    if (round == stretch_retries)
                        throw Error(fmt::format("{}: point {} at {:g} ps: {} after the half period was doubled {} "
                                                "times (log: {})",
                                                deck.name, point.label, point.slew_seconds / picosecond, *problem,
                                                stretch_retries, outcome.log_path));
                    retry.push_back(stretched.at(point.label));
                    continue;
                }
                results[k][point.label] = *found->second;
            }
            pending[k] = retry;
        }
    }

    // rows by net, arc, slew and edge, with the side states side by side
    std::size_t group_start = 0;
    while (group_start < jobs.size()) {
        std::size_t group_end = group_start + 1;
        auto same_arc = [&](const StageJob& a, const StageJob& b) {
            return a.circuit == b.circuit && a.net == b.net && a.pin == b.pin;
        };
        while (group_end < jobs.size() && same_arc(jobs[group_start], jobs[group_end]))
            ++group_end;

        const auto& first = jobs[group_start];
        for (std::size_t s = 0; s < first.slews_seconds.size(); ++s) {
            const std::string label = fmt::format("s{}", s);
            for (const char* edge : {"rise", "fall"}) {
                for (std::size_t k = group_start; k < group_end; ++k) {
                    const auto& job = jobs[k];
                    const auto& circuit = *job.circuit;
                    const auto& net = circuit.nets.at(job.net);
                    const std::string deck_name = job.name();
                    auto found = results[k].find(label);
                    if (found == results[k].end())
                        throw Error(deck_name + ": point " + label + " has no result");
                    const auto& point = found->second;
                    const double derate = circuit.header.slew_derate_from_library;

                    ValidationRow row;
                    row.spef = circuit.spef;
                    row.net = net.name;
                    row.driver = circuit.instance + ":" + net.output;
                    row.driver_cell = circuit.driver.cell;
                    row.arc = arc_name(job);
                    row.state = job.state.label();
                    row.edge = edge;
                    row.input_slew_seconds = job.slews_seconds[s];
                    row.cell_delay_seconds = value_of(point, fmt::format("cell_{}", edge), deck_name);
                    row.driver_slew_seconds =
                        value_of(point, fmt::format("cell_{}_transition", edge), deck_name) / derate;
                    row.operating_point_fallback = point.operating_point_fallback;
                    for (std::size_t n = 0; n < net.sinks.size(); ++n) {
                        ValidationSink sink;
                        sink.pin = net.sinks[n].pin;
                        sink.delay_seconds = value_of(point, fmt::format("{}_{}", sink_measure(n), edge), deck_name);
                        sink.slew_seconds =
                            value_of(point, fmt::format("{}_{}_transition", sink_measure(n), edge), deck_name)
                            / derate;
                        row.sinks.push_back(sink);
                    }
                    if (!(row.driver_slew_seconds > 0))
                        throw Error(fmt::format("{}: point {} gives a {} driver slew of {:g} ps", deck_name, label,
                                                edge, row.driver_slew_seconds / picosecond));
                    validation.rows.push_back(row);
                }
            }
        }
        group_start = group_end;
    }
    mark_slowest(validation.rows);
    return validation;
}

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
        skipped.push_back({{"spef", skip.spef}, {"net", skip.net}, {"driver", skip.driver}, {"reason", skip.reason}});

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
