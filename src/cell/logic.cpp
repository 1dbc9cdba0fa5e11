#include "cell/logic.hpp"

#include <algorithm>
#include <cctype>
#include <set>

#include "error.hpp"

namespace workingload::cell {

struct Function::Node {
    enum class Kind { constant, variable, negate, conjunction, disjunction, exclusive } kind;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;
using Kind = Function::Node::Kind;

NodePointer make(Kind kind, NodePointer left = nullptr, NodePointer right = nullptr)
{
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer parse()
    {
        auto node = disjunction();
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw Error("function \"" + text_ + "\": " + what + " at column " + std::to_string(position_ + 1));
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool accept(char c)
    {
        skip();
        if (position_ < text_.size() && text_[position_] == c) {
            ++position_;
            return true;
        }
        return false;
    }

    bool starts_factor()
    {
        skip();
        if (position_ >= text_.size())
            return false;
        char c = text_[position_];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    NodePointer disjunction()
    {
        auto node = exclusive();
        while (accept('+') || accept('|'))
            node = make(Kind::disjunction, node, exclusive());
        return node;
    }

    NodePointer exclusive()
    {
        auto node = conjunction();
        while (accept('^'))
            node = make(Kind::exclusive, node, conjunction());
        return node;
    }

    NodePointer conjunction()
    {
        auto node = factor();
        while (true) {
            if (accept('*') || accept('&')) {
                node = make(Kind::conjunction, node, factor());
                continue;
            }
            // a space between two factors is an and
            if (starts_factor()) {
                node = make(Kind::conjunction, node, factor());
                continue;
            }
            return node;
        }
    }

    NodePointer factor()
    {
        NodePointer node;
        if (accept('!')) {
            node = make(Kind::negate, factor());
        } else if (accept('(')) {
            node = disjunction();
            if (!accept(')'))
                fail("missing ')'");
        } else {
            skip();
            std::size_t start = position_;
            while (position_ < text_.size()
                   && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
                ++position_;
            if (start == position_)
                fail("expected a pin name");
            std::string word = text_.substr(start, position_ - start);
            auto leaf = std::make_shared<Function::Node>();
            if (word == "0" || word == "1") {
                leaf->kind = Kind::constant;
                leaf->value = word == "1";
            } else {
                leaf->kind = Kind::variable;
                leaf->name = word;
            }
            node = leaf;
        }
        while (accept('\''))
            node = make(Kind::negate, node);
        return node;
    }
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs)
{
    switch (node.kind) {
    case Kind::constant:
        return node.value;
    case Kind::variable: {
        auto found = inputs.find(node.name);
        if (found == inputs.end())
            throw Error("function input " + node.name + " has no value");
        return found->second;
    }
    case Kind::negate:
        return !evaluate_node(*node.left, inputs);
    case Kind::conjunction:
        return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case Kind::disjunction:
        return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    case Kind::exclusive:
        return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    }
    return false;
}

void collect(const Function::Node& node, std::set<std::string>& names)
{
    if (node.kind == Kind::variable)
        names.insert(node.name);
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

std::string join_state(const std::map<std::string, bool>& inputs, const std::string& separator,
                       const std::string& negation)
{
    std::string text;
    for (const auto& [name, value] : inputs) {
        if (!text.empty())
            text += separator;
        text += (value ? "" : negation) + name;
    }
    return text;
}

}

Function::Function(const std::string& text) : text_(text), root_(Parser(text).parse()) {}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const
{
    if (!root_)
        throw Error("empty function");
    return evaluate_node(*root_, inputs);
}

std::vector<std::string> Function::variables() const
{
    std::set<std::string> names;
    if (root_)
        collect(*root_, names);
    return {names.begin(), names.end()};
}

std::string SideState::when() const
{
    if (inputs.empty())
        return "";
    return "(" + join_state(inputs, " * ", "!") + ")";
}

std::string SideState::sdf_cond() const
{
    if (inputs.empty())
        return "";
    return "(" + join_state(inputs, " & ", "~") + ")";
}

std::string SideState::label() const
{
    std::string text;
    for (const auto& [name, value] : inputs) {
        if (!text.empty())
            text += ",";
        text += name + "=" + (value ? "1" : "0");
    }
    return text;
}

std::vector<SideState> side_states(const Function& function, const std::vector<std::string>& inputs,
                                   const std::string& pin)
{
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw Error("pin " + pin + " is not an input");
    for (const auto& name : function.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw Error("function \"" + function.text() + "\" names " + name + ", which is not an input");

    std::vector<std::string> others;
    for (const auto& name : inputs)
        if (name != pin)
            others.push_back(name);

    std::vector<SideState> states;
    const std::size_t count = std::size_t{1} << others.size();
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> assignment;
        // the first listed input is the most significant bit
        for (std::size_t k = 0; k < others.size(); ++k)
            assignment[others[k]] = (code >> (others.size() - 1 - k)) & 1u;
        auto low = assignment;
        auto high = assignment;
        low[pin] = false;
        high[pin] = true;
        bool out_low = function.evaluate(low);
        bool out_high = function.evaluate(high);
        if (out_low == out_high)
            continue;
        states.push_back({assignment, out_high});
    }
    return states;
}

}
