#pragma once

#include <filesystem>
#include <string>

namespace workingload::characterise {

// width times height from the SIZE statement of the cell's MACRO, in square microns
double lef_area(const std::filesystem::path& lef, const std::string& cell);

}
