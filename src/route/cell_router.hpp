#pragma once

#include <string>
#include <vector>

#include "layout/layout.hpp"
#include "place/place.hpp"

namespace elbow {

struct OpenNet {
    std::string name;
    const Port* port = nullptr;  // the net's signal port, if it has one
};

// the li1 label of a signal port's pin
Label pin_label(const Port& port, const Rect& box);

// Routes every open net on the grid of contact columns and y tracks, on li1 and met1 with mcon
// vias, nets in the order given, each around the shapes drawn so far; then labels their pins.
// thrown where the negotiation ends with nodes still shared, with the placement position of the
// grid column that most of them lie in
struct Congestion : Error {
    Congestion(const std::string& what, int where) : Error(what), position(where) {}
    int position;
};

void route_open_nets(const std::vector<OpenNet>& nets, const Placement& placement, const Template& cell_template,
                     Layout& layout);

}  // namespace elbow
