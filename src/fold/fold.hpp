#pragma once

#include <vector>

#include "symbolic/source.hpp"
#include "template/template.hpp"

namespace elbow {

struct Folded {
    const Device* device = nullptr;
    int fingers = 0;
    Coord finger_width = 0;
};

constexpr Coord special_finger = 72;  // 0.36 um
constexpr Coord least_finger = 84;    // 0.42 um

// largest_finger is the diffusion height that the template leaves for the device's row
Folded fold_device(const Device& device, int drive, Coord largest_finger);
std::vector<Folded> fold(const Source& source, int drive, const Template& cell_template);

}  // namespace elbow
