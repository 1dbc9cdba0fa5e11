#pragma once

#include <filesystem>
#include <vector>

namespace workingload::ceff {

struct StageCase {
    std::filesystem::path spef;
    std::filesystem::path verilog;
    std::vector<double> slews_seconds;
    int line = 0;
};

// One case a line, `SPEF VERILOG SLEW_PS...`, whitespace separated, `#` starting a comment,
// paths relative to the list file's folder. A missing file, a line of fewer than three
// fields, a slew that is not a positive number and an empty list are errors naming file and line.
std::vector<StageCase> read_stage_list(const std::filesystem::path& path);

}
