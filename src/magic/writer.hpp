#pragma once

#include <string>

#include "layout/layout.hpp"

namespace elbow {

// the text of a .mag file; shapes of one plane are cut so that no two types overlap
std::string write_mag(const Layout& layout, const std::string& command);

// writes through a temporary file, so that a failed run leaves no partial file
void write_file(const std::string& path, const std::string& text);

}  // namespace elbow
