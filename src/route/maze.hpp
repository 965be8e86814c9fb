#pragma once

#include <cstdint>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace elbow {

struct Node {
    int x = 0;
    int y = 0;
    int layer = 0;
    bool operator==(const Node& other) const { return x == other.x && y == other.y && layer == other.layer; }
};

// A grid of track crossings on several layers. A step along a track costs one, a via between
// neighbouring layers at the same crossing costs via_cost.
class Grid {
public:
    // far above any cell grid, and low enough that a wave takes some tens of megabytes
    static constexpr std::int64_t node_limit = 1000000;

    // sizes must be positive; the count is taken in 64 bits, so no product of ints overflows
    static bool within_node_limit(int width, int height, int layers);

    Grid(int width, int height, int layers, int via_cost);

    int width() const { return width_; }
    int height() const { return height_; }
    int layers() const { return layers_; }
    int via_cost() const { return via_cost_; }
    bool inside(const Node& node) const;
    int index(const Node& node) const { return (node.layer * height_ + node.y) * width_ + node.x; }
    Node node(int index) const;

    void block(const Node& node);
    void unblock(const Node& node);
    bool blocked(const Node& node) const { return blocked_[index(node)]; }

    // a cost added to every step onto the node, and to every via at its crossing, zero unless set
    void set_penalty(const Node& node, int cost);
    int penalty(int index) const { return penalties_.empty() ? 0 : penalties_[index]; }
    void set_via_penalty(int x, int y, int cost);
    int via_penalty(int index) const
    {
        return via_penalties_.empty() ? 0 : via_penalties_[index % (width_ * height_)];
    }

    // an edge between neighbouring nodes, a via where the layers differ
    void block_edge(const Node& a, const Node& b);
    bool edge_blocked(int a, int b) const
    {
        return !blocked_edges_.empty() && blocked_edges_.count({std::min(a, b), std::max(a, b)}) > 0;
    }

private:
    int width_, height_, layers_, via_cost_;
    std::vector<char> blocked_;
    std::vector<int> penalties_;
    std::vector<int> via_penalties_;
    std::set<std::pair<int, int>> blocked_edges_;
};

struct Join {
    int terminal = -1;
    long cost = 0;
    std::vector<Node> path;  // from a node of the tree to the terminal reached
};

struct Route {
    bool routed = false;
    long cost = 0;                // steps plus vias times their cost
    std::vector<Node> nodes;      // every node of the tree, terminals included
    std::vector<std::pair<Node, Node>> edges;  // neighbouring nodes the wires join
    std::vector<Join> joins;      // in the order they were made
    int unreached = -1;           // the first terminal no path reached
};

// Grows a tree from the first terminal, one terminal at a time, nearest first. A terminal is a set
// of nodes already joined on the net's own metal; its nodes may be blocked for other nets but are
// free for this one. Nodes of the tree are not blocked on the grid by this call.
Route route_net(const Grid& grid, const std::vector<std::vector<Node>>& terminals);

}  // namespace elbow
