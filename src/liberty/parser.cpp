#include "liberty/parser.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <string_view>

#include <fmt/format.h>
#include <zlib.h>

#include "error.hpp"

namespace workingload::liberty {

namespace {

enum class Token { word, string, colon, semicolon, open, close, comma, begin, end, finish };

bool is_word_char(char c)
{
    switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case ':': case ';': case '(': case ')': case ',': case '{': case '}':
    case '"': case '\\':
        return false;
    default:
        return true;
    }
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(fmt::format("{}:{}: {}", source_, line, message));
    }

    // reads the next token; its text is left in `word`
    Token next()
    {
        skip_space();
        token_line = line_;
        if (position_ >= text_.size())
            return Token::finish;
        char c = text_[position_];
        switch (c) {
        case ':': ++position_; return Token::colon;
        case ';': ++position_; return Token::semicolon;
        case '(': ++position_; return Token::open;
        case ')': ++position_; return Token::close;
        case ',': ++position_; return Token::comma;
        case '{': ++position_; return Token::begin;
        case '}': ++position_; return Token::end;
        case '"': read_string(); return Token::string;
        case '\\': fail(line_, "stray backslash");
        default: break;
        }
        std::size_t start = position_;
        while (position_ < text_.size() && is_word_char(text_[position_])) {
            if (text_[position_] == '/' && position_ + 1 < text_.size()
                && (text_[position_ + 1] == '*' || text_[position_ + 1] == '/'))
                break;
            ++position_;
        }
        word.assign(text_.data() + start, position_ - start);
        return Token::word;
    }

    // the next character after blanks and comments, 0 at the end of the text
    char peek()
    {
        skip_space();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    int line() const { return line_; }

    std::string word;
    int token_line = 1;

private:
    void skip_space()
    {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '\\' && continuation()) {
                continue;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int start_line = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string_view::npos)
                    fail(start_line, "unterminated comment");
                for (std::size_t i = position_; i < close; ++i)
                    line_ += text_[i] == '\n';
                position_ = close + 2;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
                std::size_t close = text_.find('\n', position_);
                position_ = close == std::string_view::npos ? text_.size() : close;
            } else {
                return;
            }
        }
    }

    // skips a backslash, trailing blanks and the newline after it
    bool continuation()
    {
        std::size_t i = position_ + 1;
        while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r'))
            ++i;
        if (i < text_.size() && text_[i] != '\n')
            return false;
        position_ = i < text_.size() ? i + 1 : i;
        ++line_;
        return true;
    }

    void read_string()
    {
        int start_line = line_;
        std::size_t start = ++position_;
        std::size_t close = text_.find('"', start);
        if (close == std::string_view::npos)
            fail(start_line, "unterminated string");
        std::string_view body = text_.substr(start, close - start);
        position_ = close + 1;
        word.clear();
        if (body.find_first_of("\\\n") == std::string_view::npos) {
            word.assign(body.data(), body.size());
            return;
        }

        // a backslash before a newline continues the string on the next line
        for (std::size_t i = 0; i < body.size(); ++i) {
            if (body[i] == '\n') {
                ++line_;
                word += '\n';
            } else if (body[i] == '\\' && i + 1 < body.size()
                       && (body[i + 1] == '\n' || body[i + 1] == '\r')) {
                i += body[i + 1] == '\r' && i + 2 < body.size() && body[i + 2] == '\n' ? 2 : 1;
                ++line_;
            } else {
                word += body[i];
            }
        }
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t position_ = 0;
    int line_ = 1;
};

Value read_value(Lexer& lexer, Token token)
{
    if (token == Token::word)
        return {lexer.word, false};
    if (token == Token::string)
        return {lexer.word, true};
    lexer.fail(lexer.token_line, "expected a value");
}

// An attribute ends with ';' or, as some kit files have it, with the end of its line.
void end_statement(Lexer& lexer, const std::string& name)
{
    int line = lexer.line();
    char next = lexer.peek();
    if (next == ';')
        lexer.next();
    else if (next != '\0' && next != '}' && lexer.line() == line)
        lexer.fail(line, fmt::format("expected ';' after attribute {}", name));
}

// parses the statements of a group up to its closing brace, or of the file up to its end
void parse_body(Lexer& lexer, Group& group, bool file)
{
    for (;;) {
        Token token = lexer.next();
        if (token == Token::end && !file)
            return;
        if (token == Token::finish && file)
            return;
        if (token == Token::finish)
            lexer.fail(group.line, fmt::format("group {} is not closed", group.type));
        if (token == Token::end)
            lexer.fail(lexer.token_line, "'}' outside any group");
        if (token != Token::word)
            lexer.fail(lexer.token_line, "expected an attribute or group name");
        std::string name = lexer.word;
        int line = lexer.token_line;

        token = lexer.next();
        if (token == Token::colon) {
            Attribute attribute{name, {read_value(lexer, lexer.next())}, false, line};
            end_statement(lexer, name);
            group.attributes.push_back(std::move(attribute));
            continue;
        }
        if (token != Token::open)
            lexer.fail(lexer.token_line, fmt::format("expected ':' or '(' after {}", name));

        // value list of a complex attribute or group names
        std::vector<Value> values;
        token = lexer.next();
        if (token != Token::close) {
            for (;;) {
                values.push_back(read_value(lexer, token));
                token = lexer.next();
                if (token == Token::close)
                    break;
                if (token != Token::comma)
                    lexer.fail(lexer.token_line, fmt::format("expected ',' or ')' in {}", name));
                token = lexer.next();
            }
        }

        if (lexer.peek() != '{') {
            end_statement(lexer, name);
            group.attributes.push_back({name, std::move(values), true, line});
        } else {
            lexer.next();
            Group child;
            child.type = name;
            child.line = line;
            for (Value& value : values)
                child.names.push_back(std::move(value.text));
            parse_body(lexer, child, false);
            group.groups.push_back(std::move(child));
        }
    }
}

bool needs_quotes(const std::string& text)
{
    if (text.empty())
        return true;
    for (char c : text)
        if (!is_word_char(c))
            return true;
    return false;
}

std::string value_text(const Value& value)
{
    return value.quoted ? "\"" + value.text + "\"" : value.text;
}

void write_attribute(std::string& out, const Attribute& attribute, const std::string& pad)
{
    out += pad;
    out += attribute.name;
    if (!attribute.complex) {
        out += " : ";
        out += attribute.values.empty() ? std::string() : value_text(attribute.values.front());
        out += ";\n";
        return;
    }

    // rows of a table go one to a line, as Liberty writers lay them out
    std::size_t quoted = 0;
    for (const Value& value : attribute.values)
        quoted += value.quoted;
    bool rows = !attribute.values.empty()
                && (attribute.name == "values" || (attribute.values.size() > 1 && quoted == attribute.values.size()));
    if (!rows) {
        out += " (";
        for (std::size_t i = 0; i < attribute.values.size(); ++i) {
            if (i > 0)
                out += ", ";
            out += value_text(attribute.values[i]);
        }
        out += ");\n";
        return;
    }
    out += " ( \\\n";
    for (std::size_t i = 0; i < attribute.values.size(); ++i) {
        out += pad;
        out += "  ";
        out += value_text(attribute.values[i]);
        out += i + 1 < attribute.values.size() ? ", \\\n" : " \\\n";
    }
    out += pad;
    out += ");\n";
}

void write_group_to(std::string& out, const Group& group, int indent)
{
    std::string pad(2 * indent, ' ');
    out += pad;
    out += group.type;
    out += " (";
    for (std::size_t i = 0; i < group.names.size(); ++i) {
        if (i > 0)
            out += ", ";
        out += needs_quotes(group.names[i]) ? "\"" + group.names[i] + "\"" : group.names[i];
    }
    out += ") {\n";
    std::string inner = pad + "  ";
    for (const Attribute& attribute : group.attributes)
        write_attribute(out, attribute, inner);
    for (const Group& child : group.groups)
        write_group_to(out, child, indent + 1);
    out += pad;
    out += "}\n";
}

}

const Attribute* Group::find_attribute(const std::string& name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::find_groups(const std::string& group_type) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == group_type)
            found.push_back(&group);
    return found;
}

const Group* Group::find_group(const std::string& group_type, const std::string& name) const
{
    for (const Group& group : groups)
        if (group.type == group_type && !group.names.empty() && group.names.front() == name)
            return &group;
    return nullptr;
}

Group parse_text(const std::string& text, const std::string& source_name)
{
    Lexer lexer(text, source_name);
    Group file;
    parse_body(lexer, file, true);

    // the file holds one group and nothing else
    if (!file.attributes.empty())
        lexer.fail(file.attributes.front().line,
                   fmt::format("attribute {} outside any group", file.attributes.front().name));
    if (file.groups.empty())
        lexer.fail(1, "no group in the file");
    if (file.groups.size() > 1)
        lexer.fail(file.groups[1].line, fmt::format("second top-level group {}", file.groups[1].type));
    return std::move(file.groups.front());
}

Group parse_file(const std::filesystem::path& path)
{
    std::string source = path.string();
    gzFile file = gzopen(source.c_str(), "rb");
    if (file == nullptr)
        throw Error(fmt::format("{}: cannot open: {}", source, std::strerror(errno)));
    gzbuffer(file, 1 << 18);

    std::string text;
    std::size_t chunk = 1 << 20;
    for (;;) {
        std::size_t used = text.size();
        text.resize(used + chunk);
        int count = gzread(file, text.data() + used, static_cast<unsigned>(chunk));
        if (count < 0) {
            int code = 0;
            std::string message = gzerror(file, &code);
            gzclose(file);
            throw Error(fmt::format("{}: read failed: {}", source, message));
        }
        text.resize(used + static_cast<std::size_t>(count));
        if (count == 0)
            break;
    }

    // a truncated gzip stream ends with a buffer error rather than a failed read
    int code = 0;
    std::string message = gzerror(file, &code);
    gzclose(file);
    if (code != Z_OK && code != Z_STREAM_END)
        throw Error(fmt::format("{}: read failed: {}", source, message));
    return parse_text(text, source);
}

std::string write_group(const Group& group, int indent)
{
    std::string out;
    write_group_to(out, group, indent);
    return out;
}

std::vector<double> numbers(const Attribute& attribute)
{
    std::vector<double> result;
    for (const Value& value : attribute.values) {
        const char* cursor = value.text.c_str();
        for (;;) {
            while (*cursor == ' ' || *cursor == '\t' || *cursor == '\n' || *cursor == '\r')
                ++cursor;
            char* end = nullptr;
            errno = 0;
            double number = std::strtod(cursor, &end);
            if (end == cursor || errno == ERANGE || !std::isfinite(number))
                throw Error(fmt::format("line {}: {} has '{}', which is not a list of numbers",
                                        attribute.line, attribute.name, value.text));
            result.push_back(number);
            cursor = end;
            while (*cursor == ' ' || *cursor == '\t' || *cursor == '\n' || *cursor == '\r')
                ++cursor;
            if (*cursor == '\0')
                break;
            if (*cursor != ',')
                throw Error(fmt::format("line {}: {} has '{}', which is not a list of numbers",
                                        attribute.line, attribute.name, value.text));
            ++cursor;
        }
    }
    return result;
}

double number(const Attribute& attribute)
{
    std::vector<double> result = numbers(attribute);
    if (result.size() != 1 || attribute.values.size() != 1)
        throw Error(fmt::format("line {}: {} must hold one number", attribute.line, attribute.name));
    return result.front();
}

}
