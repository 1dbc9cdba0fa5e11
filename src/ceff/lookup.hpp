#pragma once

#include <string>

#include "ceff/ramp.hpp"
#include "error.hpp"

namespace workingload::ceff {

// throws workingload::Error prefixed with net, arc and edge
[[noreturn]] void fail(const ArcName& name, const std::string& message);

// a load to look up that lies outside the load index of a table
class OutsideLoadIndex : public Error {
public:
    using Error::Error;
};

// Delay and slew of one arc and edge at the input slew, looked up in seconds and farads.
// The constructor checks units, span and tables and that the input slew lies within
// index_1 of both tables. A load above index_2 throws OutsideLoadIndex naming the load, and so
// does a load below it unless extrapolate_below, which reads it by linear extrapolation from
// the first two index points, as OpenSTA does.
class TableLookup {
public:
    TableLookup(const ArcTables& tables, double input_slew_seconds, const ArcName& name,
                bool extrapolate_below = false);

    double delay(double load_farads, const char* load_name) const;
    double slew(double load_farads, const char* load_name) const;

    // whether the load lies below the first index point of the delay table
    bool below_index(double load_farads) const;

private:
    void check_table(const liberty::Table& table, const char* table_name) const;
    double load(const liberty::Table& table, const char* table_name, double farads, const char* load_name) const;

    const ArcTables& tables_;
    const ArcName& name_;
    double input_slew_ = 0;
    bool extrapolate_below_ = false;
};

}
