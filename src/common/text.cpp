#include "common/text.hpp"

#include <fstream>
#include <sstream>

#include "common/units.hpp"

namespace elbow {

std::vector<std::string> words_of(std::string line)
{
    std::size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream split(line);
    std::vector<std::string> words;
    for (std::string word; split >> word;) words.push_back(word);
    return words;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot read the file");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace elbow
