#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace workingload::liberty {

struct PinCapacitance {
    double rise_farads = 0;
    double fall_farads = 0;
};

// One timing group of an output pin: its related input pin, its `when` where it has one, and
// the rise and fall tables, in the library's units.
struct DriverArc {
    std::string related_pin;
    std::string output_pin;
    std::string when;   // empty for a default group
    Table cell_rise;
    Table rise_transition;
    Table cell_fall;
    Table fall_transition;
};

// A parsed Liberty file read on demand, as `reduce` and `dcalc` need it. The constructor
// reads only capacitive_load_unit, and the time unit and slew thresholds are read when first
// asked for, so that a library of pin capacitances alone serves `reduce`. Every accessor
// throws workingload::Error naming the file, and the cell and pin where there is one.
class CellLibrary {
public:
    explicit CellLibrary(const std::filesystem::path& path);

    // The cells of several files as one library, as an STA tool reads them. Every file must give
    // the first file's time and capacitance units, slew thresholds and derate, and a cell in two
    // files is an error.
    explicit CellLibrary(const std::vector<std::filesystem::path>& paths);

    const std::string& source() const { return source_; }
    double farads_per_capacitance_unit() const { return farads_per_capacitance_unit_; }
    double seconds_per_time_unit() const;

    // (upper - lower slew threshold) / 100 / slew_derate_from_library of the edge, "rise" or "fall"
    double slew_span(const std::string& edge) const;

    // rise_capacitance and fall_capacitance of an input pin, in farads
    PinCapacitance pin_capacitance(const std::string& cell, const std::string& pin) const;

    // the timing groups of the output pin without `when` whose related pin is an input of the
    // cell, one arc per related pin; throws when there is none
    std::vector<DriverArc> driver_arcs(const std::string& cell, const std::string& output_pin) const;

    // the timing groups with `when` of the output pin from one related pin, one a side state;
    // empty for a cell without side states
    std::vector<DriverArc> state_arcs(const std::string& cell, const std::string& output_pin,
                                      const std::string& related_pin) const;

private:
    std::vector<DriverArc> timing_arcs(const std::string& cell, const std::string& output_pin, bool with_when) const;
    const Group& cell_group(const std::string& cell) const;
    const Group& pin_group(const std::string& cell, const std::string& pin) const;
    double attribute_number(const Group& group, const std::string& name, const std::string& owner) const;

    std::string source_;
    Group library_;
    double farads_per_capacitance_unit_ = 0;
};

}
