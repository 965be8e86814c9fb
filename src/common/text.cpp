#include "common/text.hpp"

#include <algorithm>
#include <cctype>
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

bool is_name(const std::string& word)
{
    return !word.empty() && (std::isalpha(static_cast<unsigned char>(word[0])) || word[0] == '_')
           && std::all_of(word.begin(), word.end(),
                          [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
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
