#pragma once

#include <filesystem>
#include <optional>
#include <string>

namespace workingload::characterise {

struct Corner {
    std::string name;       // tt
    std::string process;    // TT, as in the kit's file names
    double vdd = 0;
    double temperature = 0;
    std::filesystem::path models;
};

// How a deck reaches its operating point. Both are chosen per cell by measured run time,
// because neither helps every cell, and neither changes the delays.
struct OperatingPoint {
    std::string solver = "klu";   // klu or sparse, ngspice's direct linear solver
    bool nodeset = false;         // .nodeset of each output at its level before the first edge
};

// One cell of one flavour at one corner, with every kit file it needs.
struct CellSetup {
    std::string cell;        // AOI22xp5_ASAP7_75t_R
    std::string base;        // AOI22xp5
    std::string flavour;     // R
    Corner corner;
    std::filesystem::path netlist;
    std::filesystem::path liberty;
    std::filesystem::path lef;
    std::filesystem::path osdi;
    OperatingPoint operating_point;
};

// Reads cells.toml and resolves the kit files of a cell name such as
// AOI22xp5_ASAP7_75t_R. $PDK_ROOT and $FLOW_HOME come from the environment. An unknown
// cell, flavour or corner, an unset variable, a kit file that is missing or matched more
// than once, and a cell without its solver and nodeset choice are errors. A solver or
// nodeset given here takes the place of the cell's choice, which may then be absent.
CellSetup resolve_cell(const std::filesystem::path& config, const std::string& cell, const std::string& corner,
                       const std::optional<std::string>& solver = {}, std::optional<bool> nodeset = {});

std::string expand_variables(const std::string& text);

// throws unless the solver is klu or sparse
void check_solver(const std::string& solver, const std::string& where);

}
