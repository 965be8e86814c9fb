#pragma once

#include <vector>

#include "fold/fold.hpp"
#include "layout/layout.hpp"
#include "symbolic/source.hpp"
#include "template/template.hpp"

namespace elbow {

struct Column {
    bool gate = false;
    std::string net;             // the diffusion net, or the gate net of a gate column
    const Device* device = nullptr;
    Coord finger_width = 0;      // gate columns
    Coord length = 0;            // gate columns
    bool bare = false;           // a diffusion net that needs no contact
    Coord x = 0;
    int island = 0;
    Span diffusion;              // y span that every contact of this column must lie in
};

struct PlacedRow {
    bool n = true;
    std::vector<Column> columns;
};

struct Placement {
    PlacedRow n_row, p_row;
    Coord width = 0;
};

// the x of the first contact column: its end enclosure and half the diffusion space to the side
constexpr Coord side_margin = 56;

Placement place(const Source& source, const std::vector<Folded>& folded, const Template& cell_template);
void draw_devices(const Placement& placement, const Template& cell_template, Layout& layout);
std::string gate_layer(const Device& device);

}  // namespace elbow
