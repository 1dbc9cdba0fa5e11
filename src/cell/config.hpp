#pragma once

#include <filesystem>
#include <optional>
#include <string>

namespace workingload::cell {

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

// How far interpolation between grid points may miss ngspice at the centre of an
// interval. A centre misses when the error is above `share` of the larger of bound_pct of
// the simulated value and bound_ps, and each miss adds index points, at most `rounds` times.
struct Refinement {
    double bound_pct = 0;
    double bound_ps = 0;
    double share = 0;
    int rounds = 0;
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
    Refinement refinement;
    double smallest_current_load = 0;   // farads, the first lumped load of the current data, 0 where unset
};

// Reads cells.toml and resolves the kit files of a cell name such as
// AOI22xp5_ASAP7_75t_R. $PDK_ROOT and $FLOW_HOME come from the environment. An unknown
// cell, flavour or corner, an unset variable, a kit file that is missing or matched more
// than once, a cell without its solver and nodeset choice and a missing or garbled
// [refinement] are errors. A solver or nodeset given here takes the place of the cell's
// choice, which may then be absent.
CellSetup resolve_cell(const std::filesystem::path& config, const std::string& cell, const std::string& corner,
                       const std::optional<std::string>& solver = {}, std::optional<bool> nodeset = {});

// [refinement] of the config; a missing table or key, an unknown key, a number that is not
// positive and finite, a share above 1 and a count that is not a whole number of 0 or more
// are errors
Refinement read_refinement(const std::filesystem::path& config);

std::string expand_variables(const std::string& text);

// throws unless the solver is klu or sparse
void check_solver(const std::string& solver, const std::string& where);

}
