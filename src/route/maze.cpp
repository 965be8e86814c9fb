#include "route/maze.hpp"

#include <algorithm>
#include <functional>
#include <limits>
#include <queue>
#include <utility>

#include "common/units.hpp"

namespace elbow {

Grid::Grid(int width, int height, int layers, int via_cost)
    : width_(width), height_(height), layers_(layers), via_cost_(via_cost)
{
    if (width < 1 || height < 1 || layers < 1 || via_cost < 1) {
        throw Error("a grid needs a positive size, layer count and via cost");
    }
    if (!within_node_limit(width, height, layers)) {
        throw Error("a grid of " + std::to_string(width) + " x " + std::to_string(height) + " x "
                    + std::to_string(layers) + " is over the limit of " + std::to_string(node_limit) + " nodes");
    }
    blocked_.assign(static_cast<std::size_t>(width) * height * layers, 0);
}

bool Grid::within_node_limit(int width, int height, int layers)
{
    std::int64_t nodes = 1;
    for (int size : {width, height, layers}) {
        nodes *= size;
        if (nodes > node_limit) return false;
    }
    return true;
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

void Grid::set_penalty(const Node& node, int cost)
{
    if (!inside(node)) throw Error("a node with a penalty lies outside the grid");
    if (cost < 0) throw Error("a penalty must not be negative");
    if (penalties_.empty()) penalties_.assign(blocked_.size(), 0);
    penalties_[index(node)] = cost;
}

void Grid::set_via_penalty(int x, int y, int cost)
{
    if (!inside({x, y, 0})) throw Error("a via with a penalty lies outside the grid");
    if (cost < 0) throw Error("a penalty must not be negative");
    if (via_penalties_.empty()) via_penalties_.assign(static_cast<std::size_t>(width_) * height_, 0);
    via_penalties_[static_cast<std::size_t>(y) * width_ + x] = cost;
}

void Grid::unblock(const Node& node)
{
    if (!inside(node)) throw Error("a freed node lies outside the grid");
    blocked_[index(node)] = 0;
}

namespace {

constexpr long unreached = std::numeric_limits<long>::max();

struct Waiting {
    long cost;
    long order;
    int index;
    bool operator>(const Waiting& other) const
    {
        return cost != other.cost ? cost > other.cost : order > other.order;
    }
};

// One wave from the tree. The queue is a heap rather than Dial's buckets, because buckets grow with
// the largest cost and a grid case may give a via a cost of 999999. Nodes of equal cost leave in the
// order they entered, as from a bucket, so that ties break as before and the cell views keep.
long expand(const Grid& grid, const std::vector<char>& in_tree, const std::vector<char>& allowed,
            const std::vector<int>& target_of, std::vector<long>& distance, std::vector<int>& parent, int& reached)
{
    const int count = static_cast<int>(distance.size());
    std::fill(distance.begin(), distance.end(), unreached);
    std::fill(parent.begin(), parent.end(), -1);
    std::priority_queue<Waiting, std::vector<Waiting>, std::greater<Waiting>> queue;
    long order = 0;
    for (int i = 0; i < count; ++i) {
        if (in_tree[i]) {
            distance[i] = 0;
            queue.push({0, order++, i});
        }
    }

    while (!queue.empty()) {
        Waiting waiting = queue.top();
        queue.pop();
        int current = waiting.index;
        long cost = waiting.cost;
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
            long next_cost = cost + (s < 4 ? 1 : grid.via_cost() + grid.via_penalty(index)) + grid.penalty(index);
            if (next_cost >= distance[index]) continue;
            distance[index] = next_cost;
            parent[index] = current;
            queue.push({next_cost, order++, index});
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
        Join made;
        made.terminal = target_of[reached];
        made.cost = cost;
        made.path.push_back(grid.node(reached));
        for (int at = reached;;) {
            int from = parent[at];
            route.edges.push_back({grid.node(from), grid.node(at)});
            made.path.push_back(grid.node(from));
            if (in_tree[from]) break;
            in_tree[from] = 1;
            route.nodes.push_back(grid.node(from));
            at = from;
        }
        std::reverse(made.path.begin(), made.path.end());
        route.joins.push_back(std::move(made));
        join(target_of[reached]);
    }
    route.routed = true;
    return route;
}

}  // namespace elbow
