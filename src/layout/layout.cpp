#include "layout/layout.hpp"

#include <algorithm>
#include <cmath>

namespace elbow {

Coord separation(const Rect& a, const Rect& b)
{
    Coord dx = std::max<Coord>({0, b.x1 - a.x2, a.x1 - b.x2});
    Coord dy = std::max<Coord>({0, b.y1 - a.y2, a.y1 - b.y2});
    if (dx == 0) return dy;
    if (dy == 0) return dx;
    return static_cast<Coord>(std::floor(std::sqrt(static_cast<double>(dx * dx + dy * dy))));
}

}  // namespace elbow
