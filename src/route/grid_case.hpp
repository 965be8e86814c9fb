#pragma once

#include <string>
#include <vector>

#include "route/maze.hpp"

namespace elbow {

struct NetCase {
    std::string name;
    std::vector<std::vector<Node>> terminals;
};

struct GridCase {
    Grid grid{1, 1, 1, 1};
    std::vector<NetCase> nets;
};

// grid W H LAYERS / via COST / block LAYER X Y [X2 Y2] / net NAME / pin LAYER X Y
GridCase parse_grid_case(const std::string& text, const std::string& path);
GridCase read_grid_case(const std::string& path);

// routes the nets in order, each blocking the nodes of the ones before and every net's pins blocking
// the others; a line a net, followed where
// asked by a line a join: NAME join PIN COST LAYER,X,Y..., the pin counted from 1
std::vector<std::string> route_grid_case(GridCase& grid_case, bool joins = false);

}  // namespace elbow
