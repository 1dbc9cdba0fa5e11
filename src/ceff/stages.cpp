#include "ceff/stages.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::ceff {

namespace fs = std::filesystem;

std::vector<StageCase> read_stage_list(const fs::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read stage list " + path.string());
    const fs::path folder = path.parent_path();

    std::vector<StageCase> cases;
    std::string text;
    for (int line = 1; std::getline(file, text); ++line) {
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream fields(text);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        const std::string where = fmt::format("{}:{}", path.string(), line);
        if (words.size() < 3)
            throw Error(where + ": expected 'SPEF VERILOG SLEW_PS...', found " + std::to_string(words.size())
                        + (words.size() == 1 ? " field" : " fields"));

        StageCase stage;
        stage.line = line;
        stage.spef = folder / words[0];
        stage.verilog = folder / words[1];
        for (const auto& file_path : {stage.spef, stage.verilog})
            if (!fs::is_regular_file(file_path))
                throw Error(where + ": no file " + file_path.string());
        for (std::size_t k = 2; k < words.size(); ++k) {
            double slew = 0;
            std::size_t used = 0;
            try {
                slew = std::stod(words[k], &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != words[k].size() || !(slew > 0) || !std::isfinite(slew))
                throw Error(where + ": slew '" + words[k] + "' is not a positive number of ps");
            stage.slews_seconds.push_back(slew * 1e-12);
        }
        cases.push_back(stage);
    }
    if (cases.empty())
        throw Error("stage list " + path.string() + " holds no case");
    return cases;
}

}
