#include "characterise/characterise.hpp"

#include "characterise/side_states.hpp"
#include "characterise/three_state.hpp"

#include "liberty/function.hpp"
#include "liberty/library.hpp"
#include "liberty/table.hpp"
#include "netlist/spice_netlist.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::characterise {

namespace {

constexpr int refinement_rounds = 3;
constexpr double first_window = 12e-9;
constexpr double edge_start = 20e-12;
constexpr double largest_step = 5e-12;
constexpr double refine_pct = 2.5;
constexpr double refine_floor = 1e-12;
// a disable run goes on this long after the input edge, so the output devices' current has settled
constexpr double disable_tail = 1e-9;
constexpr double switch_time = 1e-12;
// the cell's instance in every deck template
const std::string dut_instance = "xdut";

struct Measured {
    double delay = 0, transition = 0, charge = 0;
};

enum class Kind { combinational, enable, disable };

Kind kind_of(const std::string& timing_type) {
    if (timing_type == "three_state_enable")
        return Kind::enable;
    if (timing_type == "three_state_disable")
        return Kind::disable;
    return Kind::combinational;
}

using Store = std::map<std::pair<std::string, std::string>, Measured>;

// one side state and input edge of an arc
struct Edge {
    SideState state;
    bool output_rising = true;
    bool input_rising = true;
    Store store;
};

struct Arc {
    liberty::TimingIndex index;
    Kind kind = Kind::combinational;
    std::vector<double> slews, loads;
    double pin_capacitance = 0;                  // the output's own, which every load includes
    std::vector<Edge> edges;
    int refinements = 0;
    bool fixed = false;                          // written points only, no centres, no refinement
    std::vector<std::string> misses;
    bool failed = false;
    std::string failure;
};

struct Context {
    Inputs options;
    liberty::Header header;
    liberty::KitCell kit;
    netlist::Subcircuit subcircuit;
    std::string models;
    std::string stamp;
    std::string template_text, enable_text, disable_text;
    std::vector<std::string> pending;
    std::vector<std::string> read;               // decks whose results the store holds
};

std::vector<double> midpoints(const std::vector<double>& index) {
    std::vector<double> middle;
    for (std::size_t i = 0; i + 1 < index.size(); ++i)
        middle.push_back((index[i] + index[i + 1]) / 2);
    return middle;
}

// points of one edge that the store lacks, rows by slew
std::vector<std::pair<double, std::vector<double>>> missing_points(const Arc& arc, const Edge& edge) {
    std::map<double, std::set<double>> rows;
    // a disable edge does not see the load, so it runs once a slew
    if (arc.kind == Kind::disable) {
        for (double slew : arc.slews)
            rows[slew].insert(arc.loads.front());
        if (!arc.fixed)
            for (double slew : midpoints(arc.slews))
                rows[slew].insert(arc.loads.front());
    } else {
        for (double slew : arc.slews)
            for (double load : arc.loads)
                rows[slew].insert(load);
    }
    if (!arc.fixed && arc.kind != Kind::disable)
        for (double slew : midpoints(arc.slews))
            for (double load : midpoints(arc.loads))
                rows[slew].insert(load);

    std::vector<std::pair<double, std::vector<double>>> missing;
    for (const auto& [slew, loads] : rows) {
        std::vector<double> row;
        for (double load : loads)
            if (!edge.store.count({spice::number(slew), spice::number(load)}))
                row.push_back(load);
        if (!row.empty())
            missing.emplace_back(slew, row);
    }
    return missing;
}

// the deck's capacitor at a load of the index, which holds the output's own capacitance
double external(const Arc& arc, double load) {
    return load - arc.pin_capacitance;
}

// expected_keys are the keys of the deck's result lines; store_keys gives the point each is stored under
std::string control_points(const Context& context, const Arc& arc, const Edge& edge,
                           const std::vector<std::pair<double, std::vector<double>>>& rows,
                           std::vector<std::vector<std::string>>& expected_keys,
                           std::map<std::string, std::string>& store_keys) {
    const auto& header = context.header;
    const auto& thresholds = header.thresholds;
    double vdd = header.voltage;
    bool in_rise = edge.input_rising, out_rise = edge.output_rising;

    double input_share = (in_rise ? thresholds.input_rise : thresholds.input_fall) / 100;
    double output_share = (out_rise ? thresholds.output_rise : thresholds.output_fall) / 100;
    double output_lower = (out_rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100;
    double output_upper = (out_rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100;

    std::string in = spice::node_name(arc.index.related_pin), out = spice::node_name(arc.index.pin);
    std::string in_word = in_rise ? "rise=1" : "fall=1";
    std::string out_word = out_rise ? "rise=1" : "fall=1";
    std::vector<PinDevice> devices;
    if (arc.kind == Kind::disable)
        devices = pin_devices(context.subcircuit, arc.index.pin);
    std::ostringstream text;

    for (const auto& [slew, loads] : rows) {
        auto points = liberty::input_edge(header, slew, edge_start, in_rise);
        double ramp_end = points.back().first;
        double step = std::min(largest_step, slew / 20);

        text << "alter @vin[pwl] = [ 0 " << spice::number(in_rise ? 0 : vdd);
        for (const auto& [time, volts] : points)
            text << " " << spice::number(time) << " " << spice::number(volts);
        text << " 1 " << spice::number(in_rise ? vdd : 0) << " ]\n";

        if (arc.kind == Kind::disable) {
            double load = loads.front();
            double window = ramp_end + disable_tail;
            text << "echo \"point " << spice::number(slew) << " " << spice::number(load) << "\"\n";
            text << "tran " << spice::number(step / 10) << " " << spice::number(window) << " 0 " << spice::number(step)
                 << "\n";
            text << "let drive = " << pin_current(devices, context.subcircuit.ports, dut_instance) << "\n";
            text << "meas tran current find drive at=" << spice::number(edge_start) << "\n";
            text << "let target = " << spice::number(disable_share) << " * current\n";
            text << "meas tran delay trig v(" << in << ") val=" << spice::number(input_share * vdd) << " " << in_word
                 << " targ drive val=$&target cross=last\n";
            text << "meas tran tail find drive at=" << spice::number(window - step) << "\n";
            text << "meas tran charge integ i(vin) from=0 to=" << spice::number(window) << "\n";
            text << "echo \"result " << spice::number(slew) << " " << spice::number(load)
                 << " delay=$&delay current=$&current tail=$&tail charge=$&charge\"\n";
            text << "destroy all\n";
            expected_keys.push_back({spice::number(slew), spice::number(load)});
            store_keys[spice::number(load)] = spice::number(load);
            continue;
        }

        if (arc.kind == Kind::enable) {
            double release = release_time(edge_start);
            text << "alter @vpull_control[pwl] = [ 0 1 " << spice::number(release) << " 1 "
                 << spice::number(release + switch_time) << " 0 1 0 ]\n";
        }
        text << "let window = " << spice::number(first_window) << "\n";
        text << "foreach load";
        for (double load : loads)
            text << " " << spice::number(external(arc, load));
        text << "\n";
        text << "  alter cload = $load\n";
        if (arc.kind == Kind::enable)
            text << "  echo \"point " << spice::number(slew) << " $load\"\n";
        text << "  tran " << spice::number(step / 10) << " $&window 0 " << spice::number(step) << "\n";
        text << "  meas tran delay trig v(" << in << ") val=" << spice::number(input_share * vdd) << " " << in_word
             << " targ v(" << out << ") val=" << spice::number(output_share * vdd) << " " << out_word << "\n";
        double first = out_rise ? output_lower : output_upper, second = out_rise ? output_upper : output_lower;
        text << "  meas tran transition trig v(" << out << ") val=" << spice::number(first * vdd) << " " << out_word
             << " targ v(" << out << ") val=" << spice::number(second * vdd) << " " << out_word << "\n";
        text << "  meas tran charge integ i(vin) from=0 to=$&window\n";
        if (arc.kind == Kind::enable) {
            text << "  meas tran rail find v(" << out << ") at=" << spice::number(edge_start) << "\n";
            text << "  meas tran pull_high max i(vpull) from=" << spice::number(edge_start) << " to=$&window\n";
            text << "  meas tran pull_low min i(vpull) from=" << spice::number(edge_start) << " to=$&window\n";
            text << "  echo \"result " << spice::number(slew)
                 << " $load delay=$&delay transition=$&transition charge=$&charge rail=$&rail pull_high=$&pull_high"
                    " pull_low=$&pull_low\"\n";
        } else {
            text << "  echo \"result " << spice::number(slew)
                 << " $load delay=$&delay transition=$&transition charge=$&charge\"\n";
        }
        text << "  let window = " << spice::number(ramp_end) << " + 3 * (delay + transition)\n";
        text << "  destroy all\n";
        text << "end\n";
        for (double load : loads) {
            expected_keys.push_back({spice::number(slew), spice::number(external(arc, load))});
            store_keys[spice::number(external(arc, load))] = spice::number(load);
        }
    }
    return text.str();
}

std::string deck_text(const Context& context, const Arc& arc, const std::vector<Edge*>& edges,
                      const std::vector<std::string>& words, const std::string& points) {
    const auto& header = context.header;
    const Edge& edge = *edges.front();
    std::ostringstream supplies, sides, dut;
    for (const auto& pg : context.kit.pg_pins)
        supplies << "v" << spice::node_name(pg.name) << " " << spice::node_name(pg.name) << " 0 "
                 << spice::number(liberty::voltage_of(header, pg.voltage_name)) << "\n";
    for (const auto& [pin, level] : edge.state.levels)
        sides << "vside_" << spice::node_name(pin) << " " << spice::node_name(pin) << " 0 "
              << spice::number(level ? header.voltage : 0) << "\n";
    for (const auto& port : context.subcircuit.ports)
        dut << (dut.tellp() > 0 ? " " : "") << spice::node_name(port);

    std::map<std::string, std::string> fields{
        {"cell", context.options.cell},
        {"related", arc.index.related_pin},
        {"pin", arc.index.pin},
        {"state", edge.state.levels.empty() ? "" : ", side " + edge.state.name()},
        {"stamp", context.stamp},
        {"models", context.models},
        {"corner", context.options.corner},
        {"netlist", fs::absolute(context.options.netlist).string()},
        {"temperature", spice::number(header.temperature)},
        {"options", "method=gear reltol=1e-4"},
        {"supplies", supplies.str()},
        {"sides", sides.str()},
        {"related_node", spice::node_name(arc.index.related_pin)},
        {"start_volts", spice::number(edge.input_rising ? 0 : header.voltage)},
        {"pin_node", spice::node_name(arc.index.pin)},
        {"dut_nodes", dut.str()},
        {"points", points},
    };
    const std::string* template_text = &context.template_text;
    if (arc.kind == Kind::combinational) {
        std::string named;
        for (const auto& word : words)
            named += (named.empty() ? "" : " and ") + word;
        fields["edges"] = named;
    } else {
        fields["edge"] = words.front();
    }
    if (arc.kind == Kind::disable) {
        // rise is the output leaving 0 for Z
        fields["hold_volts"] = spice::number(hold_volts(!edge.output_rising, header.voltage));
        std::string currents;
        for (const auto& device : pin_devices(context.subcircuit, arc.index.pin))
            currents += (currents.empty() ? "" : " ") + channel_current(device, dut_instance);
        fields["currents"] = currents;
        template_text = &context.disable_text;
    } else {
        fields["first_load"] = spice::number(external(arc, arc.loads.front()));
    }
    if (arc.kind == Kind::enable) {
        fields["rail_volts"] = spice::number(edge.output_rising ? 0 : header.voltage);
        template_text = &context.enable_text;
    }
    if (template_text->empty())
        throw std::runtime_error(context.options.cell + ": " + arc.index.related_pin + " to " + arc.index.pin + " " +
                                 arc.index.timing_type + " needs its deck template");
    auto text = spice::fill_template(*template_text, fields);
    spice::check_loop_rules(text);
    return text;
}

// the points of one edge into its store; a point that fails its check fails the arc
void store_points(Context& context, Arc& arc, Edge& edge, const std::string& arc_name, const std::string& edge_name,
                  const std::vector<spice::ResultRow>& results, const std::map<std::string, std::string>& store_keys,
                  const fs::path& output) {
    for (auto row : results) {
        row.keys[1] = store_keys.at(row.keys[1]);
        PointName where{context.options.cell, arc_name, edge_name, std::stod(row.keys[0]), std::stod(row.keys[1])};
        if (arc.kind != Kind::combinational) {
            try {
                if (arc.kind == Kind::enable)
                    check_enable_point(where, row.values.at("rail"), edge.output_rising, context.header.voltage,
                                       row.values.at("pull_high"), row.values.at("pull_low"));
                else
                    check_disable_point(where, row.values.at("current"), row.values.at("tail"), !edge.output_rising);
            } catch (const std::runtime_error& error) {
                arc.failed = true;
                arc.failure = std::string(error.what()) + " (" + output.string() + ")";
                return;
            }
        }
        if (arc.kind == Kind::disable) {
            edge.store[{row.keys[0], row.keys[1]}] = Measured{row.values.at("delay"), 0, row.values.at("charge")};
            continue;
        }
        Measured measured{row.values.at("delay"), row.values.at("transition") / context.header.thresholds.slew_derate,
                          row.values.at("charge")};
        // a slow input into a light load can cross the output threshold first, so only the transition must be positive
        if (!(measured.transition > 0))
            throw std::runtime_error(context.options.cell + ": non-positive transition at slew " + row.keys[0] +
                                     " load " + row.keys[1] + " in " + output.string());
        edge.store[{row.keys[0], row.keys[1]}] = measured;
    }
}

// true when every point of these edges is in the store
bool gather(Context& context, Arc& arc, const std::vector<Edge*>& edges) {
    bool marked = arc.kind == Kind::combinational;
    std::vector<std::string> words;
    std::vector<std::vector<std::vector<std::string>>> keys(edges.size());
    std::vector<std::map<std::string, std::string>> store_keys(edges.size());
    std::string points;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        words.push_back(edges[i]->output_rising ? "rise" : "fall");
        if (marked)
            points += "echo \"edge " + words.back() + "\"\n";
        points += control_points(context, arc, *edges[i], missing_points(arc, *edges[i]), keys[i], store_keys[i]);
    }
    auto text = deck_text(context, arc, edges, words, points);
    auto key = spice::cache_key(text);
    fs::path cache(context.options.cache);
    auto output = cache / (key + ".out");
    auto failure = cache / (key + ".err");

    if (fs::exists(failure)) {
        arc.failed = true;
        arc.failure = "ngspice failed on deck " + (cache / (key + ".sp")).string();
        return true;
    }
    if (!fs::exists(output)) {
        spice::write_text((cache / (key + ".sp")).string(), text);
        context.pending.push_back(key);
        return false;
    }
    context.read.push_back(key);

    std::vector<std::string> names{"delay", "transition", "charge"};
    if (arc.kind == Kind::enable)
        names.insert(names.end(), {"rail", "pull_high", "pull_low"});
    if (arc.kind == Kind::disable)
        names = {"delay", "current", "tail", "charge"};
    std::string arc_name = arc.index.related_pin + " to " + arc.index.pin + " " + arc.index.timing_type;
    const auto& state = edges.front()->state;
    std::string side = state.levels.empty() ? "" : ", side " + state.name();

    // every edge's block parses before any point is stored, so a bad block fails the whole deck
    auto output_text = spice::read_text(output.string());
    std::vector<std::string> blocks{output_text};
    if (marked) {
        try {
            blocks = edge_blocks(output_text, words, output.string());
        } catch (const std::exception& error) {
            arc.failed = true;
            arc.failure = context.options.cell + ": " + arc_name + side + ": " + error.what();
            return true;
        }
    }
    std::vector<std::vector<spice::ResultRow>> results;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        try {
            results.push_back(spice::parse_results(blocks[i], keys[i], names));
        } catch (const std::exception& error) {
            arc.failed = true;
            arc.failure = failure_message(context.options.cell, arc_name, words[i] + side, blocks[i], error.what()) +
                          " (" + output.string() + ")";
            return true;
        }
    }

    for (std::size_t i = 0; i < edges.size(); ++i)
        store_points(context, arc, *edges[i], arc_name, words[i] + side, results[i], store_keys[i], output);
    return true;
}

// the decks of an arc's edges that still lack points
std::vector<std::vector<Edge*>> decks_of(Arc& arc) {
    std::vector<DeckEdge> planned;
    for (const auto& edge : arc.edges)
        planned.push_back({edge.state.levels, edge.output_rising, !missing_points(arc, edge).empty()});
    std::vector<std::vector<Edge*>> decks;
    for (const auto& group : deck_groups(arc.index.timing_type, planned)) {
        decks.emplace_back();
        for (auto i : group)
            decks.back().push_back(&arc.edges[i]);
    }
    return decks;
}

// the worst side state with this output edge: the greatest delay, and apart from
// it the greatest transition, since the side state that is slowest can change
// along a table and its own transition jumps where it does
double worst_at(const Arc& arc, bool output_rising, bool transition, double slew, double load) {
    std::vector<double> figures;
    for (const auto& edge : arc.edges)
        if (edge.output_rising == output_rising) {
            const auto& measured = edge.store.at({spice::number(slew), spice::number(load)});
            figures.push_back(transition ? measured.transition : measured.delay);
        }
    if (figures.empty())
        throw std::runtime_error(arc.index.related_pin + " to " + arc.index.pin + " has no " +
                                 (output_rising ? "rising" : "falling") + " output");
    return figures[slowest(figures)];
}

double figure(const Measured& measured, bool transition) {
    return transition ? measured.transition : measured.delay;
}

// the load a point is stored under: a disable edge runs at the first load alone
double stored_load(const Arc& arc, double load) {
    return arc.kind == Kind::disable ? arc.loads.front() : load;
}

liberty::Table table_of(const Arc& arc, bool output_rising, bool transition) {
    liberty::Table table{arc.slews, arc.loads, {}};
    for (double slew : arc.slews) {
        std::vector<double> row;
        for (double load : arc.loads)
            row.push_back(worst_at(arc, output_rising, transition, slew, stored_load(arc, load)));
        table.values.push_back(row);
    }
    return table;
}

liberty::Table edge_table(const Arc& arc, const Edge& edge, bool transition) {
    liberty::Table table{arc.slews, arc.loads, {}};
    for (double slew : arc.slews) {
        std::vector<double> row;
        for (double load : arc.loads)
            row.push_back(figure(edge.store.at({spice::number(slew), spice::number(stored_load(arc, load))}), transition));
        table.values.push_back(row);
    }
    return table;
}

std::vector<std::vector<double>> centres_of(const Arc& arc, bool output_rising, bool transition) {
    std::vector<std::vector<double>> centres;
    for (double slew : midpoints(arc.slews)) {
        std::vector<double> row;
        for (double load : midpoints(arc.loads))
            row.push_back(worst_at(arc, output_rising, transition, slew, load));
        centres.push_back(row);
    }
    return centres;
}

std::vector<double> merged(std::vector<double> index, const std::vector<double>& added) {
    index.insert(index.end(), added.begin(), added.end());
    std::sort(index.begin(), index.end());
    index.erase(std::unique(index.begin(), index.end()), index.end());
    return index;
}

// refines the grid until every centre is inside half the bound; false while runs are missing
bool settle(Context& context, Arc& arc) {
    for (;;) {
        bool complete = true;
        for (const auto& deck : decks_of(arc))
            complete = gather(context, arc, deck) && complete;
        if (!complete || arc.failed || arc.fixed)
            return complete;

        if (arc.kind == Kind::disable) {
            std::vector<double> added;
            arc.misses.clear();
            double load = arc.loads.front();
            for (bool rising : {true, false}) {
                bool present = std::any_of(arc.edges.begin(), arc.edges.end(),
                                           [&](const Edge& edge) { return edge.output_rising == rising; });
                if (!present)
                    continue;
                for (std::size_t i = 0; i + 1 < arc.slews.size(); ++i) {
                    double middle = (arc.slews[i] + arc.slews[i + 1]) / 2;
                    double simulated = worst_at(arc, rising, false, middle, load);
                    double interpolated = (worst_at(arc, rising, false, arc.slews[i], load) +
                                           worst_at(arc, rising, false, arc.slews[i + 1], load)) / 2;
                    double miss = std::abs(interpolated - simulated);
                    if (miss <= std::max(refine_pct / 100 * std::abs(simulated), refine_floor))
                        continue;
                    added.push_back(middle);
                    std::ostringstream text;
                    text << (rising ? "cell_rise" : "cell_fall") << " centre of slew interval " << i << " misses by "
                         << miss * 1e12 << " ps (" << 100 * miss / std::abs(simulated) << "%)";
                    arc.misses.push_back(text.str());
                }
            }
            if (added.empty())
                return true;
            if (arc.refinements == refinement_rounds) {
                arc.failed = true;
                arc.failure = "grid still misses after " + std::to_string(refinement_rounds) +
                              " refinements: " + arc.misses.front();
                return true;
            }
            arc.slews = merged(arc.slews, added);
            ++arc.refinements;
            continue;
        }

        liberty::Refinement wanted;
        arc.misses.clear();
        for (bool rising : {true, false})
            for (bool transition : {false, true}) {
                auto grid = table_of(arc, rising, transition);
                auto misses = liberty::centre_misses(grid, centres_of(arc, rising, transition), refine_pct, refine_floor);
                auto refinement = liberty::refinement(grid, misses);
                wanted.slews = merged(wanted.slews, refinement.slews);
                wanted.loads = merged(wanted.loads, refinement.loads);
                for (const auto& miss : misses) {
                    std::ostringstream text;
                    text << (transition ? (rising ? "rise_transition" : "fall_transition")
                                        : (rising ? "cell_rise" : "cell_fall"))
                         << " centre of cell " << miss.row << "," << miss.column << " misses by "
                         << std::abs(miss.interpolated - miss.simulated) * 1e12 << " ps ("
                         << 100 * std::abs(miss.interpolated / miss.simulated - 1) << "%)";
                    arc.misses.push_back(text.str());
                }
            }
        if (wanted.slews.empty() && wanted.loads.empty())
            return true;
        if (arc.refinements == refinement_rounds) {
            arc.failed = true;
            arc.failure = "grid still misses after " + std::to_string(refinement_rounds) + " refinements: " + arc.misses.front();
            return true;
        }
        arc.slews = merged(arc.slews, wanted.slews);
        arc.loads = merged(arc.loads, wanted.loads);
        ++arc.refinements;
    }
}

json table_json(const liberty::Table& table) {
    return {{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

}

Outcome characterise_cell(const Inputs& options) {
    Context context;
    context.options = options;
    context.header = liberty::read_header(options.kit_liberty);
    context.kit = liberty::read_cell(options.kit_liberty, options.cell);
    auto plans = plan_arcs(context.kit);
    context.subcircuit = netlist::find_subcircuit(netlist::read_spice_file(options.netlist), options.cell);
    context.template_text = spice::read_text(options.deck_template);
    if (!options.enable_template.empty())
        context.enable_text = spice::read_text(options.enable_template);
    if (!options.disable_template.empty())
        context.disable_text = spice::read_text(options.disable_template);

    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    context.models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    auto inputs = spice::resolved_inputs(".lib " + context.models + " " + options.corner + "\n.include " +
                                         fs::absolute(options.netlist).string() + "\n", ".");
    context.stamp = spice::input_stamp(inputs, spice::ngspice_version());
    if (!context.stamp.empty() && context.stamp.back() == '\n')
        context.stamp.pop_back();
    fs::create_directories(options.cache);

    // the written capacitance of every three-state output, and of no other pin
    std::set<std::string> three_state;
    for (const auto& pin : context.kit.pins)
        if (pin.direction == "output" && !pin.three_state.empty())
            three_state.insert(pin.name);
    for (const auto& [pin, capacitance] : options.pin_capacitance) {
        if (!three_state.count(pin))
            throw std::runtime_error(options.cell + ": " + pin + " is no three-state output, so it takes no capacitance");
        if (!std::isfinite(capacitance) || !(capacitance > 0))
            throw std::runtime_error(options.cell + ": the capacitance of " + pin + " is not a positive figure");
    }

    std::vector<Arc> arcs;
    const auto& probe = options.probe;
    for (const auto& plan : plans) {
        const auto& index = plan.index;
        if (probe && (probe->related_pin != index.related_pin || probe->pin != index.pin ||
                      probe->timing_type != index.timing_type))
            continue;
        Arc arc;
        arc.index = index;
        arc.kind = kind_of(index.timing_type);
        if (options.fixed_grid.empty()) {
            for (double slew : index.slews)
                arc.slews.push_back(slew * context.header.time_scale);
            if (three_state.count(index.pin)) {
                auto found = options.pin_capacitance.find(index.pin);
                if (found == options.pin_capacitance.end())
                    throw std::runtime_error(options.cell + ": three-state output " + index.pin +
                                             " needs its driver-off capacitance, which its load index includes");
                arc.pin_capacitance = found->second;
            }
            std::vector<double> kit_loads;
            for (double load : index.loads)
                kit_loads.push_back(load * context.header.capacitance_scale);
            arc.loads = load_index(kit_loads, arc.pin_capacitance);
        } else {
            auto found = options.fixed_grid.find({index.related_pin, index.pin, index.timing_type});
            if (found == options.fixed_grid.end())
                throw std::runtime_error(options.cell + ": the fixed grid has no arc " + index.related_pin + " to " +
                                         index.pin + " " + index.timing_type);
            arc.slews = found->second.slews;
            arc.loads = found->second.loads;
            arc.pin_capacitance = found->second.pin_capacitance;
            arc.fixed = true;
            auto given = options.pin_capacitance.find(index.pin);
            if (given != options.pin_capacitance.end() && given->second != arc.pin_capacitance)
                throw std::runtime_error(options.cell + ": " + index.pin + " is given another capacitance than the "
                                         "fixed grid's");
        }
        if (!std::isfinite(arc.pin_capacitance) || arc.pin_capacitance < 0)
            throw std::runtime_error(options.cell + ": the capacitance of " + index.pin + " is not a figure");
        for (double load : arc.loads)
            if (!(external(arc, load) > 0))
                throw std::runtime_error(options.cell + ": load " + spice::number(load) + " of " + index.related_pin +
                                         " to " + index.pin + " is not above the pin's own capacitance " +
                                         spice::number(arc.pin_capacitance));
        for (const auto& planned : plan.edges) {
            if (probe && probe->output_rising != planned.output_rising)
                continue;
            Edge edge;
            edge.state = planned.state;
            edge.output_rising = planned.output_rising;
            edge.input_rising = planned.input_rising;
            arc.edges.push_back(edge);
        }
        arcs.push_back(arc);
    }
    if (probe && arcs.empty())
        throw std::runtime_error(options.cell + ": no arc " + probe->related_pin + " to " + probe->pin + " " +
                                 probe->timing_type + " to probe");

    bool complete = true;
    for (auto& arc : arcs)
        complete = settle(context, arc) && complete;

    Outcome outcome;
    outcome.pending = context.pending;
    if (!complete)
        return outcome;
    outcome.complete = true;

    json cell;
    cell["cell"] = options.cell;
    cell["area"] = liberty::lef_area(options.lef, options.cell);
    cell["pg_pins"] = json::array();
    for (const auto& pg : context.kit.pg_pins) {
        json entry{{"name", pg.name}, {"pg_type", pg.pg_type}, {"voltage_name", pg.voltage_name}};
        if (!pg.related_bias_pin.empty())
            entry["related_bias_pin"] = pg.related_bias_pin;
        if (!pg.physical_connection.empty())
            entry["physical_connection"] = pg.physical_connection;
        cell["pg_pins"].push_back(entry);
    }

    std::map<std::string, std::map<bool, double>> charges;
    json arcs_json = json::array(), left_out = json::array(), grids = json::array();
    for (const auto& arc : arcs) {
        for (const auto& edge : arc.edges) {
            auto first = edge.store.find({spice::number(arc.slews.front()), spice::number(arc.loads.front())});
            if (first == edge.store.end())
                continue;
            double capacitance = std::abs(first->second.charge) / context.header.voltage;
            auto& pin = charges[arc.index.related_pin];
            auto known = pin.find(edge.input_rising);
            if (known == pin.end() || capacitance > known->second)
                pin[edge.input_rising] = capacitance;
        }
        std::string name = arc.index.related_pin + " to " + arc.index.pin;
        if (arc.kind != Kind::combinational)
            name += " " + arc.index.timing_type;
        if (arc.failed) {
            left_out.push_back({{"arc", name}, {"reason", arc.failure}});
            continue;
        }
        json tables, states = json::array();
        for (bool rising : {true, false}) {
            if (probe && probe->output_rising != rising)
                continue;
            std::string word = rising ? "rise" : "fall";
            tables["cell_" + word] = table_json(table_of(arc, rising, false));
            // a disabled output has no transition, and Liberty takes a scalar zero
            if (arc.kind == Kind::disable)
                tables[word + "_transition"] = {{"values", {{0.0}}}};
            else
                tables[word + "_transition"] = table_json(table_of(arc, rising, true));
        }
        std::size_t points = 0;
        for (const auto& edge : arc.edges) {
            std::string word = edge.output_rising ? "rise" : "fall";
            json edge_tables{{"cell_" + word, table_json(edge_table(arc, edge, false))}};
            if (arc.kind != Kind::disable)
                edge_tables[word + "_transition"] = table_json(edge_table(arc, edge, true));
            states.push_back({{"side", edge.state.levels}, {"input", edge.input_rising ? "rise" : "fall"},
                              {"output", word}, {"tables", edge_tables}});
            points += edge.store.size();
        }
        arcs_json.push_back({{"pin", arc.index.pin}, {"related_pin", arc.index.related_pin},
                             {"timing_type", arc.index.timing_type}, {"timing_sense", arc.index.timing_sense},
                             {"when", arc.index.when}, {"pin_capacitance", arc.pin_capacitance},
                             {"tables", tables}, {"side_states", states}});
        grids.push_back({{"arc", name}, {"slews", arc.slews.size()}, {"loads", arc.loads.size()},
                         {"refinements", arc.refinements}, {"side_states", arc.edges.size() / 2},
                         {"points", points}});
    }

    cell["pins"] = json::array();
    for (const auto& pin : context.kit.pins) {
        if (probe)
            break;
        json entry{{"name", pin.name}, {"direction", pin.direction},
                   {"related_power_pin", pin.related_power_pin}, {"related_ground_pin", pin.related_ground_pin}};
        if (pin.direction == "input") {
            auto found = charges.find(pin.name);
            if (found == charges.end() || found->second.size() != 2) {
                left_out.push_back({{"arc", "pin " + pin.name}, {"reason", "no charge measured on both edges"}});
                continue;
            }
            entry["rise_capacitance"] = found->second[true];
            entry["fall_capacitance"] = found->second[false];
            entry["capacitance"] = (found->second[true] + found->second[false]) / 2;
        } else {
            entry["function"] = pin.function;
            double heaviest = 0;
            for (const auto& arc : arcs)
                if (arc.index.pin == pin.name)
                    heaviest = std::max(heaviest, arc.loads.back());
            if (!(heaviest > 0))
                throw std::runtime_error(options.cell + ": output " + pin.name + " has no characterised arc");
            entry["max_capacitance"] = heaviest;
            if (!pin.three_state.empty())
                entry["three_state"] = pin.three_state;
        }
        cell["pins"].push_back(entry);
    }
    cell["arcs"] = arcs_json;
    cell["left_out"] = left_out;
    cell["grids"] = grids;
    cell["decks"] = context.read;

    outcome.cell = cell;
    return outcome;
}

std::vector<std::vector<std::size_t>> deck_groups(const std::string& timing_type, const std::vector<DeckEdge>& edges) {
    bool shared = kind_of(timing_type) == Kind::combinational;
    std::vector<std::vector<std::size_t>> groups;
    std::map<std::map<std::string, bool>, std::size_t> by_side;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!edges[i].missing)
            continue;
        if (shared) {
            auto [found, added] = by_side.emplace(edges[i].side, groups.size());
            if (!added) {
                auto& group = groups[found->second];
                for (auto j : group)
                    if (edges[j].output_rising == edges[i].output_rising)
                        throw std::runtime_error(std::string("two edges of output ") +
                                                 (edges[i].output_rising ? "rise" : "fall") + " with side " +
                                                 liberty::levels_name(edges[i].side) + " in one deck");
                group.push_back(i);
                continue;
            }
        }
        groups.push_back({i});
    }
    return groups;
}

std::vector<std::string> edge_blocks(const std::string& output, const std::vector<std::string>& words,
                                     const std::string& deck) {
    if (words.empty())
        throw std::runtime_error("deck " + deck + ": no edge to cut the output at");
    std::vector<std::string> lines;
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);

    // the block of each line, the lines before the first marker in the first
    std::vector<std::size_t> owner(lines.size(), 0);
    std::size_t next = 0;
    for (std::size_t n = 0; n < lines.size(); ++n) {
        std::istringstream line(lines[n]);
        std::string first, word, extra;
        line >> first >> word >> extra;
        std::string where = "deck " + deck + " line " + std::to_string(n + 1) + ": ";
        if (first == "result" && next == 0)
            throw std::runtime_error(where + "result line before the marker of output " + words.front());
        if (next == 0 && spice::shows_failure(lines[n]))
            throw std::runtime_error(where + "ngspice failed before the first edge: " + lines[n]);
        if (first == "edge") {
            auto found = std::find(words.begin(), words.end(), word);
            if (found == words.end() || !extra.empty())
                throw std::runtime_error(where + "marker \"" + lines[n] + "\" names no output edge of the deck");
            auto index = static_cast<std::size_t>(found - words.begin());
            if (index < next)
                throw std::runtime_error(where + "marker of output " + word + " repeated");
            if (index > next)
                throw std::runtime_error(where + "marker of output " + word + " before that of output " +
                                         words[next]);
            ++next;
        }
        if (next > 0)
            owner[n] = next - 1;
    }
    if (next < words.size())
        throw std::runtime_error("deck " + deck + ": no marker of output " + words[next]);

    std::vector<std::string> blocks(words.size());
    for (std::size_t n = 0; n < lines.size(); ++n)
        for (std::size_t b = 0; b < blocks.size(); ++b)
            blocks[b] += (owner[n] == b ? lines[n] : "") + "\n";
    return blocks;
}

std::vector<double> load_index(const std::vector<double>& kit_loads, double pin_capacitance) {
    if (kit_loads.empty())
        throw std::runtime_error("an empty load index");
    if (pin_capacitance == 0)
        return kit_loads;
    std::vector<double> loads;
    for (double load : kit_loads)
        loads.push_back(load - kit_loads.front() + pin_capacitance + smallest_load);
    return loads;
}

std::map<ArcKey, Grid> written_grid(const json& result, const std::string& source) {
    std::map<ArcKey, Grid> grid;
    try {
        for (const auto& arc : result.at("arcs")) {
            const auto& table = arc.at("tables").at("cell_rise");
            Grid points{table.at("index_1").get<std::vector<double>>(), table.at("index_2").get<std::vector<double>>(),
                        arc.at("pin_capacitance").get<double>()};
            if (points.slews.empty() || points.loads.empty())
                throw std::runtime_error("an arc with an empty index");
            for (const char* name : {"cell_fall", "rise_transition", "fall_transition"}) {
                const auto& other = arc.at("tables").at(name);
                // scalar zero transitions of a disable arc
                if (!other.contains("index_1") && arc.at("timing_type") == "three_state_disable")
                    continue;
                if (other.at("index_1").get<std::vector<double>>() != points.slews ||
                    other.at("index_2").get<std::vector<double>>() != points.loads)
                    throw std::runtime_error(std::string(name) + " has another index than cell_rise");
            }
            ArcKey key{arc.at("related_pin").get<std::string>(), arc.at("pin").get<std::string>(),
                       arc.at("timing_type").get<std::string>()};
            if (!grid.emplace(key, points).second)
                throw std::runtime_error("arc " + std::get<0>(key) + " to " + std::get<1>(key) + " " +
                                         std::get<2>(key) + " twice");
        }
    } catch (const std::exception& error) {
        throw std::runtime_error(source + ": " + error.what());
    }
    if (grid.empty())
        throw std::runtime_error(source + ": no arcs");
    return grid;
}

}
