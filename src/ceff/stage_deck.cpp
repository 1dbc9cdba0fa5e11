#include "ceff/stage_deck.hpp"

#include <algorithm>
#include <map>
#include <set>

#include <fmt/format.h>

#include "ceff/stage_detail.hpp"
#include "cell/prepare.hpp"
#include "spice/render.hpp"

namespace workingload::ceff {

namespace {

// Every receiver output carries this load, about one small receiver pin.
constexpr double receiver_output_load = 1 * femtofarad;

// The first half period is window_base + the input ramp + settle_constants time constants
// of the slowest net. A node enters the settle band about 5.3 time constants after its edge.
constexpr double window_base = 50 * picosecond;
constexpr double settle_constants = 7;

}

double threshold(double percent, double vdd)
{
    return percent / 100.0 * vdd;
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

std::string point_header(const StagePoint& point)
{
    const auto& t = point.timing;
    std::string text;
    text += "alterparam ramp_rise=" + spice::number(t.ramp_rise) + "\n";
    text += "alterparam ramp_fall=" + spice::number(t.ramp_fall) + "\n";
    text += "alterparam t1=" + spice::number(t.first_edge) + "\n";
    text += "alterparam t2=" + spice::number(t.second_edge) + "\n";
    text += "reset\n";
    text += "echo \"@point " + point.label + "\"\n";
    text += "tran " + spice::number(t.maximum_step) + " " + spice::number(t.stop) + " 0 "
            + spice::number(t.maximum_step) + "\n";
    return text;
}

std::string settle_measures(const std::vector<CheckedNode>& nodes, const StagePoint& point)
{
    const auto& t = point.timing;
    std::string text;
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        text += fmt::format("meas tran level_{} find v({}) at={}\n", k + 1, nodes[k].node,
                            spice::number(t.second_edge));
        text += fmt::format("meas tran end_{} find v({}) at={}\n", k + 1, nodes[k].node,
                            spice::number(t.stop - t.maximum_step));
    }
    return text;
}

std::string wire_elements(const StageCircuit& circuit)
{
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
    return wires;
}

std::string side_source(const std::string& node, bool level, double vdd)
{
    return "v" + node + " " + node + " 0 " + spice::number(level ? vdd : 0.0) + "\n";
}

spice::Deck validate_deck(const StageJob& job, const DeckParts& parts, std::size_t transients)
{
    const auto& circuit = *job.circuit;
    const auto& setup = circuit.driver;
    const double vdd = setup.corner.vdd;
    std::string side_sources;
    for (const auto& [pin, level] : job.state.inputs)
        side_sources += side_source("in_" + sanitised(pin), level, vdd);

    std::map<std::string, std::string> values = {
        {"title", job.name() + parts.title},
        {"models", setup.corner.models.string()},
        {"netlist", circuit.netlist.string()},
        {"temperature", spice::number(setup.corner.temperature)},
        {"solver", circuit.operating_point.solver},
        {"vdd", spice::number(vdd)},
        {"input", "in_" + sanitised(job.pin)},
        {"side_sources", side_sources},
        {"driver", parts.driver},
        {"wires", parts.wires},
        {"receivers", parts.receivers},
        {"nodeset", parts.nodeset},
        {"points", parts.points},
    };

    spice::Deck deck;
    deck.name = parts.name;
    deck.text = spice::render(spice::read_template("validate.sp"), values);
    deck.includes = {setup.corner.models, circuit.netlist};
    deck.transients = static_cast<int>(transients);
    return deck;
}

namespace {

std::string point_block(const StageJob& job, const StagePoint& point)
{
    const auto& circuit = *job.circuit;
    const auto& net = circuit.nets.at(job.net);
    const auto& header = circuit.header;
    const double vdd = circuit.driver.corner.vdd;
    const auto& t = point.timing;
    const std::string first = spice::number(t.first_edge);
    const std::string second = spice::number(t.second_edge);

    std::string text = point_header(point);

    // every net node must have settled before the second edge and at the end
    text += settle_measures(checked_nodes(circuit), point);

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

}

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

std::string sink_measure(std::size_t k)
{
    return fmt::format("sink{}", k + 1);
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
    std::string driver = "xd_" + sanitised(circuit.instance);
    for (const auto& node : circuit.driver_nodes)
        driver += " " + node;
    driver += " " + setup.cell + "\n";

    const std::string wires = wire_elements(circuit);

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

    return validate_deck(job, {job.name(), " at " + setup.corner.name, driver, wires, receivers, nodeset, text_points},
                         points.size());
}

}
