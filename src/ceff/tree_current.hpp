#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "ceff/current.hpp"
#include "ceff/ramp.hpp"
#include "net/tree.hpp"

namespace workingload::ceff {

// the largest tree that the integration takes, counted after 0 ohm resistors are joined
inline constexpr std::size_t tree_node_limit = 4000;

// A receiver pin at a node of the tree. It loads its node with first_farads until the node
// crosses the delay level and with second_farads after, as receiver_capacitance1 and
// receiver_capacitance2 give it.
struct TreeSink {
    std::string name;   // inst:pin
    int node = 0;       // of the TreeLoad
    double first_farads = 0;
    double second_farads = 0;
};

// An RC tree rooted at the driver, node 0, with parents before children and every pair of
// nodes across a 0 ohm resistor joined into one.
struct TreeLoad {
    std::string net;
    std::vector<double> farads;   // wire and coupling capacitance to ground
    std::vector<int> parent;      // -1 at node 0
    std::vector<double> ohms;     // to the parent
    std::vector<int> joined;      // the TreeLoad node of each net::Tree node
    std::vector<TreeSink> sinks;

    // capacitance at node 0 with its sinks before the delay level
    double driver_node_farads() const;

    // wire capacitance and every sink before the delay level
    double total_farads() const;
};

// Joins the nodes of the tree across 0 ohm resistors. Throws workingload::Error naming the net
// when the tree has no node, more than node_limit nodes once joined, a parent listed after its
// child, a negative or unreadable element, or no capacitance.
TreeLoad tree_load(const net::Tree& tree, std::size_t node_limit = tree_node_limit);

// adds a sink at node `tree_node` of the net::Tree that the load was made from
void add_sink(TreeLoad& load, const std::string& name, int tree_node, double first_farads, double second_farads);

// The tree as a linear RC network driven by a current into node 0. Each step holds the current
// and takes one TR-BDF2 step, a trapezoidal stage to 2 - sqrt 2 of the step and a BDF2 stage to
// its end, which is L-stable, so that a fast node behind a small resistance settles without
// ringing. Each stage solves the tree in its elimination order, leaves to driver and back, in
// time linear in the nodes. Levels are shares of the swing and currents are in farads times
// shares a second. The charge that the steps deliver is kept apart from the nodes' charge,
// which jumps where a sink's capacitance switches.
class TreeNetwork {
public:
    // the levels and delivered charge, to go back to
    struct State {
        std::vector<double> levels;
        double delivered = 0;
    };

    explicit TreeNetwork(const TreeLoad& load);

    std::size_t nodes() const { return farads_.size(); }
    double level(std::size_t node) const { return levels_[node]; }
    double delivered() const { return delivered_; }
    double farads(std::size_t node) const { return farads_[node]; }

    // every node at one level, with the charge that holds it there delivered
    void settle_at(double level);

    // changes a node's capacitance at its present level
    void set_farads(std::size_t node, double farads);

    void step(double current, double seconds);

    void save(State& state) const;
    void restore(const State& state);

private:
    // the elimination of (C + scale G), kept for the few scales that the steps use
    struct Factor {
        double scale = 0;
        std::vector<double> inverse;   // of the eliminated diagonal
        std::vector<double> ratio;     // scale G to the parent over the eliminated diagonal
    };

    const Factor& factor(double scale);
    void solve(double scale, std::vector<double>& right);

    std::vector<double> farads_;
    std::vector<int> parent_;
    std::vector<double> siemens_;   // to the parent
    std::vector<double> levels_;
    std::vector<double> start_;
    std::vector<double> work_;
    std::vector<Factor> factors_;
    std::size_t next_factor_ = 0;
    double delivered_ = 0;
};

struct SinkResult {
    std::string sink;
    double delay_seconds = 0;   // when the sink crosses the delay level, from the input's threshold crossing
    double slew_seconds = 0;    // first to second slew threshold over the derate
};

struct TreeResult {
    double ceff_farads = 0;          // charge delivered until the pin crosses the delay level, over that level
    double ceff_share = 0;           // ceff over the total with every sink before the delay level
    double driver_node_farads = 0;
    double total_farads = 0;
    std::size_t nodes = 0;
    double matched_farads = 0;       // the lumped load that crosses the delay level at the same time
    double delay_seconds = 0;        // delay table at the input slew and ceff
    double matched_delay_seconds = 0;
    double lumped_delay_seconds = 0;   // delay table at the input slew and the whole-swing C1 + C2, set by dcalc
    bool extrapolated = false;       // ceff lay below the first load index
    double pin_delay_seconds = 0;
    double slew_seconds = 0;         // of the pin, first to second slew threshold over the derate
    std::vector<SinkResult> sinks;   // in the order of TreeLoad::sinks
    long steps = 0;
};

// Integrates the current source into the tree from the first level until the pin and every
// sink have crossed the delay level and both slew levels. Below the first level the current
// depends on time only, as the loads' crossings of the first level give the charge against
// time, and every node starts at the level of the smallest load's charge spread over the
// tree. From the first level on, each step takes the current at its middle. A pin that runs
// ahead of the smallest load takes that load's current at its level, and so does, once the
// pin has crossed the delay level, a pin that trails the largest load. Above the last level of the waveforms the current falls linearly to zero at the
// rail, as the driver then works as a resistor to it, so that the far sinks can reach their
// upper slew level. A step in which a sink crosses the delay level is cut at the crossing and
// the sink's capacitance switches there.
//
// Ceff must lie between the driver node's capacitance and the total. A Ceff below the first
// load index is read by linear extrapolation from the first two index points and marked, and
// a Ceff above the last index throws OutsideLoadIndex. Throws workingload::Error naming net,
// arc and edge when the levels are unusable, the pin trails the largest load before the delay
// level, the step limit is reached, or a table lookup fails.
TreeResult tree_ceff(const TreeLoad& load, const CurrentSource& source, const EdgeLevels& levels,
                     const ArcTables& tables, double input_slew_seconds, const ArcName& name);

}
