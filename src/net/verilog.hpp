#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace workingload::net {

struct Instance {
    std::string name;
    std::string cell;
    std::map<std::string, std::string> pins;  // pin to net, "" where left open
    int line = 0;
};

struct Netlist {
    std::string module;
    std::map<std::string, Instance> instances;
};

// Reads a structural Verilog netlist of one module: a port list, input, output and wire
// declarations (scalar or with one [msb:lsb] range) and cell instances with named
// connections to a net, a bit of a net or nothing. Throws workingload::Error as
// `file:line: message` on a missing file and on anything else.
Netlist read_verilog(const std::filesystem::path& path);
Netlist parse_verilog(const std::string& text, const std::string& source);

}
