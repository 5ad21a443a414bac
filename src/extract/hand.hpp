#pragma once

#include <map>
#include <string>
#include <vector>

namespace threadpi::extract {

// a whole decimal number, else an error that names where it stood
double decimal(const std::string& text, const std::string& where);

// the default extraction style of a magic technology file, by each layer's first type name
struct Technology {
    std::map<std::string, double> sheet_resistance;     // ohms per square
    std::map<std::string, double> contact_resistance;   // ohms per cut
    std::map<std::string, double> area_capacitance;     // farads per square micron, to substrate
    std::map<std::string, double> fringe_capacitance;   // farads per micron of edge, to substrate
    std::map<std::string, std::string> type_names;      // any name of a type to its first name

    std::string type(const std::string& name) const;
};

Technology read_technology(const std::string& path);

struct Geometry {
    struct Wire {
        std::string from, to, layer;
        double length = 0, width = 0;                   // microns
    };
    struct Via {
        std::string from, to, type;
        int cuts = 0;
    };
    struct Pin {
        std::string name, node;
        bool driver = false;
    };
    std::string net;
    int sections = 0;                                   // least resistors of the extracted network
    std::vector<Wire> wires;
    std::vector<Via> vias;
    std::vector<Pin> pins;
};

Geometry read_geometry(const std::string& path);

struct HandFigures {
    double capacitance = 0;                             // farads, area and fringe of every wire
                                                        // (no fringe where a wire runs on in its layer and width)
    std::map<std::string, double> resistance;           // ohms from the driver pin to each load pin
};

// series sums along the tree of wires and vias from the driver
HandFigures hand_figures(const Geometry& geometry, const Technology& technology);

}
