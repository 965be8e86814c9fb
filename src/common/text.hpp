#pragma once

#include <string>
#include <vector>

namespace elbow {

// the words of a line of a source or a case, with a # comment cut off
std::vector<std::string> words_of(std::string line);

// a name starts with a letter or _ and holds letters, digits and _
bool is_name(const std::string& word);

// a whole file, or an Error naming it
std::string read_text(const std::string& path);

}  // namespace elbow
