#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace workingload::liberty {

struct Value {
    std::string text;
    bool quoted = false;
};

// simple attribute: `name : value ;`, complex attribute: `name (v1, v2) ;`
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const Attribute* find_attribute(const std::string& name) const;
    std::vector<const Group*> find_groups(const std::string& type) const;
    const Group* find_group(const std::string& type, const std::string& name) const;
};

// Reads a Liberty file, plain or gzip-compressed. Throws workingload::Error naming
// the file and line on a missing file or any text it cannot parse.
Group parse_file(const std::filesystem::path& path);
Group parse_text(const std::string& text, const std::string& source_name);

// Writes a group and everything below it, attributes first, then groups in order.
// indent counts levels of two spaces.
std::string write_group(const Group& group, int indent = 0);

// The numbers of all values of an attribute, each value a comma-separated list such as
// "5, 10, 20". Throws workingload::Error naming the attribute and line on other text.
std::vector<double> numbers(const Attribute& attribute);
double number(const Attribute& attribute);

}
