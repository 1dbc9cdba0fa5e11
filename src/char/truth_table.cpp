#include "char/work.hpp"

#include <fmt/format.h>

#include "error.hpp"
#include "spice/render.hpp"

namespace workingload::characterise {

using cell::output_loads;

void plan_truth_table(CellWork& cell)
{
    const auto& setup = cell.setup;
    const double vdd = setup.corner.vdd;
    std::string sources;
    for (const auto& input : cell.inputs)
        sources += "vlevel_" + input + " " + input + " 0 0\n";

    std::string vectors;
    const std::size_t count = std::size_t{1} << cell.inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> assignment;
        std::string label = "v";
        for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
            bool level = (code >> (cell.inputs.size() - 1 - k)) & 1u;
            assignment[cell.inputs[k]] = level;
            label += level ? "1" : "0";
            vectors += "alter vlevel_" + cell.inputs[k] + " dc=" + spice::number(level ? vdd : 0.0) + "\n";
        }
        cell.assignments.push_back(assignment);
        vectors += "echo \"@point " + label + "\"\n";
        vectors += "op\n";
        for (std::size_t k = 0; k < cell.outputs.size(); ++k) {
            vectors += "let level" + std::to_string(k) + " = v(" + cell.outputs[k] + ")\n";
            vectors += "print level" + std::to_string(k) + "\n";
        }
    }

    auto values = cell.common;
    values["title"] = setup.cell + " truth table at " + setup.corner.name;
    values["input_sources"] = sources;
    values["loads"] = output_loads(cell.outputs, "1f");
    values["vectors"] = vectors;

    cell.truth_deck.name = setup.cell + ".truth";
    cell.truth_deck.text = spice::render(spice::read_template("truth.sp"), values);
    cell.truth_deck.includes = {setup.corner.models, cell.netlist};
    cell.truth_deck.transients = 0;
}

// Compares the truth table from ngspice with each output's function. A mismatch or an
// output that settles at neither rail fails the cell.
void check_truth_table(const CellWork& cell, const spice::Outcome& outcome)
{
    const auto& deck = cell.truth_deck;
    require_clean_run(outcome, deck.name);
    if (outcome.result.points.size() != cell.assignments.size())
        throw Error(deck.name + ": " + std::to_string(outcome.result.points.size()) + " vectors printed, "
                    + std::to_string(cell.assignments.size()) + " expected");

    const double vdd = cell.setup.corner.vdd;
    for (std::size_t v = 0; v < cell.assignments.size(); ++v) {
        const auto& point = outcome.result.points[v];
        for (std::size_t k = 0; k < cell.outputs.size(); ++k) {
            double level = value_of(point, "level" + std::to_string(k), deck.name);
            bool expected = cell.functions[k].evaluate(cell.assignments[v]);
            bool high = level > 0.9 * vdd;
            bool low = level < 0.1 * vdd;
            if (!high && !low)
                throw Error(fmt::format("{}: at {} output {} settles at {:.3f} V, at neither rail", cell.name,
                                        point.label, cell.outputs[k], level));
            if (high != expected)
                throw Error(fmt::format("{}: at {} output {} is {} in ngspice but \"{}\" gives {}", cell.name,
                                        point.label, cell.outputs[k], high ? 1 : 0, cell.functions[k].text(),
                                        expected ? 1 : 0));
        }
    }
}

}
