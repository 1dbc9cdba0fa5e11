#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "error.hpp"
#include "error_of.hpp"
#include "net/reduce.hpp"
#include "net/spef.hpp"
#include "net/tree.hpp"
#include "net/verilog.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::net;

namespace {

const fs::path cases = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets/unit";

constexpr double femto = 1e-15;
constexpr double kilo = 1e3;

// y2 in kohm fF^2 and y3 in kohm^2 fF^3
constexpr double y2_unit = kilo * femto * femto;
constexpr double y3_unit = kilo * kilo * femto * femto * femto;

Reduction reduce_case(const std::string& spef, const std::string& verilog, const std::string& liberty)
{
    return reduce(cases / spef, cases / verilog, cases / liberty);
}

const NetModels& net_named(const Reduction& reduction, const std::string& name)
{
    for (const auto& net : reduction.nets)
        if (net.net == name)
            return net;
    throw Error("no net " + name);
}

const Net& spef_net(const Spef& spef, const std::string& name)
{
    for (const auto& net : spef.nets)
        if (net.name == name)
            return net;
    throw Error("no net " + name);
}

void expect_model(const PiModel& model, double c1_ff, double rpi_kohm, double c2_ff, double tolerance)
{
    EXPECT_NEAR(model.c1_farads / femto, c1_ff, tolerance);
    EXPECT_NEAR(model.rpi_ohms / kilo, rpi_kohm, tolerance);
    EXPECT_NEAR(model.c2_farads / femto, c2_ff, tolerance);
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "message: " << message << "\nexpected: " << part;
}

}

TEST(PiModel, OneSegmentMatchesHandFormulas)
{
    const double near = 1.5 * femto;
    const double far = 6 * femto;
    const double ohms = 3 * kilo;
    Tree tree;
    tree.net = "one";
    tree.nodes.push_back(Node{"u1:Y", near, -1, 0, {1}});
    tree.nodes.push_back(Node{"u2:A", far, 0, ohms, {}});

    // y1 = Cd + C, y2 = -R C^2, y3 = R^2 C^3, so C2 = C, C1 = Cd and Rpi = R
    Moments moments = admittance_moments(tree);
    EXPECT_NEAR(moments.y1 / femto, 7.5, 1e-12);
    EXPECT_NEAR(moments.y2 / y2_unit, -3 * 36.0, 1e-9);
    EXPECT_NEAR(moments.y3 / y3_unit, 9 * 216.0, 1e-9);
    expect_model(pi_model(moments), 1.5, 3.0, 6.0, 1e-9);
}

TEST(PiModel, ThreeSegmentNetOfThePlan)
{
    Reduction reduction = reduce_case("three_segment_kohm_ff_ps.spef", "three_segment.v", "receivers.lib");
    ASSERT_EQ(reduction.nets.size(), 1u);
    EXPECT_EQ(reduction.nets[0].net, "n1");
    EXPECT_EQ(reduction.nets[0].driver, "u1:Y");
    expect_model(reduction.nets[0].rise, 4.00, 2.09, 17.00, 0.01);
    expect_model(reduction.nets[0].fall, 4.00, 2.09, 17.00, 0.01);
}

TEST(PiModel, NoResistanceGivesNoFarCapacitance)
{
    Moments lumped;
    lumped.y1 = 5 * femto;
    expect_model(pi_model(lumped), 5.0, 0.0, 0.0, 0.0);

    // port a 1 fF, a:1 2 fF, a coupling of 0.5 fF and the driver_cell A pin of 0.5 fF
    Reduction reduction = reduce_case("shapes.spef", "shapes.v", "receivers.lib");
    const NetModels& net = net_named(reduction, "a");
    EXPECT_EQ(net.driver, "a");
    expect_model(net.rise, 4.0, 0.0, 0.0, 1e-12);
    expect_model(net.fall, 4.0, 0.0, 0.0, 1e-12);
}

TEST(PiModel, BranchingTreeMatchesHandMoments)
{
    Spef spef = read_spef(cases / "shapes.spef");
    Tree tree = build_tree(spef_net(spef, "branch"), spef.source);
    ASSERT_EQ(tree.nodes.size(), 4u);
    ASSERT_EQ(tree.sinks.size(), 2u);

    // the even_receiver pin of 1 fF at u2:A
    std::vector<double> pins(tree.nodes.size(), 0.0);
    for (const auto& sink : tree.sinks)
        if (sink.name == "u2:A")
            pins[static_cast<std::size_t>(sink.node)] = 1 * femto;

    // u2:A 4 fF behind 2 kohm: (4, -2 * 16, 4 * 64)
    // y 4 fF behind 0.5 kohm: (4, -0.5 * 16, 0.25 * 64)
    // branch:1 with 2 fF: (10, -40, 272)
    // behind 1 kohm: (10, -40 - 100, 272 - 2 * 10 * (-40) + 1000) = (10, -140, 2072)
    // u1:Y with 1 fF: (11, -140, 2072)
    Moments moments = admittance_moments(tree, pins);
    EXPECT_NEAR(moments.y1 / femto, 11.0, 1e-9);
    EXPECT_NEAR(moments.y2 / y2_unit, -140.0, 1e-9);
    EXPECT_NEAR(moments.y3 / y3_unit, 2072.0, 1e-9);

    // C2 = 140^2 / 2072, C1 = 11 - C2, Rpi = 2072^2 / 140^3
    const double c2 = 19600.0 / 2072.0;
    const double c1 = 11.0 - c2;
    const double rpi = 2072.0 * 2072.0 / (140.0 * 140.0 * 140.0);
    expect_model(pi_model(moments), c1, rpi, c2, 1e-9);

    Reduction reduction = reduce_case("shapes.spef", "shapes.v", "receivers.lib");
    expect_model(net_named(reduction, "branch").rise, c1, rpi, c2, 1e-9);
    expect_model(net_named(reduction, "branch").fall, c1, rpi, c2, 1e-9);
}

TEST(PiModel, RiseAndFallTakeTheirOwnPinCapacitance)
{
    // driver 0.5 fF, 2 kohm to 3 fF of wire and a pin of 1.5 fF on one edge and 0.5 fF on the other
    Reduction reduction = reduce_case("uneven.spef", "uneven.v", "receivers.lib");
    const NetModels& rise_heavy = net_named(reduction, "n1");
    expect_model(rise_heavy.rise, 0.5, 2.0, 4.5, 1e-9);
    expect_model(rise_heavy.fall, 0.5, 2.0, 3.5, 1e-9);
    const NetModels& fall_heavy = net_named(reduction, "n2");
    expect_model(fall_heavy.rise, 0.5, 2.0, 3.5, 1e-9);
    expect_model(fall_heavy.fall, 0.5, 2.0, 4.5, 1e-9);
}

TEST(PiModel, ThreeXnor2xp5BPinsOfTheRLibrary)
{
    const fs::path nets = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets";
    Reduction reduction = reduce(nets / "moderate_invx1_xnor2xp5_rise_fall.spef",
                                 nets / "moderate_invx1_xnor2xp5_rise_fall.v",
                                 fs::path(WORKINGLOAD_SOURCE_DIR) / "lib/tt/workingload_R_tt.lib");
    ASSERT_EQ(reduction.nets.size(), 1u);
    const NetModels& net = reduction.nets[0];
    EXPECT_EQ(net.driver, "u1:Y");

    // B pin rise 0.82739 fF and fall 0.826603 fF, each with 0.02 fF of wire behind 0.5 kohm:
    //   c = 0.84739 (rise), 0.846603 (fall), three branches (3c, -1.5 c^2, 0.75 c^3)
    // n1:1 with 0.1 fF, behind 3 kohm, then u1:Y with 0.05 fF:
    //   rise y = (2.69217, -22.0202916, 183.538107)
    //   fall y = (2.689809, -21.9808796, 183.045280)
    // C2 = y2^2 / y3, C1 = y1 - C2, Rpi = -y3^2 / y2^3
    expect_model(net.rise, 0.0502486, 3.154883, 2.641921, 1e-6);
    expect_model(net.fall, 0.0502486, 3.154873, 2.639560, 1e-6);

    const double far_share_pct = 100 * (net.rise.c2_farads - net.fall.c2_farads) / net.fall.c2_farads;
    EXPECT_NEAR(far_share_pct, 0.08945, 0.0001);
}

TEST(Spef, UnitsGiveTheSameModel)
{
    Spef kohm = read_spef(cases / "three_segment_kohm_ff_ps.spef");
    Spef ohm = read_spef(cases / "three_segment_ohm_pf_ns.spef");
    EXPECT_DOUBLE_EQ(kohm.seconds_per_time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(ohm.seconds_per_time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(kohm.farads_per_capacitance_unit, 1e-15);
    EXPECT_DOUBLE_EQ(ohm.farads_per_capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(kohm.ohms_per_resistance_unit, 1e3);
    EXPECT_DOUBLE_EQ(ohm.ohms_per_resistance_unit, 1);

    // the name map gives the names of the KOHM file
    ASSERT_EQ(ohm.nets.size(), 1u);
    EXPECT_EQ(ohm.nets[0].name, "n1");
    ASSERT_EQ(ohm.nets[0].connections.size(), 2u);
    EXPECT_EQ(ohm.nets[0].connections[0].name, "u1:Y");
    EXPECT_EQ(ohm.nets[0].resistors[2].first, "n1:2");
    EXPECT_NEAR(ohm.nets[0].total_farads, 20 * femto, 1e-27);

    Reduction in_kohm = reduce_case("three_segment_kohm_ff_ps.spef", "three_segment.v", "receivers.lib");
    Reduction in_ohm = reduce_case("three_segment_ohm_pf_ns.spef", "three_segment.v", "receivers_pf.lib");
    for (const auto& [a, b] : {std::pair{in_kohm.nets[0].rise, in_ohm.nets[0].rise},
                               std::pair{in_kohm.nets[0].fall, in_ohm.nets[0].fall}}) {
        EXPECT_NEAR(a.c1_farads / b.c1_farads, 1.0, 1e-12);
        EXPECT_NEAR(a.rpi_ohms / b.rpi_ohms, 1.0, 1e-12);
        EXPECT_NEAR(a.c2_farads / b.c2_farads, 1.0, 1e-12);
    }
}

TEST(Spef, CouplingCapacitorGoesToGroundAtItsOwnNode)
{
    Spef spef = read_spef(cases / "shapes.spef");
    auto farads_at = [](const Net& net, const std::string& node) {
        double farads = 0;
        for (const auto& capacitor : net.capacitors)
            if (capacitor.node == node)
                farads += capacitor.farads;
        return farads;
    };
    EXPECT_NEAR(farads_at(spef_net(spef, "a"), "a:1") / femto, 2.5, 1e-12);
    EXPECT_NEAR(farads_at(spef_net(spef, "a"), "branch:1"), 0.0, 0.0);
    EXPECT_NEAR(farads_at(spef_net(spef, "branch"), "branch:1") / femto, 2.0, 1e-12);
    EXPECT_NEAR(farads_at(spef_net(spef, "branch"), "a:1"), 0.0, 0.0);
}

TEST(Spef, ReadsPortsConnectionsAndDrivers)
{
    Spef spef = read_spef(cases / "shapes.spef");
    ASSERT_EQ(spef.ports.size(), 2u);
    EXPECT_EQ(spef.ports[0].name, "a");
    EXPECT_EQ(spef.ports[1].direction, Direction::output);

    Tree lumped = build_tree(spef_net(spef, "a"), spef.source);
    EXPECT_TRUE(lumped.driver_is_port);
    EXPECT_EQ(lumped.nodes.size(), 1u);

    Tree branch = build_tree(spef_net(spef, "branch"), spef.source);
    EXPECT_EQ(branch.driver, "u1:Y");
    ASSERT_EQ(branch.sinks.size(), 2u);
    EXPECT_EQ(branch.sinks[1].name, "y");
    EXPECT_TRUE(branch.sinks[1].port);
}

TEST(NetErrors, EachFailsNamingNetAndLine)
{
    struct Case {
        const char* spef;
        const char* verilog;
        const char* message;
    };
    const Case errors[] = {
        {"loop.spef", "three_segment.v", "loop.spef:17: net n1: resistor loop, closed by the resistor from n1:1 to u2:A"},
        {"floating.spef", "three_segment.v", "floating.spef:17: net n1: node n1:2 is not joined to the driver u1:Y"},
        {"no_driver.spef", "three_segment.v", "no_driver.spef:8: net n1: no driver"},
        {"two_drivers.spef", "three_segment.v", "two_drivers.spef:11: net n1: two drivers, u1:Y and u2:Y"},
        {"unknown_unit.spef", "three_segment.v", "unknown_unit.spef:6: *R_UNIT has the unknown unit MOHM"},
        {"garbled.spef", "three_segment.v",
         "garbled.spef:15: net n1: cannot read '1 u1:Y u2:A', expected 'id node node value'"},
        {"three_segment_kohm_ff_ps.spef", "absent_cell.v",
         "three_segment_kohm_ff_ps.spef:23: net n1: cell absent_cell is not in"},
        {"absent_pin.spef", "absent_pin.v", "absent_pin.spef:23: net n1: cell even_receiver has no pin B in"},
        {"three_segment_kohm_ff_ps.spef", "no_capacitance.v",
         "three_segment_kohm_ff_ps.spef:23: net n1: cell no_capacitance pin A has no rise_capacitance in"},
        {"three_segment_kohm_ff_ps.spef", "absent_pin.v",
         "three_segment_kohm_ff_ps.spef:23: net n1: instance u2 of even_receiver connects no pin A in"},
        {"three_segment_kohm_ff_ps.spef", "driver_only.v",
         "three_segment_kohm_ff_ps.spef:23: net n1: instance u2 is not in"},
    };
    for (const auto& error : errors) {
        SCOPED_TRACE(error.spef);
        expect_contains(error_of([&] { reduce_case(error.spef, error.verilog, "receivers.lib"); }), error.message);
    }
}

TEST(NetErrors, MissingFilesFail)
{
    expect_contains(error_of([] { reduce_case("absent.spef", "three_segment.v", "receivers.lib"); }),
                    "absent.spef: cannot open");
    expect_contains(error_of([] { reduce_case("three_segment_kohm_ff_ps.spef", "absent.v", "receivers.lib"); }),
                    "absent.v: cannot open");
    expect_contains(
        error_of([] { reduce_case("three_segment_kohm_ff_ps.spef", "three_segment.v", "absent.lib"); }),
        "absent.lib: cannot open");
}

TEST(NetErrors, SpefTextFaults)
{
    const std::string head = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n";
    const std::string net = "*D_NET n1 1\n*CONN\n*I u1:Y O\n*CAP\n1 u1:Y 1\n*END\n";
    expect_contains(error_of([&] { parse_spef(head, "t.spef"); }), "t.spef: holds no *D_NET");
    expect_contains(error_of([&] { parse_spef("*C_UNIT 1 XF\n" + net, "t.spef"); }),
                    "t.spef:1: *C_UNIT has the unknown unit XF");
    expect_contains(error_of([&] { parse_spef("*T_UNIT 1 US\n" + net, "t.spef"); }),
                    "t.spef:1: *T_UNIT has the unknown unit US");
    expect_contains(error_of([&] { parse_spef("*T_UNIT 1 PS\n*C_UNIT 1 FF\n" + net, "t.spef"); }),
                    "t.spef:3: *D_NET before *R_UNIT");
    expect_contains(error_of([&] { parse_spef(head + "*D_NET n1 1\n*CONN\n*I u1:Y O\n", "t.spef"); }),
                    "t.spef:4: net n1: has no *END");
    expect_contains(error_of([&] { parse_spef(head + "*D_NET *4 1\n*END\n", "t.spef"); }),
                    "t.spef:4: name *4 is not in the *NAME_MAP");
    expect_contains(error_of([&] { parse_spef(head + "*D_NET n1 1\n*CONN\n*I u1:Y X\n*END\n", "t.spef"); }),
                    "t.spef:6: net n1: cannot read '*I u1:Y X'");
    expect_contains(error_of([&] { parse_spef(head + "*D_NET n1 1\n*CAP\n1 u1:Y -1\n*END\n", "t.spef"); }),
                    "t.spef:6: net n1: capacitance '-1' is negative");
    expect_contains(error_of([&] { parse_spef(head + "*D_NET n1 1\n*CAP\n1 u1:Y 1:2:3\n*END\n", "t.spef"); }),
                    "t.spef:6: net n1: capacitance '1:2:3' is not a number");
    expect_contains(error_of([&] { parse_spef(head + "*R_NET n1 1\n", "t.spef"); }),
                    "t.spef:4: unknown or unsupported keyword *R_NET");
    expect_contains(error_of([&] { parse_spef(head + net + "stray\n", "t.spef"); }),
                    "t.spef:10: cannot read 'stray', expected a keyword");
    expect_contains(
        error_of([&] { parse_spef(head + "*D_NET n1 1\n*CAP\n1 x:1 y:1 1\n*END\n", "t.spef"); }),
        "t.spef:6: net n1: coupling capacitor joins x:1 and y:1, neither of them a node of this net");
}

TEST(NetErrors, TreeFaults)
{
    const std::string head = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n";
    auto tree_error = [&](const std::string& body) {
        Spef spef = parse_spef(head + body, "t.spef");
        return error_of([&] { build_tree(spef.nets[0], spef.source); });
    };
    expect_contains(tree_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*RES\n1 n1:1 n1:1 1\n*END\n"),
                    "t.spef:8: net n1: resistor loop, a resistor from n1:1 to itself");
    expect_contains(tree_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*RES\n1 u1:Y n1:1 1\n2 u1:Y n1:1 1\n*END\n"),
                    "t.spef:9: net n1: resistor loop");
    expect_contains(tree_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*I u2:A I\n*RES\n1 u1:Y n1:1 1\n*END\n"),
                    "t.spef:7: net n1: node u2:A is not joined to the driver u1:Y");
    expect_contains(tree_error("*D_NET n1 1\n*CONN\n*P a I\n*I u1:Y O\n*END\n"),
                    "t.spef:7: net n1: two drivers, u1:Y and a");
    expect_contains(tree_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*I u2:A B\n*END\n"),
                    "t.spef:7: net n1: u2:A is bidirectional");
    expect_contains(tree_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*CAP\n1 m1:1 1\n*END\n"),
                    "t.spef:8: net n1: node m1:1 is not a node of this net");
}

TEST(Verilog, ReadsInstancesAndConnections)
{
    Netlist netlist = parse_verilog("// a small netlist\n"
                                    "module top (a, y);\n"
                                    "  input [1:0] a;\n"
                                    "  output y;\n"
                                    "  wire n1, n2;\n"
                                    "  /* two cells */\n"
                                    "  NAND2xp5_ASAP7_75t_R u1 (.A(a[0]), .B(a[1]), .Y(n1));\n"
                                    "  INVx1_ASAP7_75t_R \\u2.x (.A(n1), .Y(y));\n"
                                    "  INVx1_ASAP7_75t_R u3 (.A(n1), .Y());\n"
                                    "endmodule\n",
                                    "t.v");
    EXPECT_EQ(netlist.module, "top");
    ASSERT_EQ(netlist.instances.size(), 3u);
    const Instance& nand = netlist.instances.at("u1");
    EXPECT_EQ(nand.cell, "NAND2xp5_ASAP7_75t_R");
    EXPECT_EQ(nand.pins.at("B"), "a[1]");
    EXPECT_EQ(nand.line, 7);
    EXPECT_EQ(netlist.instances.at("u2.x").pins.at("Y"), "y");
    EXPECT_EQ(netlist.instances.at("u3").pins.at("Y"), "");
}

TEST(Verilog, RejectsWhatItDoesNotRead)
{
    const std::string head = "module top (a, y);\n  input a;\n  output y;\n";
    auto error = [&](const std::string& body) { return error_of([&] { parse_verilog(head + body, "t.v"); }); };
    expect_contains(error("  assign y = a;\nendmodule\n"), "t.v:4: expected a cell name, found the keyword assign");
    expect_contains(error("  inout z;\n  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule\n"),
                    "t.v:4: expected a cell name, found the keyword inout");
    expect_contains(error("  INVx1_ASAP7_75t_R u1 (.A(a), .Y(z));\nendmodule\n"),
                    "t.v:4: instance u1 pin Y is connected to the undeclared net z");
    expect_contains(error("  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y))\nendmodule\n"), "t.v:5: expected ';'");
    expect_contains(error("  INVx1_ASAP7_75t_R u1 (.A(a), .A(y));\nendmodule\n"),
                    "t.v:4: instance u1 connects pin A twice");
    expect_contains(error("  INVx1_ASAP7_75t_R u1 (.A(a));\n  INVx1_ASAP7_75t_R u1 (.A(a));\nendmodule\n"),
                    "t.v:5: instance u1 is named twice");
    expect_contains(error("  INVx1_ASAP7_75t_R u1 (.A(~a));\nendmodule\n"), "t.v:4: expected a net name, found '~'");
    expect_contains(error("endmodule\nmodule other ();\nendmodule\n"),
                    "t.v:5: 'module' after endmodule; only one module is read");
    expect_contains(error("  INVx1_ASAP7_75t_R u1 (.A(a));\n"), "t.v:4: the file ends where an item or endmodule");
}

TEST(NetReduce, JsonHoldsTheAgreedForm)
{
    Reduction reduction = reduce_case("three_segment_kohm_ff_ps.spef", "three_segment.v", "receivers.lib");
    std::string text = to_json(reduction).dump();
    const char* order[] = {"\"spef\"", "\"nets\"", "\"net\":\"n1\"", "\"driver\":\"u1:Y\"", "\"models\"",
                           "\"rise\"", "\"c1_ff\"", "\"rpi_kohm\"", "\"c2_ff\"", "\"ctotal_ff\"", "\"fall\""};
    std::size_t at = 0;
    for (const char* key : order) {
        std::size_t found = text.find(key, at);
        ASSERT_NE(found, std::string::npos) << key << " in " << text;
        at = found;
    }
    auto rise = to_json(reduction)["nets"][0]["models"]["rise"];
    EXPECT_NEAR(rise["ctotal_ff"].get<double>(), 21.0, 1e-9);
    EXPECT_NEAR(rise["c1_ff"].get<double>() + rise["c2_ff"].get<double>(), 21.0, 1e-9);

    std::string table = format_table(reduction);
    expect_contains(table, "net  driver  edge       C1 fF    Rpi kohm       C2 fF   Ctotal fF\n");
    expect_contains(table, "n1   u1:Y    rise      3.9968      2.0875     17.0032     21.0000\n");
}

// 1 kohm to 8 fF, 2 kohm to 10 fF and 0.5 kohm to the 1 fF pin: the Elmore delay to the pin is
// 1 x 19 + 2 x 11 + 0.5 x 1 = 41.5 ps, and without the pin 1 x 18 + 2 x 10 = 38 ps.
TEST(NetTree, ElmoreDelayToEachNodeAndReceivers)
{
    Spef spef = read_spef(cases / "three_segment_kohm_ff_ps.spef");
    Netlist netlist = read_verilog(cases / "three_segment.v");
    liberty::CellLibrary library(cases / "receivers.lib");
    auto nets = load_nets(spef, netlist, "three_segment.v", library);
    ASSERT_EQ(nets.size(), 1u);
    const LoadedNet& net = nets[0];
    ASSERT_EQ(net.receivers.size(), 1u);
    const Receiver& receiver = net.receivers[0];
    EXPECT_EQ(receiver.sink, "u2:A");
    EXPECT_EQ(receiver.cell, "even_receiver");
    EXPECT_EQ(receiver.pin, "A");
    EXPECT_EQ(net.tree.nodes[static_cast<std::size_t>(receiver.node)].name, "u2:A");
    EXPECT_NEAR(net.rise_farads[static_cast<std::size_t>(receiver.node)] / femto, 1.0, 1e-12);
    expect_model(net.models.rise, 4.00, 2.09, 17.00, 0.01);

    const double pico = 1e-12;
    const auto with_pin = elmore_seconds(net.tree, net.rise_farads);
    const auto without = elmore_seconds(net.tree);
    EXPECT_NEAR(with_pin[static_cast<std::size_t>(receiver.node)] / pico, 41.5, 1e-9);
    EXPECT_NEAR(without[static_cast<std::size_t>(receiver.node)] / pico, 38, 1e-9);
    EXPECT_EQ(with_pin[0], 0);
    expect_contains(error_of([&] { elmore_seconds(net.tree, {1e-15}); }), "1 extra capacitances for 4 nodes");
}
