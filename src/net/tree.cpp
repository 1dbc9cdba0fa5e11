#include "net/tree.hpp"

#include <deque>
#include <map>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::net {

namespace {

struct Edge {
    std::string other;
    double ohms = 0;
    int resistor = 0;
};

}

Tree build_tree(const Net& net, const std::string& source)
{
    auto fail = [&](int line, const std::string& message) {
        throw Error(net_message(source, line, net.name, message));
    };

    // driver and sinks
    Tree tree;
    tree.net = net.name;
    const Connection* pin_driver = nullptr;
    const Connection* port_driver = nullptr;
    for (const auto& connection : net.connections) {
        if (connection.direction == Direction::bidirectional)
            fail(connection.line, fmt::format("{} is bidirectional, which is not read", connection.name));
        bool drives = connection.port ? connection.direction == Direction::input
                                      : connection.direction == Direction::output;
        if (!drives) {
            tree.sinks.push_back(Sink{connection.name, connection.port, 0, connection.line});
            continue;
        }
        const Connection*& slot = connection.port ? port_driver : pin_driver;
        if (slot != nullptr)
            fail(connection.line, fmt::format("two drivers, {} and {}", slot->name, connection.name));
        slot = &connection;
    }
    if (pin_driver != nullptr && port_driver != nullptr) {
        const Connection* later = pin_driver->line > port_driver->line ? pin_driver : port_driver;
        fail(later->line, fmt::format("two drivers, {} and {}", pin_driver->name, port_driver->name));
    }
    const Connection* driver = pin_driver != nullptr ? pin_driver : port_driver;
    if (driver == nullptr)
        fail(net.line, "no driver, neither an *I pin with direction O nor a *P port with direction I");
    tree.driver = driver->name;
    tree.driver_is_port = driver->port;
    tree.driver_line = driver->line;

    std::map<std::string, int> index;
    tree.nodes.push_back(Node{driver->name, 0, -1, 0, {}});
    index[driver->name] = 0;

    // a net without resistors is one node
    if (net.resistors.empty()) {
        std::map<std::string, bool> connected;
        for (const auto& connection : net.connections)
            connected[connection.name] = true;
        for (const auto& capacitor : net.capacitors) {
            if (!connected.count(capacitor.node) && capacitor.node.rfind(net.name + ":", 0) != 0)
                fail(capacitor.line, fmt::format("node {} is not a node of this net", capacitor.node));
            tree.nodes[0].farads += capacitor.farads;
        }
        return tree;
    }

    // resistors as edges
    std::map<std::string, std::vector<Edge>> edges;
    std::map<std::string, int> first_line;
    for (std::size_t i = 0; i < net.resistors.size(); ++i) {
        const Resistor& resistor = net.resistors[i];
        if (resistor.first == resistor.second)
            fail(resistor.line, fmt::format("resistor loop, a resistor from {} to itself", resistor.first));
        edges[resistor.first].push_back(Edge{resistor.second, resistor.ohms, static_cast<int>(i)});
        edges[resistor.second].push_back(Edge{resistor.first, resistor.ohms, static_cast<int>(i)});
        first_line.emplace(resistor.first, resistor.line);
        first_line.emplace(resistor.second, resistor.line);
    }

    // breadth first from the driver, so that parents come before children
    std::vector<int> parent_resistor{-1};
    for (std::size_t next = 0; next < tree.nodes.size(); ++next) {
        std::string name = tree.nodes[next].name;
        auto found = edges.find(name);
        if (found == edges.end())
            continue;
        for (const Edge& edge : found->second) {
            if (edge.resistor == parent_resistor[next])
                continue;
            if (index.count(edge.other)) {
                const Resistor& resistor = net.resistors[static_cast<std::size_t>(edge.resistor)];
                fail(resistor.line, fmt::format("resistor loop, closed by the resistor from {} to {}",
                                                resistor.first, resistor.second));
            }
            int child = static_cast<int>(tree.nodes.size());
            index[edge.other] = child;
            tree.nodes.push_back(Node{edge.other, 0, static_cast<int>(next), edge.ohms, {}});
            tree.nodes[next].children.push_back(child);
            parent_resistor.push_back(edge.resistor);
        }
    }

    // every node joined to the driver
    auto floating = [&](const std::string& node, int line) {
        fail(line, fmt::format("node {} is not joined to the driver {} by resistors", node, driver->name));
    };
    for (const auto& [name, line] : first_line)
        if (!index.count(name))
            floating(name, line);
    for (const auto& capacitor : net.capacitors) {
        auto found = index.find(capacitor.node);
        if (found == index.end())
            floating(capacitor.node, capacitor.line);
        tree.nodes[static_cast<std::size_t>(found->second)].farads += capacitor.farads;
    }
    for (auto& sink : tree.sinks) {
        auto found = index.find(sink.name);
        if (found == index.end())
            floating(sink.name, sink.line);
        sink.node = found->second;
    }
    return tree;
}

Moments admittance_moments(const Tree& tree, const std::vector<double>& extra_farads)
{
    if (!extra_farads.empty() && extra_farads.size() != tree.nodes.size())
        throw Error(fmt::format("net {}: {} extra capacitances for {} nodes", tree.net, extra_farads.size(),
                                tree.nodes.size()));

    std::vector<Moments> moments(tree.nodes.size());
    for (std::size_t i = 0; i < tree.nodes.size(); ++i)
        moments[i].y1 = tree.nodes[i].farads + (extra_farads.empty() ? 0.0 : extra_farads[i]);

    // children first, each through the resistor to its parent
    for (std::size_t i = tree.nodes.size(); i-- > 1;) {
        const Node& node = tree.nodes[i];
        const Moments& m = moments[i];
        double r = node.ohms_to_parent;
        Moments& up = moments[static_cast<std::size_t>(node.parent)];
        up.y1 += m.y1;
        up.y2 += m.y2 - r * m.y1 * m.y1;
        up.y3 += m.y3 - 2 * r * m.y1 * m.y2 + r * r * m.y1 * m.y1 * m.y1;
    }
    return moments.front();
}

std::vector<double> elmore_seconds(const Tree& tree, const std::vector<double>& extra_farads)
{
    if (!extra_farads.empty() && extra_farads.size() != tree.nodes.size())
        throw Error(fmt::format("net {}: {} extra capacitances for {} nodes", tree.net, extra_farads.size(),
                                tree.nodes.size()));

    // capacitance at and below each node, children first
    std::vector<double> below(tree.nodes.size());
    for (std::size_t i = 0; i < tree.nodes.size(); ++i)
        below[i] = tree.nodes[i].farads + (extra_farads.empty() ? 0.0 : extra_farads[i]);
    for (std::size_t i = tree.nodes.size(); i-- > 1;)
        below[static_cast<std::size_t>(tree.nodes[i].parent)] += below[i];

    // parents first
    std::vector<double> delay(tree.nodes.size(), 0.0);
    for (std::size_t i = 1; i < tree.nodes.size(); ++i) {
        const Node& node = tree.nodes[i];
        delay[i] = delay[static_cast<std::size_t>(node.parent)] + node.ohms_to_parent * below[i];
    }
    return delay;
}

PiModel pi_model(const Moments& moments)
{
    PiModel model;

    // A net without resistance, or with no capacitance behind its resistors, has y2 and
    // y3 at zero, and its whole capacitance is C1.
    if (!(moments.y2 < 0) || !(moments.y3 > 0)) {
        model.c1_farads = moments.y1;
        return model;
    }
    model.c2_farads = moments.y2 * moments.y2 / moments.y3;
    model.c1_farads = moments.y1 - model.c2_farads;
    model.rpi_ohms = -moments.y3 * moments.y3 / (moments.y2 * moments.y2 * moments.y2);
    return model;
}

}
