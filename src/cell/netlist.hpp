#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace workingload::cell {

struct Netlist {
    std::string cell;
    std::vector<std::string> ports;   // in .subckt order
    std::string text;                 // the cell and the PM_ subcircuits it calls, prepared
};

// Takes the cell's .subckt and its PM_ parasitic subcircuits from a kit SPICE file and
// prepares them for the OSDI BSIM-CMG model: each M device becomes an N device and its
// W is dropped, because the model takes nfin and rejects W. Layout comments ($X=...) go.
Netlist extract_netlist(const std::filesystem::path& kit_spice, const std::string& cell);
Netlist extract_netlist_text(const std::string& kit_text, const std::string& cell, const std::string& source_name);

}
