#pragma once

#include "layout/layout.hpp"
#include "place/place.hpp"

namespace elbow {

// draws contacts, column straps, the source's track wires and links, gate poly and signal pins
void draw_wires(const Source& source, const Placement& placement, const Template& cell_template, Layout& layout);

// fails where shapes of two nets on li1 or poly come closer than the kit allows
void check_nets(const Layout& layout);

}  // namespace elbow
