#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>

namespace elbow {

// one unit is 0.005 um, the sky130A Magic grid at magscale 1 2
using Coord = std::int64_t;
constexpr Coord units_per_um = 200;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// parses a decimal length in um that lies on the 0.005 um grid; returns false for anything else
bool parse_um(const std::string& text, Coord& value);

std::string format_um(Coord value);

}  // namespace elbow
