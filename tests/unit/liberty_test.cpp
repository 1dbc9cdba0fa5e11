#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>
#include <zlib.h>

#include "error.hpp"
#include "error_of.hpp"
#include "liberty/kit.hpp"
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
    PinModel input{"A", "input", "", 0.5, 0.625, 0, max_transition, {}};
    PinModel output{"Y", "output", "!A", 0, 0, 12.5, max_transition, {}};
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
