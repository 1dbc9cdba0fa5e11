#include "liberty/model.hpp"

#include <cctype>
#include <cstdlib>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::liberty {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// splits "1ps" into 1 and "ps"
double split_unit(const std::string& text, std::string& unit, const char* attribute)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double scale = std::strtod(begin, &end);
    if (end == begin || !(scale > 0))
        throw Error(fmt::format("{} '{}' has no positive scale", attribute, text));
    unit = lower(end);
    return scale;
}

}

double Header::seconds_per_time_unit() const
{
    std::string unit;
    double scale = split_unit(time_unit, unit, "time_unit");
    if (unit == "s")
        return scale;
    if (unit == "ms")
        return scale * 1e-3;
    if (unit == "us")
        return scale * 1e-6;
    if (unit == "ns")
        return scale * 1e-9;
    if (unit == "ps")
        return scale * 1e-12;
    if (unit == "fs")
        return scale * 1e-15;
    throw Error(fmt::format("time_unit '{}' has an unknown unit", time_unit));
}

double Header::farads_per_capacitance_unit() const
{
    std::string unit = lower(capacitive_load_unit);
    if (!(capacitive_load_scale > 0))
        throw Error(fmt::format("capacitive_load_unit scale {} is not positive", capacitive_load_scale));
    if (unit == "ff")
        return capacitive_load_scale * 1e-15;
    if (unit == "pf")
        return capacitive_load_scale * 1e-12;
    throw Error(fmt::format("capacitive_load_unit '{}' has an unknown unit", capacitive_load_unit));
}

}
