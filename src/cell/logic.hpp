#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace workingload::cell {

// A Liberty function string: ! and ' for not, * & and juxtaposition for and, + | for
// or, ^ for exclusive or, parentheses, 0 and 1.
class Function {
public:
    Function() = default;
    explicit Function(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& inputs) const;
    std::vector<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

struct SideState {
    std::map<std::string, bool> inputs;   // every input but the switching pin
    bool positive = false;                // output follows the pin

    std::string when() const;       // "(A2 * B1 * !B2)", empty with no side inputs
    std::string sdf_cond() const;   // "(A2 & B1 & ~B2)"
    std::string label() const;      // "A2=1,B1=1,B2=0"
};

// Assignments of the other inputs under which the output depends on the pin, in
// counting order of the inputs as listed.
std::vector<SideState> side_states(const Function& function, const std::vector<std::string>& inputs,
                                   const std::string& pin);

}
