#include "cell/prepare.hpp"

#include <fmt/format.h>

#include "cell/netlist.hpp"
#include "error.hpp"
#include "files.hpp"
#include "spice/render.hpp"

namespace workingload::cell {

namespace fs = std::filesystem;

namespace {

std::string port_nodes(const std::vector<std::string>& ports, const liberty::KitCell& cell)
{
    std::string text;
    for (const auto& port : ports) {
        std::string node;
        if (port == "VDD")
            node = "vdd";
        else if (port == "VSS")
            node = "vss";
        else
            node = kit_pin(cell, port).name;
        text += (text.empty() ? "" : " ") + node;
    }
    return text;
}

}

const liberty::KitPin& kit_pin(const liberty::KitCell& cell, const std::string& name)
{
    for (const auto& pin : cell.pins)
        if (pin.name == name)
            return pin;
    throw Error(cell.name + " has no pin " + name);
}

std::map<std::string, std::string> common_values(const CellSetup& setup, const fs::path& netlist,
                                                 const std::vector<std::string>& ports,
                                                 const liberty::KitCell& cell)
{
    return {
        {"models", setup.corner.models.string()},
        {"netlist", netlist.string()},
        {"temperature", spice::number(setup.corner.temperature)},
        {"vdd", spice::number(setup.corner.vdd)},
        {"ports", port_nodes(ports, cell)},
        {"cell", setup.cell},
        {"solver", setup.operating_point.solver},
    };
}

std::map<std::string, bool> output_levels(const std::vector<std::string>& outputs,
                                          const std::vector<Function>& functions,
                                          const std::map<std::string, bool>& inputs)
{
    if (outputs.size() != functions.size())
        throw Error(fmt::format("{} outputs and {} functions", outputs.size(), functions.size()));
    std::map<std::string, bool> levels;
    for (std::size_t k = 0; k < outputs.size(); ++k)
        levels[outputs[k]] = functions[k].evaluate(inputs);
    return levels;
}

std::map<std::string, bool> initial_outputs(const std::vector<std::string>& outputs,
                                            const std::vector<Function>& functions, const std::string& pin,
                                            const SideState& state)
{
    auto inputs = state.inputs;
    inputs[pin] = false;
    return output_levels(outputs, functions, inputs);
}

std::vector<std::string> pins_of(const liberty::KitCell& cell, const std::string& direction)
{
    std::vector<std::string> names;
    for (const auto& pin : cell.pins)
        if (pin.direction == direction)
            names.push_back(pin.name);
    return names;
}

std::vector<Function> output_functions(const liberty::KitCell& cell)
{
    std::vector<Function> functions;
    for (const auto& pin : cell.pins)
        if (pin.direction == "output") {
            if (pin.function.empty())
                throw Error(cell.name + " output " + pin.name + " has no function");
            functions.emplace_back(pin.function);
        }
    return functions;
}

PreparedCell prepare_cell(const CellSetup& setup, const fs::path& build_root)
{
    PreparedCell cell;
    cell.setup = setup;
    auto kit = liberty::read_kit(setup.liberty, {setup.cell});
    cell.header = kit.header;
    cell.kit_cell = kit.cells.at(setup.cell);
    if (cell.kit_cell.slew_index.empty() || cell.kit_cell.load_index.empty())
        throw Error(setup.cell + " has no index grid in the kit Liberty");
    cell.inputs = pins_of(cell.kit_cell, "input");
    cell.outputs = pins_of(cell.kit_cell, "output");
    if (cell.inputs.empty() || cell.outputs.empty())
        throw Error(setup.cell + " has no inputs or no outputs in the kit Liberty");
    cell.functions = output_functions(cell.kit_cell);

    // prepared netlist
    auto extract = extract_netlist(setup.netlist, setup.cell);
    cell.netlist = fs::absolute(build_root / "netlists" / setup.corner.name / (setup.cell + ".sp"));
    write_atomically(cell.netlist, "* " + setup.cell + " from " + setup.netlist.string()
                                       + ", M devices renamed to N and W dropped for the OSDI model\n"
                                       + extract.text);
    cell.ports = extract.ports;
    cell.common = common_values(setup, cell.netlist, extract.ports, cell.kit_cell);

    // arcs and side states
    for (std::size_t k = 0; k < cell.outputs.size(); ++k)
        for (const auto& pin : cell.inputs)
            for (const auto& state : side_states(cell.functions[k], cell.inputs, pin)) {
                auto switched = state.inputs;
                switched[pin] = true;
                cell.jobs.push_back({pin, cell.outputs[k], state,
                                     initial_outputs(cell.outputs, cell.functions, pin, state),
                                     output_levels(cell.outputs, cell.functions, switched)});
            }
    if (cell.jobs.empty())
        throw Error(setup.cell + " has no arc");
    return cell;
}

}
