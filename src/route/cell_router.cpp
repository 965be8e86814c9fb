#include "route/cell_router.hpp"

#include <algorithm>
#include <cstdlib>
#include <set>

#include "compact/rules.hpp"
#include "route/maze.hpp"

namespace elbow {

namespace {

constexpr int li1 = 0;
constexpr int met1 = 1;
constexpr int via_cost = 4;
constexpr Coord met1_half = 7;   // met1 wire 0.14 um
constexpr Coord pad_half = 29;   // met1 pad of 0.29 um over an mcon (m1.4, m1.5, m1.6)
constexpr Coord met1_space = 28; // m1.2

const std::set<std::string> li1_layers = {"locali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont",
                                          "viali"};

class CellRouter {
public:
    CellRouter(const Placement& placement, const Template& cell_template, Layout& layout)
        : template_(cell_template), layout_(layout)
    {
        std::set<Coord> xs;
        for (const PlacedRow* row : {&placement.n_row, &placement.p_row}) {
            for (const Column& column : row->columns) {
                if (!column.gate && !column.bare) xs.insert(column.x);
            }
        }
        columns_.assign(xs.begin(), xs.end());
        for (std::size_t i = 1; i < columns_.size(); ++i) {
            if (columns_[i] - columns_[i - 1] < rules::li_width + rules::li_space) {
                throw Error(layout_.name + ": contact columns " + format_um(columns_[i - 1]) + " and "
                            + format_um(columns_[i]) + " um are too close for two li1 wires");
            }
        }
    }

    void route(const OpenNet& net);

private:
    Coord x(int column) const { return columns_[column]; }
    Coord y(int track) const { return template_.track_y(track); }

    Rect node_box(const Node& node) const
    {
        Coord half = node.layer == li1 ? rules::li_width / 2 : met1_half;
        return {x(node.x) - half, y(node.y) - half, x(node.x) + half, y(node.y) + half};
    }
    Rect edge_box(const Node& a, const Node& b) const
    {
        Rect first = node_box(a), second = node_box(b);
        return {std::min(first.x1, second.x1), std::min(first.y1, second.y1), std::max(first.x2, second.x2),
                std::max(first.y2, second.y2)};
    }
    Rect pad_box(const Node& node) const
    {
        return {x(node.x) - pad_half, y(node.y) - pad_half, x(node.x) + pad_half, y(node.y) + pad_half};
    }
    Rect mcon_box(const Node& node) const
    {
        Coord half = rules::mcon_size / 2;
        return {x(node.x) - half, y(node.y) - half, x(node.x) + half, y(node.y) + half};
    }

    bool clear(const Rect& box, int layer, const std::string& net) const;
    bool via_clear(const Node& node, const std::string& net) const;
    Grid grid_for(const std::string& net) const;
    std::vector<std::vector<Node>> terminals(const std::string& net, const Grid& grid) const;
    void draw(const std::string& net, const Route& route);
    void label(const OpenNet& net);

    const Template& template_;
    Layout& layout_;
    std::vector<Coord> columns_;
};

bool CellRouter::clear(const Rect& box, int layer, const std::string& net) const
{
    for (const Shape& shape : layout_.shapes) {
        if (shape.net.empty() || shape.net == net) continue;
        bool on_layer = layer == li1 ? li1_layers.count(shape.layer) > 0 : shape.layer == "metal1";
        if (!on_layer) continue;
        Coord space = layer == li1 ? rules::li_space : met1_space;
        if (separation(box, shape.box) < space) return false;
    }
    return true;
}

// an mcon sits only on even tracks, so that two vias are never closer than 0.68 um in y
bool CellRouter::via_clear(const Node& node, const std::string& net) const
{
    if (node.y % 2 != 0) return false;
    if (!clear(pad_box(node), met1, net)) return false;
    for (const Shape& shape : layout_.shapes) {
        if (shape.layer == "viali" && separation(mcon_box(node), shape.box) < rules::mcon_space) return false;
    }
    return true;
}

Grid CellRouter::grid_for(const std::string& net) const
{
    Grid grid(static_cast<int>(columns_.size()), template_.tracks, 2, via_cost);
    for (int layer : {li1, met1}) {
        for (int c = 0; c < grid.width(); ++c) {
            for (int t = 0; t < grid.height(); ++t) {
                Node node{c, t, layer};
                if (!clear(node_box(node), layer, net)) {
                    grid.block(node);
                    continue;
                }
                for (Node next : {Node{c + 1, t, layer}, Node{c, t + 1, layer}}) {
                    if (grid.inside(next) && !clear(edge_box(node, next), layer, net)) grid.block_edge(node, next);
                }
            }
        }
    }
    for (int c = 0; c < grid.width(); ++c) {
        for (int t = 0; t < grid.height(); ++t) {
            if (!via_clear({c, t, li1}, net)) grid.block_edge({c, t, li1}, {c, t, met1});
        }
    }
    return grid;
}

// each li1 shape of the net already drawn is a terminal, and overlapping shapes make one
std::vector<std::vector<Node>> CellRouter::terminals(const std::string& net, const Grid& grid) const
{
    std::vector<Rect> pieces;
    for (const Shape& shape : layout_.shapes) {
        if (shape.net == net && shape.layer == "locali") pieces.push_back(shape.box);
    }
    std::vector<int> group(pieces.size());
    for (std::size_t i = 0; i < pieces.size(); ++i) group[i] = static_cast<int>(i);
    auto find = [&](int i) {
        while (group[i] != i) i = group[i] = group[group[i]];
        return i;
    };
    for (std::size_t i = 0; i < pieces.size(); ++i) {
        for (std::size_t j = i + 1; j < pieces.size(); ++j) {
            if (separation(pieces[i], pieces[j]) == 0) group[find(static_cast<int>(i))] = find(static_cast<int>(j));
        }
    }

    std::vector<std::vector<Node>> found;
    std::vector<int> slot(pieces.size(), -1);
    std::set<int> taken;
    for (std::size_t i = 0; i < pieces.size(); ++i) {
        int root = find(static_cast<int>(i));
        for (int c = 0; c < grid.width(); ++c) {
            for (int t = 0; t < grid.height(); ++t) {
                Node node{c, t, li1};
                Rect box = node_box(node);
                bool inside = box.x1 >= pieces[i].x1 && box.x2 <= pieces[i].x2 && box.y1 < pieces[i].y2
                              && box.y2 > pieces[i].y1;
                if (!inside || taken.count(grid.index(node))) continue;
                if (slot[root] < 0) {
                    slot[root] = static_cast<int>(found.size());
                    found.emplace_back();
                }
                found[slot[root]].push_back(node);
                taken.insert(grid.index(node));
            }
        }
    }
    return found;
}

void CellRouter::draw(const std::string& net, const Route& route)
{
    for (const auto& [a, b] : route.edges) {
        if (a.layer == b.layer) {
            layout_.add(a.layer == li1 ? "locali" : "metal1", edge_box(a, b), net);
            continue;
        }
        const Node& lower = a.layer == li1 ? a : b;
        layout_.add("locali", node_box(lower), net);
        layout_.add("viali", mcon_box(lower), net);
        layout_.add("metal1", pad_box(lower), net);
    }
}

// the pin is a label box on an x track of the port's track, inside the net's li1 or on a stub
void CellRouter::label(const OpenNet& net)
{
    const Port& port = *net.port;
    Coord row = template_.channel_y(port.track);
    Coord half = rules::li_width / 2;
    std::vector<Rect> covering;
    for (const Shape& shape : layout_.shapes) {
        if (shape.net == net.name && shape.layer == "locali" && shape.box.y1 <= row - half && shape.box.y2 >= row + half) {
            covering.push_back(shape.box);
        }
    }
    if (covering.empty()) throw Error(layout_.name + ": net " + net.name + " does not reach the track of its pin");

    Coord middle = 0;
    for (const Rect& box : covering) middle += (box.x1 + box.x2) / 2;
    middle /= static_cast<Coord>(covering.size());
    std::vector<int> tracks;
    for (int k = 0; template_.track_x(k) + half <= layout_.width; ++k) tracks.push_back(k);
    std::sort(tracks.begin(), tracks.end(), [&](int a, int b) {
        return std::abs(template_.track_x(a) - middle) < std::abs(template_.track_x(b) - middle);
    });

    for (int k : tracks) {
        Coord track = template_.track_x(k);
        Rect box{track - half, row - half, track + half, row + half};
        for (const Rect& piece : covering) {
            Rect stub{std::min(piece.x1, box.x1), box.y1, std::max(piece.x2, box.x2), box.y2};
            if (stub.x2 - stub.x1 > piece.x2 - piece.x1 + rules::li_width + rules::li_space) continue;
            if (!clear(stub, li1, net.name)) continue;
            if (stub.x1 < piece.x1 || stub.x2 > piece.x2) layout_.add("locali", stub, net.name);
            layout_.labels.push_back(pin_label(port, box));
            return;
        }
    }
    throw Error(layout_.name + ": no room for the pin of " + net.name);
}

void CellRouter::route(const OpenNet& net)
{
    Grid grid = grid_for(net.name);
    std::vector<std::vector<Node>> found = terminals(net.name, grid);
    if (found.empty()) throw Error(layout_.name + ": open net " + net.name + " has no metal to start from");
    for (const auto& terminal : found) {
        for (const Node& node : terminal) grid.unblock(node);
    }

    std::vector<Node> tree = found[0];
    if (found.size() > 1) {
        Route route = route_net(grid, found);
        if (!route.routed) throw Error(layout_.name + ": net " + net.name + " is unroutable");
        draw(net.name, route);
        tree = route.nodes;
    }

    // the pin track, where the net does not cross it yet, is reached last at its nearest free node,
    // because a row of free nodes is no metal that joins them
    if (net.port) {
        int track = template_.gate_track + net.port->track;
        if (!template_.has_channel_track(net.port->track)) {
            throw Error(layout_.name + ": the pin track of " + net.name + " lies outside the template");
        }
        bool covered = std::any_of(tree.begin(), tree.end(), [&](const Node& node) { return node.y == track; });
        if (!covered) {
            std::vector<Node> row;
            for (int c = 0; c < grid.width(); ++c) {
                Node node{c, track, li1};
                bool in_tree = std::any_of(tree.begin(), tree.end(), [&](const Node& other) { return other == node; });
                if (!grid.blocked(node) && !in_tree) row.push_back(node);
            }
            if (row.empty()) throw Error(layout_.name + ": the pin track of " + net.name + " is full");
            Route reach = route_net(grid, {tree, row});
            if (!reach.routed) throw Error(layout_.name + ": the pin of " + net.name + " is unroutable");
            draw(net.name, reach);
        }
        label(net);
    }
}

}  // namespace

Label pin_label(const Port& port, const Rect& box)
{
    Label label;
    label.layer = "locali";
    label.box = box;
    label.text = port.name;
    label.use = "signal";
    label.direction = port.direction == Direction::input    ? "input"
                      : port.direction == Direction::output ? "output"
                                                            : "inout";
    return label;
}

void route_open_nets(const std::vector<OpenNet>& nets, const Placement& placement, const Template& cell_template,
                     Layout& layout)
{
    if (nets.empty()) return;
    CellRouter router(placement, cell_template, layout);
    for (const OpenNet& net : nets) router.route(net);
}

}  // namespace elbow
