#pragma once

#include <string>
#include <utility>
#include <vector>

#include "common/units.hpp"

namespace elbow {

struct Rect {
    Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;
    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
};

// layer names are the sky130A Magic types
struct Shape {
    std::string layer;
    Rect box;
    std::string net;
};

struct Label {
    std::string layer;
    Rect box;
    std::string text;
    int port = 0;
    std::string use;        // signal, power or ground
    std::string direction;  // input, output, inout or bidirectional
};

struct Layout {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<std::pair<std::string, std::string>> properties;

    void add(const std::string& layer, Rect box, const std::string& net = "")
    {
        shapes.push_back({layer, box, net});
    }
};

// separation between two boxes; zero where they touch or overlap
Coord separation(const Rect& a, const Rect& b);

}  // namespace elbow
