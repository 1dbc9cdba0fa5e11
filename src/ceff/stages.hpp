#pragma once

#include <filesystem>
#include <vector>

namespace workingload::ceff {

// one line of a stage list: a SPEF, its Verilog and the input slews to run it at
struct StageCase {
    std::filesystem::path spef;
    std::filesystem::path verilog;
    std::vector<double> slews_seconds;
    int line = 0;
};

// Reads a stage list of one case a line, `SPEF VERILOG SLEW_PS...`, whitespace separated,
// where `#` starts a comment and paths are taken relative to the list's folder. Throws
// workingload::Error as `file:line: message` on a missing SPEF or Verilog, a line of fewer
// than three fields and a slew that is not a positive number, and names the file of a list
// that cannot be read or holds no case.
std::vector<StageCase> read_stage_list(const std::filesystem::path& path);

}
