#include "char/lef.hpp"

#include <fstream>
#include <sstream>
#include <string>

#include "error.hpp"

namespace workingload::characterise {

double lef_area(const std::filesystem::path& lef, const std::string& cell)
{
    std::ifstream file(lef);
    if (!file)
        throw Error("cannot read LEF " + lef.string());

    std::string line;
    bool inside = false;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "MACRO") {
            std::string name;
            words >> name;
            inside = name == cell;
        } else if (inside && first == "SIZE") {
            double width = 0;
            double height = 0;
            std::string by;
            if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
                throw Error(lef.string() + ":" + std::to_string(number) + ": cannot read SIZE of " + cell);
            return width * height;
        } else if (inside && first == "END") {
            std::string name;
            words >> name;
            if (name == cell)
                break;
        }
    }
    throw Error(lef.string() + ": no SIZE for MACRO " + cell);
}

}
