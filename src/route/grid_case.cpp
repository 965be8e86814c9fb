#include "route/grid_case.hpp"

#include <algorithm>
#include <sstream>

#include "common/text.hpp"
#include "common/units.hpp"

namespace elbow {

namespace {

int whole(const std::string& word, const std::string& where)
{
    std::size_t start = (!word.empty() && word[0] == '-') ? 1 : 0;
    bool digits = start < word.size() && word.size() - start <= 6
                  && std::all_of(word.begin() + start, word.end(), [](char c) { return c >= '0' && c <= '9'; });
    if (!digits) throw Error(where + ": garbled number '" + word + "'");
    return std::stoi(word);
}

}  // namespace

GridCase parse_grid_case(const std::string& text, const std::string& path)
{
    GridCase parsed;
    bool have_grid = false, have_via = false;
    int width = 0, height = 0, layers = 0, via = 0;
    struct Blocked {
        Node from, to;
        std::string where;
    };
    std::vector<Blocked> blocks;

    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::string where = path + ":" + std::to_string(number);
        std::vector<std::string> words = words_of(line);
        if (words.empty()) continue;

        const std::string& keyword = words[0];
        if (keyword == "grid") {
            if (words.size() != 4 || have_grid) throw Error(where + ": expected one 'grid W H LAYERS'");
            width = whole(words[1], where);
            height = whole(words[2], where);
            layers = whole(words[3], where);
            have_grid = true;
        } else if (keyword == "via") {
            if (words.size() != 2 || have_via) throw Error(where + ": expected one 'via COST'");
            via = whole(words[1], where);
            have_via = true;
        } else if (keyword == "block") {
            if (words.size() != 4 && words.size() != 6) throw Error(where + ": expected 'block LAYER X Y [X2 Y2]'");
            Node from{whole(words[2], where), whole(words[3], where), whole(words[1], where)};
            Node to = from;
            if (words.size() == 6) to = Node{whole(words[4], where), whole(words[5], where), from.layer};
            blocks.push_back({from, to, where});
        } else if (keyword == "net") {
            if (words.size() != 2) throw Error(where + ": expected 'net NAME'");
            parsed.nets.push_back({words[1], {}});
        } else if (keyword == "pin") {
            if (words.size() != 4) throw Error(where + ": expected 'pin LAYER X Y'");
            if (parsed.nets.empty()) throw Error(where + ": a pin before any net");
            Node pin{whole(words[2], where), whole(words[3], where), whole(words[1], where)};
            parsed.nets.back().terminals.push_back({pin});
        } else {
            throw Error(where + ": unknown keyword '" + keyword + "'");
        }
    }
    if (!have_grid || !have_via) throw Error(path + ": a case needs 'grid' and 'via'");
    try {
        parsed.grid = Grid(width, height, layers, via);
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
    for (const Blocked& block : blocks) {
        if (!parsed.grid.inside(block.from) || !parsed.grid.inside(block.to) || block.to.x < block.from.x
            || block.to.y < block.from.y) {
            throw Error(block.where + ": a block outside the grid or upside down");
        }
        for (int x = block.from.x; x <= block.to.x; ++x) {
            for (int y = block.from.y; y <= block.to.y; ++y) parsed.grid.block({x, y, block.from.layer});
        }
    }
    if (parsed.nets.empty()) throw Error(path + ": no net");
    for (const NetCase& net : parsed.nets) {
        if (net.terminals.size() < 2) throw Error(path + ": net " + net.name + " has fewer than two pins");
        for (const auto& terminal : net.terminals) {
            if (!parsed.grid.inside(terminal[0])) throw Error(path + ": a pin of " + net.name + " lies outside the grid");
        }
    }
    return parsed;
}

GridCase read_grid_case(const std::string& path)
{
    return parse_grid_case(read_text(path), path);
}

std::vector<std::string> route_grid_case(GridCase& grid_case)
{
    std::vector<std::string> lines;
    for (const NetCase& net : grid_case.nets) {
        Route route = route_net(grid_case.grid, net.terminals);
        if (!route.routed) {
            lines.push_back(net.name + " unroutable");
            continue;
        }
        lines.push_back(net.name + " wirelength " + std::to_string(route.cost));
        for (const Node& node : route.nodes) grid_case.grid.block(node);
    }
    return lines;
}

}  // namespace elbow
