#include "ceff/stage_deck.hpp"

#include <map>
#include <string>

#include <fmt/format.h>

#include "ceff/stage_detail.hpp"
#include "error.hpp"
#include "spice/render.hpp"

namespace workingload::ceff {

namespace {

// the node between the driver's output port and the net, across the charge source
std::string port_node(const StageNet& net)
{
    return "port_" + net.driver_node;
}

std::string far_node(const StageNet& net)
{
    return "pi_" + net.driver_node;
}

const net::PiModel& pi_of(const StageNet& net, bool rising)
{
    return rising ? net.pi_rise : net.pi_fall;
}

bool has_far_node(const net::PiModel& model)
{
    return model.rpi_ohms > 0 && model.c2_farads > 0;
}

std::string edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

// each net's sinks as capacitors of the edge's whole-swing pin capacitance
std::string fixed_capacitors(const StageJob& job, const std::string& edge)
{
    const auto& circuit = *job.circuit;
    std::string text;
    int capacitors = 0;
    for (std::size_t n = 0; n < circuit.nets.size(); ++n) {
        const auto& net = circuit.nets[n];
        const bool rising = net_rises(job, n, edge);
        for (const auto& sink : net.sinks) {
            if (sink.cell.empty())
                continue;
            text += fmt::format("* {} ({}) {}_capacitance on net {}\n", sink.pin, sink.cell, edge_name(rising),
                                net.name);
            text += fmt::format("cs{} {} 0 {}\n", ++capacitors, sink.node,
                                spice::number(rising ? sink.capacitance.rise_farads : sink.capacitance.fall_farads));
        }
    }
    return text;
}

std::string pi_elements(const StageJob& job, const std::string& edge)
{
    const auto& circuit = *job.circuit;
    std::string text;
    for (std::size_t n = 0; n < circuit.nets.size(); ++n) {
        const auto& net = circuit.nets[n];
        const bool rising = net_rises(job, n, edge);
        const auto& model = pi_of(net, rising);
        text += fmt::format("* net {} from {}:{}, its {} pi model\n", net.name, circuit.instance, net.output,
                            edge_name(rising));
        text += fmt::format("cpnear{} {} 0 {}\n", n + 1, net.driver_node, spice::number(model.c1_farads));
        if (has_far_node(model)) {
            text += fmt::format("rpi{} {} {} {}\n", n + 1, net.driver_node, far_node(net),
                                spice::number(model.rpi_ohms));
            text += fmt::format("cpfar{} {} 0 {}\n", n + 1, far_node(net), spice::number(model.c2_farads));
        }
    }
    return text;
}

std::string point_block(const StageJob& job, const ReductionRun& run, const StagePoint& point)
{
    const auto& circuit = *job.circuit;
    const auto& net = circuit.nets.at(job.net);
    const auto& header = circuit.header;
    const double vdd = circuit.driver.corner.vdd;
    const bool rising = run.edge == "rise";

    std::string text = point_header(point);
    text += settle_measures(checked_nodes(job, run), point);

    // the input edge that moves the output along the run's edge
    const bool at_first = rising == job.state.positive;
    const std::string at = spice::number(at_first ? point.timing.first_edge : point.timing.second_edge);
    const std::string input_edge = at_first ? "rise" : "fall";
    const std::string input_level =
        spice::number(threshold(at_first ? header.input_threshold_pct_rise : header.input_threshold_pct_fall, vdd));
    const std::string in = "in_" + sanitised(job.pin);
    text += edge_measures("cell", in, net.driver_node, rising, input_edge, input_level, at, header, vdd);
    if (run.load == StageLoad::pi_model)
        return text;

    for (std::size_t k = 0; k < net.sinks.size(); ++k)
        text += edge_measures(sink_measure(k), in, net.sinks[k].node, rising, input_edge, input_level, at, header,
                              vdd);

    // A `meas integ` whose `to=` names a failed crossing prints error lines that fail the
    // whole point, so the charge is integrated with integ() and read at both ends instead,
    // which lets a missed crossing fail its measure and stretch the point.
    const std::string level =
        spice::number(threshold(rising ? header.output_threshold_pct_rise : header.output_threshold_pct_fall, vdd));
    text += "let charge = integ(i(vcharge))\n";
    text += fmt::format("meas tran {} find charge at={}\n", charge_measure(run.edge, true), at);
    text += fmt::format("meas tran {} find charge when v({})={} td={} {}=1\n", charge_measure(run.edge, false),
                        net.driver_node, level, at, run.edge);
    return text;
}

}

std::string ReductionRun::name() const
{
    return std::string(load == StageLoad::fixed_tree ? "fixed_tree" : "pi") + "." + edge;
}

bool net_rises(const StageJob& job, std::size_t net, const std::string& edge)
{
    const bool rising = edge == "rise";
    const bool input_high = rising == job.state.positive;
    const std::string& output = job.circuit->nets.at(net).output;
    const bool before = driver_levels(job, !input_high).at(output);
    const bool after = driver_levels(job, input_high).at(output);
    return before == after ? rising : after;
}

std::string charge_measure(const std::string& edge, bool at_start)
{
    return "charge_" + edge + (at_start ? "_start" : "");
}

std::vector<CheckedNode> checked_nodes(const StageJob& job, const ReductionRun& run)
{
    const auto& circuit = *job.circuit;
    if (run.load == StageLoad::fixed_tree)
        return checked_nodes(circuit);

    std::vector<CheckedNode> nodes;
    for (std::size_t n = 0; n < circuit.nets.size(); ++n) {
        const auto& net = circuit.nets[n];
        nodes.push_back({net.driver_node, "driver pin " + circuit.instance + ":" + net.output, net.output});
        if (has_far_node(pi_of(net, net_rises(job, n, run.edge))))
            nodes.push_back({far_node(net), "far node of the pi model of net " + net.name, net.output});
    }
    return nodes;
}

std::vector<std::string> expected_measures(const StageJob& job, const ReductionRun& run)
{
    std::vector<std::string> names;
    const auto nodes = checked_nodes(job, run);
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        names.push_back(fmt::format("level_{}", k + 1));
        names.push_back(fmt::format("end_{}", k + 1));
    }
    std::vector<std::string> prefixes{"cell"};
    if (run.load == StageLoad::fixed_tree)
        for (std::size_t k = 0; k < job.circuit->nets.at(job.net).sinks.size(); ++k)
            prefixes.push_back(sink_measure(k));
    for (const auto& prefix : prefixes) {
        names.push_back(prefix + "_" + run.edge);
        names.push_back(prefix + "_" + run.edge + "_transition");
    }
    if (run.load == StageLoad::fixed_tree) {
        names.push_back(charge_measure(run.edge, true));
        names.push_back(charge_measure(run.edge, false));
    }
    return names;
}

spice::Deck reduction_deck(const StageJob& job, const ReductionRun& run, const std::vector<StagePoint>& points)
{
    const auto& circuit = *job.circuit;
    const auto& setup = circuit.driver;
    const double vdd = setup.corner.vdd;
    if (!circuit.pin_loads)
        throw Error(job.name() + ": the reduction runs need the receivers' pin capacitance, and none was read");
    if (run.edge != "rise" && run.edge != "fall")
        throw Error(fmt::format("{}: a reduction run keeps the edge rise or fall, not '{}'", job.name(), run.edge));
    const bool fixed = run.load == StageLoad::fixed_tree;
    const auto& job_net = circuit.nets.at(job.net);

    // driver, with the charge source between its output port and the job's net
    std::string driver = "xd_" + sanitised(circuit.instance);
    for (const auto& node : circuit.driver_nodes)
        driver += " " + (fixed && node == job_net.driver_node ? port_node(job_net) : node);
    driver += " " + setup.cell + "\n";
    if (fixed)
        driver += "vcharge " + port_node(job_net) + " " + job_net.driver_node + " 0\n";

    const std::string wires = fixed ? wire_elements(circuit) : pi_elements(job, run.edge);
    const std::string loads = fixed ? fixed_capacitors(job, run.edge) : "";

    // every node at its net's level before the first edge
    std::string nodeset;
    if (circuit.operating_point.nodeset) {
        const auto initial = driver_levels(job, false);
        std::map<std::string, bool> levels;
        for (std::size_t n = 0; n < circuit.nets.size(); ++n) {
            const auto& net = circuit.nets[n];
            const bool level = initial.at(net.output);
            levels[net.driver_node] = level;
            if (fixed) {
                if (n == job.net)
                    levels[port_node(net)] = level;
                for (const auto& resistor : net.resistors) {
                    levels[resistor.first] = level;
                    levels[resistor.second] = level;
                }
                for (const auto& capacitor : net.capacitors)
                    levels[capacitor.node] = level;
            } else if (has_far_node(pi_of(net, net_rises(job, n, run.edge)))) {
                levels[far_node(net)] = level;
            }
        }
        for (const auto& [node, level] : levels)
            nodeset += ".nodeset v(" + node + ")=" + spice::number(level ? vdd : 0.0) + "\n";
    }

    std::string text_points;
    for (const auto& point : points)
        text_points += point_block(job, run, point);

    const std::string load_name = fixed ? "the fixed-capacitor tree" : "the pi model";
    return validate_deck(job,
                         {job.name() + "." + run.name(),
                          " into " + load_name + ", " + run.edge + " edge, at " + setup.corner.name, driver, wires,
                          loads, nodeset, text_points},
                         points.size());
}

}
