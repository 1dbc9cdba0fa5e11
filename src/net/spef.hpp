#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace workingload::net {

enum class Direction { input, output, bidirectional };

// a *P port or *I inst:pin of a *CONN section, with its name map applied
struct Connection {
    std::string name;
    bool port = false;
    Direction direction = Direction::input;
    int line = 0;
};

// a capacitor to ground; a coupling capacitor is moved to ground at the node of its own net
struct Capacitor {
    std::string node;
    double farads = 0;
    int line = 0;
};

struct Resistor {
    std::string first;
    std::string second;
    double ohms = 0;
    int line = 0;
};

struct Net {
    std::string name;
    double total_farads = 0;
    int line = 0;
    std::vector<Connection> connections;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;
};

struct Spef {
    std::string source;
    double seconds_per_time_unit = 0;
    double farads_per_capacitance_unit = 0;
    double ohms_per_resistance_unit = 0;
    std::vector<Connection> ports;
    std::vector<Net> nets;
};

// Reads IEEE 1481 SPEF with *D_NET blocks only. All values are in seconds, farads
// and ohms. Throws workingload::Error as `file:line: message`, naming the net inside
// a *D_NET, on a missing file, an unknown unit or keyword and any line it cannot read.
Spef read_spef(const std::filesystem::path& path);
Spef parse_spef(const std::string& text, const std::string& source);

// `file:line: net NAME: message`, the form of every message about a net
std::string net_message(const std::string& source, int line, const std::string& net, const std::string& message);

}
