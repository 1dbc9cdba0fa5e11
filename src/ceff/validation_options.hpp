#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace workingload::ceff {

// The solver and nodeset of every validation deck default to KLU without a nodeset, the
// choice measured in the README's section "Operating point of the validation decks". The
// sparse solver did not finish two transients there, and the nodeset saved no time.
struct ValidationOptions {
    std::filesystem::path config = "cells.toml";
    std::string corner = "tt";
    int workers = 1;
    std::filesystem::path build_root = "build";
    bool use_cache = true;
    std::string solver = "klu";
    bool nodeset = false;   // .nodeset of every net node and receiver output at its first level

    // Held-out slews must lie index_clearance of their interval off every slew index point of
    // the driver arc's tables in these Liberty files (DR8). Empty for no such check.
    std::vector<std::filesystem::path> held_out_liberty;
    double index_clearance = 0;

    // With reduction, each job also runs into its tree with every receiver replaced by its
    // whole-swing pin capacitance from these Liberty files, and into each net's pi model.
    bool reduction = false;
    std::vector<std::filesystem::path> pin_liberty;
};

}
