#include "cell/arc_deck.hpp"

#include "error.hpp"
#include "spice/render.hpp"

namespace workingload::cell {

namespace fs = std::filesystem;

namespace {

double threshold(double percent, double vdd)
{
    return percent / 100.0 * vdd;
}

std::string point_block(const PointPlan& plan, const std::string& pin, const std::string& output,
                        const std::vector<std::string>& outputs, bool positive, const liberty::Header& header,
                        double vdd)
{
    const auto& t = plan.timing;
    std::string text = transient_lines(plan);

    const std::string first = spice::number(t.first_edge);
    const std::string second = spice::number(t.second_edge);

    // every output must have settled before the second edge starts
    for (const auto& each : outputs)
        text += "meas tran level_" + spice::lower(each) + " find v(" + each + ") at=" + second + "\n";

    const std::string stop = spice::number(t.stop);
    if (plan.kind == PointKind::capacitance) {
        text += "meas tran charge_rise integ i(vin) from=" + first + " to=" + second + "\n";
        text += "meas tran charge_fall integ i(vin) from=" + second + " to=" + stop + "\n";
        return text;
    }

    // The source is an ideal ramp from rail to rail, so it crosses the delay threshold at a
    // known time and each pair of charges adds up to the whole edge's.
    if (plan.kind == PointKind::receiver) {
        const std::string rise_threshold =
            spice::number(t.first_edge + t.ramp_rise * header.input_threshold_pct_rise / 100.0);
        const std::string fall_threshold =
            spice::number(t.second_edge + t.ramp_fall * (1 - header.input_threshold_pct_fall / 100.0));
        text += "meas tran charge_rise_before integ i(vin) from=" + first + " to=" + rise_threshold + "\n";
        text += "meas tran charge_rise_after integ i(vin) from=" + rise_threshold + " to=" + second + "\n";
        text += "meas tran charge_fall_before integ i(vin) from=" + second + " to=" + fall_threshold + "\n";
        text += "meas tran charge_fall_after integ i(vin) from=" + fall_threshold + " to=" + stop + "\n";
        return text;
    }

    const std::string in_rise = spice::number(threshold(header.input_threshold_pct_rise, vdd));
    const std::string in_fall = spice::number(threshold(header.input_threshold_pct_fall, vdd));
    const std::string out_rise = spice::number(threshold(header.output_threshold_pct_rise, vdd));
    const std::string out_fall = spice::number(threshold(header.output_threshold_pct_fall, vdd));
    const std::string lower_rise = spice::number(threshold(header.slew_lower_threshold_pct_rise, vdd));
    const std::string upper_rise = spice::number(threshold(header.slew_upper_threshold_pct_rise, vdd));
    const std::string lower_fall = spice::number(threshold(header.slew_lower_threshold_pct_fall, vdd));
    const std::string upper_fall = spice::number(threshold(header.slew_upper_threshold_pct_fall, vdd));

    // the input rises at the first edge and falls at the second
    const std::string output_rises_at = positive ? first : second;
    const std::string output_falls_at = positive ? second : first;
    const std::string input_for_rise = positive ? "rise" : "fall";
    const std::string input_for_fall = positive ? "fall" : "rise";
    const std::string input_level_for_rise = positive ? in_rise : in_fall;
    const std::string input_level_for_fall = positive ? in_fall : in_rise;
    const std::string in = "v(" + pin + ")";
    const std::string out = "v(" + output + ")";

    text += "meas tran cell_rise trig " + in + " val=" + input_level_for_rise + " td=" + output_rises_at + " "
            + input_for_rise + "=1 targ " + out + " val=" + out_rise + " td=" + output_rises_at + " rise=1\n";
    text += "meas tran rise_transition trig " + out + " val=" + lower_rise + " td=" + output_rises_at
            + " rise=1 targ " + out + " val=" + upper_rise + " td=" + output_rises_at + " rise=1\n";
    text += "meas tran cell_fall trig " + in + " val=" + input_level_for_fall + " td=" + output_falls_at + " "
            + input_for_fall + "=1 targ " + out + " val=" + out_fall + " td=" + output_falls_at + " fall=1\n";
    text += "meas tran fall_transition trig " + out + " val=" + upper_fall + " td=" + output_falls_at
            + " fall=1 targ " + out + " val=" + lower_fall + " td=" + output_falls_at + " fall=1\n";
    return text;
}

std::string side_sources(const SideState& state, double vdd)
{
    std::string text;
    for (const auto& [name, value] : state.inputs)
        text += "vside_" + name + " " + name + " 0 " + spice::number(value ? vdd : 0.0) + "\n";
    return text;
}

}

const std::vector<std::string>& measure_names(PointKind kind)
{
    static const std::vector<std::string> delay = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    static const std::vector<std::string> capacitance = {"charge_rise", "charge_fall"};
    static const std::vector<std::string> receiver = {"charge_rise_before", "charge_rise_after",
                                                      "charge_fall_before", "charge_fall_after"};
    switch (kind) {
    case PointKind::capacitance:
        return capacitance;
    case PointKind::receiver:
        return receiver;
    case PointKind::delay:
        break;
    }
    return delay;
}

std::string job_name(const CellSetup& setup, const ArcJob& job)
{
    std::string name = setup.cell + "." + job.pin + "." + job.output;
    if (!job.state.inputs.empty())
        name += "." + job.state.label();
    return name;
}

std::string transient_lines(const PointPlan& plan)
{
    const auto& t = plan.timing;
    std::string text;
    text += "alterparam ramp_rise=" + spice::number(t.ramp_rise) + "\n";
    text += "alterparam ramp_fall=" + spice::number(t.ramp_fall) + "\n";
    text += "alterparam cload=" + spice::number(plan.load) + "\n";
    text += "alterparam t1=" + spice::number(t.first_edge) + "\n";
    text += "alterparam t2=" + spice::number(t.second_edge) + "\n";
    text += "reset\n";
    text += "echo \"@point " + plan.label + "\"\n";
    text += "tran " + spice::number(t.maximum_step) + " " + spice::number(t.stop) + " 0 "
            + spice::number(t.maximum_step) + "\n";
    return text;
}

std::string output_loads(const std::vector<std::string>& outputs, const std::string& value)
{
    std::string text;
    for (const auto& output : outputs)
        text += "cload_" + output + " " + output + " 0 " + value + "\n";
    return text;
}

spice::Deck arc_deck_with_points(const CellSetup& setup, const ArcJob& job, const std::string& points,
                                 int transients, const std::map<std::string, std::string>& common,
                                 const std::vector<std::string>& outputs, const fs::path& netlist)
{
    auto values = common;
    values["title"] = job_name(setup, job) + " at " + setup.corner.name;
    values["pin"] = job.pin;
    values["side_sources"] = side_sources(job.state, setup.corner.vdd);
    values["loads"] = output_loads(outputs, "'cload'");
    values["points"] = points;
    values["nodeset"] = "";
    if (setup.operating_point.nodeset) {
        for (const auto& output : outputs) {
            auto level = job.initial_outputs.find(output);
            if (level == job.initial_outputs.end())
                throw Error(job_name(setup, job) + ": no initial level of output " + output + " for its nodeset");
            values["nodeset"] += ".nodeset v(" + output + ")=" + spice::number(level->second ? setup.corner.vdd : 0.0)
                                 + "\n";
        }
    }

    spice::Deck deck;
    deck.name = job_name(setup, job);
    deck.text = spice::render(spice::read_template("arc.sp"), values);
    deck.includes = {setup.corner.models, netlist};
    deck.transients = transients;
    return deck;
}

spice::Deck arc_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const liberty::Header& header, const fs::path& netlist)
{
    std::string points;
    for (const auto& plan : plans)
        points += point_block(plan, job.pin, job.output, outputs, job.state.positive, header, setup.corner.vdd);
    return arc_deck_with_points(setup, job, points, static_cast<int>(plans.size()), common, outputs, netlist);
}

}
