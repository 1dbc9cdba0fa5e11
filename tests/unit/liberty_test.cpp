#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>
#include <zlib.h>

#include "error.hpp"
#include "error_of.hpp"
#include "liberty/kit.hpp"
#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "liberty/writer.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::liberty;

namespace {

const fs::path fixture = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/liberty/small_kit.lib";

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

class LibertyFiles : public ::testing::Test {
protected:
    void SetUp() override
    {
        const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
        folder = fs::temp_directory_path()
                 / ("liberty_" + std::string(test->name()) + "_" + std::to_string(getpid()));
        fs::create_directories(folder);
    }
    void TearDown() override { fs::remove_all(folder); }
    fs::path folder;
};

Header made_up_header()
{
    Header header;
    header.time_unit = "1ps";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.pulling_resistance_unit = "1kohm";
    header.leakage_power_unit = "1pW";
    header.capacitive_load_scale = 1;
    header.capacitive_load_unit = "ff";
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 10;
    header.slew_lower_threshold_pct_fall = 10;
    header.slew_upper_threshold_pct_rise = 90;
    header.slew_upper_threshold_pct_fall = 90;
    header.slew_derate_from_library = 1;
    header.nom_process = 1;
    header.nom_temperature = 25;
    header.nom_voltage = 0.7;
    header.operating_conditions = "typical";
    header.process = 1;
    header.temperature = 25;
    header.voltage = 0.7;
    header.voltage_map = {{"VDD", 0.7}, {"VSS", 0}};
    return header;
}

Table made_up_table(const std::vector<double>& slews, const std::vector<double>& loads, double base)
{
    Table table{slews, loads, {}};
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            table.values.push_back(base + 1.5 * slews[i] + 2.25 * loads[j] + 0.125 * i * j);
    return table;
}

// an inverter-like cell with one default arc and one conditioned arc
CellModel made_up_cell(const std::string& name, const std::vector<double>& slews, const std::vector<double>& loads,
                       double max_transition)
{
    PinModel input{"A", "input", "", 0.5, 0.625, 0, max_transition, {}, std::nullopt};
    PinModel output{"Y", "output", "!A", 0, 0, 12.5, max_transition, {}, std::nullopt};
    TimingModel arc{"A", "", "", "negative_unate", made_up_table(slews, loads, 10),
                    made_up_table(slews, loads, 20), made_up_table(slews, loads, 30),
                    made_up_table(slews, loads, 40)};
    output.timing.push_back(arc);
    arc.when = "B";
    arc.sdf_cond = "B == 1'b1";
    arc.cell_rise = made_up_table(slews, loads, 11);
    output.timing.push_back(arc);
    return {name, 0.125, {input, output}};
}

const std::vector<double> slews_small{5, 10, 20};
const std::vector<double> slews_large{5, 10, 40};
const std::vector<double> loads{0.5, 1, 2};

// the template of a library with the given name, or a failure
const Group& template_of(const Group& library, const std::string& name)
{
    const Group* found = library.find_group("lu_table_template", name);
    if (found == nullptr)
        throw Error("no template " + name);
    return *found;
}

const Group& table_of(const Group& library, const std::string& cell, const std::string& pin, std::size_t arc,
                      const std::string& type)
{
    const Group* cell_group = library.find_group("cell", cell);
    if (cell_group == nullptr)
        throw Error("no cell " + cell);
    const Group* pin_group = cell_group->find_group("pin", pin);
    if (pin_group == nullptr)
        throw Error("no pin " + pin);
    auto arcs = pin_group->find_groups("timing");
    if (arc >= arcs.size())
        throw Error("no arc");
    auto tables = arcs[arc]->find_groups(type);
    if (tables.size() != 1)
        throw Error("no single table " + type);
    return *tables.front();
}

}

// parser

TEST(LibertyParser, ReadsGroupsAttributesAndComments)
{
    Group library = parse_text("/* head */\n"
                               "library (demo) {\n"
                               "  // line comment\n"
                               "  time_unit : \"1ps\";\n"
                               "  capacitive_load_unit (1,ff);\n"
                               "  area : 0.5\n"
                               "  cell (\"X\") {\n"
                               "    values ( \\\n"
                               "      \"1, 2\", \\\n"
                               "      \"3, 4\" \\\n"
                               "    );\n"
                               "    function : \"A + \\\n"
                               "B\";\n"
                               "    pin (A, B) { direction : input; }\n"
                               "  }\n"
                               "}\n",
                               "demo.lib");
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.names, std::vector<std::string>{"demo"});
    ASSERT_EQ(library.attributes.size(), 3u);
    EXPECT_EQ(library.attributes[0].values.front().text, "1ps");
    EXPECT_TRUE(library.attributes[0].values.front().quoted);
    EXPECT_EQ(library.attributes[0].line, 4);
    EXPECT_TRUE(library.attributes[1].complex);
    ASSERT_EQ(library.attributes[1].values.size(), 2u);
    EXPECT_EQ(library.attributes[1].values[1].text, "ff");
    EXPECT_FALSE(library.attributes[1].values[1].quoted);
    EXPECT_EQ(library.attributes[2].name, "area");

    const Group* cell = library.find_group("cell", "X");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 7);
    EXPECT_EQ(numbers(*cell->find_attribute("values")), (std::vector<double>{1, 2, 3, 4}));
    EXPECT_EQ(cell->find_attribute("function")->values.front().text, "A + B");
    EXPECT_EQ(cell->find_attribute("function")->line, 12);
    ASSERT_EQ(cell->find_groups("pin").size(), 1u);
    EXPECT_EQ(cell->find_groups("pin").front()->names, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(cell->find_groups("pin").front()->line, 14);
    EXPECT_EQ(library.find_group("cell", "Y"), nullptr);
    EXPECT_EQ(library.find_attribute("missing"), nullptr);
}

TEST(LibertyParser, GarbledTextFailsWithFileAndLine)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"library (a) {\n  b : c d;\n}\n", "demo.lib:2:"},
        {"library (a) {\n  b c;\n}\n", "demo.lib:2:"},
        {"library (a) {\n  b (1, 2\n  ;\n}\n", "demo.lib:3:"},
        {"library (a) {\n\n  cell (x) {\n", "demo.lib:3:"},
        {"library (a) {\n  b : \"open;\n}\n", "demo.lib:2:"},
        {"library (a) {\n  /* open\n}\n", "demo.lib:2:"},
        {"library (a) {\n}\n}\n", "demo.lib:3:"},
        {"library (a) {\n}\nlibrary (b) {\n}\n", "demo.lib:3:"},
        {"", "demo.lib:1:"},
    };
    for (const auto& [text, where] : cases)
        EXPECT_NE(error_of([&] { parse_text(text, "demo.lib"); }).find(where), std::string::npos) << text;
}

TEST(LibertyParser, WriteGroupLaysOutRowsAndReadsBack)
{
    Group library = parse_text("library (demo) {\n"
                               "  time_unit : \"1ps\";\n"
                               "  capacitive_load_unit (1,ff);\n"
                               "  cell (X) {\n"
                               "    timing () {\n"
                               "      values (\"1, 2\", \"3, 4\");\n"
                               "      index_1 (\"1, 2\");\n"
                               "    }\n"
                               "  }\n"
                               "}\n",
                               "demo.lib");
    std::string text = write_group(library);
    EXPECT_EQ(text, "library (demo) {\n"
                    "  time_unit : \"1ps\";\n"
                    "  capacitive_load_unit (1, ff);\n"
                    "  cell (X) {\n"
                    "    timing () {\n"
                    "      values ( \\\n"
                    "        \"1, 2\", \\\n"
                    "        \"3, 4\" \\\n"
                    "      );\n"
                    "      index_1 (\"1, 2\");\n"
                    "    }\n"
                    "  }\n"
                    "}\n");
    EXPECT_EQ(write_group(parse_text(text, "again.lib")), text);
}

TEST(LibertyParser, NumbersRejectText)
{
    Attribute good{"index_1", {{"5, 10.5, 2e1", true}}, true, 3};
    EXPECT_EQ(numbers(good), (std::vector<double>{5, 10.5, 20}));
    for (const char* text : {"5, x", "5,, 6", "", "5 6", "nan"}) {
        Attribute bad{"index_1", {{text, true}}, true, 3};
        EXPECT_NE(error_of([&] { numbers(bad); }).find("line 3"), std::string::npos) << text;
    }
    Attribute two{"area", {{"1", false}, {"2", false}}, true, 4};
    EXPECT_NE(error_of([&] { number(two); }).find("area"), std::string::npos);
}

TEST_F(LibertyFiles, ReadsGzipLikePlainText)
{
    fs::path packed = folder / "small_kit.lib.gz";
    std::string text = read_text(fixture);
    gzFile file = gzopen(packed.string().c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    gzclose(file);
    EXPECT_EQ(write_group(parse_file(packed)), write_group(parse_file(fixture)));

    // a truncated stream fails rather than giving part of the file
    std::string bytes = read_text(packed);
    write_text(folder / "cut.lib.gz", bytes.substr(0, bytes.size() / 2));
    EXPECT_NE(error_of([&] { parse_file(folder / "cut.lib.gz"); }).find("cut.lib.gz"), std::string::npos);
}

// table

// 3x3 table whose corners 1, 8, 6, 20 all differ and which is not a plane
Table three_by_three()
{
    return {{1, 2, 4}, {10, 20, 40}, {1, 3, 8, 2, 5, 11, 6, 9, 20}};
}

TEST(LibertyTable, GridPointGivesItsValue)
{
    Table table = three_by_three();
    EXPECT_DOUBLE_EQ(table.lookup(2, 20), 5);
    EXPECT_DOUBLE_EQ(table.lookup(4, 10), 6);
    EXPECT_DOUBLE_EQ(table.at(2, 1), 9);
}

TEST(LibertyTable, BilinearInLastIntervalOfBothAxes)
{
    // x1 = 3.5 is 0.75 of the way from 2 to 4, x2 = 25 is 0.25 of the way from 20 to 40:
    // 0.25*0.75*5 + 0.25*0.25*11 + 0.75*0.75*9 + 0.75*0.25*20 = 10.4375
    EXPECT_DOUBLE_EQ(three_by_three().lookup(3.5, 25), 10.4375);
}

TEST(LibertyTable, ExtrapolatesFromEndIntervals)
{
    // x1 = 5 is 1.5 of [2, 4], x2 = 5 is -0.5 of [10, 20]:
    // -0.5*1.5*2 + -0.5*-0.5*5 + 1.5*1.5*6 + 1.5*-0.5*9 = 6.5
    EXPECT_DOUBLE_EQ(three_by_three().lookup(5, 5), 6.5);

    // x1 = 0 is -1 of [1, 2], x2 = 50 is 1.5 of [20, 40]:
    // 2*-0.5*3 + 2*1.5*8 + -1*-0.5*5 + -1*1.5*11 = 7
    EXPECT_DOUBLE_EQ(three_by_three().lookup(0, 50), 7);
}

TEST(LibertyTable, SinglePointAxisUsesItsRow)
{
    Table row{{5}, {1, 2}, {10, 20}};
    EXPECT_DOUBLE_EQ(row.lookup(100, 1.5), 15);
    EXPECT_DOUBLE_EQ(row.lookup(-3, 3), 30);
}

TEST(LibertyTable, BadTablesFail)
{
    EXPECT_THROW(Table().lookup(1, 1), Error);
    EXPECT_THROW((Table{{1, 2}, {}, {}}.lookup(1, 1)), Error);
    EXPECT_THROW((Table{{1, 2}, {1, 2}, {1, 2, 3}}.lookup(1, 1)), Error);
    EXPECT_THROW((Table{{2, 1}, {1, 2}, {1, 2, 3, 4}}.lookup(1, 1)), Error);
    EXPECT_THROW((Table{{1, 1}, {1, 2}, {1, 2, 3, 4}}.lookup(1, 1)), Error);
    EXPECT_THROW(three_by_three().lookup(std::nan(""), 1), Error);
    EXPECT_THROW(three_by_three().at(3, 0), Error);
    EXPECT_THROW(three_by_three().at(0, 3), Error);
}

TEST(LibertyHeader, UnitsInSeconds)
{
    Header header = made_up_header();
    EXPECT_DOUBLE_EQ(header.seconds_per_time_unit(), 1e-12);
    EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit(), 1e-15);
    header.time_unit = "10ns";
    header.capacitive_load_scale = 2;
    header.capacitive_load_unit = "pf";
    EXPECT_DOUBLE_EQ(header.seconds_per_time_unit(), 1e-8);
    EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit(), 2e-12);
    header.time_unit = "1parsec";
    header.capacitive_load_unit = "ohm";
    EXPECT_THROW(header.seconds_per_time_unit(), Error);
    EXPECT_THROW(header.farads_per_capacitance_unit(), Error);
}

// kit

TEST(LibertyKit, ReadsHeaderAndGridsOfFixture)
{
    KitLibrary kit = read_kit(fixture, {"AOI22xp5_ASAP7_75t_R"});
    const Header& header = kit.header;
    EXPECT_EQ(header.time_unit, "1ps");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.capacitive_load_unit, "ff");
    EXPECT_EQ(header.capacitive_load_scale, 1);
    EXPECT_EQ(header.input_threshold_pct_rise, 55);
    EXPECT_EQ(header.input_threshold_pct_fall, 45);
    EXPECT_EQ(header.output_threshold_pct_rise, 52);
    EXPECT_EQ(header.output_threshold_pct_fall, 48);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 15);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 85);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
    EXPECT_EQ(header.slew_derate_from_library, 0.5);
    EXPECT_EQ(header.nom_process, 1.5);
    EXPECT_EQ(header.nom_temperature, 30);
    EXPECT_EQ(header.nom_voltage, 0.65);
    EXPECT_EQ(header.operating_conditions, "typical_corner");
    EXPECT_EQ(header.process, 1.5);
    EXPECT_EQ(header.temperature, 30);
    EXPECT_EQ(header.voltage, 0.65);
    ASSERT_EQ(header.voltage_map.size(), 2u);
    EXPECT_EQ(header.voltage_map[0], (std::pair<std::string, double>{"VDD", 0.65}));
    EXPECT_EQ(header.voltage_map[1], (std::pair<std::string, double>{"VSS", 0}));

    ASSERT_EQ(kit.cells.size(), 1u);
    const KitCell& cell = kit.cells.at("AOI22xp5_ASAP7_75t_R");
    EXPECT_EQ(cell.slew_index, (std::vector<double>{4, 8, 16}));
    EXPECT_EQ(cell.load_index, (std::vector<double>{0.5, 2}));
    ASSERT_EQ(cell.pins.size(), 5u);
    EXPECT_EQ(cell.pins[0].name, "Y");
    EXPECT_EQ(cell.pins[0].direction, "output");
    EXPECT_EQ(cell.pins[0].function, "!((A1 * A2) + (B1 * B2))");
    EXPECT_EQ(cell.pins[1].name, "A1");
    EXPECT_EQ(cell.pins[2].name, "A2");
    EXPECT_EQ(cell.pins[2].direction, "input");
    EXPECT_EQ(cell.pins[4].name, "B2");
}

TEST(LibertyKit, MissingFileFails)
{
    std::string message = error_of([] { read_kit("tests/cases/liberty/no_such.lib.gz", {"INVx1_ASAP7_75t_R"}); });
    EXPECT_NE(message.find("no_such.lib.gz"), std::string::npos) << message;
}

TEST_F(LibertyFiles, GarbledLineFailsWithItsNumber)
{
    std::string text = read_text(fixture);
    std::size_t at = text.find("  nom_temperature : 30;");
    ASSERT_NE(at, std::string::npos);
    int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
    text.replace(at, std::string("  nom_temperature : 30;").size(), "  nom_temperature 30;");
    write_text(folder / "garbled.lib", text);
    std::string message = error_of([&] { read_kit(folder / "garbled.lib", {}); });
    EXPECT_NE(message.find("garbled.lib:" + std::to_string(line) + ":"), std::string::npos) << message;
}

TEST(LibertyKit, MissingHeaderItemFailsNamingIt)
{
    std::string text = read_text(fixture);
    for (std::string item : {"slew_upper_threshold_pct_rise", "input_threshold_pct_fall", "nom_voltage",
                             "default_operating_conditions", "capacitive_load_unit", "time_unit"}) {
        std::string cut = text;
        std::size_t at = cut.find("  " + item);
        ASSERT_NE(at, std::string::npos) << item;
        cut.erase(at, cut.find('\n', at) + 1 - at);
        Group library = parse_text(cut, "cut.lib");
        std::string message = error_of([&] { read_header(library); });
        EXPECT_NE(message.find(item), std::string::npos) << message;
    }

    // the default operating conditions must name a group that is there
    std::string renamed = text;
    renamed.replace(renamed.find("default_operating_conditions : typical_corner"),
                    std::string("default_operating_conditions : typical_corner").size(),
                    "default_operating_conditions : slow_corner");
    Group library = parse_text(renamed, "renamed.lib");
    EXPECT_NE(error_of([&] { read_header(library); }).find("slow_corner"), std::string::npos);

    // a missing voltage_map, and a missing voltage inside the operating conditions
    std::string unmapped = text;
    while (unmapped.find("  voltage_map") != std::string::npos) {
        std::size_t at = unmapped.find("  voltage_map");
        unmapped.erase(at, unmapped.find('\n', at) + 1 - at);
    }
    Group unmapped_library = parse_text(unmapped, "unmapped.lib");
    EXPECT_NE(error_of([&] { read_header(unmapped_library); }).find("voltage_map"), std::string::npos);
    std::string no_voltage = text;
    no_voltage.erase(no_voltage.find("    voltage : 0.65;\n"), std::string("    voltage : 0.65;\n").size());
    Group no_voltage_library = parse_text(no_voltage, "no_voltage.lib");
    EXPECT_NE(error_of([&] { read_header(no_voltage_library); }).find("voltage"), std::string::npos);
}

TEST(LibertyKit, BadCellsFail)
{
    EXPECT_NE(error_of([] { read_kit(fixture, {"NAND2xp5_ASAP7_75t_R"}); }).find("NAND2xp5_ASAP7_75t_R"),
              std::string::npos);
    std::string mixed = error_of([] { read_kit(fixture, {"MIXED_GRID_X1"}); });
    EXPECT_NE(mixed.find("cell_fall"), std::string::npos) << mixed;
    EXPECT_NE(error_of([] { read_kit(fixture, {"NO_FUNCTION_X1"}); }).find("function"), std::string::npos);
}

TEST(LibertyKit, ReadsGridsFromKitFiles)
{
    const char* home = std::getenv("FLOW_HOME");
    if (home == nullptr || !fs::exists(home))
        GTEST_SKIP() << "FLOW_HOME is not set to an existing folder";
    fs::path folder = fs::path(home) / "platforms/asap7/lib/NLDM";

    KitLibrary ao = read_kit(folder / "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz", {"AOI22xp5_ASAP7_75t_R"});
    const KitCell& aoi = ao.cells.at("AOI22xp5_ASAP7_75t_R");
    EXPECT_EQ(aoi.slew_index, (std::vector<double>{5, 10, 20, 40, 80, 160, 320}));
    EXPECT_EQ(aoi.load_index, (std::vector<double>{0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04}));
    ASSERT_EQ(aoi.pins.size(), 5u);
    EXPECT_EQ(aoi.pins[0].function, "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)");
    EXPECT_EQ(ao.header.time_unit, "1ps");
    EXPECT_EQ(ao.header.operating_conditions, "PVT_0P7V_25C");
    EXPECT_EQ(ao.header.voltage, 0.7);

    KitLibrary invbuf = read_kit(folder / "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                                 {"INVx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"});
    const KitCell& inverter = invbuf.cells.at("INVx1_ASAP7_75t_R");
    EXPECT_EQ(inverter.slew_index, (std::vector<double>{5, 10, 20, 40, 80, 160, 320}));
    EXPECT_EQ(inverter.load_index, (std::vector<double>{0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}));
    EXPECT_EQ(invbuf.cells.at("BUFx4f_ASAP7_75t_R").slew_index.size(), 7u);
}

// writer

TEST(LibertyWriter, WritesHeaderTemplatesAndCells)
{
    std::string text = write_library("demo", made_up_header(),
                                     {made_up_cell("INV_X1", slews_small, loads, 320)}, "written by a test");
    EXPECT_EQ(text.substr(0, text.find('\n')), "/* written by a test */");
    for (const char* line : {"library (demo) {\n", "  technology (cmos);\n", "  delay_model : table_lookup;\n",
                             "  time_unit : \"1ps\";\n", "  capacitive_load_unit (1, ff);\n",
                             "  slew_derate_from_library : 1;\n", "  voltage_map (VDD, 0.7);\n",
                             "  default_operating_conditions : typical;\n", "  default_max_transition : 320;\n",
                             "  operating_conditions (typical) {\n", "  lu_table_template (delay_template_3x3_1) {\n",
                             "    variable_1 : input_net_transition;\n", "    index_1 (\"5, 10, 20\");\n",
                             "    pg_pin (VDD) {\n", "      pg_type : primary_power;\n",
                             "      voltage_name : \"VSS\";\n", "      related_power_pin : VDD;\n",
                             "      capacitance : 0.625;\n", "      function : \"!A\";\n",
                             "        related_pin : \"A\";\n", "        timing_type : combinational;\n",
                             "        when : \"B\";\n", "        sdf_cond : \"B == 1'b1\";\n",
                             "        cell_rise (delay_template_3x3_1) {\n", "          values ( \\\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    // the default arc carries no when or sdf_cond
    Group library = parse_text(text, "demo.lib");
    auto arcs = library.find_group("cell", "INV_X1")->find_group("pin", "Y")->find_groups("timing");
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0]->find_attribute("when"), nullptr);
    EXPECT_EQ(arcs[0]->find_attribute("sdf_cond"), nullptr);
    std::vector<std::string> order;
    for (const Group& table : arcs[0]->groups)
        order.push_back(table.type);
    EXPECT_EQ(order, (std::vector<std::string>{"cell_rise", "rise_transition", "cell_fall", "fall_transition"}));
}

TEST(LibertyWriter, RoundTripKeepsValues)
{
    Header header = made_up_header();
    CellModel cell = made_up_cell("INV_X1", slews_small, loads, 320);
    Group library = parse_text(write_library("demo", header, {cell}, "round trip"), "demo.lib");

    Header read = read_header(library);
    EXPECT_EQ(read.time_unit, header.time_unit);
    EXPECT_EQ(read.capacitive_load_unit, header.capacitive_load_unit);
    EXPECT_EQ(read.slew_upper_threshold_pct_fall, header.slew_upper_threshold_pct_fall);
    EXPECT_EQ(read.nom_voltage, header.nom_voltage);
    EXPECT_EQ(read.operating_conditions, header.operating_conditions);
    EXPECT_EQ(read.voltage, header.voltage);
    EXPECT_EQ(read.voltage_map, header.voltage_map);

    const Group* cell_group = library.find_group("cell", "INV_X1");
    ASSERT_NE(cell_group, nullptr);
    EXPECT_EQ(number(*cell_group->find_attribute("area")), cell.area);
    const Group* input = cell_group->find_group("pin", "A");
    EXPECT_EQ(number(*input->find_attribute("rise_capacitance")), 0.5);
    EXPECT_EQ(number(*input->find_attribute("fall_capacitance")), 0.625);
    EXPECT_EQ(number(*input->find_attribute("max_transition")), 320);
    const Group* output = cell_group->find_group("pin", "Y");
    EXPECT_EQ(output->find_attribute("function")->values.front().text, "!A");
    EXPECT_EQ(number(*output->find_attribute("max_capacitance")), 12.5);

    const PinModel& pin = cell.pins[1];
    for (std::size_t arc = 0; arc < pin.timing.size(); ++arc) {
        const TimingModel& timing = pin.timing[arc];
        for (const auto& [type, table] : std::vector<std::pair<std::string, const Table*>>{
                 {"cell_rise", &timing.cell_rise}, {"rise_transition", &timing.rise_transition},
                 {"cell_fall", &timing.cell_fall}, {"fall_transition", &timing.fall_transition}}) {
            Table back = read_table(table_of(library, "INV_X1", "Y", arc, type));
            EXPECT_EQ(back.index_1, table->index_1);
            EXPECT_EQ(back.index_2, table->index_2);
            EXPECT_EQ(back.values, table->values) << type;
        }
    }
}

TEST(LibertyWriter, PicksLargestTransitionAndCapacitanceInEitherOrder)
{
    CellModel slow = made_up_cell("SLOW_X1", slews_small, loads, 320);
    CellModel fast = made_up_cell("FAST_X1", slews_small, loads, 160);
    for (const auto& cells : {std::vector<CellModel>{slow, fast}, std::vector<CellModel>{fast, slow}}) {
        Group library = parse_text(write_library("demo", made_up_header(), cells, "order"), "demo.lib");
        EXPECT_EQ(number(*library.find_attribute("default_max_transition")), 320);
    }

    CellModel cell = made_up_cell("INV_X1", slews_small, loads, 320);
    for (auto [rise, fall] : {std::pair{0.75, 0.5}, std::pair{0.5, 0.75}}) {
        cell.pins[0].rise_capacitance = rise;
        cell.pins[0].fall_capacitance = fall;
        Group library = parse_text(write_library("demo", made_up_header(), {cell}, "order"), "demo.lib");
        const Group* pin = library.find_group("cell", "INV_X1")->find_group("pin", "A");
        EXPECT_EQ(number(*pin->find_attribute("capacitance")), 0.75);
    }
}

TEST(LibertyWriter, NamesTemplatesByGridContent)
{
    CellModel large = made_up_cell("LARGE_X1", slews_large, loads, 320);
    CellModel small = made_up_cell("SMALL_X1", slews_small, loads, 320);
    CellModel narrow = made_up_cell("NARROW_X1", slews_small, {0.5, 1}, 320);
    for (const auto& cells : {std::vector<CellModel>{large, small, narrow}, std::vector<CellModel>{narrow, small, large}}) {
        Group library = parse_text(write_library("demo", made_up_header(), cells, "names"), "demo.lib");
        EXPECT_EQ(library.find_groups("lu_table_template").size(), 3u);
        EXPECT_EQ(table_of(library, "SMALL_X1", "Y", 0, "cell_rise").names.front(), "delay_template_3x3_1");
        EXPECT_EQ(table_of(library, "LARGE_X1", "Y", 1, "fall_transition").names.front(), "delay_template_3x3_2");
        EXPECT_EQ(table_of(library, "NARROW_X1", "Y", 0, "cell_fall").names.front(), "delay_template_3x2_1");
        EXPECT_EQ(numbers(*template_of(library, "delay_template_3x3_2").find_attribute("index_1")), slews_large);
    }
}

TEST(LibertyWriter, BadModelsFail)
{
    CellModel cell = made_up_cell("INV_X1", slews_small, loads, 320);
    cell.pins[1].function.clear();
    EXPECT_NE(error_of([&] { write_library("demo", made_up_header(), {cell}, "bad"); }).find("function"),
              std::string::npos);

    cell = made_up_cell("INV_X1", slews_small, loads, 320);
    cell.pins[1].timing[1].cell_fall.values.pop_back();
    EXPECT_NE(error_of([&] { write_library("demo", made_up_header(), {cell}, "bad"); }).find("cell_fall"),
              std::string::npos);

    cell = made_up_cell("INV_X1", slews_small, loads, 320);
    Header header = made_up_header();
    header.voltage_map.pop_back();
    EXPECT_THROW(write_library("demo", header, {cell}, "bad"), Error);
    EXPECT_THROW(write_library("demo", made_up_header(), {cell}, "bad */ comment"), Error);
    EXPECT_THROW(write_library("demo", made_up_header(), {}, "empty"), Error);
}

TEST_F(LibertyFiles, MergeKeepsCellsAndRenamesTemplates)
{
    // each file alone names its only 3x3 grid _1; merged, the grids are numbered by content
    write_text(folder / "large.lib",
               write_library("large", made_up_header(), {made_up_cell("LARGE_X1", slews_large, loads, 160)}, "large"));
    write_text(folder / "small.lib",
               write_library("small", made_up_header(), {made_up_cell("SMALL_X1", slews_small, loads, 320)}, "small"));
    std::string text = merge_libraries("merged", {folder / "large.lib", folder / "small.lib"}, "merged by a test");
    EXPECT_EQ(text.substr(0, text.find('\n')), "/* merged by a test */");

    Group library = parse_text(text, "merged.lib");
    EXPECT_EQ(library.names, std::vector<std::string>{"merged"});
    ASSERT_NE(library.find_group("cell", "LARGE_X1"), nullptr);
    ASSERT_NE(library.find_group("cell", "SMALL_X1"), nullptr);
    EXPECT_EQ(library.find_groups("lu_table_template").size(), 2u);
    EXPECT_EQ(library.find_groups("operating_conditions").size(), 1u);
    EXPECT_EQ(number(*library.find_attribute("default_max_transition")), 320);
    EXPECT_EQ(read_header(library).nom_voltage, 0.7);

    for (const char* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
        const Group& small = table_of(library, "SMALL_X1", "Y", 0, type);
        const Group& large = table_of(library, "LARGE_X1", "Y", 1, type);
        EXPECT_EQ(small.names.front(), "delay_template_3x3_1");
        EXPECT_EQ(large.names.front(), "delay_template_3x3_2");
        for (const Group* table : {&small, &large}) {
            const Group& used = template_of(library, table->names.front());
            EXPECT_EQ(numbers(*used.find_attribute("index_1")), numbers(*table->find_attribute("index_1")));
            EXPECT_EQ(numbers(*used.find_attribute("index_2")), numbers(*table->find_attribute("index_2")));
        }
    }
    EXPECT_EQ(read_table(table_of(library, "LARGE_X1", "Y", 1, "cell_rise")).values,
              made_up_table(slews_large, loads, 11).values);

    // the other input order gives the same names and the same largest transition
    Group reversed = parse_text(merge_libraries("merged", {folder / "small.lib", folder / "large.lib"}, "merged"),
                                "reversed.lib");
    EXPECT_EQ(table_of(reversed, "LARGE_X1", "Y", 0, "cell_rise").names.front(), "delay_template_3x3_2");
    EXPECT_EQ(number(*reversed.find_attribute("default_max_transition")), 320);
}

TEST_F(LibertyFiles, MergeRefusesHeaderMismatch)
{
    Header other = made_up_header();
    other.nom_voltage = 0.75;
    write_text(folder / "first.lib",
               write_library("first", made_up_header(), {made_up_cell("A_X1", slews_small, loads, 320)}, "first"));
    write_text(folder / "second.lib", write_library("second", other, {made_up_cell("B_X1", slews_small, loads, 320)}, "second"));
    std::string message = error_of([&] { merge_libraries("merged", {folder / "first.lib", folder / "second.lib"}, "m"); });
    EXPECT_NE(message.find("nom_voltage"), std::string::npos) << message;
    EXPECT_NE(message.find("first.lib"), std::string::npos) << message;
    EXPECT_NE(message.find("second.lib"), std::string::npos) << message;

    Header hot = made_up_header();
    hot.temperature = 100;
    write_text(folder / "hot.lib", write_library("hot", hot, {made_up_cell("C_X1", slews_small, loads, 320)}, "hot"));
    message = error_of([&] { merge_libraries("merged", {folder / "first.lib", folder / "hot.lib"}, "m"); });
    EXPECT_NE(message.find("operating_conditions"), std::string::npos) << message;
}

TEST_F(LibertyFiles, MergeRefusesDuplicateCellAndMissingInput)
{
    write_text(folder / "one.lib",
               write_library("one", made_up_header(), {made_up_cell("A_X1", slews_small, loads, 320)}, "one"));
    write_text(folder / "two.lib",
               write_library("two", made_up_header(), {made_up_cell("A_X1", slews_large, loads, 320)}, "two"));
    std::string message = error_of([&] { merge_libraries("merged", {folder / "one.lib", folder / "two.lib"}, "m"); });
    EXPECT_NE(message.find("A_X1"), std::string::npos) << message;
    EXPECT_NE(message.find("one.lib"), std::string::npos) << message;

    message = error_of([&] { merge_libraries("merged", {folder / "one.lib", folder / "absent.lib"}, "m"); });
    EXPECT_NE(message.find("absent.lib"), std::string::npos) << message;
    EXPECT_THROW(merge_libraries("merged", {}, "m"), Error);
}

TEST_F(LibertyFiles, MergeRefusesACellLeftOut)
{
    write_text(folder / "kept.lib",
               write_library("kept", made_up_header(), {made_up_cell("A_X1", slews_small, loads, 320)}, "kept"));
    write_text(folder / "left_out.lib",
               write_library("left_out", made_up_header(), {made_up_cell("B_X1", slews_small, loads, 320)},
                             left_out_mark + ". B_X1: a centre misses"));
    for (const auto& inputs : {std::vector<fs::path>{folder / "kept.lib", folder / "left_out.lib"},
                               std::vector<fs::path>{folder / "left_out.lib", folder / "kept.lib"}}) {
        std::string message = error_of([&] { merge_libraries("merged", inputs, "m"); });
        EXPECT_NE(message.find("left_out.lib: the cell is left out"), std::string::npos) << message;
    }

    // the mark further down the first line is only words
    write_text(folder / "later.lib",
               write_library("later", made_up_header(), {made_up_cell("B_X1", slews_small, loads, 320)},
                             "B_X1 was once " + left_out_mark));
    EXPECT_NO_THROW(merge_libraries("merged", {folder / "kept.lib", folder / "later.lib"}, "m"));
}

// receiver_capacitance

namespace {

// over four index points or fewer, every value differs from every other across the four tables
ReceiverCapacitance made_up_receiver(const std::vector<double>& index, double base)
{
    ReceiverCapacitance receiver;
    receiver.index = index;
    for (std::size_t k = 0; k < index.size(); ++k) {
        receiver.first_rise.push_back(base + 0.0125 * k);
        receiver.first_fall.push_back(base + 0.25 + 0.0375 * k);
        receiver.second_rise.push_back(base + 0.5 + 0.0625 * k);
        receiver.second_fall.push_back(base + 0.75 + 0.1875 * k);
    }
    return receiver;
}

const std::vector<double> receiver_index{5, 40, 320, 1280};
const std::vector<double> other_receiver_index{5, 80, 640, 1280};

CellModel receiver_cell(const std::string& name, const std::vector<double>& index)
{
    CellModel cell = made_up_cell(name, slews_small, loads, 320);
    cell.pins[0].receiver = made_up_receiver(index, 0.5);
    return cell;
}

const Group& receiver_table_of(const Group& library, const std::string& cell, const std::string& pin,
                               const std::string& type)
{
    const Group* cell_group = library.find_group("cell", cell);
    if (cell_group == nullptr)
        throw Error("no cell " + cell);
    const Group* pin_group = cell_group->find_group("pin", pin);
    if (pin_group == nullptr)
        throw Error("no pin " + pin);
    auto receivers = pin_group->find_groups("receiver_capacitance");
    if (receivers.size() != 1)
        throw Error("no single receiver_capacitance");
    auto tables = receivers.front()->find_groups(type);
    if (tables.size() != 1)
        throw Error("no single table " + type);
    return *tables.front();
}

int line_of(const std::string& text, const std::string& piece)
{
    std::size_t at = text.find(piece);
    if (at == std::string::npos)
        throw Error("no '" + piece + "' in the text");
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw Error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

// the text without the group whose head it names, from that line to the closing brace
std::string without_group(const std::string& text, const std::string& head)
{
    std::size_t begin = text.find(head);
    if (begin == std::string::npos)
        throw Error("no '" + head + "' in the text");
    begin = text.rfind('\n', begin) + 1;
    std::string indent = text.substr(begin, text.find_first_not_of(' ', begin) - begin);
    std::size_t end = text.find("\n" + indent + "}\n", begin);
    return text.substr(0, begin) + text.substr(end + indent.size() + 3);
}

void expect_contains(const std::string& text, const std::string& piece)
{
    EXPECT_NE(text.find(piece), std::string::npos) << "'" << piece << "' is not in: " << text;
}

// 5, 10, 20 and 40 ps with values that all differ
ReceiverTables four_point_tables()
{
    ReceiverTables tables;
    tables.slews_seconds = {5e-12, 10e-12, 20e-12, 40e-12};
    tables.first_rise_farads = {1e-15, 2e-15, 4e-15, 8e-15};
    tables.first_fall_farads = {3e-15, 5e-15, 6e-15, 7e-15};
    tables.second_rise_farads = {10e-15, 12e-15, 16e-15, 24e-15};
    tables.second_fall_farads = {11e-15, 13e-15, 19e-15, 31e-15};
    return tables;
}

}

TEST(LibertyWriter, WritesReceiverGroupInAnInputPin)
{
    std::string text = write_library("demo", made_up_header(), {receiver_cell("INV_X1", receiver_index)}, "receiver");
    for (const char* line : {"  lu_table_template (receiver_capacitance_template_4_1) {\n"
                             "    variable_1 : input_net_transition;\n"
                             "    index_1 (\"5, 40, 320, 1280\");\n"
                             "  }\n",
                             "      max_transition : 320;\n"
                             "      receiver_capacitance () {\n"
                             "        receiver_capacitance1_rise (receiver_capacitance_template_4_1) {\n"
                             "          index_1 (\"5, 40, 320, 1280\");\n"
                             "          values ( \\\n"
                             "            \"0.5, 0.5125, 0.525, 0.5375\" \\\n"
                             "          );\n"
                             "        }\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    // the one-axis template follows the delay template, and the tables come in a fixed order
    Group library = parse_text(text, "demo.lib");
    std::vector<std::string> templates;
    for (const Group* found : library.find_groups("lu_table_template"))
        templates.push_back(found->names.front());
    EXPECT_EQ(templates, (std::vector<std::string>{"delay_template_3x3_1", "receiver_capacitance_template_4_1"}));
    const Group& one_axis = template_of(library, "receiver_capacitance_template_4_1");
    EXPECT_EQ(one_axis.find_attribute("variable_2"), nullptr);
    EXPECT_EQ(one_axis.find_attribute("index_2"), nullptr);

    const Group* pin = library.find_group("cell", "INV_X1")->find_group("pin", "A");
    ASSERT_EQ(pin->find_groups("receiver_capacitance").size(), 1u);
    std::vector<std::string> order;
    for (const Group& table : pin->find_groups("receiver_capacitance").front()->groups) {
        order.push_back(table.type);
        EXPECT_EQ(table.find_attribute("index_2"), nullptr) << table.type;
    }
    EXPECT_EQ(order, (std::vector<std::string>{"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                               "receiver_capacitance2_rise", "receiver_capacitance2_fall"}));
    const Group* output = library.find_group("cell", "INV_X1")->find_group("pin", "Y");
    EXPECT_TRUE(output->find_groups("receiver_capacitance").empty());
}

TEST(LibertyWriter, InputPinWithoutReceiverHasNoGroupOrTemplate)
{
    std::string text = write_library("demo", made_up_header(), {made_up_cell("INV_X1", slews_small, loads, 320)},
                                     "plain");
    EXPECT_EQ(text.find("receiver"), std::string::npos);

    // a library where one cell has a receiver group leaves the other cell's pins as they were
    Group library = parse_text(write_library("demo", made_up_header(),
                                             {made_up_cell("PLAIN_X1", slews_small, loads, 320),
                                              receiver_cell("RECEIVER_X1", receiver_index)},
                                             "mixed"),
                               "demo.lib");
    EXPECT_TRUE(library.find_group("cell", "PLAIN_X1")->find_group("pin", "A")->groups.empty());
    EXPECT_EQ(library.find_group("cell", "RECEIVER_X1")->find_group("pin", "A")->groups.size(), 1u);
}

TEST(LibertyWriter, NamesReceiverTemplatesByIndexContent)
{
    CellModel wide = receiver_cell("WIDE_X1", other_receiver_index);
    CellModel narrow = receiver_cell("NARROW_X1", receiver_index);
    CellModel short_index = receiver_cell("SHORT_X1", {5, 320, 1280});
    for (const auto& cells : {std::vector<CellModel>{wide, narrow, short_index},
                              std::vector<CellModel>{short_index, narrow, wide}}) {
        Group library = parse_text(write_library("demo", made_up_header(), cells, "names"), "demo.lib");
        EXPECT_EQ(library.find_groups("lu_table_template").size(), 4u);
        EXPECT_EQ(receiver_table_of(library, "NARROW_X1", "A", "receiver_capacitance2_fall").names.front(),
                  "receiver_capacitance_template_4_1");
        EXPECT_EQ(receiver_table_of(library, "WIDE_X1", "A", "receiver_capacitance1_rise").names.front(),
                  "receiver_capacitance_template_4_2");
        EXPECT_EQ(receiver_table_of(library, "SHORT_X1", "A", "receiver_capacitance1_fall").names.front(),
                  "receiver_capacitance_template_3_1");
        EXPECT_EQ(numbers(*template_of(library, "receiver_capacitance_template_4_2").find_attribute("index_1")),
                  other_receiver_index);
    }
}

TEST(LibertyWriter, BadReceiverFails)
{
    auto write = [](const ReceiverCapacitance& receiver) {
        CellModel cell = made_up_cell("INV_X1", slews_small, loads, 320);
        cell.pins[0].receiver = receiver;
        return write_library("demo", made_up_header(), {cell}, "receiver");
    };
    auto message = [&](const ReceiverCapacitance& receiver) { return error_of([&] { write(receiver); }); };
    ReceiverCapacitance receiver = made_up_receiver(receiver_index, 0.5);

    ReceiverCapacitance bad = receiver;
    bad.index = {5};
    bad.first_rise.resize(1);
    bad.first_fall.resize(1);
    bad.second_rise.resize(1);
    bad.second_fall.resize(1);
    expect_contains(message(bad), "cell INV_X1 pin A: receiver_capacitance has 1 index points");

    for (const std::vector<double>& index : {std::vector<double>{5, 40, 40, 1280}, std::vector<double>{0, 40, 320, 1280},
                                             std::vector<double>{5, 320, 40, 1280}}) {
        bad = receiver;
        bad.index = index;
        expect_contains(message(bad), "index is not positive and increasing");
    }

    bad = receiver;
    bad.second_fall.pop_back();
    expect_contains(message(bad), "receiver_capacitance2_fall has 3 values for 4 index points");
    bad = receiver;
    bad.first_fall[2] = -0.5;
    expect_contains(message(bad), "receiver_capacitance1_fall has the value -0.5 at point 2");
    bad = receiver;
    bad.second_rise[1] = std::nan("");
    expect_contains(message(bad), "receiver_capacitance2_rise has the value nan at point 1");

    // zero is a value the reader takes
    bad = receiver;
    bad.first_rise[0] = 0;
    EXPECT_NO_THROW(write(bad));

    CellModel cell = made_up_cell("INV_X1", slews_small, loads, 320);
    cell.pins[1].receiver = receiver;
    expect_contains(error_of([&] { write_library("demo", made_up_header(), {cell}, "bad"); }),
                    "cell INV_X1 pin Y: an output pin has a receiver_capacitance group");
}

TEST_F(LibertyFiles, ReceiverRoundTripInLibraryUnitsAndInSeconds)
{
    CellModel cell = receiver_cell("INV_X1", receiver_index);
    const ReceiverCapacitance& written = *cell.pins[0].receiver;
    std::string text = write_library("demo", made_up_header(), {cell}, "round trip");
    write_text(folder / "demo.lib", text);

    // library units
    Group library = parse_text(text, "demo.lib");
    for (const auto& [type, values] : std::vector<std::pair<std::string, const std::vector<double>*>>{
             {"receiver_capacitance1_rise", &written.first_rise},
             {"receiver_capacitance1_fall", &written.first_fall},
             {"receiver_capacitance2_rise", &written.second_rise},
             {"receiver_capacitance2_fall", &written.second_fall}}) {
        const Group& table = receiver_table_of(library, "INV_X1", "A", type);
        EXPECT_EQ(numbers(*table.find_attribute("index_1")), receiver_index) << type;
        EXPECT_EQ(numbers(*table.find_attribute("values")), *values) << type;
    }

    // seconds and farads, each table in its own place
    ReceiverTables tables = CellLibrary(folder / "demo.lib").receiver_capacitance("INV_X1", "A");
    auto expect_scaled = [](const std::vector<double>& got, const std::vector<double>& written, double scale,
                            const char* name) {
        ASSERT_EQ(got.size(), written.size()) << name;
        for (std::size_t k = 0; k < got.size(); ++k)
            EXPECT_DOUBLE_EQ(got[k], written[k] * scale) << name << " point " << k;
    };
    expect_scaled(tables.slews_seconds, receiver_index, 1e-12, "slews");
    expect_scaled(tables.first_rise_farads, written.first_rise, 1e-15, "first rise");
    expect_scaled(tables.first_fall_farads, written.first_fall, 1e-15, "first fall");
    expect_scaled(tables.second_rise_farads, written.second_rise, 1e-15, "second rise");
    expect_scaled(tables.second_fall_farads, written.second_fall, 1e-15, "second fall");

    // other units scale the same numbers
    Header header = made_up_header();
    header.time_unit = "1ns";
    header.capacitive_load_scale = 1;
    header.capacitive_load_unit = "pf";
    write_text(folder / "other_units.lib", write_library("demo", header, {cell}, "round trip"));
    tables = CellLibrary(folder / "other_units.lib").receiver_capacitance("INV_X1", "A");
    expect_scaled(tables.slews_seconds, receiver_index, 1e-9, "slews in ns");
    expect_scaled(tables.second_fall_farads, written.second_fall, 1e-12, "second fall in pf");
}

TEST_F(LibertyFiles, ReaderRefusesBrokenReceiverGroups)
{
    CellModel cell = receiver_cell("INV_X1", receiver_index);
    std::string text = write_library("demo", made_up_header(), {cell}, "broken");
    auto message = [&](const std::string& name, const std::string& changed) {
        write_text(folder / name, changed);
        return error_of([&] { CellLibrary(folder / name).receiver_capacitance("INV_X1", "A"); });
    };

    // no group
    write_text(folder / "plain.lib",
               write_library("demo", made_up_header(), {made_up_cell("INV_X1", slews_small, loads, 320)}, "plain"));
    expect_contains(error_of([&] { CellLibrary(folder / "plain.lib").receiver_capacitance("INV_X1", "A"); }),
                    "cell INV_X1 pin A has no receiver_capacitance group in");

    // a table missing
    std::string missing = without_group(text, "receiver_capacitance1_fall (");
    ASSERT_EQ(missing.find("receiver_capacitance1_fall"), std::string::npos);
    expect_contains(message("missing.lib", missing),
                    fmt::format("receiver_capacitance at line {} has 0 receiver_capacitance1_fall tables",
                                line_of(text, "receiver_capacitance () {")));

    // index_2 in a table
    std::string two_axis = replaced(text, "          values ( \\\n            \"0.75,",
                                    "          index_2 (\"1, 2\");\n          values ( \\\n            \"0.75,");
    expect_contains(message("two_axis.lib", two_axis),
                    fmt::format("cell INV_X1 pin A receiver_capacitance1_fall at line {} needs index_1 and values alone",
                                line_of(text, "receiver_capacitance1_fall (")));

    // a wrong count of values
    std::string short_row = replaced(text, "\"1, 1.0625, 1.125, 1.1875\"", "\"1, 1.0625, 1.125\"");
    expect_contains(message("short.lib", short_row),
                    fmt::format("receiver_capacitance2_rise at line {} has 3 values for 4 index points",
                                line_of(text, "receiver_capacitance2_rise (")));

    // a negative value
    std::string negative = replaced(text, "\"1.25, 1.4375,", "\"-0.5, 1.4375,");
    expect_contains(message("negative.lib", negative),
                    fmt::format("receiver_capacitance2_fall at line {} has the value -0.5",
                                line_of(text, "receiver_capacitance2_fall (")));

    // a garbled number
    std::string garbled = replaced(text, "\"0.5, 0.5125,", "\"0.5, 0.5x125,");
    std::string error = message("garbled.lib", garbled);
    expect_contains(error, fmt::format("garbled.lib:{}:", line_of(text, "receiver_capacitance1_rise (")));
    expect_contains(error, "which is not a list of numbers");

    // one table over another index than the first
    std::string other_index = replaced(text, "        receiver_capacitance2_rise (receiver_capacitance_template_4_1) {\n"
                                             "          index_1 (\"5, 40, 320, 1280\");",
                                       "        receiver_capacitance2_rise (receiver_capacitance_template_4_1) {\n"
                                       "          index_1 (\"5, 80, 320, 1280\");");
    expect_contains(message("other_index.lib", other_index),
                    "receiver_capacitance2_rise at line " + std::to_string(line_of(text, "receiver_capacitance2_rise ("))
                        + " has another index than receiver_capacitance1_rise");
}

TEST_F(LibertyFiles, MergeCarriesReceiverGroups)
{
    write_text(folder / "narrow.lib", write_library("narrow", made_up_header(),
                                                    {receiver_cell("NARROW_X1", receiver_index)}, "narrow"));
    CellModel wide = receiver_cell("WIDE_X1", other_receiver_index);
    wide.pins[0].receiver = made_up_receiver(other_receiver_index, 2);
    write_text(folder / "wide.lib", write_library("wide", made_up_header(), {wide}, "wide"));
    write_text(folder / "plain.lib", write_library("plain", made_up_header(),
                                                   {made_up_cell("PLAIN_X1", slews_small, loads, 320)}, "plain"));

    // each file alone names its receiver template _4_1; merged, they are numbered by content
    const fs::path wide_file = folder / "wide.lib";
    const fs::path plain_file = folder / "plain.lib";
    const fs::path narrow_file = folder / "narrow.lib";
    for (const auto& inputs : {std::vector<fs::path>{wide_file, plain_file, narrow_file},
                               std::vector<fs::path>{narrow_file, wide_file, plain_file}}) {
        write_text(folder / "merged.lib", merge_libraries("merged", inputs, "merged by a test"));
        Group library = parse_file(folder / "merged.lib");
        EXPECT_EQ(library.find_groups("lu_table_template").size(), 3u);
        for (const char* type : {"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                 "receiver_capacitance2_rise", "receiver_capacitance2_fall"}) {
            EXPECT_EQ(receiver_table_of(library, "NARROW_X1", "A", type).names.front(),
                      "receiver_capacitance_template_4_1");
            EXPECT_EQ(receiver_table_of(library, "WIDE_X1", "A", type).names.front(),
                      "receiver_capacitance_template_4_2");
        }
        EXPECT_EQ(numbers(*template_of(library, "receiver_capacitance_template_4_1").find_attribute("index_1")),
                  receiver_index);
        EXPECT_EQ(numbers(*template_of(library, "receiver_capacitance_template_4_2").find_attribute("index_1")),
                  other_receiver_index);
        const Group& wide_template = template_of(library, "receiver_capacitance_template_4_2");
        EXPECT_EQ(wide_template.find_attribute("variable_1")->values.front().text, "input_net_transition");
        EXPECT_TRUE(library.find_group("cell", "PLAIN_X1")->find_group("pin", "A")->groups.empty());

        CellLibrary merged(folder / "merged.lib");
        ReceiverTables narrow = merged.receiver_capacitance("NARROW_X1", "A");
        ReceiverTables widened = merged.receiver_capacitance("WIDE_X1", "A");
        const ReceiverCapacitance& written = *wide.pins[0].receiver;
        ASSERT_EQ(widened.second_fall_farads.size(), written.second_fall.size());
        for (std::size_t k = 0; k < written.second_fall.size(); ++k) {
            EXPECT_DOUBLE_EQ(widened.slews_seconds[k], other_receiver_index[k] * 1e-12);
            EXPECT_DOUBLE_EQ(widened.first_rise_farads[k], written.first_rise[k] * 1e-15);
            EXPECT_DOUBLE_EQ(widened.second_fall_farads[k], written.second_fall[k] * 1e-15);
        }
        EXPECT_DOUBLE_EQ(narrow.first_fall_farads.back(),
                         made_up_receiver(receiver_index, 0.5).first_fall.back() * 1e-15);
        expect_contains(error_of([&] { merged.receiver_capacitance("PLAIN_X1", "A"); }),
                        "has no receiver_capacitance group");
    }
}

TEST_F(LibertyFiles, MergeRefusesBrokenReceiverGroups)
{
    std::string text = write_library("one", made_up_header(), {receiver_cell("INV_X1", receiver_index)}, "one");
    write_text(folder / "plain.lib", write_library("plain", made_up_header(),
                                                   {made_up_cell("PLAIN_X1", slews_small, loads, 320)}, "plain"));
    auto message = [&](const std::string& changed) {
        write_text(folder / "broken.lib", changed);
        return error_of([&] { merge_libraries("merged", {folder / "plain.lib", folder / "broken.lib"}, "m"); });
    };
    const std::string head = "        receiver_capacitance2_fall (receiver_capacitance_template_4_1) {\n";
    const int table_line = line_of(text, head);

    // an index off its template
    std::string off = replaced(text, head + "          index_1 (\"5, 40, 320, 1280\");",
                               head + "          index_1 (\"5, 40, 320, 1290\");");
    std::string error = message(off);
    expect_contains(error, "broken.lib: line " + std::to_string(table_line)
                               + ": receiver_capacitance2_fall does not match a template of its file");

    // a template that the file does not hold
    expect_contains(message(replaced(text, head, "        receiver_capacitance2_fall (no_such_template) {\n")),
                    "line " + std::to_string(table_line) + ": receiver_capacitance2_fall does not match a template");

    // a table missing, a second table, a table with index_2, a wrong count and a negative value
    expect_contains(message(without_group(text, head)),
                    fmt::format("line {}: receiver_capacitance has no receiver_capacitance2_fall",
                                line_of(text, "receiver_capacitance () {")));
    expect_contains(message(replaced(text, "receiver_capacitance1_fall (", "receiver_capacitance1_rise (")),
                    fmt::format("line {}: a second receiver_capacitance1_rise",
                                line_of(text, "receiver_capacitance1_fall (")));
    expect_contains(message(replaced(text, head, head + "          index_2 (\"1, 2\");\n")),
                    fmt::format("line {}: receiver_capacitance2_fall needs index_1 and values alone", table_line));
    expect_contains(message(replaced(text, "\"1.25, 1.4375, 1.625, 1.8125\"", "\"1.25, 1.4375, 1.625\"")),
                    fmt::format("line {}: receiver_capacitance2_fall has 3 values for 4 index points", table_line));
    expect_contains(message(replaced(text, "\"1.25, 1.4375,", "\"-0.5, 1.4375,")),
                    fmt::format("line {}: receiver_capacitance2_fall has the value -0.5", table_line));

    // the one-axis template over another variable, and a group that the merge does not know
    expect_contains(message(replaced(text, "    variable_1 : input_net_transition;\n    index_1 (\"5, 40, 320, 1280\");",
                                     "    variable_1 : total_output_net_capacitance;\n"
                                     "    index_1 (\"5, 40, 320, 1280\");")),
                    "lu_table_template receiver_capacitance_template_4_1 has variable_1 'total_output_net_capacitance'");
    expect_contains(message(replaced(text, "receiver_capacitance () {", "receiver_capacitance_curve () {")),
                    fmt::format("line {}: unexpected group receiver_capacitance_curve in a pin",
                                line_of(text, "receiver_capacitance () {")));
}

// receiver_load

TEST(ReceiverLoad, InterpolatesBetweenIndexPoints)
{
    ReceiverTables tables = four_point_tables();

    // 15 ps is half way from 10 to 20 ps
    ReceiverLoad load = receiver_load(tables, "rise", 15e-12);
    EXPECT_NEAR(load.first_farads, 3e-15, 1e-27);
    EXPECT_NEAR(load.second_farads, 14e-15, 1e-27);

    // 35 ps is 0.75 of the last interval, 20 to 40 ps
    load = receiver_load(tables, "fall", 35e-12);
    EXPECT_NEAR(load.first_farads, 6.75e-15, 1e-27);
    EXPECT_NEAR(load.second_farads, 28e-15, 1e-27);
}

TEST(ReceiverLoad, IndexPointsGiveTheirValues)
{
    ReceiverTables tables = four_point_tables();
    for (std::size_t k = 0; k < tables.slews_seconds.size(); ++k) {
        ReceiverLoad rise = receiver_load(tables, "rise", tables.slews_seconds[k]);
        ReceiverLoad fall = receiver_load(tables, "fall", tables.slews_seconds[k]);
        EXPECT_DOUBLE_EQ(rise.first_farads, tables.first_rise_farads[k]) << k;
        EXPECT_DOUBLE_EQ(rise.second_farads, tables.second_rise_farads[k]) << k;
        EXPECT_DOUBLE_EQ(fall.first_farads, tables.first_fall_farads[k]) << k;
        EXPECT_DOUBLE_EQ(fall.second_farads, tables.second_fall_farads[k]) << k;
    }
}

TEST(ReceiverLoad, EdgesAndSegmentsAreNotSwapped)
{
    // at 10 ps the four tables hold 2, 5, 12 and 13 fF
    ReceiverLoad rise = receiver_load(four_point_tables(), "rise", 10e-12);
    ReceiverLoad fall = receiver_load(four_point_tables(), "fall", 10e-12);
    EXPECT_DOUBLE_EQ(rise.first_farads, 2e-15);
    EXPECT_DOUBLE_EQ(fall.first_farads, 5e-15);
    EXPECT_DOUBLE_EQ(rise.second_farads, 12e-15);
    EXPECT_DOUBLE_EQ(fall.second_farads, 13e-15);
}

TEST(ReceiverLoad, SlewOutsideTheIndexThrowsNamingIt)
{
    ReceiverTables tables = four_point_tables();
    for (const auto& [slew, text] : {std::pair{40.001e-12, "slew 40.001 ps"}, std::pair{4.999e-12, "slew 4.999 ps"},
                                     std::pair{std::nan(""), "slew nan ps"}}) {
        for (const char* edge : {"rise", "fall"}) {
            try {
                receiver_load(tables, edge, slew);
                ADD_FAILURE() << "no OutsideReceiverIndex at " << text << " " << edge;
            } catch (const OutsideReceiverIndex& error) {
                expect_contains(error.what(), text);
                expect_contains(error.what(), "index 5 to 40 ps");
            }
        }
    }
}

TEST(ReceiverLoad, BadEdgeOrTablesFail)
{
    ReceiverTables tables = four_point_tables();
    expect_contains(error_of([&] { receiver_load(tables, "up", 10e-12); }), "edge 'up' is neither rise nor fall");
    tables.second_fall_farads.pop_back();
    expect_contains(error_of([&] { receiver_load(tables, "fall", 10e-12); }),
                    "receiver_capacitance fall tables hold 4 and 3 values for 4 index points");
    EXPECT_NO_THROW(receiver_load(tables, "rise", 10e-12));
}

// The test receiver_liberty_readers reads this file with OpenSTA and Yosys and merges it with
// committed per-cell files, so its header is the one those files carry.
TEST(LibertyWriter, ReceiverReadersFixtureIsWhatTheWriterWrites)
{
    const fs::path source(WORKINGLOAD_SOURCE_DIR);
    const fs::path fixture = source / "tests/cases/liberty/receiver_made_up.lib";
    Header header = read_header(parse_file(source / "lib/tt/INVx1_ASAP7_75t_R.lib"));

    const std::vector<double> index{5, 10, 20, 40, 80, 160, 320, 640, 1280};
    CellModel cell;
    cell.name = "RECEIVER_MADE_UP_X1";
    cell.area = 0.0875;
    PinModel a{"A", "input", "", 0.5, 0.625, 0, 320, {}, made_up_receiver(index, 0.375)};
    PinModel b{"B", "input", "", 0.5625, 0.6875, 0, 320, {}, made_up_receiver(index, 0.4375)};
    PinModel y{"Y", "output", "!(A * B)", 0, 0, 12.5, 320, {}, std::nullopt};
    for (const char* related : {"A", "B"})
        y.timing.push_back({related, "", "", "negative_unate", made_up_table(slews_small, loads, 10),
                            made_up_table(slews_small, loads, 20), made_up_table(slews_small, loads, 30),
                            made_up_table(slews_small, loads, 40)});
    cell.pins = {a, b, y};
    std::string text = write_library(
        "receiver_made_up", header, {cell},
        "Written by the unit test LibertyWriter.ReceiverReadersFixtureIsWhatTheWriterWrites "
        "from a made-up cell whose values are not measured");

    if (read_text(fixture) != text) {
        fs::path fresh = fs::temp_directory_path() / ("receiver_made_up_" + std::to_string(getpid()) + ".lib");
        write_text(fresh, text);
        ADD_FAILURE() << fixture << " is not what the writer writes now, which is in " << fresh;
    }
}
