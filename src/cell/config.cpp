#include "cell/config.hpp"

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <limits>
#include <regex>
#include <set>
#include <vector>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "error.hpp"

namespace workingload::cell {

namespace fs = std::filesystem;

namespace {

std::string replace_all(std::string text, const std::string& from, const std::string& to)
{
    for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

std::string required_string(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value)
        throw Error(where + " has no string " + key);
    return *value;
}

double required_number(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value)
        throw Error(where + " has no number " + key);
    return *value;
}

const toml::table& required_table(const toml::table& table, const std::string& key, const std::string& where)
{
    auto found = table[key].as_table();
    if (!found)
        throw Error(where + " has no [" + key + "]");
    return *found;
}

toml::table parse_config(const fs::path& config)
{
    try {
        return toml::parse_file(config.string());
    } catch (const toml::parse_error& error) {
        throw Error(config.string() + ": " + std::string(error.description()));
    }
}

double positive_number(const toml::table& table, const std::string& key, const std::string& where)
{
    const double value = required_number(table, key, where);
    if (!std::isfinite(value) || value <= 0)
        throw Error(fmt::format("{} {} is {:g}, not a positive number", where, key, value));
    return value;
}

Refinement refinement_of(const toml::table& root, const std::string& where)
{
    const auto& table = required_table(root, "refinement", where);
    const std::string table_where = where + " [refinement]";
    static const std::set<std::string> keys = {"bound_pct", "bound_ps", "share", "rounds"};
    for (const auto& [key, value] : table)
        if (!keys.count(std::string(key.str())))
            throw Error(table_where + " has an unknown key " + std::string(key.str()));

    Refinement refinement;
    refinement.bound_pct = positive_number(table, "bound_pct", table_where);
    refinement.bound_ps = positive_number(table, "bound_ps", table_where);
    refinement.share = positive_number(table, "share", table_where);
    if (refinement.share > 1)
        throw Error(fmt::format("{} share is {:g}, above 1", table_where, refinement.share));

    const auto rounds = table["rounds"].value<std::int64_t>();
    if (!rounds || *rounds < 0 || *rounds > std::numeric_limits<int>::max())
        throw Error(table_where + " has no whole count rounds of 0 or more");
    refinement.rounds = static_cast<int>(*rounds);
    return refinement;
}

// one file for a pattern whose last part may hold a *
fs::path single_match(const std::string& pattern, const std::string& what)
{
    fs::path path(pattern);
    std::string name = path.filename().string();
    if (name.find('*') == std::string::npos) {
        if (!fs::exists(path))
            throw Error(what + " " + pattern + " does not exist");
        return path;
    }
    std::string expression;
    for (char c : name) {
        if (c == '*')
            expression += ".*";
        else if (std::string(".+?()[]{}^$|\\").find(c) != std::string::npos)
            expression += std::string("\\") + c;
        else
            expression += c;
    }
    std::regex matcher(expression);
    std::vector<fs::path> found;
    if (fs::is_directory(path.parent_path()))
        for (const auto& entry : fs::directory_iterator(path.parent_path()))
            if (std::regex_match(entry.path().filename().string(), matcher))
                found.push_back(entry.path());
    if (found.empty())
        throw Error(what + " " + pattern + " matches no file");
    if (found.size() > 1)
        throw Error(what + " " + pattern + " matches " + std::to_string(found.size()) + " files");
    return found.front();
}

}

std::string expand_variables(const std::string& text)
{
    std::string result = text;
    for (const char* name : {"PDK_ROOT", "FLOW_HOME"}) {
        std::string token = std::string("$") + name;
        if (result.find(token) == std::string::npos)
            continue;
        const char* value = std::getenv(name);
        if (!value || !*value)
            throw Error(std::string("$") + name + " is not set");
        result = replace_all(result, token, value);
    }
    return result;
}

void check_solver(const std::string& solver, const std::string& where)
{
    if (solver != "klu" && solver != "sparse")
        throw Error(where + " solver is \"" + solver + "\", not klu or sparse");
}

Refinement read_refinement(const fs::path& config)
{
    return refinement_of(parse_config(config), config.string());
}

CellSetup resolve_cell(const fs::path& config, const std::string& cell, const std::string& corner_name,
                       const std::optional<std::string>& solver, std::optional<bool> nodeset)
{
    const toml::table root = parse_config(config);
    const std::string where = config.string();

    static const std::regex cell_name(R"(([A-Za-z0-9]+)_ASAP7_75t_(R|L|SL))");
    std::smatch parts;
    if (!std::regex_match(cell, parts, cell_name))
        throw Error("cell name " + cell + " is not of the form BASE_ASAP7_75t_R, _L or _SL");

    CellSetup setup;
    setup.cell = cell;
    setup.base = parts[1];
    setup.flavour = parts[2];

    const auto& cells = required_table(root, "cell", where);
    const auto* cell_table = cells[setup.base].as_table();
    if (!cell_table)
        throw Error(where + " has no [cell." + setup.base + "]");
    const std::string cell_where = where + " [cell." + setup.base + "]";
    const std::string group = required_string(*cell_table, "group", cell_where);

    // a flavour's own solver or nodeset, where its measurement differs from the cell's
    const toml::table* choice = cell_table;
    std::string choice_where = cell_where;
    if (cell_table->contains("flavour")) {
        const auto* by_flavour = (*cell_table)["flavour"].as_table();
        if (!by_flavour)
            throw Error(cell_where + " has a flavour that is not a table");
        for (const auto& [name, entry] : *by_flavour) {
            const std::string flavour(name.str());
            const std::string entry_where = where + " [cell." + setup.base + ".flavour." + flavour + "]";
            if (!root["flavour"][flavour].as_table())
                throw Error(entry_where + " names a flavour that [flavour] lacks");
            const auto* table = entry.as_table();
            if (!table)
                throw Error(entry_where + " is not a table");
            for (const auto& [key, value] : *table)
                if (key.str() != "solver" && key.str() != "nodeset")
                    throw Error(entry_where + " has the unknown key " + std::string(key.str()));
        }
        if (const auto* own = (*by_flavour)[setup.flavour].as_table()) {
            choice = own;
            choice_where = where + " [cell." + setup.base + ".flavour." + setup.flavour + "]";
        }
    }
    const toml::table& solver_table = choice->contains("solver") ? *choice : *cell_table;
    const std::string& solver_where = choice->contains("solver") ? choice_where : cell_where;
    const toml::table& nodeset_table = choice->contains("nodeset") ? *choice : *cell_table;
    const std::string& nodeset_where = choice->contains("nodeset") ? choice_where : cell_where;

    if (solver) {
        check_solver(*solver, "the run's");
        setup.operating_point.solver = *solver;
    } else {
        setup.operating_point.solver = required_string(solver_table, "solver", solver_where);
        check_solver(setup.operating_point.solver, solver_where);
    }
    if (!nodeset)
        nodeset = nodeset_table["nodeset"].value<bool>();
    if (!nodeset)
        throw Error(nodeset_where + " has no true or false nodeset");
    setup.operating_point.nodeset = *nodeset;
    if (cell_table->contains("current_load_ff"))
        setup.smallest_current_load = positive_number(*cell_table, "current_load_ff", cell_where) * 1e-15;
    setup.refinement = refinement_of(root, where);

    const auto& flavours = required_table(root, "flavour", where);
    const auto* flavour_table = flavours[setup.flavour].as_table();
    if (!flavour_table)
        throw Error(where + " has no [flavour." + setup.flavour + "]");
    const std::string threshold = required_string(*flavour_table, "threshold", where + " [flavour." + setup.flavour + "]");

    const auto& corners = required_table(root, "corner", where);
    const auto* corner_table = corners[corner_name].as_table();
    if (!corner_table)
        throw Error(where + " has no [corner." + corner_name + "]");
    const std::string corner_where = where + " [corner." + corner_name + "]";
    setup.corner.name = corner_name;
    setup.corner.process = required_string(*corner_table, "process", corner_where);
    setup.corner.vdd = required_number(*corner_table, "vdd", corner_where);
    setup.corner.temperature = required_number(*corner_table, "temperature", corner_where);
    setup.corner.models = single_match(expand_variables(required_string(*corner_table, "models", corner_where)),
                                       "device models");

    const auto& kit = required_table(root, "kit", where);
    auto fill = [&](std::string pattern) {
        pattern = replace_all(pattern, "{flavour}", setup.flavour);
        pattern = replace_all(pattern, "{group}", group);
        pattern = replace_all(pattern, "{threshold}", threshold);
        pattern = replace_all(pattern, "{process}", setup.corner.process);
        return expand_variables(pattern);
    };
    setup.netlist = single_match(fill(required_string(kit, "netlist", where + " [kit]")), "kit netlist");
    setup.liberty = single_match(fill(required_string(kit, "liberty", where + " [kit]")), "kit Liberty");
    setup.lef = single_match(fill(required_string(kit, "lef", where + " [kit]")), "kit LEF");
    setup.osdi = single_match(fill(required_string(kit, "osdi", where + " [kit]")), "OSDI model");
    return setup;
}

}
