#include "net/spef.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::net {

namespace {

struct Line {
    int number = 0;
    std::vector<std::string> tokens;
};

std::string upper(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

bool is_keyword(const std::string& token)
{
    return token.size() > 1 && token[0] == '*' && std::isalpha(static_cast<unsigned char>(token[1]));
}

bool is_name_index(const std::string& token)
{
    return token.size() > 1 && token[0] == '*' && std::isdigit(static_cast<unsigned char>(token[1]));
}

// splits the text into lines of tokens; a quoted string is one token and `//` starts a comment
std::vector<Line> split_lines(const std::string& text, const std::string& source)
{
    std::vector<Line> lines;
    std::istringstream in(text);
    std::string row;
    int number = 0;
    while (std::getline(in, row)) {
        ++number;
        Line line;
        line.number = number;
        std::size_t i = 0;
        while (i < row.size()) {
            char c = row[i];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++i;
                continue;
            }
            if (c == '/' && i + 1 < row.size() && row[i + 1] == '/')
                break;
            if (c == '"') {
                std::size_t close = row.find('"', i + 1);
                if (close == std::string::npos)
                    throw Error(fmt::format("{}:{}: unterminated quoted string", source, number));
                line.tokens.push_back(row.substr(i, close + 1 - i));
                i = close + 1;
                continue;
            }
            std::size_t end = i;
            while (end < row.size() && !std::isspace(static_cast<unsigned char>(row[end])))
                ++end;
            line.tokens.push_back(row.substr(i, end - i));
            i = end;
        }
        if (!line.tokens.empty())
            lines.push_back(std::move(line));
    }
    return lines;
}

Direction direction_of(const std::string& token, bool& known)
{
    known = true;
    if (token == "I")
        return Direction::input;
    if (token == "O")
        return Direction::output;
    if (token == "B")
        return Direction::bidirectional;
    known = false;
    return Direction::input;
}

class Reader {
public:
    explicit Reader(const std::string& source) { spef_.source = source; }

    Spef read(const std::vector<Line>& lines)
    {
        for (const auto& line : lines)
            read_line(line);
        if (net_open_)
            fail(net_.line, "has no *END");
        if (spef_.nets.empty())
            throw Error(fmt::format("{}: holds no *D_NET", spef_.source));
        return std::move(spef_);
    }

private:
    enum class Section { header, name_map, ports, power_nets, connections, capacitors, resistors, after_net };

    struct Coupling {
        std::string first;
        std::string second;
        double farads = 0;
        int line = 0;
    };

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        if (net_open_)
            throw Error(net_message(spef_.source, line, net_.name, message));
        throw Error(fmt::format("{}:{}: {}", spef_.source, line, message));
    }

    [[noreturn]] void garbled(const Line& line, const std::string& expected) const
    {
        std::string text;
        for (const auto& token : line.tokens)
            text += (text.empty() ? "" : " ") + token;
        fail(line.number, fmt::format("cannot read '{}', expected {}", text, expected));
    }

    double number(const std::string& token, int line, const char* what) const
    {
        const char* begin = token.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line, fmt::format("{} '{}' is not a number", what, token));
        if (value < 0)
            fail(line, fmt::format("{} '{}' is negative", what, token));
        return value;
    }

    std::string mapped(const std::string& token, int line) const
    {
        if (!is_name_index(token))
            return token;
        std::size_t colon = token.find(':');
        std::string index = token.substr(0, colon);
        auto found = names_.find(index);
        if (found == names_.end())
            fail(line, fmt::format("name {} is not in the *NAME_MAP", index));
        return colon == std::string::npos ? found->second : found->second + token.substr(colon);
    }

    void unit(const Line& line, double& target)
    {
        const std::string& keyword = line.tokens[0];
        if (line.tokens.size() != 3)
            garbled(line, keyword + " with a scale and a unit");
        double scale = number(line.tokens[1], line.number, "unit scale");
        if (!(scale > 0))
            fail(line.number, fmt::format("{} scale {} is not positive", keyword, line.tokens[1]));
        std::string name = upper(line.tokens[2]);
        double factor = 0;
        if (keyword == "*T_UNIT" && name == "PS")
            factor = 1e-12;
        else if (keyword == "*T_UNIT" && name == "NS")
            factor = 1e-9;
        else if (keyword == "*C_UNIT" && name == "FF")
            factor = 1e-15;
        else if (keyword == "*C_UNIT" && name == "PF")
            factor = 1e-12;
        else if (keyword == "*R_UNIT" && name == "OHM")
            factor = 1;
        else if (keyword == "*R_UNIT" && name == "KOHM")
            factor = 1e3;
        else
            fail(line.number, fmt::format("{} has the unknown unit {}", keyword, line.tokens[2]));
        target = scale * factor;
    }

    void read_line(const Line& line)
    {
        const std::string& first = line.tokens[0];
        if (section_ == Section::name_map && is_name_index(first)) {
            read_name(line);
            return;
        }
        if (is_keyword(first)) {
            read_keyword(line);
            return;
        }
        switch (section_) {
        case Section::name_map:
            garbled(line, "a *NAME_MAP entry '*N name'");
        case Section::ports:
            read_port(line);
            return;
        case Section::power_nets:
            return;
        case Section::capacitors:
            read_capacitor(line);
            return;
        case Section::resistors:
            read_resistor(line);
            return;
        default:
            garbled(line, "a keyword");
        }
    }

    void read_name(const Line& line)
    {
        if (line.tokens.size() != 2)
            garbled(line, "a *NAME_MAP entry '*N name'");
        if (!names_.emplace(line.tokens[0], line.tokens[1]).second)
            fail(line.number, fmt::format("name {} is mapped twice", line.tokens[0]));
    }

    void read_keyword(const Line& line)
    {
        const std::string& keyword = line.tokens[0];
        // inside a net
        if (net_open_) {
            if (keyword == "*CONN" && line.tokens.size() == 1)
                section_ = Section::connections;
            else if (keyword == "*CAP" && line.tokens.size() == 1)
                section_ = Section::capacitors;
            else if (keyword == "*RES" && line.tokens.size() == 1)
                section_ = Section::resistors;
            else if (keyword == "*END" && line.tokens.size() == 1)
                end_net();
            else if ((keyword == "*P" || keyword == "*I" || keyword == "*N") && section_ == Section::connections)
                read_connection(line);
            else
                garbled(line, "*CONN, *CAP, *RES, *END or a *CONN entry");
            return;
        }

        // header and between nets
        if (keyword == "*D_NET") {
            begin_net(line);
            return;
        }
        if (section_ == Section::after_net)
            garbled(line, "*D_NET");
        static const std::set<std::string> ignored = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM",
                                                      "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*BUS_DELIMITER"};
        if (ignored.count(keyword)) {
            if (line.tokens.size() < 2)
                garbled(line, keyword + " with a value");
            section_ = Section::header;
        } else if (keyword == "*DELIMITER") {
            if (line.tokens.size() != 2 || line.tokens[1] != ":")
                fail(line.number, "only the *DELIMITER ':' is read");
            section_ = Section::header;
        } else if (keyword == "*T_UNIT") {
            unit(line, spef_.seconds_per_time_unit);
        } else if (keyword == "*C_UNIT") {
            unit(line, spef_.farads_per_capacitance_unit);
        } else if (keyword == "*R_UNIT") {
            unit(line, spef_.ohms_per_resistance_unit);
        } else if (keyword == "*L_UNIT") {
            // inductance is not read, so its unit is only checked for form
            if (line.tokens.size() != 3)
                garbled(line, "*L_UNIT with a scale and a unit");
        } else if (keyword == "*NAME_MAP" && line.tokens.size() == 1) {
            section_ = Section::name_map;
        } else if (keyword == "*PORTS" && line.tokens.size() == 1) {
            section_ = Section::ports;
        } else if (keyword == "*POWER_NETS" || keyword == "*GROUND_NETS") {
            section_ = Section::power_nets;
        } else {
            fail(line.number, fmt::format("unknown or unsupported keyword {}", keyword));
        }
    }

    // trailing *C x y, *L value and *D cell of a port or connection, which are not used
    void skip_attributes(const Line& line, std::size_t from)
    {
        std::size_t i = from;
        while (i < line.tokens.size()) {
            const std::string& token = line.tokens[i];
            if (token == "*C" && i + 2 < line.tokens.size())
                i += 3;
            else if ((token == "*L" || token == "*D") && i + 1 < line.tokens.size())
                i += 2;
            else
                garbled(line, "*C x y, *L value or *D cell after the direction");
        }
    }

    void read_port(const Line& line)
    {
        if (line.tokens.size() < 2)
            garbled(line, "a port 'name I|O|B'");
        bool known = false;
        Connection port;
        port.name = mapped(line.tokens[0], line.number);
        port.port = true;
        port.direction = direction_of(line.tokens[1], known);
        port.line = line.number;
        if (!known)
            garbled(line, "a port 'name I|O|B'");
        skip_attributes(line, 2);
        spef_.ports.push_back(port);
    }

    void begin_net(const Line& line)
    {
        if (line.tokens.size() != 3)
            garbled(line, "'*D_NET net total_cap'");
        if (spef_.seconds_per_time_unit == 0)
            fail(line.number, "*D_NET before *T_UNIT");
        if (spef_.farads_per_capacitance_unit == 0)
            fail(line.number, "*D_NET before *C_UNIT");
        if (spef_.ohms_per_resistance_unit == 0)
            fail(line.number, "*D_NET before *R_UNIT");
        net_ = Net();
        net_.name = mapped(line.tokens[1], line.number);
        net_.line = line.number;
        net_open_ = true;
        net_.total_farads = number(line.tokens[2], line.number, "total capacitance") *
                            spef_.farads_per_capacitance_unit;
        couplings_.clear();
        section_ = Section::after_net;
    }

    void read_connection(const Line& line)
    {
        const std::string& kind = line.tokens[0];
        if (kind == "*N") {
            if (line.tokens.size() != 5 || line.tokens[2] != "*C")
                garbled(line, "'*N node *C x y'");
            return;
        }
        if (line.tokens.size() < 3)
            garbled(line, fmt::format("'{} name I|O|B'", kind));
        bool known = false;
        Connection connection;
        connection.name = mapped(line.tokens[1], line.number);
        connection.port = kind == "*P";
        connection.direction = direction_of(line.tokens[2], known);
        connection.line = line.number;
        if (!known)
            garbled(line, fmt::format("'{} name I|O|B'", kind));
        if (!connection.port && connection.name.find(':') == std::string::npos)
            fail(line.number, fmt::format("pin {} is not of the form inst:pin", connection.name));
        skip_attributes(line, 3);
        net_.connections.push_back(connection);
    }

    void read_capacitor(const Line& line)
    {
        const auto& tokens = line.tokens;
        if (tokens.size() == 3) {
            Capacitor capacitor;
            capacitor.node = mapped(tokens[1], line.number);
            capacitor.farads = number(tokens[2], line.number, "capacitance") * spef_.farads_per_capacitance_unit;
            capacitor.line = line.number;
            net_.capacitors.push_back(capacitor);
        } else if (tokens.size() == 4) {
            Coupling coupling;
            coupling.first = mapped(tokens[1], line.number);
            coupling.second = mapped(tokens[2], line.number);
            coupling.farads = number(tokens[3], line.number, "capacitance") * spef_.farads_per_capacitance_unit;
            coupling.line = line.number;
            couplings_.push_back(coupling);
        } else {
            garbled(line, "'id node value' or 'id node node value'");
        }
    }

    void read_resistor(const Line& line)
    {
        const auto& tokens = line.tokens;
        if (tokens.size() != 4)
            garbled(line, "'id node node value'");
        Resistor resistor;
        resistor.first = mapped(tokens[1], line.number);
        resistor.second = mapped(tokens[2], line.number);
        resistor.ohms = number(tokens[3], line.number, "resistance") * spef_.ohms_per_resistance_unit;
        resistor.line = line.number;
        net_.resistors.push_back(resistor);
    }

    // A coupling capacitor goes whole to ground at the node of this net, at the first
    // node where both are of this net.
    void end_net()
    {
        std::set<std::string> own;
        for (const auto& connection : net_.connections)
            own.insert(connection.name);
        for (const auto& resistor : net_.resistors) {
            own.insert(resistor.first);
            own.insert(resistor.second);
        }
        auto of_net = [&](const std::string& node) {
            return own.count(node) > 0 || node.rfind(net_.name + ":", 0) == 0;
        };
        for (const auto& coupling : couplings_) {
            Capacitor capacitor;
            capacitor.farads = coupling.farads;
            capacitor.line = coupling.line;
            if (of_net(coupling.first))
                capacitor.node = coupling.first;
            else if (of_net(coupling.second))
                capacitor.node = coupling.second;
            else
                fail(coupling.line, fmt::format("coupling capacitor joins {} and {}, neither of them a node of "
                                                "this net", coupling.first, coupling.second));
            net_.capacitors.push_back(capacitor);
        }
        std::stable_sort(net_.capacitors.begin(), net_.capacitors.end(),
                         [](const Capacitor& a, const Capacitor& b) { return a.line < b.line; });
        spef_.nets.push_back(std::move(net_));
        net_open_ = false;
        section_ = Section::after_net;
    }

    Spef spef_;
    std::map<std::string, std::string> names_;
    Section section_ = Section::header;
    Net net_;
    bool net_open_ = false;
    std::vector<Coupling> couplings_;
};

}

std::string net_message(const std::string& source, int line, const std::string& net, const std::string& message)
{
    return fmt::format("{}:{}: net {}: {}", source, line, net, message);
}

Spef parse_spef(const std::string& text, const std::string& source)
{
    return Reader(source).read(split_lines(text, source));
}

Spef read_spef(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("{}: cannot open: {}", path.string(), std::strerror(errno)));
    std::stringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw Error(fmt::format("{}: read failed", path.string()));
    return parse_spef(text.str(), path.string());
}

}
