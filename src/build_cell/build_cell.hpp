#pragma once

#include <string>
#include <vector>

#include "layout/layout.hpp"
#include "symbolic/source.hpp"
#include "template/template.hpp"

namespace elbow {

// one drive of a family through fold, place, route and the checks between nets
Layout build_layout(const Source& source, const Template& cell_template, int drive);

struct BuiltCell {
    std::string name;
    std::string mag;
};

// every drive of the source, or only the one asked for (drive 0 takes them all)
std::vector<BuiltCell> build_cells(const Source& source, const Template& cell_template, int drive,
                                   const std::string& command);

}  // namespace elbow
