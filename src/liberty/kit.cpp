#include "liberty/kit.hpp"

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::liberty {

namespace {

std::string describe(const Group& group)
{
    return group.names.empty() ? group.type : fmt::format("{} ({})", group.type, group.names.front());
}

const Attribute& required(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.find_attribute(name);
    if (attribute == nullptr)
        throw Error(fmt::format("{} at line {} has no {}", describe(group), group.line, name));
    return *attribute;
}

std::string required_text(const Group& group, const std::string& name)
{
    const Attribute& attribute = required(group, name);
    if (attribute.complex || attribute.values.size() != 1 || attribute.values.front().text.empty())
        throw Error(fmt::format("line {}: {} must hold one value", attribute.line, name));
    return attribute.values.front().text;
}

double required_number(const Group& group, const std::string& name)
{
    return number(required(group, name));
}

}

Header read_header(const Group& library)
{
    if (library.type != "library")
        throw Error(fmt::format("line {}: expected a library group, found {}", library.line, library.type));
    Header header;
    header.time_unit = required_text(library, "time_unit");
    header.voltage_unit = required_text(library, "voltage_unit");
    header.current_unit = required_text(library, "current_unit");
    header.pulling_resistance_unit = required_text(library, "pulling_resistance_unit");
    header.leakage_power_unit = required_text(library, "leakage_power_unit");

    const Attribute& load_unit = required(library, "capacitive_load_unit");
    if (load_unit.values.size() != 2)
        throw Error(fmt::format("line {}: capacitive_load_unit must hold a scale and a unit", load_unit.line));
    header.capacitive_load_scale = number({load_unit.name, {load_unit.values[0]}, true, load_unit.line});
    header.capacitive_load_unit = load_unit.values[1].text;

    header.input_threshold_pct_rise = required_number(library, "input_threshold_pct_rise");
    header.input_threshold_pct_fall = required_number(library, "input_threshold_pct_fall");
    header.output_threshold_pct_rise = required_number(library, "output_threshold_pct_rise");
    header.output_threshold_pct_fall = required_number(library, "output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = required_number(library, "slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = required_number(library, "slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = required_number(library, "slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = required_number(library, "slew_upper_threshold_pct_fall");
    header.slew_derate_from_library = required_number(library, "slew_derate_from_library");

    header.nom_process = required_number(library, "nom_process");
    header.nom_temperature = required_number(library, "nom_temperature");
    header.nom_voltage = required_number(library, "nom_voltage");

    header.operating_conditions = required_text(library, "default_operating_conditions");
    const Group* conditions = library.find_group("operating_conditions", header.operating_conditions);
    if (conditions == nullptr)
        throw Error(fmt::format("{} has no operating_conditions group {}", describe(library),
                                header.operating_conditions));
    header.process = required_number(*conditions, "process");
    header.temperature = required_number(*conditions, "temperature");
    header.voltage = required_number(*conditions, "voltage");

    for (const Attribute& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (attribute.values.size() != 2)
            throw Error(fmt::format("line {}: voltage_map must hold a name and a voltage", attribute.line));
        header.voltage_map.emplace_back(attribute.values[0].text,
                                        number({attribute.name, {attribute.values[1]}, true, attribute.line}));
    }
    if (header.voltage_map.empty())
        throw Error(fmt::format("{} has no voltage_map", describe(library)));
    return header;
}

KitCell read_cell(const Group& cell)
{
    if (cell.type != "cell" || cell.names.size() != 1)
        throw Error(fmt::format("line {}: expected a cell group with one name", cell.line));
    KitCell result;
    result.name = cell.names.front();
    int grid_line = 0;

    for (const Group* pin : cell.find_groups("pin")) {
        std::string direction = required_text(*pin, "direction");
        std::string function;
        if (direction == "output")
            function = required_text(*pin, "function");
        for (const std::string& name : pin->names)
            result.pins.push_back({name, direction, function});

        // every timing table of the cell must share the first table's grid
        for (const Group* timing : pin->find_groups("timing")) {
            for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
                for (const Group* table : timing->find_groups(type)) {
                    std::vector<double> slew = numbers(required(*table, "index_1"));
                    std::vector<double> load = numbers(required(*table, "index_2"));
                    if (grid_line == 0) {
                        result.slew_index = std::move(slew);
                        result.load_index = std::move(load);
                        grid_line = table->line;
                    } else if (slew != result.slew_index || load != result.load_index) {
                        throw Error(fmt::format("cell {}: {} at line {} has another grid than the table at line {}",
                                                result.name, type, table->line, grid_line));
                    }
                }
            }
        }
    }

    if (result.pins.empty())
        throw Error(fmt::format("cell {} at line {} has no pins", result.name, cell.line));
    if (grid_line == 0)
        throw Error(fmt::format("cell {} at line {} has no timing tables", result.name, cell.line));
    return result;
}

KitLibrary read_kit(const std::filesystem::path& path, const std::vector<std::string>& cell_names)
{
    Group library = parse_file(path);
    try {
        KitLibrary kit;
        kit.header = read_header(library);
        for (const std::string& name : cell_names) {
            const Group* cell = library.find_group("cell", name);
            if (cell == nullptr)
                throw Error(fmt::format("no cell {}", name));
            kit.cells[name] = read_cell(*cell);
        }
        return kit;
    } catch (const Error& error) {
        throw Error(fmt::format("{}: {}", path.string(), error.what()));
    }
}

Table read_table(const Group& group)
{
    Table table;
    table.index_1 = numbers(required(group, "index_1"));
    table.index_2 = numbers(required(group, "index_2"));
    table.values = numbers(required(group, "values"));
    try {
        table.check();
    } catch (const Error& error) {
        throw Error(fmt::format("{} at line {}: {}", describe(group), group.line, error.what()));
    }
    return table;
}

}
