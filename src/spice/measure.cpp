#include "spice/measure.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <set>
#include <sstream>
#include <string_view>

#include "error.hpp"

namespace workingload::spice {

namespace {

// Phrases by which ngspice reports a simulation that did not run through, matched in lower
// case anywhere in a line. The gmin and source stepping warnings are left out, because
// ngspice goes on to its bounded transient fallback after them, and a final failure prints
// an error of its own.
const char* const failure_phrases[] = {
    "timestep too small", "doanalyses:", "simulation(s) aborted", "op failed",
    "solution failed",    "could not be simulated", "no simulations run",
};

// ngspice notes that may stand between the measures of a point
const char* const note_prefixes[] = {
    "Note:", "Warning:", "Reference value", "No. of Data Rows", "Reset re-loads circuit", "Circuit:",
    "Doing analysis at", "Using SPARSE", "Using KLU", "Initial Transient Solution", "Last Node Voltages",
    // every model load reports the BSIM-CMG card's keys that the OSDI model does not take
    "unrecognized parameter (", ".model ",
};

std::string_view trim(std::string_view text) {
    std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string_view::npos)
        return {};
    std::size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string lower(std::string_view text) {
    std::string result(text);
    for (char& character : result)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return result;
}

bool starts_with(std::string_view text, std::string_view prefix) {
    return text.substr(0, prefix.size()) == prefix;
}

std::vector<std::string_view> split_words(std::string_view text) {
    std::vector<std::string_view> words;
    std::size_t position = 0;
    while (true) {
        std::size_t first = text.find_first_not_of(" \t", position);
        if (first == std::string_view::npos)
            break;
        std::size_t last = text.find_first_of(" \t", first);
        words.push_back(text.substr(first, last == std::string_view::npos ? last : last - first));
        if (last == std::string_view::npos)
            break;
        position = last;
    }
    return words;
}

bool parse_number(std::string_view text, double& value) {
    if (text.empty())
        return false;
    const char* end = text.data() + text.size();
    auto [stop, status] = std::from_chars(text.data(), end, value);
    return status == std::errc() && stop == end && std::isfinite(value);
}

bool is_name(std::string_view text) {
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text.front())))
        return false;
    return std::all_of(text.begin(), text.end(), [](char character) {
        return std::isalnum(static_cast<unsigned char>(character)) || character == '_' || character == '.';
    });
}

bool is_failure(std::string_view line) {
    std::string text = lower(line);
    if (starts_with(text, "error"))
        return true;
    for (const char* phrase : failure_phrases)
        if (text.find(phrase) != std::string::npos)
            return true;
    return false;
}

// a heading, a ruler or a row of an operating point listing, e.g. `va#branch  1.7e-12`
bool is_listing(std::string_view line) {
    if (line.find_first_not_of("- \t") == std::string_view::npos)
        return true;
    std::vector<std::string_view> words = split_words(line);
    if (words.front() == "Node")
        return true;
    if (words.size() < 2 || words.size() > 4 || words.front().find('=') != std::string_view::npos)
        return false;
    double value = 0;
    for (std::size_t index = 1; index < words.size(); ++index)
        if (!parse_number(words[index], value) && words[index] != "*")
            return false;
    return true;
}

bool is_note(std::string_view line) {
    for (const char* prefix : note_prefixes)
        if (starts_with(line, prefix))
            return true;
    return is_listing(line);
}

void add_failed(PointResult& point, const std::string& name) {
    if (std::find(point.failed.begin(), point.failed.end(), name) == point.failed.end())
        point.failed.push_back(name);
}

}

// The log is read line by line. Up to the first `@point` and after `@end` only failure
// lines count. Within a point a line is, in this order of tests,
//   a failed measure, `meas <analysis> <name> ... failed!` (its `Error: measure` line is skipped),
//   a failure, a line starting with `Error` or holding a phrase of failure_phrases,
//   a measure, `<name> = <number> [fields]`, where a number that does not parse fails the measure,
//   a note of note_prefixes or an operating point listing, which is skipped,
// and any other line fails the point as unparsed. A failure fails the point it appears in,
// so a deck echoes `@point` before the analysis of that point. A point whose simulation
// failed keeps no values.
DeckResult parse_measures(const std::string& log) {
    DeckResult result;
    PointResult* point = nullptr;
    std::set<std::string> labels;

    std::istringstream stream(log);
    std::string raw;
    int line_number = 0;
    while (std::getline(stream, raw)) {
        ++line_number;
        std::string_view line = trim(raw);
        if (line.empty())
            continue;
        std::string where = "line " + std::to_string(line_number) + ": ";
        std::vector<std::string_view> words = split_words(line);

        // protocol
        if (words.front() == "@point") {
            std::string label(trim(line.substr(words.front().size())));
            if (label.empty() || result.complete) {
                result.errors.push_back(where + "misplaced or unlabelled @point");
                point = nullptr;
                continue;
            }
            if (!labels.insert(label).second)
                result.errors.push_back(where + "point " + label + " repeats");
            result.points.push_back(PointResult{label, {}, {}});
            point = &result.points.back();
            continue;
        }
        if (line == "@end") {
            result.complete = true;
            point = nullptr;
            continue;
        }

        // failed measure
        std::string text = lower(line);
        if (words.size() >= 3 && starts_with(text, "meas") && line.size() >= 7 &&
            line.substr(line.size() - 7) == "failed!") {
            std::string name = lower(words[2]);
            if (point)
                add_failed(*point, name);
            else
                result.errors.push_back(where + "measure " + name + " failed outside a point");
            continue;
        }
        if (starts_with(text, "error: measure"))
            continue;

        // The direct operating point failed under gmin and source stepping, and the bounded
        // transient fallback takes over. Its own failure prints an error line of its own.
        if (line == "Note: Transient op started") {
            if (point)
                point->operating_point_fallback = true;
            continue;
        }

        // simulation failure
        if (is_failure(line)) {
            result.errors.push_back(where + std::string(line));
            if (point)
                add_failed(*point, simulation_failure);
            continue;
        }
        if (!point)
            continue;

        // measure
        std::size_t equals = line.find('=');
        if (equals != std::string_view::npos) {
            std::string_view name = trim(line.substr(0, equals));
            std::vector<std::string_view> fields = split_words(line.substr(equals + 1));
            if (is_name(name) && !fields.empty()) {
                std::string key = lower(name);
                double value = 0;
                if (!parse_number(fields.front(), value)) {
                    result.errors.push_back(where + "measure " + key + " has no number: " + std::string(line));
                    add_failed(*point, key);
                } else if (point->values.count(key) != 0) {
                    result.errors.push_back(where + "measure " + key + " repeats in point " + point->label);
                    add_failed(*point, key);
                } else {
                    point->values[key] = value;
                }
                continue;
            }
        }

        // notes
        if (is_note(line))
            continue;
        result.errors.push_back(where + "unparsed line in point " + point->label + ": " + std::string(line));
        add_failed(*point, unparsed_line);
    }

    // a failed measure or simulation leaves no value
    for (PointResult& each : result.points) {
        bool simulation_failed = std::find(each.failed.begin(), each.failed.end(),
                                           std::string(simulation_failure)) != each.failed.end();
        for (auto value = each.values.begin(); value != each.values.end();) {
            bool failed = std::find(each.failed.begin(), each.failed.end(), value->first) != each.failed.end();
            if (simulation_failed && !failed)
                each.failed.push_back(value->first);
            if (simulation_failed || failed)
                value = each.values.erase(value);
            else
                ++value;
        }
    }
    return result;
}

int DeckResult::operating_point_fallbacks() const {
    return static_cast<int>(std::count_if(points.begin(), points.end(),
                                          [](const PointResult& point) { return point.operating_point_fallback; }));
}

void require_measures(const DeckResult& result, const std::vector<std::string>& expected,
                      const std::string& deck_name) {
    std::string first_error = result.errors.empty() ? std::string() : " (" + result.errors.front() + ")";

    if (!result.complete) {
        std::string last = result.points.empty() ? "before its first point"
                                                 : "in point " + result.points.back().label;
        throw Error("deck " + deck_name + " stopped " + last + " without reaching @end" + first_error);
    }
    if (result.points.empty())
        throw Error("deck " + deck_name + " printed no point" + first_error);

    for (const PointResult& point : result.points) {
        std::string prefix = "deck " + deck_name + ", point " + point.label + ": ";
        if (!point.failed.empty()) {
            const std::string& name = point.failed.front();
            if (name == simulation_failure)
                throw Error(prefix + "simulation failed" + first_error);
            if (name == unparsed_line)
                throw Error(prefix + "unparsed line" + first_error);
            throw Error(prefix + "measure " + name + " failed");
        }
        for (const std::string& name : expected)
            if (point.values.count(lower(name)) == 0)
                throw Error(prefix + "measure " + name + " missing");
    }

    if (!result.errors.empty())
        throw Error("deck " + deck_name + ": ngspice reported " + result.errors.front());
}

}
