#include "ceff/stages.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::ceff {

namespace fs = std::filesystem;

namespace {

constexpr double picosecond = 1e-12;

}

std::vector<StageCase> read_stage_list(const fs::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(fmt::format("{}: cannot open: {}", path.string(), std::strerror(errno)));
    const fs::path folder = path.parent_path();

    std::vector<StageCase> cases;
    std::string row;
    int number = 0;
    while (std::getline(file, row)) {
        ++number;
        auto fail = [&](const std::string& message) {
            throw Error(fmt::format("{}:{}: {}", path.string(), number, message));
        };

        std::size_t comment = row.find('#');
        if (comment != std::string::npos)
            row.erase(comment);
        std::istringstream words(row);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields.size() < 3)
            fail(fmt::format("expected SPEF VERILOG SLEW_PS..., found {} {}", fields.size(),
                             fields.size() == 1 ? "field" : "fields"));

        StageCase stage;
        stage.line = number;
        stage.spef = folder / fields[0];
        stage.verilog = folder / fields[1];
        for (const auto& [what, file_path] : {std::pair{"SPEF", &stage.spef}, std::pair{"Verilog", &stage.verilog}})
            if (!fs::is_regular_file(*file_path))
                fail(fmt::format("{} {} does not exist", what, file_path->string()));

        for (std::size_t k = 2; k < fields.size(); ++k) {
            const char* begin = fields[k].c_str();
            char* end = nullptr;
            errno = 0;
            const double slew_ps = std::strtod(begin, &end);
            if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(slew_ps) || !(slew_ps > 0))
                fail(fmt::format("slew '{}' is not a positive number of picoseconds", fields[k]));
            stage.slews_seconds.push_back(slew_ps * picosecond);
        }
        cases.push_back(stage);
    }
    if (file.bad())
        throw Error(fmt::format("{}: read failed", path.string()));
    if (cases.empty())
        throw Error(fmt::format("{}: holds no case", path.string()));
    return cases;
}

}
