#pragma once

#include <vector>

#include "symbolic/source.hpp"
#include "template/template.hpp"

namespace elbow {

// fingers is the count of gate columns; a special_nfet_01v8 may stand `tiers` fingers high in each
struct Folded {
    const Device* device = nullptr;
    int fingers = 0;
    Coord finger_width = 0;
    int tiers = 1;
};

constexpr Coord special_finger = 72;  // 0.36 um
constexpr Coord least_finger = 84;    // 0.42 um

// largest_finger is the diffusion height that the template leaves for the device's row, and tiers
// the most special_nfet_01v8 fingers that it stacks in one column
Folded fold_device(const Device& device, int drive, Coord largest_finger, int tiers = 1);
std::vector<Folded> fold(const Source& source, int drive, const Template& cell_template);

}  // namespace elbow
