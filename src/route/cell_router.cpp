#include "route/cell_router.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <set>

#include <boost/polygon/polygon.hpp>

#include "compact/rules.hpp"
#include "route/maze.hpp"

namespace elbow {

namespace {

using namespace rules;

constexpr int li1 = 0;
constexpr int met1 = 1;
constexpr int via_cost = 4;

// rounds of negotiation before a cell fails, and the rise of the price a round
constexpr int negotiation_rounds = 60;
constexpr int round_pressure = 4;
constexpr int history_step = 8;

// passes that join pieces of one net, before a cell fails
constexpr int tidy_passes = 8;

constexpr Coord met1_half = met1_width / 2;

// m1.4 all round a 0.17 um mcon and m1.5 on its left and right, so that a pad leaves the met1
// tracks above and below it free
constexpr Coord pad_half_x = licon_size / 2 + met1_mcon_enclosure_end;
constexpr Coord pad_half_y = licon_size / 2 + met1_mcon_enclosure;

const std::set<std::string> li1_layers = {"locali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont",
                                          "viali"};

bool on_layer(const Shape& shape, int layer)
{
    return layer == li1 ? li1_layers.count(shape.layer) > 0 : shape.layer == "metal1";
}

// A net's state in the negotiation: its grid, blocked only by the shapes drawn before routing, its
// terminals, and the route it holds now.
struct NetRoute {
    OpenNet net;
    Grid grid{1, 1, 2, via_cost};
    std::vector<std::vector<Node>> terminals;
    Route route;
    std::vector<Route> pin_reach;
};

class CellRouter {
public:
    CellRouter(const Placement& placement, const Template& cell_template, Layout& layout)
        : template_(cell_template), layout_(layout)
    {
        for (int position = 0; position <= placement.last_position; position += grid_step) {
            columns_.push_back(position_x(position));
        }
    }

    // true where every net was joined; false, with the last failure, where the negotiation ran out
    bool route_all(const std::vector<OpenNet>& nets, std::string& failure);

    // the grid column where most nodes stayed shared, after a negotiation that ran out
    int crowded() const { return crowded_; }

private:
    Coord x(int column) const { return columns_[column]; }
    Coord y(int track) const { return template_.track_y(track); }
    int width() const { return static_cast<int>(columns_.size()); }
    int height() const { return template_.tracks; }

    Rect node_box(const Node& node) const
    {
        Coord half = node.layer == li1 ? li_width / 2 : met1_half;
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
        return {x(node.x) - pad_half_x, y(node.y) - pad_half_y, x(node.x) + pad_half_x, y(node.y) + pad_half_y};
    }
    Rect mcon_box(const Node& node) const
    {
        Coord half = mcon_size / 2;
        return {x(node.x) - half, y(node.y) - half, x(node.x) + half, y(node.y) + half};
    }

    bool clear(const Rect& box, int layer, const std::string& net) const;
    bool via_clear(const Node& node, const std::string& net) const;
    Grid grid_for(const std::string& net) const;
    std::vector<std::vector<Node>> terminals(const std::string& net, const Grid& grid) const;
    bool route_one(NetRoute& state, const std::vector<int>& node_use, const std::vector<int>& via_use,
                   const std::vector<int>& history, const std::vector<int>& via_history, int pressure,
                   std::string& failure) const;
    void draw(const std::string& net, const Route& route);
    void label(const OpenNet& net);

    const Template& template_;
    Layout& layout_;
    std::vector<Coord> columns_;
    int crowded_ = -1;
};

bool CellRouter::clear(const Rect& box, int layer, const std::string& net) const
{
    for (const Shape& shape : layout_.shapes) {
        if (shape.net.empty() || shape.net == net || !on_layer(shape, layer)) continue;
        Coord space = layer == li1 ? li_space : met1_space;
        if (separation(box, shape.box) < space) return false;
    }
    return true;
}

// ct.2 holds between every two vias, of any net
bool CellRouter::via_clear(const Node& node, const std::string& net) const
{
    if (!clear(pad_box(node), met1, net)) return false;
    for (const Shape& shape : layout_.shapes) {
        if (shape.layer == "viali" && separation(mcon_box(node), shape.box) < mcon_space) return false;
    }
    return true;
}

// blocked by the shapes drawn before routing; what the nets route is negotiated on top of it
Grid CellRouter::grid_for(const std::string& net) const
{
    Grid grid(width(), height(), 2, via_cost);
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
    for (std::size_t i = 0; i < pieces.size(); ++i) {
        if (slot[find(static_cast<int>(i))] < 0) {
            throw Error(layout_.name + ": li1 of " + net + " at x " + format_um(pieces[i].x1) + " um, y "
                        + format_um(pieces[i].y1) + " um reaches no node of the router's grid");
        }
    }
    return found;
}

// one net at the present price of nodes that other nets hold and the history of the contest for them
bool CellRouter::route_one(NetRoute& state, const std::vector<int>& node_use, const std::vector<int>& via_use,
                           const std::vector<int>& history, const std::vector<int>& via_history, int pressure,
                           std::string& failure) const
{
    Grid& grid = state.grid;
    const int plane = grid.width() * grid.height();
    for (int index = 0; index < plane * 2; ++index) {
        Node node = grid.node(index);
        grid.set_penalty(node, history[index] + pressure * node_use[index]);
    }
    for (int c = 0; c < grid.width(); ++c) {
        for (int t = 0; t < grid.height(); ++t) {
            int site = t * grid.width() + c;
            int neighbours = (t > 0 ? via_use[site - grid.width()] : 0) + (t + 1 < grid.height() ? via_use[site + grid.width()] : 0);
            grid.set_via_penalty(c, t, via_history[site] + pressure * (via_use[site] + neighbours));
        }
    }

    state.pin_reach.clear();
    std::vector<Node> tree = state.terminals[0];
    state.route = Route{};
    state.route.routed = true;
    if (state.terminals.size() > 1) {
        state.route = route_net(grid, state.terminals);
        if (!state.route.routed) {
            failure = "net " + state.net.name + " is unroutable";
            return false;
        }
        tree = state.route.nodes;
    }

    // the pin track, where the net does not cross it yet, is reached last at its nearest free node,
    // because a row of free nodes is no metal that joins them
    if (state.net.port) {
        int track = template_.gate_track + state.net.port->track;
        if (!template_.has_channel_track(state.net.port->track)) {
            throw Error(layout_.name + ": the pin track of " + state.net.name + " lies outside the template");
        }
        bool covered = std::any_of(tree.begin(), tree.end(), [&](const Node& node) {
            return node.y == track && node.layer == li1;
        });
        if (!covered) {
            std::vector<Node> row;
            for (int c = 0; c < grid.width(); ++c) {
                Node node{c, track, li1};
                bool in_tree = std::any_of(tree.begin(), tree.end(), [&](const Node& other) { return other == node; });
                if (!grid.blocked(node) && !in_tree) row.push_back(node);
            }
            if (row.empty()) {
                failure = "the pin track of " + state.net.name + " is full";
                return false;
            }
            Route reach = route_net(grid, {tree, row});
            if (!reach.routed) {
                failure = "the pin of " + state.net.name + " is unroutable";
                return false;
            }

            // the row of free nodes was a target, not metal: only the path is the net's
            reach.nodes.clear();
            for (const auto& [a, b] : reach.edges) {
                for (const Node& node : {a, b}) {
                    if (std::find(reach.nodes.begin(), reach.nodes.end(), node) == reach.nodes.end()) {
                        reach.nodes.push_back(node);
                    }
                }
            }
            state.pin_reach.push_back(reach);
        }
    }
    return true;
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
    Coord half = li_width / 2;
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
            if (stub.x2 - stub.x1 > piece.x2 - piece.x1 + li_width + li_space) continue;
            if (!clear(stub, li1, net.name)) continue;
            if (stub.x1 < piece.x1 || stub.x2 > piece.x2) layout_.add("locali", stub, net.name);
            layout_.labels.push_back(pin_label(port, box));
            return;
        }
    }
    throw Error(layout_.name + ": no room for the pin of " + net.name);
}

// Negotiated congestion: every net is routed again in each round at a rising price for the nodes
// and via sites that other nets hold, and a node that two nets shared in a round costs more in every
// round after; the rounds end when no node, and no pair of vias one track apart, is shared.
bool CellRouter::route_all(const std::vector<OpenNet>& nets, std::string& failure)
{
    std::vector<NetRoute> states;
    for (const OpenNet& net : nets) {
        NetRoute state;
        state.net = net;
        state.grid = grid_for(net.name);
        state.terminals = terminals(net.name, state.grid);
        if (state.terminals.empty()) throw Error(layout_.name + ": open net " + net.name + " has no metal to start from");
        for (const auto& terminal : state.terminals) {
            for (const Node& node : terminal) state.grid.unblock(node);
        }
        states.push_back(std::move(state));
    }

    const int nodes = width() * height() * 2, sites = width() * height();
    std::vector<int> history(nodes, 0), via_history(sites, 0);
    std::vector<std::vector<int>> held_nodes(states.size()), held_vias(states.size());
    std::vector<int> node_use(nodes, 0), via_use(sites, 0);
    auto routes_of = [](const NetRoute& state) {
        std::vector<const Route*> all{&state.route};
        for (const Route& reach : state.pin_reach) all.push_back(&reach);
        return all;
    };

    for (int round = 0; round < negotiation_rounds; ++round) {
        int pressure = 1 + round * round_pressure;
        for (std::size_t n = 0; n < states.size(); ++n) {
            for (int index : held_nodes[n]) --node_use[index];
            for (int site : held_vias[n]) --via_use[site];
            held_nodes[n].clear();
            held_vias[n].clear();
            if (!route_one(states[n], node_use, via_use, history, via_history, pressure, failure)) return false;
            std::set<int> own_nodes, own_vias;
            for (const Route* route : routes_of(states[n])) {
                for (const Node& node : route->nodes) own_nodes.insert(states[n].grid.index(node));
                for (const auto& [a, b] : route->edges) {
                    own_nodes.insert(states[n].grid.index(a));
                    own_nodes.insert(states[n].grid.index(b));
                    if (a.layer != b.layer) own_vias.insert(a.y * width() + a.x);
                }
            }
            for (int index : own_nodes) {
                ++node_use[index];
                held_nodes[n].push_back(index);
            }
            for (int site : own_vias) {
                ++via_use[site];
                held_vias[n].push_back(site);
            }
        }

        // what is still shared, and vias of any nets on neighbouring tracks of one column (ct.2)
        int shared = 0;
        for (int index = 0; index < nodes; ++index) {
            if (node_use[index] > 1) {
                ++shared;
                history[index] += history_step;
            }
        }
        for (int site = 0; site < sites; ++site) {
            int above = site + width();
            bool crowded = via_use[site] > 1 || (above < sites && via_use[site] > 0 && via_use[above] > 0);
            if (crowded) {
                ++shared;
                via_history[site] += history_step;
                if (above < sites) via_history[above] += history_step;
            }
        }
        if (shared == 0) {
            for (const NetRoute& state : states) {
                for (const Route* route : routes_of(state)) draw(state.net.name, *route);
            }
            for (const NetRoute& state : states) {
                if (state.net.port) label(state.net);
            }
            return true;
        }
    }
    std::map<int, int> columns;
    for (int index = 0; index < nodes; ++index) {
        if (node_use[index] > 1) ++columns[index % width()];
    }
    for (int site = 0; site < sites; ++site) {
        if (via_use[site] > 1) ++columns[site % width()];
    }
    crowded_ = columns.empty() ? 0 : std::max_element(columns.begin(), columns.end(), [](const auto& a, const auto& b) {
        return a.second < b.second;
    })->first;
    failure = "nodes are still shared by two nets after " + std::to_string(negotiation_rounds) + " rounds of negotiation";
    return false;
}

// the span in x of a net's li1, to route short nets before long ones
Coord reach_of(const Layout& layout, const std::string& net)
{
    Coord low = std::numeric_limits<Coord>::max(), high = std::numeric_limits<Coord>::min();
    for (const Shape& shape : layout.shapes) {
        if (shape.net != net || shape.layer != "locali") continue;
        low = std::min(low, shape.box.x1);
        high = std::max(high, shape.box.x2);
    }
    return high < low ? 0 : high - low;
}

// Metal of one net that comes closer to itself than the spacing rule without touching is joined,
// because the kit's rules do not look at nets: two pieces that face each other across a gap get the
// gap filled where they face, and two that come close across a corner get a filler as wide as the
// width rule from the one to the other first. A filler that would come closer than the spacing rule
// to another net fails the cell. A piece below the area rule grows along x, or else along y, where
// another net leaves room.
void tidy_metal(Layout& layout)
{
    namespace gtl = boost::polygon;
    using namespace gtl::operators;
    using Region = gtl::polygon_90_set_data<Coord>;
    using Box = gtl::rectangle_data<Coord>;

    struct Rule {
        const char* layer;
        Coord width, space, area;
    };
    for (const Rule& rule : {Rule{"locali", li_width, li_space, li_area}, Rule{"metal1", met1_width, met1_space, met1_area}}) {
        auto room = [&](const Rect& box, const std::string& net) {
            return std::none_of(layout.shapes.begin(), layout.shapes.end(), [&](const Shape& shape) {
                bool on = rule.layer == std::string("locali") ? li1_layers.count(shape.layer) > 0
                                                             : shape.layer == rule.layer;
                return on && !shape.net.empty() && shape.net != net && separation(box, shape.box) < rule.space;
            });
        };
        auto fill = [&](const Rect& box, const std::string& net) {
            for (const Shape& shape : layout.shapes) {
                bool on = rule.layer == std::string("locali") ? li1_layers.count(shape.layer) > 0
                                                             : shape.layer == rule.layer;
                if (on && !shape.net.empty() && shape.net != net && separation(box, shape.box) < rule.space) {
                    throw Error(layout.name + ": " + net + " on " + rule.layer + " comes close to itself at x "
                                + format_um(box.x1) + " to " + format_um(box.x2) + " um, y " + format_um(box.y1) + " to "
                                + format_um(box.y2) + " um, where " + shape.net + " at x " + format_um(shape.box.x1)
                                + " um, y " + format_um(shape.box.y1) + " um leaves no room to join it");
                }
            }
            layout.add(rule.layer, box, net);
        };

        std::map<std::string, std::vector<Rect>> nets;
        for (const Shape& shape : layout.shapes) {
            if (shape.layer == rule.layer && !shape.net.empty()) nets[shape.net].push_back(shape.box);
        }
        for (auto& [net, boxes] : nets) {
            // the corners once, then the edges until a pass adds nothing, since a filler can leave a
            // gap of its own against another piece
            for (int pass = 0; pass < tidy_passes; ++pass) {
                const bool corners = pass == 0;
                std::vector<Rect> added;
                for (std::size_t i = 0; i < boxes.size(); ++i) {
                    for (std::size_t j = i + 1; j < boxes.size(); ++j) {
                        const Rect& a = boxes[i].x1 <= boxes[j].x1 ? boxes[i] : boxes[j];
                        const Rect& b = boxes[i].x1 <= boxes[j].x1 ? boxes[j] : boxes[i];
                        Coord gap = separation(a, b);
                        if (gap == 0 || gap >= rule.space) continue;
                        bool x_overlap = std::max(a.x1, b.x1) < std::min(a.x2, b.x2);
                        bool y_overlap = std::max(a.y1, b.y1) < std::min(a.y2, b.y2);
                        if (corners && !x_overlap && !y_overlap) {
                            // a reaches into b's columns, b into a's, or either into the other's rows
                            const Rect& low = a.y1 <= b.y1 ? a : b;
                            const Rect& high = a.y1 <= b.y1 ? b : a;
                            std::vector<Rect> choices = {
                                {a.x2, a.y1, std::min(b.x2, b.x1 + rule.width), a.y2},
                                {std::max(a.x1, a.x2 - rule.width), b.y1, b.x1, b.y2},
                                {low.x1, low.y2, low.x2, std::min(high.y2, high.y1 + rule.width)},
                                {high.x1, std::max(low.y1, low.y2 - rule.width), high.x2, high.y1},
                            };
                            auto fits = std::find_if(choices.begin(), choices.end(),
                                                     [&](const Rect& box) { return room(box, net); });
                            added.push_back(fits != choices.end() ? *fits : choices.front());
                        } else if (!corners && x_overlap) {
                            added.push_back({std::max(a.x1, b.x1), std::min(a.y2, b.y2), std::min(a.x2, b.x2),
                                             std::max(a.y1, b.y1)});
                        } else if (!corners && y_overlap) {
                            added.push_back({a.x2, std::max(a.y1, b.y1), b.x1, std::min(a.y2, b.y2)});
                        }
                    }
                }
                int grown = 0;
                for (Rect box : added) {
                    if (box.y1 > box.y2) std::swap(box.y1, box.y2);
                    bool inside = std::any_of(boxes.begin(), boxes.end(), [&](const Rect& other) {
                        return other.x1 <= box.x1 && other.y1 <= box.y1 && other.x2 >= box.x2 && other.y2 >= box.y2;
                    });
                    if (inside || box.x1 >= box.x2 || box.y1 >= box.y2) continue;
                    fill(box, net);
                    boxes.push_back(box);
                    ++grown;
                }
                if (!corners && grown == 0) break;
                if (pass + 1 == tidy_passes) {
                    throw Error(layout.name + ": " + net + " on " + rule.layer + " still comes close to itself after "
                                + std::to_string(tidy_passes) + " passes");
                }
            }

            Region drawn;
            for (const Rect& box : boxes) drawn.insert(Box(box.x1, box.y1, box.x2, box.y2));
            std::vector<gtl::polygon_90_data<Coord>> pieces;
            drawn.get_polygons(pieces);
            for (const auto& piece : pieces) {
                if (gtl::area(piece) >= rule.area) continue;
                Box extent;
                gtl::extents(extent, piece);
                Rect box{gtl::xl(extent), gtl::yl(extent), gtl::xh(extent), gtl::yh(extent)};
                Coord wide = (rule.area + box.height() - 1) / box.height() - box.width();
                Coord tall = (rule.area + box.width() - 1) / box.width() - box.height();
                Rect along_x{box.x1 - (wide + 1) / 2, box.y1, box.x2 + (wide + 1) / 2, box.y2};
                Rect along_y{box.x1, box.y1 - (tall + 1) / 2, box.x2, box.y2 + (tall + 1) / 2};
                if (room(along_x, net)) layout.add(rule.layer, along_x, net);
                else if (room(along_y, net)) layout.add(rule.layer, along_y, net);
                else throw Error(layout.name + ": a piece of " + net + " on " + rule.layer + " at x " + format_um(box.x1)
                                 + " um, y " + format_um(box.y1) + " um is below the area rule with no room to grow");
            }
        }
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
    std::vector<OpenNet> order = nets;
    std::stable_sort(order.begin(), order.end(), [&](const OpenNet& a, const OpenNet& b) {
        return reach_of(layout, a.name) < reach_of(layout, b.name);
    });
    CellRouter router(placement, cell_template, layout);
    std::string failure;
    if (!router.route_all(order, failure)) {
        if (router.crowded() >= 0) throw Congestion(layout.name + ": " + failure, router.crowded() * grid_step);
        throw Error(layout.name + ": " + failure);
    }
    tidy_metal(layout);
}

}  // namespace elbow
