#include "route/maze.hpp"

#include <algorithm>
#include <limits>

#include "common/units.hpp"

namespace elbow {

Grid::Grid(int width, int height, int layers, int via_cost)
    : width_(width), height_(height), layers_(layers), via_cost_(via_cost)
{
    if (width < 1 || height < 1 || layers < 1 || via_cost < 1) {
        throw Error("a grid needs a positive size, layer count and via cost");
    }
    blocked_.assign(static_cast<std::size_t>(width) * height * layers, 0);
}

bool Grid::inside(const Node& node) const
{
    return node.x >= 0 && node.x < width_ && node.y >= 0 && node.y < height_ && node.layer >= 0
           && node.layer < layers_;
}

Node Grid::node(int index) const
{
    Node found;
    found.x = index % width_;
    found.y = (index / width_) % height_;
    found.layer = index / (width_ * height_);
    return found;
}

void Grid::block(const Node& node)
{
    if (!inside(node)) throw Error("a blocked node lies outside the grid");
    blocked_[index(node)] = 1;
}

void Grid::block_edge(const Node& a, const Node& b)
{
    if (!inside(a) || !inside(b)) throw Error("a blocked edge lies outside the grid");
    int first = index(a), second = index(b);
    blocked_edges_.insert({std::min(first, second), std::max(first, second)});
}

void Grid::unblock(const Node& node)
{
    if (!inside(node)) throw Error("a freed node lies outside the grid");
    blocked_[index(node)] = 0;
}

namespace {

constexpr long unreached = std::numeric_limits<long>::max();

// one wave from the tree: Dial's buckets, because every cost is a small whole number
long expand(const Grid& grid, const std::vector<char>& in_tree, const std::vector<char>& allowed,
            const std::vector<int>& target_of, std::vector<long>& distance, std::vector<int>& parent, int& reached)
{
    const int count = static_cast<int>(distance.size());
    std::fill(distance.begin(), distance.end(), unreached);
    std::fill(parent.begin(), parent.end(), -1);
    std::vector<std::vector<int>> buckets(1);
    for (int i = 0; i < count; ++i) {
        if (in_tree[i]) {
            distance[i] = 0;
            buckets[0].push_back(i);
        }
    }

    for (long cost = 0; cost < static_cast<long>(buckets.size()); ++cost) {
        // the bucket grows while it is read, so it is indexed, not iterated
        for (std::size_t k = 0; k < buckets[cost].size(); ++k) {
            int current = buckets[cost][k];
            if (distance[current] != cost) continue;
            if (target_of[current] >= 0 && !in_tree[current]) {
                reached = current;
                return cost;
            }
            Node here = grid.node(current);
            Node steps[6] = {{here.x + 1, here.y, here.layer}, {here.x - 1, here.y, here.layer},
                             {here.x, here.y + 1, here.layer}, {here.x, here.y - 1, here.layer},
                             {here.x, here.y, here.layer + 1}, {here.x, here.y, here.layer - 1}};
            for (int s = 0; s < 6; ++s) {
                const Node& next = steps[s];
                if (!grid.inside(next)) continue;
                int index = grid.index(next);
                if (!allowed[index] || grid.edge_blocked(current, index)) continue;
                long next_cost = cost + (s < 4 ? 1 : grid.via_cost());
                if (next_cost >= distance[index]) continue;
                distance[index] = next_cost;
                parent[index] = current;
                if (next_cost >= static_cast<long>(buckets.size())) buckets.resize(next_cost + 1);
                buckets[next_cost].push_back(index);
            }
        }
    }
    return unreached;
}

}  // namespace

Route route_net(const Grid& grid, const std::vector<std::vector<Node>>& terminals)
{
    Route route;
    if (terminals.empty()) throw Error("a net with no terminal");
    const int count = grid.width() * grid.height() * grid.layers();

    std::vector<char> allowed(count), in_tree(count, 0);
    for (int i = 0; i < count; ++i) allowed[i] = !grid.blocked(grid.node(i));
    std::vector<int> target_of(count, -1);
    for (std::size_t t = 0; t < terminals.size(); ++t) {
        if (terminals[t].empty()) throw Error("a terminal with no node");
        for (const Node& node : terminals[t]) {
            if (!grid.inside(node)) throw Error("a terminal lies outside the grid");
            int index = grid.index(node);
            if (target_of[index] >= 0 && target_of[index] != static_cast<int>(t)) {
                throw Error("two terminals share a node");
            }
            target_of[index] = static_cast<int>(t);
            allowed[index] = 1;
        }
    }

    std::vector<char> joined(terminals.size(), 0);
    auto join = [&](int terminal) {
        joined[terminal] = 1;
        for (const Node& node : terminals[terminal]) {
            int index = grid.index(node);
            if (!in_tree[index]) {
                in_tree[index] = 1;
                route.nodes.push_back(node);
            }
        }
    };
    join(0);

    std::vector<long> distance(count);
    std::vector<int> parent(count);
    for (std::size_t remaining = terminals.size() - 1; remaining > 0; --remaining) {
        // terminals already joined count as tree, so the wave stops only at a new one
        std::vector<int> targets(count, -1);
        for (int i = 0; i < count; ++i) {
            if (target_of[i] >= 0 && !joined[target_of[i]]) targets[i] = target_of[i];
        }
        int reached = -1;
        long cost = expand(grid, in_tree, allowed, targets, distance, parent, reached);
        if (cost == unreached) {
            route.routed = false;
            for (std::size_t t = 0; t < terminals.size(); ++t) {
                if (!joined[t]) {
                    route.unreached = static_cast<int>(t);
                    break;
                }
            }
            return route;
        }
        route.cost += cost;

        // back from the reached terminal to the tree; a path that crossed another terminal would
        // have reached it first, because every step costs something
        for (int at = reached;;) {
            int from = parent[at];
            route.edges.push_back({grid.node(from), grid.node(at)});
            if (in_tree[from]) break;
            in_tree[from] = 1;
            route.nodes.push_back(grid.node(from));
            at = from;
        }
        join(target_of[reached]);
    }
    route.routed = true;
    return route;
}

}  // namespace elbow
