#pragma once

#include <vector>

#include "layout/layout.hpp"
#include "place/place.hpp"
#include "route/cell_router.hpp"

namespace elbow {

// draws contacts, column straps, the source's track wires and links, gate poly and the pins of
// those wires; returns the nets that no li1 track of the source joins, for the maze router
std::vector<OpenNet> draw_wires(const Source& source, const Placement& placement, const Template& cell_template,
                                Layout& layout);

// fails where shapes of two nets on li1 or poly come closer than the kit allows
void check_nets(const Layout& layout);

}  // namespace elbow
