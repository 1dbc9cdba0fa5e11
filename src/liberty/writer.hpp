#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace workingload::liberty {

// The first line is the comment `/* <first_comment> */`, then the library group with
// the full header, one lu_table_template per distinct grid, and the cells. Templates
// are named delay_template_<n1>x<n2>_<k>, with k counting the grids of one shape in
// order of their index values.
std::string write_library(const std::string& library_name, const Header& header,
                          const std::vector<CellModel>& cells, const std::string& first_comment);

// Merges per-cell files written by write_library into one library. Headers must agree
// attribute for attribute; a cell may appear once. Templates are collected by grid
// over all inputs and renamed as write_library names them, and every table is pointed
// at its new name.
std::string merge_libraries(const std::string& library_name,
                            const std::vector<std::filesystem::path>& inputs,
                            const std::string& first_comment);

}
