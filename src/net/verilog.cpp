#include "net/verilog.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::net {

namespace {

struct Token {
    std::string text;
    bool name = false;
    int line = 0;
};

bool starts_name(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool continues_name(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

std::vector<Token> tokenize(const std::string& text, const std::string& source)
{
    std::vector<Token> tokens;
    int line = 1;
    std::size_t i = 0;
    auto fail = [&](const std::string& message) {
        throw Error(fmt::format("{}:{}: {}", source, line, message));
    };
    while (i < text.size()) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (text.compare(i, 2, "//") == 0) {
            while (i < text.size() && text[i] != '\n')
                ++i;
        } else if (text.compare(i, 2, "/*") == 0) {
            std::size_t close = text.find("*/", i + 2);
            if (close == std::string::npos)
                fail("unterminated comment");
            for (std::size_t k = i; k < close; ++k)
                line += text[k] == '\n';
            i = close + 2;
        } else if (starts_name(c) || c == '\\') {
            // an escaped name runs to the next white space, and its backslash is dropped
            std::size_t begin = c == '\\' ? i + 1 : i;
            std::size_t end = begin;
            if (c == '\\')
                while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])))
                    ++end;
            else
                while (end < text.size() && continues_name(text[end]))
                    ++end;
            if (end == begin)
                fail("empty escaped name");
            tokens.push_back(Token{text.substr(begin, end - begin), true, line});
            i = end;
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t end = i;
            while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end])))
                ++end;
            tokens.push_back(Token{text.substr(i, end - i), false, line});
            i = end;
        } else if (std::isprint(static_cast<unsigned char>(c))) {
            // other punctuation is left to the parser, which names what it expected there
            tokens.push_back(Token{std::string(1, c), false, line});
            ++i;
        } else {
            fail(fmt::format("cannot read the byte 0x{:02x}", static_cast<unsigned char>(c)));
        }
    }
    return tokens;
}

class Reader {
public:
    Reader(std::vector<Token> tokens, const std::string& source) : tokens_(std::move(tokens)), source_(source) {}

    Netlist read()
    {
        expect_word("module");
        netlist_.module = name("a module name");
        read_ports();
        for (;;) {
            const Token& token = peek("an item or endmodule");
            if (token.name && token.text == "endmodule") {
                ++next_;
                break;
            }
            if (token.name && (token.text == "input" || token.text == "output" || token.text == "wire"))
                read_declaration();
            else
                read_instance();
        }
        if (next_ < tokens_.size())
            fail(tokens_[next_], fmt::format("'{}' after endmodule; only one module is read", tokens_[next_].text));
        for (const auto& [instance_name, instance] : netlist_.instances)
            for (const auto& [pin, net] : instance.pins)
                if (!net.empty() && !declared_.count(net))
                    throw Error(fmt::format("{}:{}: instance {} pin {} is connected to the undeclared net {}",
                                            source_, instance.line, instance_name, pin, net));
        return std::move(netlist_);
    }

private:
    [[noreturn]] void fail(const Token& token, const std::string& message) const
    {
        throw Error(fmt::format("{}:{}: {}", source_, token.line, message));
    }

    const Token& peek(const std::string& expected) const
    {
        if (next_ >= tokens_.size()) {
            int line = tokens_.empty() ? 1 : tokens_.back().line;
            throw Error(fmt::format("{}:{}: the file ends where {} is expected", source_, line, expected));
        }
        return tokens_[next_];
    }

    const Token& take(const std::string& expected)
    {
        const Token& token = peek(expected);
        ++next_;
        return token;
    }

    void expect(const std::string& punctuation)
    {
        const Token& token = take("'" + punctuation + "'");
        if (token.name || token.text != punctuation)
            fail(token, fmt::format("expected '{}', found '{}'", punctuation, token.text));
    }

    void expect_word(const std::string& word)
    {
        const Token& token = take(word);
        if (!token.name || token.text != word)
            fail(token, fmt::format("expected {}, found '{}'", word, token.text));
    }

    bool accept(const std::string& punctuation)
    {
        if (next_ < tokens_.size() && !tokens_[next_].name && tokens_[next_].text == punctuation) {
            ++next_;
            return true;
        }
        return false;
    }

    std::string name(const std::string& expected)
    {
        const Token& token = take(expected);
        if (!token.name)
            fail(token, fmt::format("expected {}, found '{}'", expected, token.text));
        static const std::set<std::string> reserved = {"module", "endmodule", "input", "output", "wire",
                                                       "inout", "assign", "reg", "parameter"};
        if (reserved.count(token.text))
            fail(token, fmt::format("expected {}, found the keyword {}", expected, token.text));
        return token.text;
    }

    long integer()
    {
        const Token& token = take("a number");
        if (token.name || !std::isdigit(static_cast<unsigned char>(token.text[0])))
            fail(token, fmt::format("expected a number, found '{}'", token.text));
        return std::stol(token.text);
    }

    void read_ports()
    {
        expect("(");
        if (!accept(")")) {
            do
                name("a port name");
            while (accept(","));
            expect(")");
        }
        expect(";");
    }

    void read_declaration()
    {
        ++next_;
        bool range = false;
        long msb = 0;
        long lsb = 0;
        if (accept("[")) {
            range = true;
            msb = integer();
            expect(":");
            lsb = integer();
            expect("]");
        }
        do {
            std::string net = name("a net name");
            if (!range) {
                declared_.insert(net);
                continue;
            }
            for (long bit = std::min(msb, lsb); bit <= std::max(msb, lsb); ++bit)
                declared_.insert(fmt::format("{}[{}]", net, bit));
        } while (accept(","));
        expect(";");
    }

    void read_instance()
    {
        Instance instance;
        instance.line = peek("a cell name").line;
        instance.cell = name("a cell name");
        instance.name = name("an instance name");
        expect("(");
        if (!accept(")")) {
            do {
                expect(".");
                const Token& pin_token = peek("a pin name");
                std::string pin = name("a pin name");
                expect("(");
                std::string net;
                if (!accept(")")) {
                    net = name("a net name");
                    if (accept("[")) {
                        net += fmt::format("[{}]", integer());
                        expect("]");
                    }
                    expect(")");
                }
                if (!instance.pins.emplace(pin, net).second)
                    fail(pin_token, fmt::format("instance {} connects pin {} twice", instance.name, pin));
            } while (accept(","));
            expect(")");
        }
        expect(";");
        if (netlist_.instances.count(instance.name))
            throw Error(fmt::format("{}:{}: instance {} is named twice", source_, instance.line, instance.name));
        netlist_.instances.emplace(instance.name, std::move(instance));
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t next_ = 0;
    Netlist netlist_;
    std::set<std::string> declared_;
};

}

Netlist parse_verilog(const std::string& text, const std::string& source)
{
    return Reader(tokenize(text, source), source).read();
}

Netlist read_verilog(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("{}: cannot open: {}", path.string(), std::strerror(errno)));
    std::stringstream text;
    text << in.rdbuf();
    return parse_verilog(text.str(), path.string());
}

}
