#pragma once

#include "layout/layout.hpp"
#include "symbolic/source.hpp"
#include "template/template.hpp"

namespace elbow {

// rails, wells, implant strips, supply labels and the cell's properties
// the HVTP strip leaves out the notches given
void draw_frame(const Source& source, const Template& cell_template, Layout& layout,
                const std::vector<Span>& hvtp_notches = {});

// the n-tap to VPWR and the p-tap to VGND of the tap cell
void draw_taps(const Source& source, const Template& cell_template, Layout& layout);

// names of the ground and the power port
std::pair<std::string, std::string> supply_nets(const Source& source);

}  // namespace elbow
