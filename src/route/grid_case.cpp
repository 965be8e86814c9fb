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
    struct Named {
        Node pin;
        int number;
        std::string where;
    };
    std::vector<Blocked> blocks;
    std::vector<std::string> net_lines;
    std::vector<std::vector<Named>> pin_lines;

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
            if (width < 1 || height < 1 || layers < 1) {
                throw Error(where + ": a grid needs a positive width, height and layer count");
            }
            if (!Grid::within_node_limit(width, height, layers)) {
                throw Error(where + ": a grid of " + words[1] + " x " + words[2] + " x " + words[3]
                            + " is over the limit of " + std::to_string(Grid::node_limit) + " nodes");
            }
            have_grid = true;
        } else if (keyword == "via") {
            if (words.size() != 2 || have_via) throw Error(where + ": expected one 'via COST'");
            via = whole(words[1], where);
            if (via < 1) throw Error(where + ": a via needs a positive cost");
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
            net_lines.push_back(where);
            pin_lines.emplace_back();
        } else if (keyword == "pin") {
            if (words.size() != 4) throw Error(where + ": expected 'pin LAYER X Y'");
            if (parsed.nets.empty()) throw Error(where + ": a pin before any net");
            Node pin{whole(words[2], where), whole(words[3], where), whole(words[1], where)};
            for (const Named& earlier : pin_lines.back()) {
                if (earlier.pin == pin) {
                    throw Error(where + ": net " + parsed.nets.back().name + " names pin " + words[1] + " " + words[2]
                                + " " + words[3] + " again, first on line " + std::to_string(earlier.number));
                }
            }
            parsed.nets.back().terminals.push_back({pin});
            pin_lines.back().push_back({pin, number, where});
        } else {
            throw Error(where + ": unknown keyword '" + keyword + "'");
        }
    }
    if (!have_grid) throw Error(path + ": no 'grid' line");
    if (!have_via) throw Error(path + ": no 'via' line");
    if (parsed.nets.empty()) throw Error(path + ": no net");

    // blocks and pins may come before the grid line, so they are checked here
    parsed.grid = Grid(width, height, layers, via);
    for (const Blocked& block : blocks) {
        if (!parsed.grid.inside(block.from) || !parsed.grid.inside(block.to) || block.to.x < block.from.x
            || block.to.y < block.from.y) {
            throw Error(block.where + ": a block outside the grid or upside down");
        }
        for (int x = block.from.x; x <= block.to.x; ++x) {
            for (int y = block.from.y; y <= block.to.y; ++y) parsed.grid.block({x, y, block.from.layer});
        }
    }
    for (std::size_t n = 0; n < parsed.nets.size(); ++n) {
        const NetCase& net = parsed.nets[n];
        if (net.terminals.size() < 2) throw Error(net_lines[n] + ": net " + net.name + " has fewer than two pins");
        for (const Named& named : pin_lines[n]) {
            if (!parsed.grid.inside(named.pin)) {
                throw Error(named.where + ": a pin of " + net.name + " lies outside the grid");
            }
        }
    }
    return parsed;
}

GridCase read_grid_case(const std::string& path)
{
    return parse_grid_case(read_text(path), path);
}

std::vector<std::string> route_grid_case(GridCase& grid_case, bool joins)
{
    // every pin is blocked for the nets it does not belong to; route_net frees a net's own pins
    for (const NetCase& net : grid_case.nets) {
        for (const auto& terminal : net.terminals) {
            for (const Node& node : terminal) grid_case.grid.block(node);
        }
    }

    std::vector<std::string> lines;
    for (const NetCase& net : grid_case.nets) {
        Route route = route_net(grid_case.grid, net.terminals);
        if (!route.routed) {
            lines.push_back(net.name + " unroutable");
            continue;
        }
        lines.push_back(net.name + " wirelength " + std::to_string(route.cost));
        for (const Node& node : route.nodes) grid_case.grid.block(node);
        if (!joins) continue;

        for (const Join& join : route.joins) {
            std::string text = net.name + " join " + std::to_string(join.terminal + 1) + " " + std::to_string(join.cost);
            for (const Node& node : join.path) {
                text += " " + std::to_string(node.layer) + "," + std::to_string(node.x) + "," + std::to_string(node.y);
            }
            lines.push_back(text);
        }
    }
    return lines;
}

}  // namespace elbow
