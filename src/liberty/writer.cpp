#include "liberty/writer.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/kit.hpp"

namespace workingload::liberty {

namespace {

using Grid = std::pair<std::vector<double>, std::vector<double>>;

const char* const table_types[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string format_list(const std::vector<double>& values, std::size_t begin, std::size_t count)
{
    std::string text;
    for (std::size_t i = begin; i < begin + count; ++i) {
        if (i > begin)
            text += ", ";
        text += format_number(values[i]);
    }
    return text;
}

Attribute simple(const std::string& name, const std::string& text, bool quoted = false)
{
    return {name, {{text, quoted}}, false, 0};
}

Attribute simple(const std::string& name, double value)
{
    return simple(name, format_number(value));
}

Attribute complex(const std::string& name, std::vector<Value> values)
{
    return {name, std::move(values), true, 0};
}

Group group(const std::string& type, const std::string& name)
{
    Group result;
    result.type = type;
    if (!name.empty())
        result.names.push_back(name);
    return result;
}

// Number the grids of each shape in the order of their content, so that a name depends
// only on the set of grids in the file and not on the order of cells.
std::map<Grid, std::string> name_templates(const std::set<Grid>& grids)
{
    std::map<std::pair<std::size_t, std::size_t>, int> count;
    std::map<Grid, std::string> names;
    for (const Grid& grid : grids) {
        std::size_t rows = grid.first.size();
        std::size_t columns = grid.second.size();
        names[grid] = fmt::format("delay_template_{}x{}_{}", rows, columns, ++count[{rows, columns}]);
    }
    return names;
}

Group template_group(const std::string& name, const Grid& grid)
{
    Group result = group("lu_table_template", name);
    result.attributes = {
        simple("variable_1", "input_net_transition"),
        simple("variable_2", "total_output_net_capacitance"),
        complex("index_1", {{format_list(grid.first, 0, grid.first.size()), true}}),
        complex("index_2", {{format_list(grid.second, 0, grid.second.size()), true}}),
    };
    return result;
}

Group table_group(const std::string& type, const std::string& template_name, const Table& table)
{
    Group result = group(type, template_name);
    std::vector<Value> rows;
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        rows.push_back({format_list(table.values, i * table.index_2.size(), table.index_2.size()), true});
    result.attributes = {
        complex("index_1", {{format_list(table.index_1, 0, table.index_1.size()), true}}),
        complex("index_2", {{format_list(table.index_2, 0, table.index_2.size()), true}}),
        complex("values", std::move(rows)),
    };
    return result;
}

const Table& table_of(const TimingModel& timing, const std::string& type)
{
    if (type == "cell_rise")
        return timing.cell_rise;
    if (type == "rise_transition")
        return timing.rise_transition;
    if (type == "cell_fall")
        return timing.cell_fall;
    return timing.fall_transition;
}

Group pg_pin(const std::string& name, const char* type)
{
    Group result = group("pg_pin", name);
    result.attributes = {simple("pg_type", type), simple("voltage_name", name, true)};
    return result;
}

Group pin_group(const PinModel& pin, const std::map<Grid, std::string>& templates)
{
    Group result = group("pin", pin.name);
    result.attributes = {
        simple("direction", pin.direction),
        simple("related_power_pin", "VDD"),
        simple("related_ground_pin", "VSS"),
    };
    if (pin.direction == "input") {
        if (!pin.timing.empty())
            throw Error("an input pin has timing groups");
        result.attributes.push_back(simple("capacitance", std::max(pin.rise_capacitance, pin.fall_capacitance)));
        result.attributes.push_back(simple("rise_capacitance", pin.rise_capacitance));
        result.attributes.push_back(simple("fall_capacitance", pin.fall_capacitance));
        result.attributes.push_back(simple("max_transition", pin.max_transition));
        return result;
    }
    if (pin.direction != "output")
        throw Error(fmt::format("direction '{}' is neither input nor output", pin.direction));
    if (pin.function.empty())
        throw Error("an output pin has no function");
    result.attributes.push_back(simple("function", pin.function, true));
    result.attributes.push_back(simple("max_capacitance", pin.max_capacitance));
    result.attributes.push_back(simple("max_transition", pin.max_transition));

    for (const TimingModel& timing : pin.timing) {
        if (timing.related_pin.empty() || timing.timing_sense.empty())
            throw Error("a timing group has no related_pin or timing_sense");
        Group arc = group("timing", "");
        arc.attributes = {
            simple("related_pin", timing.related_pin, true),
            simple("timing_sense", timing.timing_sense),
            simple("timing_type", "combinational"),
        };
        if (!timing.when.empty())
            arc.attributes.push_back(simple("when", timing.when, true));
        if (!timing.sdf_cond.empty())
            arc.attributes.push_back(simple("sdf_cond", timing.sdf_cond, true));
        for (const char* type : table_types) {
            const Table& table = table_of(timing, type);
            arc.groups.push_back(table_group(type, templates.at({table.index_1, table.index_2}), table));
        }
        result.groups.push_back(std::move(arc));
    }
    return result;
}

Group cell_group(const CellModel& cell, const std::map<Grid, std::string>& templates)
{
    Group result = group("cell", cell.name);
    result.attributes = {simple("area", cell.area)};
    result.groups.push_back(pg_pin("VDD", "primary_power"));
    result.groups.push_back(pg_pin("VSS", "primary_ground"));
    for (const PinModel& pin : cell.pins) {
        try {
            result.groups.push_back(pin_group(pin, templates));
        } catch (const Error& error) {
            throw Error(fmt::format("cell {} pin {}: {}", cell.name, pin.name, error.what()));
        }
    }
    return result;
}

Group header_group(const std::string& library_name, const Header& header, double default_max_transition)
{
    bool power = false;
    bool ground = false;
    for (const auto& [name, voltage] : header.voltage_map) {
        power = power || name == "VDD";
        ground = ground || name == "VSS";
    }
    if (!power || !ground)
        throw Error("the header's voltage_map lacks VDD or VSS");
    if (header.operating_conditions.empty())
        throw Error("the header names no operating_conditions");

    Group library = group("library", library_name);
    library.attributes = {
        complex("technology", {{"cmos", false}}),
        simple("delay_model", "table_lookup"),
        simple("time_unit", header.time_unit, true),
        simple("voltage_unit", header.voltage_unit, true),
        simple("current_unit", header.current_unit, true),
        simple("pulling_resistance_unit", header.pulling_resistance_unit, true),
        simple("leakage_power_unit", header.leakage_power_unit, true),
        complex("capacitive_load_unit",
                {{format_number(header.capacitive_load_scale), false}, {header.capacitive_load_unit, false}}),
        simple("input_threshold_pct_rise", header.input_threshold_pct_rise),
        simple("input_threshold_pct_fall", header.input_threshold_pct_fall),
        simple("output_threshold_pct_rise", header.output_threshold_pct_rise),
        simple("output_threshold_pct_fall", header.output_threshold_pct_fall),
        simple("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        simple("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        simple("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        simple("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        simple("slew_derate_from_library", header.slew_derate_from_library),
        simple("nom_process", header.nom_process),
        simple("nom_temperature", header.nom_temperature),
        simple("nom_voltage", header.nom_voltage),
    };
    for (const auto& [name, voltage] : header.voltage_map)
        library.attributes.push_back(complex("voltage_map", {{name, false}, {format_number(voltage), false}}));
    library.attributes.push_back(simple("default_operating_conditions", header.operating_conditions));
    library.attributes.push_back(simple("default_max_transition", default_max_transition));

    Group conditions = group("operating_conditions", header.operating_conditions);
    conditions.attributes = {
        simple("process", header.process),
        simple("temperature", header.temperature),
        simple("voltage", header.voltage),
    };
    library.groups.push_back(std::move(conditions));
    return library;
}

std::string finish(const std::string& first_comment, const Group& library)
{
    if (first_comment.find("*/") != std::string::npos || first_comment.find('\n') != std::string::npos)
        throw Error("the first comment holds '*/' or a newline");
    return "/* " + first_comment + " */\n" + write_group(library);
}

std::string attribute_text(const Attribute& attribute)
{
    std::string text;
    for (const Value& value : attribute.values)
        text += (text.empty() ? "" : ", ") + (value.quoted ? "\"" + value.text + "\"" : value.text);
    return attribute.complex ? "(" + text + ")" : text;
}

// library attributes as text, by name in the order written; default_max_transition is
// left out because it follows the cells of each file
std::map<std::string, std::vector<std::string>> signature(const Group& library)
{
    std::map<std::string, std::vector<std::string>> result;
    for (const Attribute& attribute : library.attributes)
        if (attribute.name != "default_max_transition")
            result[attribute.name].push_back(attribute_text(attribute));
    return result;
}

std::string conditions_text(const Group& library)
{
    std::string text;
    for (const Group* conditions : library.find_groups("operating_conditions"))
        text += write_group(*conditions);
    return text;
}

std::string joined(const std::vector<std::string>& texts)
{
    std::string result;
    for (const std::string& text : texts)
        result += (result.empty() ? "" : " and ") + text;
    return result.empty() ? "nothing" : result;
}

}

std::string write_library(const std::string& library_name, const Header& header,
                          const std::vector<CellModel>& cells, const std::string& first_comment)
{
    if (cells.empty())
        throw Error(fmt::format("library {} has no cells", library_name));

    // check every table and collect the grids
    std::set<Grid> grids;
    double max_transition = 0;
    for (const CellModel& cell : cells) {
        for (const PinModel& pin : cell.pins) {
            max_transition = std::max(max_transition, pin.max_transition);
            for (const TimingModel& timing : pin.timing) {
                for (const char* type : table_types) {
                    const Table& table = table_of(timing, type);
                    try {
                        table.check();
                    } catch (const Error& error) {
                        throw Error(fmt::format("cell {} pin {} arc from {}: {}: {}", cell.name, pin.name,
                                                timing.related_pin, type, error.what()));
                    }
                    grids.insert({table.index_1, table.index_2});
                }
            }
        }
    }
    if (!(max_transition > 0))
        throw Error(fmt::format("library {} has no positive max_transition", library_name));

    std::map<Grid, std::string> templates = name_templates(grids);
    Group library = header_group(library_name, header, max_transition);
    for (const auto& [grid, name] : templates)
        library.groups.push_back(template_group(name, grid));
    for (const CellModel& cell : cells)
        library.groups.push_back(cell_group(cell, templates));
    return finish(first_comment, library);
}

std::string merge_libraries(const std::string& library_name,
                            const std::vector<std::filesystem::path>& inputs,
                            const std::string& first_comment)
{
    if (inputs.empty())
        throw Error(fmt::format("library {} has no inputs to merge", library_name));

    std::vector<Group> libraries;
    for (const std::filesystem::path& input : inputs) {
        libraries.push_back(parse_file(input));
        std::ifstream file(input);
        std::string first_line;
        std::getline(file, first_line);
        if (first_line.rfind("/* " + left_out_mark, 0) == 0)
            throw Error(fmt::format("{}: the cell is left out of every library, as its first line says",
                                    input.string()));
        if (libraries.back().type != "library")
            throw Error(fmt::format("{}: the top group is {}, not library", input.string(), libraries.back().type));
    }

    // headers must agree with the first input attribute for attribute
    auto reference = signature(libraries.front());
    std::string reference_conditions = conditions_text(libraries.front());
    for (std::size_t k = 1; k < libraries.size(); ++k) {
        auto other = signature(libraries[k]);
        std::set<std::string> names;
        for (const auto& entry : reference)
            names.insert(entry.first);
        for (const auto& entry : other)
            names.insert(entry.first);
        for (const std::string& name : names) {
            std::vector<std::string> first = reference.count(name) ? reference[name] : std::vector<std::string>();
            std::vector<std::string> second = other.count(name) ? other[name] : std::vector<std::string>();
            if (first != second)
                throw Error(fmt::format("attribute {} differs: {} has {}, {} has {}", name, inputs.front().string(),
                                        joined(first), inputs[k].string(), joined(second)));
        }
        if (conditions_text(libraries[k]) != reference_conditions)
            throw Error(fmt::format("operating_conditions differ between {} and {}", inputs.front().string(),
                                    inputs[k].string()));
    }

    // collect cells and the grids of their tables
    std::set<Grid> grids;
    std::vector<Group> cells;
    std::map<std::string, std::string> cell_files;
    double max_transition = 0;
    for (std::size_t k = 0; k < libraries.size(); ++k) {
        const Group& library = libraries[k];
        std::string file = inputs[k].string();
        try {
            const Attribute* transition = library.find_attribute("default_max_transition");
            if (transition == nullptr)
                throw Error("the library has no default_max_transition");
            max_transition = std::max(max_transition, number(*transition));

            std::map<std::string, Grid> file_templates;
            for (const Group& child : library.groups) {
                if (child.type == "lu_table_template") {
                    const Attribute* index_1 = child.find_attribute("index_1");
                    const Attribute* index_2 = child.find_attribute("index_2");
                    if (child.names.size() != 1 || index_1 == nullptr || index_2 == nullptr)
                        throw Error(fmt::format("line {}: lu_table_template needs a name, index_1 and index_2",
                                                child.line));
                    file_templates[child.names.front()] = {numbers(*index_1), numbers(*index_2)};
                } else if (child.type != "cell" && child.type != "operating_conditions") {
                    throw Error(fmt::format("line {}: unexpected group {}", child.line, child.type));
                }
            }

            for (const Group* cell : library.find_groups("cell")) {
                if (cell->names.size() != 1)
                    throw Error(fmt::format("line {}: a cell needs one name", cell->line));
                auto [seen, fresh] = cell_files.emplace(cell->names.front(), file);
                if (!fresh)
                    throw Error(fmt::format("cell {} is also in {}", cell->names.front(), seen->second));
                for (const Group* pin : cell->find_groups("pin"))
                    for (const Group* timing : pin->find_groups("timing"))
                        for (const Group& table : timing->groups) {
                            Table values = read_table(table);
                            Grid grid{values.index_1, values.index_2};
                            auto named = table.names.size() == 1 ? file_templates.find(table.names.front())
                                                                 : file_templates.end();
                            if (named == file_templates.end() || named->second != grid)
                                throw Error(fmt::format("line {}: {} does not match a template of its file",
                                                        table.line, table.type));
                            grids.insert(grid);
                        }
                cells.push_back(*cell);
            }
        } catch (const Error& error) {
            throw Error(fmt::format("{}: {}", file, error.what()));
        }
    }

    // rename the templates by grid and point every table at its new name
    std::map<Grid, std::string> templates = name_templates(grids);
    for (Group& cell : cells)
        for (Group& pin : cell.groups)
            for (Group& timing : pin.groups)
                for (Group& table : timing.groups)
                    if (pin.type == "pin" && timing.type == "timing")
                        table.names = {templates.at(
                            {numbers(*table.find_attribute("index_1")), numbers(*table.find_attribute("index_2"))})};

    Group merged = group("library", library_name);
    merged.attributes = libraries.front().attributes;
    for (Attribute& attribute : merged.attributes)
        if (attribute.name == "default_max_transition")
            attribute = simple("default_max_transition", max_transition);
    for (const Group* conditions : libraries.front().find_groups("operating_conditions"))
        merged.groups.push_back(*conditions);
    for (const auto& [grid, name] : templates)
        merged.groups.push_back(template_group(name, grid));
    for (Group& cell : cells)
        merged.groups.push_back(std::move(cell));
    return finish(first_comment, merged);
}

}
