#pragma once

#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::netlist {

struct Card {
    char kind = 0;                   // lower-case first letter: r, c, x, m, ...
    std::string name;
    std::vector<std::string> nodes;
    std::string model;               // x and m cards
    std::string value;               // r and c cards, as written
    std::vector<std::pair<std::string, std::string>> params;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Card> cards;
};

struct Netlist {
    std::vector<Subcircuit> subcircuits;
};

double parse_spice_number(const std::string& text);

Netlist read_spice(std::istream& input, const std::string& source_name);
Netlist read_spice_file(const std::string& path);
const Subcircuit& find_subcircuit(const Netlist& netlist, const std::string& name);

// one subcircuit of a file, an error naming the file
Subcircuit read_subcircuit(const std::string& path, const std::string& name);

// the net a node belongs to: the longest port that prefixes it, else the name before the first '.'
std::string net_of(const std::string& node, const std::vector<std::string>& ports);

// capacitors sorted by nodes and value and renamed C0, C1, ... after every other card
Subcircuit canonical_order(const Subcircuit& subcircuit);

Subcircuit reorder_ports(const Subcircuit& extracted, const std::vector<std::string>& order);
Subcircuit device_view(const Subcircuit& rc_view);

struct DroppedCapacitor {
    Card card;                       // as in the rc view
    std::string net;                 // the one node its two nodes merged into
};

// every resistor shorted as in the device view, every capacitor kept on the merged nodes,
// and one whose two nodes merge into one handed back in dropped
Subcircuit capacitance_view(const Subcircuit& rc_view, std::vector<DroppedCapacitor>& dropped);

// the comment line that a written view carries for a dropped capacitor
std::string dropped_note(const DroppedCapacitor& capacitor);

// notes are written as comment lines after the title
void write_spice(std::ostream& output, const Subcircuit& subcircuit, const std::string& title,
                 const std::vector<std::string>& notes = {});
void write_spice_file(const std::string& path, const Subcircuit& subcircuit, const std::string& title,
                      const std::vector<std::string>& notes = {});

}
