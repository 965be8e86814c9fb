#pragma once

#include <set>
#include <string>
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
    int tiers = 1;               // special_nfet_01v8 fingers stacked in a gate column
    bool bare = false;           // a diffusion net that needs no contact
    int position = 0;            // in half grid steps from the first contact column
    Coord x = 0;
    int island = 0;
    Span diffusion;              // y extent of a gate's fingers or of a column's contacts
    std::vector<Span> segments;  // the diffusion under a gate, or that a column's contacts lie in
};

struct PlacedRow {
    bool n = true;
    std::vector<Column> columns;
};

// poly, poly contacts and their li1 in the channel between the rows, for the gate nets that the
// source gives no poly track
struct Channel {
    std::vector<Shape> shapes;
    std::vector<Span> notches;  // x spans where the HVTP strip stays clear of pfet_01v8 gates
};

struct Placement {
    bool notched = false;        // the cell has pfet_01v8 gates, which the HVTP strip leaves out
    PlacedRow n_row, p_row;
    Coord width = 0;
    int last_position = 0;       // of the rightmost column of either row
    Channel channel;
};

// the x of the first contact column: its end enclosure and half the diffusion space to the side
constexpr Coord side_margin = 56;

// Contact columns of both rows lie on one grid of 0.43 um, so that the maze router has a column at
// each; a gate lies the fewest half steps from its contacts that licon.11 allows.
constexpr Coord half_step = 43;
constexpr int grid_step = 2;

Coord position_x(int position);

// The HVTP strip runs to every edge of a cell, as in the kit's cells, and is notched around each
// pfet_01v8 gate (hvtp.4). A notch stops hvtp.2 below the top edge and clear of the sides, so that
// no neighbour, above or beside, meets it; the pfet_01v8 fingers therefore hang from this y.
bool has_notches(const Source& source);
Coord notched_top(const Template& cell_template);

// whether the fingers of one gate lie within those of another
bool covers(const Column& outer, const Column& inner);

// room: positions before which a grid step of room is left in both rows, where routing needs it
Placement place(const Source& source, const std::vector<Folded>& folded, const Template& cell_template,
                const std::vector<int>& room = {});
void draw_devices(const Placement& placement, const Template& cell_template, Layout& layout);
std::string gate_layer(const Device& device);

// gate nets that the source straps on a poly track; the others get pads in the channel
std::set<std::string> strapped_nets(const Source& source);

}  // namespace elbow
