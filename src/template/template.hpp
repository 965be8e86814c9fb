#pragma once

#include <string>
#include <vector>

#include "common/units.hpp"

namespace elbow {

struct Span {
    Coord low = 0;
    Coord high = 0;
    Coord length() const { return high - low; }
};

// A row template. Every y value is measured from the VGND edge of the cell.
struct Template {
    std::string name;
    std::string site;
    Coord site_width = 0;
    Coord height = 0;
    Coord rail_width = 0;
    Coord nwell_bottom = 0;

    Span n_diffusion;   // where n fingers may lie
    Span p_diffusion;   // where p fingers may lie
    int gate_track = 0; // y track of the gate strap, abstract track 0
    int tracks = 0;

    Span nsdm, psdm, hvtp;              // strips of a cell with devices
    Span ntap, ptap, tap_x;             // tap diffusions of the tap cell
    std::vector<Span> tap_nsdm, tap_psdm;

    Coord track_x0 = 46;
    Coord track_y0 = 34;
    Coord track_pitch_x = 92;
    Coord track_pitch_y = 68;

    Coord track_x(int index) const { return track_x0 + index * track_pitch_x; }
    Coord track_y(int index) const { return track_y0 + index * track_pitch_y; }
    // y of an abstract track, counted from the gate strap
    Coord channel_y(int track) const { return track_y(gate_track + track); }
    // the first and last rows of the grid touch the li1 rails, so no source may name them
    bool has_channel_track(int track) const
    {
        return gate_track + track > 0 && gate_track + track < tracks - 1;
    }
    std::string cell_name(const std::string& function) const { return name + "__" + function; }

    // the widest cell that fits between two taps placed at the most sites apart that LU.2 and LU.3
    // allow (doc: Row templates, Tap placement distance)
    static constexpr int most_sites = 63;

    // special_nfet_01v8 fingers of 0.36 um that stack in the n band, each difftap.3 above the last
    int special_tiers() const;
    Coord tier_pitch() const;
};

const Template& find_template(const std::string& name);
const std::vector<std::string>& template_names();

}  // namespace elbow
