#include "liberty/library.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/kit.hpp"

namespace workingload::liberty {

namespace {

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> result;
    for (std::string word; stream >> word;)
        result.push_back(word);
    return result;
}

std::string text_of(const Attribute& attribute)
{
    return attribute.values.size() == 1 ? attribute.values.front().text : std::string();
}

// the names in a Liberty function, "(A B) + (!A !B)" giving A, B, A, B
std::vector<std::string> function_names(const std::string& function)
{
    std::string spaced = function;
    for (char& c : spaced)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            c = ' ';
    return words(spaced);
}

}

ReceiverLoad receiver_load(const ReceiverTables& tables, const std::string& edge, double slew_seconds)
{
    if (edge != "rise" && edge != "fall")
        throw Error(fmt::format("edge '{}' is neither rise nor fall", edge));
    const bool rise = edge == "rise";
    const auto& index = tables.slews_seconds;
    const auto& first = rise ? tables.first_rise_farads : tables.first_fall_farads;
    const auto& second = rise ? tables.second_rise_farads : tables.second_fall_farads;
    if (index.size() < 2 || first.size() != index.size() || second.size() != index.size())
        throw Error(fmt::format("receiver_capacitance {} tables hold {} and {} values for {} index points", edge,
                                first.size(), second.size(), index.size()));
    if (!(slew_seconds >= index.front() && slew_seconds <= index.back()))
        throw OutsideReceiverIndex(
            fmt::format("slew {:.9g} ps lies outside the receiver_capacitance index {:g} to {:g} ps",
                        slew_seconds * 1e12, index.front() * 1e12, index.back() * 1e12));

    std::size_t k = std::upper_bound(index.begin(), index.end(), slew_seconds) - index.begin();
    k = std::clamp<std::size_t>(k, 1, index.size() - 1) - 1;
    const double share = (slew_seconds - index[k]) / (index[k + 1] - index[k]);
    ReceiverLoad load;
    load.first_farads = first[k] + (first[k + 1] - first[k]) * share;
    load.second_farads = second[k] + (second[k + 1] - second[k]) * share;
    return load;
}

CellLibrary::CellLibrary(const std::filesystem::path& path) : source_(path.string()), library_(parse_file(path))
{
    if (library_.type != "library")
        throw Error(fmt::format("{}:{}: expected a library group, found {}", source_, library_.line, library_.type));
    const Attribute* unit = library_.find_attribute("capacitive_load_unit");
    if (unit == nullptr)
        throw Error(fmt::format("{}: library has no capacitive_load_unit", source_));
    if (unit->values.size() != 2)
        throw Error(fmt::format("{}:{}: capacitive_load_unit must hold a scale and a unit", source_, unit->line));
    Header header;
    header.capacitive_load_unit = unit->values[1].text;
    try {
        header.capacitive_load_scale = std::stod(unit->values[0].text);
        farads_per_capacitance_unit_ = header.farads_per_capacitance_unit();
    } catch (const std::exception& error) {
        throw Error(fmt::format("{}:{}: {}", source_, unit->line, error.what()));
    }
}

CellLibrary::CellLibrary(const std::vector<std::filesystem::path>& paths)
    : CellLibrary(paths.empty() ? throw Error("no Liberty file named") : paths.front())
{
    static const char* const shared[] = {"time_unit",
                                         "capacitive_load_unit",
                                         "slew_lower_threshold_pct_rise",
                                         "slew_upper_threshold_pct_rise",
                                         "slew_lower_threshold_pct_fall",
                                         "slew_upper_threshold_pct_fall",
                                         "slew_derate_from_library"};
    auto value_of = [](const Group& library, const char* name) {
        const Attribute* attribute = library.find_attribute(name);
        std::string text;
        if (attribute != nullptr)
            for (const auto& value : attribute->values)
                text += (text.empty() ? "" : ",") + value.text;
        return text;
    };

    for (std::size_t k = 1; k < paths.size(); ++k) {
        Group other = parse_file(paths[k]);
        if (other.type != "library")
            throw Error(fmt::format("{}:{}: expected a library group, found {}", paths[k].string(), other.line,
                                    other.type));
        for (const char* name : shared)
            if (value_of(other, name) != value_of(library_, name))
                throw Error(fmt::format("{} gives {} '{}' where {} gives '{}'", paths[k].string(), name,
                                        value_of(other, name), paths.front().string(), value_of(library_, name)));
        for (auto& group : other.groups) {
            if (group.type != "cell")
                continue;
            const std::string cell = group.names.empty() ? std::string() : group.names.front();
            if (library_.find_group("cell", cell) != nullptr)
                throw Error(fmt::format("cell {} is in {} and in an earlier file of {}", cell, paths[k].string(),
                                        source_));
            library_.groups.push_back(std::move(group));
        }
        source_ += ", " + paths[k].string();
    }
}

double CellLibrary::seconds_per_time_unit() const
{
    const Attribute* unit = library_.find_attribute("time_unit");
    if (unit == nullptr)
        throw Error(fmt::format("{}: library has no time_unit", source_));
    Header header;
    header.time_unit = text_of(*unit);
    try {
        return header.seconds_per_time_unit();
    } catch (const Error& error) {
        throw Error(fmt::format("{}:{}: {}", source_, unit->line, error.what()));
    }
}

double CellLibrary::slew_span(const std::string& edge) const
{
    double lower = attribute_number(library_, "slew_lower_threshold_pct_" + edge, "library");
    double upper = attribute_number(library_, "slew_upper_threshold_pct_" + edge, "library");
    double derate = attribute_number(library_, "slew_derate_from_library", "library");
    if (!(lower >= 0 && upper > lower && upper <= 100) || !(derate > 0))
        throw Error(fmt::format("{}: {} slew thresholds {} to {} % with slew_derate_from_library {} give no slew span",
                                source_, edge, lower, upper, derate));
    return (upper - lower) / 100 / derate;
}

ReceiverTables CellLibrary::receiver_capacitance(const std::string& cell, const std::string& pin) const
{
    const Group& input = pin_group(cell, pin);
    std::vector<const Group*> groups = input.find_groups("receiver_capacitance");
    if (groups.empty())
        throw NoReceiverCapacitance(
            fmt::format("cell {} pin {} has no receiver_capacitance group in {}", cell, pin, source_));
    if (groups.size() != 1)
        throw Error(fmt::format("cell {} pin {} has {} receiver_capacitance groups in {}, and needs one", cell, pin,
                                groups.size(), source_));
    const Group& receiver = *groups.front();

    ReceiverTables tables;
    std::vector<double> index;
    auto values = [&](const char* type) {
        std::vector<const Group*> found = receiver.find_groups(type);
        if (found.size() != 1)
            throw Error(fmt::format("cell {} pin {} receiver_capacitance at line {} has {} {} tables in {}", cell, pin,
                                    receiver.line, found.size(), type, source_));
        const Group& table = *found.front();
        const Attribute* index_1 = table.find_attribute("index_1");
        const Attribute* given = table.find_attribute("values");
        if (index_1 == nullptr || given == nullptr || table.find_attribute("index_2") != nullptr)
            throw Error(fmt::format("cell {} pin {} {} at line {} needs index_1 and values alone in {}", cell, pin,
                                    type, table.line, source_));
        std::vector<double> slews;
        std::vector<double> farads;
        try {
            slews = numbers(*index_1);
            farads = numbers(*given);
        } catch (const Error& error) {
            throw Error(fmt::format("{}:{}: {}", source_, table.line, error.what()));
        }
        if (index.empty())
            index = slews;
        if (slews != index)
            throw Error(fmt::format("cell {} pin {} {} at line {} has another index than {}_rise in {}", cell, pin,
                                    type, table.line, "receiver_capacitance1", source_));
        if (slews.size() < 2 || farads.size() != slews.size())
            throw Error(fmt::format("cell {} pin {} {} at line {} has {} values for {} index points in {}", cell, pin,
                                    type, table.line, farads.size(), slews.size(), source_));
        for (std::size_t k = 0; k < slews.size(); ++k) {
            if (!(slews[k] > 0) || (k > 0 && !(slews[k] > slews[k - 1])))
                throw Error(fmt::format("cell {} pin {} {} at line {} has an index that is not positive and "
                                        "increasing in {}",
                                        cell, pin, type, table.line, source_));
            if (!(farads[k] >= 0) || !std::isfinite(farads[k]))
                throw Error(fmt::format("cell {} pin {} {} at line {} has the value {} in {}", cell, pin, type,
                                        table.line, farads[k], source_));
            farads[k] *= farads_per_capacitance_unit_;
        }
        return farads;
    };
    tables.first_rise_farads = values("receiver_capacitance1_rise");
    tables.first_fall_farads = values("receiver_capacitance1_fall");
    tables.second_rise_farads = values("receiver_capacitance2_rise");
    tables.second_fall_farads = values("receiver_capacitance2_fall");
    const double seconds = seconds_per_time_unit();
    for (double slew : index)
        tables.slews_seconds.push_back(slew * seconds);
    return tables;
}

PinCapacitance CellLibrary::pin_capacitance(const std::string& cell, const std::string& pin) const
{
    const Group& group = pin_group(cell, pin);
    std::string owner = fmt::format("cell {} pin {}", cell, pin);
    auto farads = [&](const char* name) {
        double value = attribute_number(group, name, owner);
        if (!(value >= 0))
            throw Error(fmt::format("{} has the {} {} in {}", owner, name, value, source_));
        return value * farads_per_capacitance_unit_;
    };
    PinCapacitance capacitance;
    capacitance.rise_farads = farads("rise_capacitance");
    capacitance.fall_farads = farads("fall_capacitance");
    return capacitance;
}

std::vector<DriverArc> CellLibrary::timing_arcs(const std::string& cell, const std::string& output_pin,
                                                bool with_when) const
{
    const Group& output = pin_group(cell, output_pin);
    const Attribute* direction = output.find_attribute("direction");
    if (direction == nullptr || text_of(*direction) != "output")
        throw Error(fmt::format("cell {} pin {} is not an output in {}", cell, output_pin, source_));

    std::vector<DriverArc> arcs;
    for (const Group* timing : output.find_groups("timing")) {
        const Attribute* when = timing->find_attribute("when");
        if ((when != nullptr) != with_when)
            continue;
        const Attribute* related = timing->find_attribute("related_pin");
        if (related == nullptr)
            continue;
        for (const std::string& input : words(text_of(*related))) {
            const Group* input_group = cell_group(cell).find_group("pin", input);
            const Attribute* input_direction = input_group ? input_group->find_attribute("direction") : nullptr;
            if (input_direction == nullptr || text_of(*input_direction) != "input")
                continue;

            DriverArc arc;
            arc.related_pin = input;
            arc.output_pin = output_pin;
            if (when != nullptr)
                arc.when = text_of(*when);
            auto table = [&](const char* type) {
                std::vector<const Group*> groups = timing->find_groups(type);
                if (groups.size() != 1)
                    throw Error(fmt::format("cell {} pin {} timing group of {} at line {} has {} {} tables in {}",
                                            cell, output_pin, input, timing->line, groups.size(), type, source_));
                try {
                    return read_table(*groups.front());
                } catch (const Error& error) {
                    throw Error(fmt::format("cell {} pin {}: {} in {}", cell, output_pin, error.what(), source_));
                }
            };
            arc.cell_rise = table("cell_rise");
            arc.rise_transition = table("rise_transition");
            arc.cell_fall = table("cell_fall");
            arc.fall_transition = table("fall_transition");
            arcs.push_back(std::move(arc));
        }
    }
    return arcs;
}

std::vector<DriverArc> CellLibrary::driver_arcs(const std::string& cell, const std::string& output_pin) const
{
    auto arcs = timing_arcs(cell, output_pin, false);
    if (arcs.empty())
        throw Error(fmt::format("cell {} pin {} has no default timing group from an input pin in {}", cell,
                                output_pin, source_));
    return arcs;
}

std::vector<InputArc> CellLibrary::input_arcs(const std::string& cell, const std::string& output_pin) const
{
    std::vector<DriverArc> defaults = timing_arcs(cell, output_pin, false);
    std::vector<DriverArc> states = timing_arcs(cell, output_pin, true);

    // related input pins in the order of their first timing group
    auto timed = [&](const std::string& input) {
        auto from = [&](const DriverArc& group) { return group.related_pin == input; };
        return std::any_of(defaults.begin(), defaults.end(), from) || std::any_of(states.begin(), states.end(), from);
    };
    std::vector<std::string> order;
    for (const Group* timing : pin_group(cell, output_pin).find_groups("timing"))
        if (const Attribute* related = timing->find_attribute("related_pin"))
            for (const std::string& input : words(text_of(*related)))
                if (timed(input) && std::find(order.begin(), order.end(), input) == order.end())
                    order.push_back(input);

    std::vector<InputArc> arcs;
    for (const std::string& input : order) {
        InputArc arc{input, output_pin, false, {}};
        for (auto& group : states)
            if (group.related_pin == input)
                arc.states.push_back(std::move(group));
        for (auto& group : defaults) {
            if (group.related_pin != input)
                continue;
            if (arc.has_default)
                throw Error(fmt::format("cell {} pin {} has two default timing groups from {} in {}", cell,
                                        output_pin, input, source_));
            arc.has_default = true;
            if (arc.states.empty())
                arc.states.push_back(std::move(group));
        }
        arcs.push_back(std::move(arc));
    }

    std::vector<std::string> named;
    if (const Attribute* function = pin_group(cell, output_pin).find_attribute("function"))
        for (const std::string& name : function_names(text_of(*function))) {
            const Group* input = cell_group(cell).find_group("pin", name);
            const Attribute* direction = input ? input->find_attribute("direction") : nullptr;
            if (direction != nullptr && text_of(*direction) == "input")
                named.push_back(name);
        }
    for (const std::string& input : named)
        if (std::none_of(arcs.begin(), arcs.end(), [&](const InputArc& arc) { return arc.related_pin == input; }))
            throw Error(fmt::format("cell {} pin {} has no default timing group and no `when` group from input pin "
                                    "{} in {}",
                                    cell, output_pin, input, source_));
    if (arcs.empty())
        throw Error(fmt::format("cell {} pin {} has no default timing group and no `when` group from an input pin "
                                "in {}",
                                cell, output_pin, source_));
    return arcs;
}

const Group& CellLibrary::cell_group(const std::string& cell) const
{
    const Group* group = library_.find_group("cell", cell);
    if (group == nullptr)
        throw Error(fmt::format("cell {} is not in {}", cell, source_));
    return *group;
}

const Group& CellLibrary::pin_group(const std::string& cell, const std::string& pin) const
{
    const Group* group = cell_group(cell).find_group("pin", pin);
    if (group == nullptr)
        throw Error(fmt::format("cell {} has no pin {} in {}", cell, pin, source_));
    return *group;
}

double CellLibrary::attribute_number(const Group& group, const std::string& name, const std::string& owner) const
{
    const Attribute* attribute = group.find_attribute(name);
    if (attribute == nullptr)
        throw Error(fmt::format("{} has no {} in {}", owner, name, source_));
    try {
        return number(*attribute);
    } catch (const Error& error) {
        throw Error(fmt::format("{}:{}: {}", source_, attribute->line, error.what()));
    }
}

}
