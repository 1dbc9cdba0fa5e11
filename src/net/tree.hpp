#pragma once

#include <string>
#include <vector>

#include "net/spef.hpp"

namespace workingload::net {

struct Node {
    std::string name;
    double farads = 0;
    int parent = -1;
    double ohms_to_parent = 0;
    std::vector<int> children;
};

struct Sink {
    std::string name;
    bool port = false;
    int node = 0;
    int line = 0;
};

// An RC tree rooted at the driver, node 0. Nodes are listed parents before children.
struct Tree {
    std::string net;
    std::string driver;
    bool driver_is_port = false;
    int driver_line = 0;
    std::vector<Node> nodes;
    std::vector<Sink> sinks;
};

// Builds the tree of one net. The driver is the *I pin with direction O or, where there is
// none, the *P port with direction I. A net without resistors is lumped at the driver.
// Throws workingload::Error naming the net and line on two drivers or none, a
// bidirectional connection, a resistor loop or a node not joined to the driver.
Tree build_tree(const Net& net, const std::string& source);

// Y(s) = y1 s + y2 s^2 + y3 s^3 at the driver, in farads, seconds farads and seconds^2 farads
struct Moments {
    double y1 = 0;
    double y2 = 0;
    double y3 = 0;
};

// the moments with extra_farads[i] added at node i; extra_farads is empty or one value a node
Moments admittance_moments(const Tree& tree, const std::vector<double>& extra_farads = {});

// the Elmore delay from the driver to each node, with extra_farads as in admittance_moments
std::vector<double> elmore_seconds(const Tree& tree, const std::vector<double>& extra_farads = {});

// C1 at the driver, Rpi, then C2
struct PiModel {
    double c1_farads = 0;
    double rpi_ohms = 0;
    double c2_farads = 0;
};

PiModel pi_model(const Moments& moments);

}
