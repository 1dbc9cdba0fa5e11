#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/table.hpp"

namespace workingload::liberty {

// figures are in the library's units (time_unit, capacitive_load_unit)
struct Header {
    std::string time_unit;                 // "1ps"
    std::string voltage_unit;              // "1V"
    std::string current_unit;              // "1mA"
    std::string pulling_resistance_unit;   // "1kohm"
    std::string leakage_power_unit;        // "1pW"
    double capacitive_load_scale = 1.0;    // capacitive_load_unit (1, ff)
    std::string capacitive_load_unit;      // "ff"

    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 1;

    double nom_process = 0;
    double nom_temperature = 0;
    double nom_voltage = 0;

    std::string operating_conditions;
    double process = 0;
    double temperature = 0;
    double voltage = 0;

    std::vector<std::pair<std::string, double>> voltage_map;

    // seconds per time unit and farads per capacitance unit, derived from the units above
    double seconds_per_time_unit() const;
    double farads_per_capacitance_unit() const;
};

struct TimingModel {
    std::string related_pin;
    std::string when;       // empty for the default group
    std::string sdf_cond;
    std::string timing_sense;
    Table cell_rise;
    Table rise_transition;
    Table cell_fall;
    Table fall_transition;
};

// The receiver_capacitance group of an input pin over input_net_transition. The first
// capacitance holds from the start of the input edge to the delay threshold and the second
// from there to the end of the edge.
struct ReceiverCapacitance {
    std::vector<double> index;         // input_net_transition
    std::vector<double> first_rise;    // receiver_capacitance1_rise
    std::vector<double> first_fall;    // receiver_capacitance1_fall
    std::vector<double> second_rise;   // receiver_capacitance2_rise
    std::vector<double> second_fall;   // receiver_capacitance2_fall
};

struct PinModel {
    std::string name;
    std::string direction;  // input or output
    std::string function;   // outputs only
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    double max_capacitance = 0;   // outputs
    double max_transition = 0;
    std::vector<TimingModel> timing;
    std::optional<ReceiverCapacitance> receiver;   // inputs
};

struct CellModel {
    std::string name;
    double area = 0;
    std::vector<PinModel> pins;
};

}
