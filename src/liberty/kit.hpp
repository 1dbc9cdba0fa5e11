#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace workingload::liberty {

struct KitPin {
    std::string name;
    std::string direction;
    std::string function;
};

// What the project takes from a kit cell: pins, functions and index grids. Table
// values are never read.
struct KitCell {
    std::string name;
    std::vector<KitPin> pins;
    std::vector<double> slew_index;   // index_1 of the cell's timing tables
    std::vector<double> load_index;   // index_2 of the cell's timing tables
};

struct KitLibrary {
    Header header;
    std::map<std::string, KitCell> cells;
};

// Reads the header and the named cells. Throws workingload::Error on a missing file,
// a garbled line, a missing header attribute, a missing cell, or timing tables of one
// cell whose grids differ.
KitLibrary read_kit(const std::filesystem::path& path, const std::vector<std::string>& cell_names);
Header read_header(const Group& library);
KitCell read_cell(const Group& cell);

// Reads a table group with explicit index_1, index_2 and values, as write_library writes it.
Table read_table(const Group& table);

}
