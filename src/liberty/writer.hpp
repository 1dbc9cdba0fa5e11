#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace workingload::liberty {

// begins the first comment of a cell's Liberty that is kept apart because the cell is left out
inline const std::string left_out_mark = "Left out of every library";

// The first line is the comment `/* <first_comment> */`, then the library group with
// the full header, one lu_table_template per distinct grid, and the cells. Templates
// are named delay_template_<n1>x<n2>_<k>, with k counting the grids of one shape in
// order of their index values. An input pin with a receiver model gets a
// receiver_capacitance group of four one-row tables, whose templates over
// input_net_transition alone follow the delay templates as
// receiver_capacitance_template_<n>_<k>, numbered in the same way.
std::string write_library(const std::string& library_name, const Header& header,
                          const std::vector<CellModel>& cells, const std::string& first_comment);

// Merges per-cell files written by write_library into one library. Headers must agree
// attribute for attribute; a cell may appear once. Templates are collected by grid
// over all inputs and renamed as write_library names them, and every table is pointed
// at its new name. A timing or receiver table whose index does not match its template,
// a template over other variables than write_library writes, and a group in a pin other
// than timing and receiver_capacitance are errors that give the line. An input whose
// first comment begins with left_out_mark is refused.
std::string merge_libraries(const std::string& library_name,
                            const std::vector<std::filesystem::path>& inputs,
                            const std::string& first_comment);

}
