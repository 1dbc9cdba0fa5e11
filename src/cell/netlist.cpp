#include "cell/netlist.hpp"

#include <fstream>
#include <regex>
#include <sstream>

#include "error.hpp"

namespace workingload::cell {

namespace {

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

std::string prepare_line(const std::string& line)
{
    static const std::regex layout_comment(R"(\s+\$\w+=\S+)");
    static const std::regex width(R"(\s+[Ww]=\S+)");
    std::string text = std::regex_replace(line, layout_comment, "");
    if (!text.empty() && (text[0] == 'M' || text[0] == 'm'))
        text = "N" + std::regex_replace(text, width, "");
    return text;
}

}

Netlist extract_netlist_text(const std::string& kit_text, const std::string& cell, const std::string& source_name)
{
    Netlist netlist;
    netlist.cell = cell;
    const std::string parasitic_prefix = "PM_" + cell + "%";

    std::istringstream stream(kit_text);
    std::string line;
    bool keep = false;
    bool found = false;
    int number = 0;
    int opened_at = 0;
    std::string prepared;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        auto fields = words(line);
        if (!fields.empty() && (fields[0] == ".subckt" || fields[0] == ".SUBCKT")) {
            if (keep)
                throw Error(source_name + ":" + std::to_string(number) + ": .subckt inside .subckt opened at line "
                            + std::to_string(opened_at));
            if (fields.size() < 2)
                throw Error(source_name + ":" + std::to_string(number) + ": .subckt without a name");
            const std::string& name = fields[1];
            keep = name == cell || name.rfind(parasitic_prefix, 0) == 0;
            opened_at = number;
            if (name == cell) {
                if (found)
                    throw Error(source_name + ": cell " + cell + " is defined twice");
                found = true;
                netlist.ports.assign(fields.begin() + 2, fields.end());
            }
        }
        if (keep) {
            if (!line.empty() && line[0] != '*')
                prepared += prepare_line(line) + "\n";
            if (!fields.empty() && (fields[0] == ".ends" || fields[0] == ".ENDS"))
                keep = false;
        }
    }
    if (keep)
        throw Error(source_name + ":" + std::to_string(opened_at) + ": .subckt is never closed");
    if (!found)
        throw Error(source_name + ": no .subckt " + cell);
    if (netlist.ports.empty())
        throw Error(source_name + ": .subckt " + cell + " has no ports");
    netlist.text = prepared;
    return netlist;
}

Netlist extract_netlist(const std::filesystem::path& kit_spice, const std::string& cell)
{
    std::ifstream file(kit_spice);
    if (!file)
        throw Error("cannot read kit netlist " + kit_spice.string());
    std::stringstream buffer;
    buffer << file.rdbuf();
    return extract_netlist_text(buffer.str(), cell, kit_spice.string());
}

}
