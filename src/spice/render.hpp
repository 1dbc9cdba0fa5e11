#pragma once

#include <map>
#include <string>

namespace workingload::spice {

// Replaces each {{key}} in the template. A key in the template that the map lacks is an
// error, and so is a key in the map that the template never uses.
std::string render(const std::string& template_text, const std::map<std::string, std::string>& values);

std::string read_template(const std::string& name);   // decks/<name>

// a number in SPICE form with enough digits for a table entry, e.g. 1.44e-15
std::string number(double value);

// a name as ngspice reads it, which folds node, instance and measure names to lower case
std::string lower(std::string name);

}
