#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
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
using Index = std::vector<double>;

const char* const table_types[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
const char* const receiver_types[] = {"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                      "receiver_capacitance2_rise", "receiver_capacitance2_fall"};

struct Templates {
    std::map<Grid, std::string> delay;
    std::map<Index, std::string> receiver;
};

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

std::map<Index, std::string> name_receiver_templates(const std::set<Index>& indexes)
{
    std::map<std::size_t, int> count;
    std::map<Index, std::string> names;
    for (const Index& index : indexes)
        names[index] = fmt::format("receiver_capacitance_template_{}_{}", index.size(), ++count[index.size()]);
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

Group receiver_template_group(const std::string& name, const Index& index)
{
    Group result = group("lu_table_template", name);
    result.attributes = {
        simple("variable_1", "input_net_transition"),
        complex("index_1", {{format_list(index, 0, index.size()), true}}),
    };
    return result;
}

Group receiver_table_group(const std::string& type, const std::string& template_name, const Index& index,
                           const std::vector<double>& values)
{
    Group result = group(type, template_name);
    result.attributes = {
        complex("index_1", {{format_list(index, 0, index.size()), true}}),
        complex("values", {{format_list(values, 0, values.size()), true}}),
    };
    return result;
}

const std::vector<double>& values_of(const ReceiverCapacitance& receiver, const std::string& type)
{
    if (type == "receiver_capacitance1_rise")
        return receiver.first_rise;
    if (type == "receiver_capacitance1_fall")
        return receiver.first_fall;
    if (type == "receiver_capacitance2_rise")
        return receiver.second_rise;
    return receiver.second_fall;
}

void check_receiver_index(const Index& index)
{
    if (index.size() < 2)
        throw Error(fmt::format("receiver_capacitance has {} index points and needs two or more", index.size()));
    for (std::size_t k = 0; k < index.size(); ++k)
        if (!std::isfinite(index[k]) || !(index[k] > 0) || (k > 0 && !(index[k] > index[k - 1])))
            throw Error(fmt::format("receiver_capacitance index is not positive and increasing at point {}", k));
}

void check_receiver_values(const std::string& type, const std::vector<double>& values, std::size_t points)
{
    if (values.size() != points)
        throw Error(fmt::format("{} has {} values for {} index points", type, values.size(), points));
    for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]) || !(values[k] >= 0))
            throw Error(fmt::format("{} has the value {} at point {}", type, values[k], k));
}

// Refuse what CellLibrary::receiver_capacitance would refuse on reading, so that no written
// library fails only when dcalc reads it.
void check_receiver(const ReceiverCapacitance& receiver)
{
    check_receiver_index(receiver.index);
    for (const char* type : receiver_types)
        check_receiver_values(type, values_of(receiver, type), receiver.index.size());
}

Group receiver_group(const ReceiverCapacitance& receiver, const std::map<Index, std::string>& templates)
{
    Group result = group("receiver_capacitance", "");
    for (const char* type : receiver_types)
        result.groups.push_back(
            receiver_table_group(type, templates.at(receiver.index), receiver.index, values_of(receiver, type)));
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

Group pin_group(const PinModel& pin, const Templates& templates)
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
        if (pin.receiver)
            result.groups.push_back(receiver_group(*pin.receiver, templates.receiver));
        return result;
    }
    if (pin.direction != "output")
        throw Error(fmt::format("direction '{}' is neither input nor output", pin.direction));
    if (pin.receiver)
        throw Error("an output pin has a receiver_capacitance group");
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
            arc.groups.push_back(table_group(type, templates.delay.at({table.index_1, table.index_2}), table));
        }
        result.groups.push_back(std::move(arc));
    }
    return result;
}

Group cell_group(const CellModel& cell, const Templates& templates)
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

std::string text_of(const Attribute* attribute)
{
    return attribute != nullptr && attribute->values.size() == 1 ? attribute->values.front().text : std::string();
}

// The merge writes every template anew with template_group or receiver_template_group, so
// a template over other variables would change its meaning without a word.
void check_variables(const Group& table_template, const std::vector<std::string>& variables)
{
    const std::string& name = table_template.names.front();
    const char* const attributes[] = {"variable_1", "variable_2"};
    for (std::size_t k = 0; k < 2; ++k) {
        std::string given = text_of(table_template.find_attribute(attributes[k]));
        std::string wanted = k < variables.size() ? variables[k] : std::string();
        if (given != wanted)
            throw Error(fmt::format("line {}: lu_table_template {} has {} '{}' where the merge writes '{}'",
                                    table_template.line, name, attributes[k], given, wanted));
    }
}

// A receiver_capacitance group must hold each of the four tables once, each one row over
// a one-axis template of its file. The index of every table goes to indexes.
void check_receiver_group(const Group& receiver, const std::map<std::string, Index>& templates,
                          std::set<Index>& indexes)
{
    std::set<std::string> seen;
    for (const Group& table : receiver.groups) {
        if (std::find(std::begin(receiver_types), std::end(receiver_types), table.type) == std::end(receiver_types))
            throw Error(fmt::format("line {}: unexpected group {} in receiver_capacitance", table.line, table.type));
        if (!seen.insert(table.type).second)
            throw Error(fmt::format("line {}: a second {} in receiver_capacitance", table.line, table.type));

        const Attribute* index_1 = table.find_attribute("index_1");
        const Attribute* values = table.find_attribute("values");
        if (index_1 == nullptr || values == nullptr || table.find_attribute("index_2") != nullptr)
            throw Error(fmt::format("line {}: {} needs index_1 and values alone", table.line, table.type));
        Index index = numbers(*index_1);
        try {
            check_receiver_index(index);
            check_receiver_values(table.type, numbers(*values), index.size());
        } catch (const Error& error) {
            throw Error(fmt::format("line {}: {}", table.line, error.what()));
        }
        auto named = table.names.size() == 1 ? templates.find(table.names.front()) : templates.end();
        if (named == templates.end() || named->second != index)
            throw Error(fmt::format("line {}: {} does not match a template of its file", table.line, table.type));
        indexes.insert(index);
    }
    for (const char* type : receiver_types)
        if (seen.count(type) == 0)
            throw Error(fmt::format("line {}: receiver_capacitance has no {}", receiver.line, type));
}

}

std::string write_library(const std::string& library_name, const Header& header,
                          const std::vector<CellModel>& cells, const std::string& first_comment)
{
    if (cells.empty())
        throw Error(fmt::format("library {} has no cells", library_name));

    // check every table and collect the grids
    std::set<Grid> grids;
    std::set<Index> indexes;
    double max_transition = 0;
    for (const CellModel& cell : cells) {
        for (const PinModel& pin : cell.pins) {
            max_transition = std::max(max_transition, pin.max_transition);
            if (pin.receiver) {
                try {
                    check_receiver(*pin.receiver);
                } catch (const Error& error) {
                    throw Error(fmt::format("cell {} pin {}: {}", cell.name, pin.name, error.what()));
                }
                indexes.insert(pin.receiver->index);
            }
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

    Templates templates{name_templates(grids), name_receiver_templates(indexes)};
    Group library = header_group(library_name, header, max_transition);
    for (const auto& [grid, name] : templates.delay)
        library.groups.push_back(template_group(name, grid));
    for (const auto& [index, name] : templates.receiver)
        library.groups.push_back(receiver_template_group(name, index));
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
    std::set<Index> indexes;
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

            // a template with index_2 serves timing tables, one without serves receiver tables
            std::map<std::string, Grid> file_templates;
            std::map<std::string, Index> file_receiver_templates;
            for (const Group& child : library.groups) {
                if (child.type == "lu_table_template") {
                    const Attribute* index_1 = child.find_attribute("index_1");
                    const Attribute* index_2 = child.find_attribute("index_2");
                    if (child.names.size() != 1 || index_1 == nullptr)
                        throw Error(fmt::format("line {}: lu_table_template needs a name and index_1", child.line));
                    const std::string& name = child.names.front();
                    if (file_templates.count(name) != 0 || file_receiver_templates.count(name) != 0)
                        throw Error(fmt::format("line {}: a second lu_table_template {}", child.line, name));
                    if (index_2 != nullptr) {
                        check_variables(child, {"input_net_transition", "total_output_net_capacitance"});
                        file_templates[name] = {numbers(*index_1), numbers(*index_2)};
                    } else {
                        check_variables(child, {"input_net_transition"});
                        file_receiver_templates[name] = numbers(*index_1);
                    }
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
                for (const Group* pin : cell->find_groups("pin")) {
                    int receivers = 0;
                    for (const Group& child : pin->groups) {
                        if (child.type == "timing") {
                            for (const Group& table : child.groups) {
                                Table values = read_table(table);
                                Grid grid{values.index_1, values.index_2};
                                auto named = table.names.size() == 1 ? file_templates.find(table.names.front())
                                                                     : file_templates.end();
                                if (named == file_templates.end() || named->second != grid)
                                    throw Error(fmt::format("line {}: {} does not match a template of its file",
                                                            table.line, table.type));
                                grids.insert(grid);
                            }
                        } else if (child.type == "receiver_capacitance") {
                            if (text_of(pin->find_attribute("direction")) != "input")
                                throw Error(fmt::format("line {}: receiver_capacitance in a pin that is not an input",
                                                        child.line));
                            if (++receivers > 1)
                                throw Error(fmt::format("line {}: a second receiver_capacitance in its pin",
                                                        child.line));
                            check_receiver_group(child, file_receiver_templates, indexes);
                        } else {
                            throw Error(fmt::format("line {}: unexpected group {} in a pin", child.line, child.type));
                        }
                    }
                }
                cells.push_back(*cell);
            }
        } catch (const Error& error) {
            throw Error(fmt::format("{}: {}", file, error.what()));
        }
    }

    // rename the templates by grid and point every table at its new name
    Templates templates{name_templates(grids), name_receiver_templates(indexes)};
    for (Group& cell : cells)
        for (Group& pin : cell.groups)
            for (Group& child : pin.groups)
                for (Group& table : child.groups) {
                    if (pin.type != "pin")
                        continue;
                    Index index_1 = numbers(*table.find_attribute("index_1"));
                    if (child.type == "timing")
                        table.names = {templates.delay.at({index_1, numbers(*table.find_attribute("index_2"))})};
                    else if (child.type == "receiver_capacitance")
                        table.names = {templates.receiver.at(index_1)};
                }

    Group merged = group("library", library_name);
    merged.attributes = libraries.front().attributes;
    for (Attribute& attribute : merged.attributes)
        if (attribute.name == "default_max_transition")
            attribute = simple("default_max_transition", max_transition);
    for (const Group* conditions : libraries.front().find_groups("operating_conditions"))
        merged.groups.push_back(*conditions);
    for (const auto& [grid, name] : templates.delay)
        merged.groups.push_back(template_group(name, grid));
    for (const auto& [index, name] : templates.receiver)
        merged.groups.push_back(receiver_template_group(name, index));
    for (Group& cell : cells)
        merged.groups.push_back(std::move(cell));
    return finish(first_comment, merged);
}

}
