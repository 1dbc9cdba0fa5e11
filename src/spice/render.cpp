#include "spice/render.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "error.hpp"

#ifndef WORKINGLOAD_SOURCE_DIR
#error "WORKINGLOAD_SOURCE_DIR must be defined by the build"
#endif

namespace workingload::spice {

namespace {

bool is_key_character(char character) {
    return (character >= 'a' && character <= 'z') || (character >= 'A' && character <= 'Z') ||
           (character >= '0' && character <= '9') || character == '_';
}

}

std::string render(const std::string& template_text, const std::map<std::string, std::string>& values) {
    std::string output;
    output.reserve(template_text.size());
    std::set<std::string> used;

    std::size_t position = 0;
    while (true) {
        std::size_t open = template_text.find("{{", position);
        if (open == std::string::npos) {
            output.append(template_text, position, std::string::npos);
            break;
        }
        output.append(template_text, position, open - position);

        std::size_t close = template_text.find("}}", open + 2);
        if (close == std::string::npos)
            throw Error("deck template: unterminated placeholder at offset " + std::to_string(open));
        std::string key = template_text.substr(open + 2, close - open - 2);
        bool well_formed = !key.empty();
        for (char character : key)
            well_formed = well_formed && is_key_character(character);
        if (!well_formed)
            throw Error("deck template: malformed placeholder {{" + key + "}}");

        auto value = values.find(key);
        if (value == values.end())
            throw Error("deck template: no value for {{" + key + "}}");
        output += value->second;
        used.insert(key);
        position = close + 2;
    }

    for (const auto& [key, value] : values)
        if (used.count(key) == 0)
            throw Error("deck template: value for " + key + " is never used");
    return output;
}

std::string read_template(const std::string& name) {
    std::filesystem::path path = std::filesystem::path(WORKINGLOAD_SOURCE_DIR) / "decks" / name;
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw Error("cannot open deck template " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw Error("cannot read deck template " + path.string());
    return text.str();
}

std::string number(double value) {
    if (!std::isfinite(value))
        throw Error("deck number is not finite");
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string lower(std::string name) {
    for (auto& c : name)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return name;
}

}
