#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "error.hpp"
#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace workingload::liberty {

struct PinCapacitance {
    double rise_farads = 0;
    double fall_farads = 0;
};

// The receiver_capacitance group of an input pin in seconds and farads, one value an index point.
struct ReceiverTables {
    std::vector<double> slews_seconds;
    std::vector<double> first_rise_farads;
    std::vector<double> first_fall_farads;
    std::vector<double> second_rise_farads;
    std::vector<double> second_fall_farads;
};

// receiver_capacitance1 and receiver_capacitance2 of one edge at one slew
struct ReceiverLoad {
    double first_farads = 0;
    double second_farads = 0;
};

// A slew outside the index of a receiver_capacitance table.
class OutsideReceiverIndex : public Error {
public:
    using Error::Error;
};

// An input pin without a receiver_capacitance group.
class NoReceiverCapacitance : public Error {
public:
    using Error::Error;
};

// Both capacitances of the edge, "rise" or "fall", linear in the slew between index points.
// Throws OutsideReceiverIndex naming the slew and the index span when the slew lies below the
// first or above the last index point.
ReceiverLoad receiver_load(const ReceiverTables& tables, const std::string& edge, double slew_seconds);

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

// One input-to-output arc with the timing groups of its side states. These are its `when`
// groups, or its default group alone where it has no `when` group. A default group beside
// `when` groups is the slowest state at each grid entry and is not a state of its own.
struct InputArc {
    std::string related_pin;
    std::string output_pin;
    bool has_default = false;
    std::vector<DriverArc> states;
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

    // The receiver_capacitance group of an input pin. Throws NoReceiverCapacitance where the pin
    // has none, and workingload::Error where it has two, where a table is not one row over its
    // template's input_net_transition index, and where a value is negative or unreadable.
    ReceiverTables receiver_capacitance(const std::string& cell, const std::string& pin) const;

    // the timing groups of the output pin without `when` whose related pin is an input of the
    // cell, one arc per related pin; throws when there is none. An arc with `when` groups alone
    // is missing here, and input_arcs gives every arc.
    std::vector<DriverArc> driver_arcs(const std::string& cell, const std::string& output_pin) const;

    // Every input-to-output arc of the output pin, in the order of its first timing group.
    // Throws where an input pin that the pin's function names has neither a default nor a
    // `when` group, where the pin has no timing group from any input, and where one input has
    // two default groups.
    std::vector<InputArc> input_arcs(const std::string& cell, const std::string& output_pin) const;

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
