#include <fstream>
#include <sstream>

#include <unistd.h>

#include <gtest/gtest.h>

#include "cell/config.hpp"
#include "error.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::cell;

namespace {

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw Error("no " + from + " in the text");
    return text.replace(at, from.size(), to);
}

// a copy of cells.toml with one change, in a file named after the test and the process
fs::path config_with(const std::string& from, const std::string& to)
{
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    fs::path path = fs::temp_directory_path()
                    / ("workingload_config_" + std::string(info->name()) + "_" + std::to_string(::getpid()) + ".toml");
    std::ofstream(path) << replaced(read_text("cells.toml"), from, to);
    return path;
}

std::string error_of(const fs::path& config, const std::string& cell)
{
    try {
        resolve_cell(config, cell, "tt");
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

const std::string bufx4f_choice = "[cell.BUFx4f]\ngroup = \"INVBUF\"\nsolver = \"klu\"\nnodeset = true\n";
const std::string bufx4f_block = bufx4f_choice + "current_load_ff = 0.1\n";

}

TEST(OperatingPoint, ReadsTheCellsChoice)
{
    auto buffer = resolve_cell("cells.toml", "BUFx4f_ASAP7_75t_R", "tt");
    EXPECT_EQ(buffer.operating_point.solver, "klu");
    EXPECT_TRUE(buffer.operating_point.nodeset);

    auto config = config_with(bufx4f_choice, "[cell.BUFx4f]\ngroup = \"INVBUF\"\nsolver = \"sparse\"\nnodeset = false\n");
    auto sparse = resolve_cell(config, "BUFx4f_ASAP7_75t_SL", "tt");
    fs::remove(config);
    EXPECT_EQ(sparse.operating_point.solver, "sparse");
    EXPECT_FALSE(sparse.operating_point.nodeset);
}

TEST(OperatingPoint, MissingOrGarbledChoiceFails)
{
    const std::pair<std::string, std::string> cases[] = {
        {"[cell.BUFx4f]\ngroup = \"INVBUF\"\nnodeset = true\n", "solver"},
        {"[cell.BUFx4f]\ngroup = \"INVBUF\"\nsolver = \"klu\"\n", "nodeset"},
        {"[cell.BUFx4f]\ngroup = \"INVBUF\"\nsolver = \"KLU2\"\nnodeset = true\n", "KLU2"},
        {"[cell.BUFx4f]\ngroup = \"INVBUF\"\nsolver = \"klu\"\nnodeset = \"yes\"\n", "nodeset"},
    };
    for (const auto& [entry, named] : cases) {
        auto config = config_with(bufx4f_choice, entry);
        std::string message = error_of(config, "BUFx4f_ASAP7_75t_R");
        fs::remove(config);
        EXPECT_NE(message.find("[cell.BUFx4f]"), std::string::npos) << entry << message;
        EXPECT_NE(message.find(named), std::string::npos) << entry << message;
    }
}

TEST(OperatingPoint, CellWithoutMeasuredChoiceFails)
{
    auto config = config_with(bufx4f_choice, "[cell.BUFx4f]\ngroup = \"INVBUF\"\n");
    std::string message = error_of(config, "BUFx4f_ASAP7_75t_R");
    EXPECT_NE(message.find("[cell.BUFx4f] has no string solver"), std::string::npos) << message;

    auto given = resolve_cell(config, "BUFx4f_ASAP7_75t_R", "tt", std::string("sparse"), true);
    EXPECT_EQ(given.operating_point.solver, "sparse");
    EXPECT_TRUE(given.operating_point.nodeset);

    // a solver alone still needs the cell's nodeset
    try {
        resolve_cell(config, "BUFx4f_ASAP7_75t_R", "tt", std::string("klu"));
        ADD_FAILURE() << "no nodeset was refused";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("nodeset"), std::string::npos) << error.what();
    }
    EXPECT_THROW(resolve_cell(config, "BUFx4f_ASAP7_75t_R", "tt", std::string("KLU2"), true), Error);
    fs::remove(config);
}

TEST(OperatingPoint, FlavourTakesItsOwnChoice)
{
    auto config = config_with(bufx4f_block, bufx4f_block + "\n[cell.BUFx4f.flavour.L]\nsolver = \"sparse\"\nnodeset = false\n"
                                                             "\n[cell.BUFx4f.flavour.SL]\nnodeset = false\n");
    auto regular = resolve_cell(config, "BUFx4f_ASAP7_75t_R", "tt");
    auto low = resolve_cell(config, "BUFx4f_ASAP7_75t_L", "tt");
    auto super_low = resolve_cell(config, "BUFx4f_ASAP7_75t_SL", "tt");
    auto given = resolve_cell(config, "BUFx4f_ASAP7_75t_L", "tt", std::string("klu"), true);
    fs::remove(config);
    EXPECT_EQ(regular.operating_point.solver, "klu");
    EXPECT_TRUE(regular.operating_point.nodeset);
    EXPECT_EQ(low.operating_point.solver, "sparse");
    EXPECT_FALSE(low.operating_point.nodeset);
    EXPECT_EQ(super_low.operating_point.solver, "klu");
    EXPECT_FALSE(super_low.operating_point.nodeset);
    EXPECT_EQ(given.operating_point.solver, "klu");
    EXPECT_TRUE(given.operating_point.nodeset);
}

TEST(OperatingPoint, GarbledFlavourChoiceFails)
{
    const std::pair<std::string, std::string> cases[] = {
        {"\n[cell.BUFx4f.flavour.XL]\nsolver = \"sparse\"\n", "lacks"},
        {"\n[cell.BUFx4f.flavour.L]\nsolver = \"sparse\"\nthreads = 2\n", "unknown key threads"},
        {"\n[cell.BUFx4f.flavour.L]\nsolver = \"KLU2\"\n", "KLU2"},
        {"\n[cell.BUFx4f.flavour.L]\nnodeset = \"no\"\n", "nodeset"},
        {"flavour = 3\n", "not a table"},
    };
    for (const auto& [entry, named] : cases) {
        auto config = config_with(bufx4f_block, bufx4f_block + entry);
        std::string message = error_of(config, "BUFx4f_ASAP7_75t_L");
        fs::remove(config);
        EXPECT_NE(message.find("[cell.BUFx4f"), std::string::npos) << entry << message;
        EXPECT_NE(message.find(named), std::string::npos) << entry << message;
    }
}
