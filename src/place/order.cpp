#include "place/order.hpp"

#include <algorithm>
#include <map>
#include <numeric>
#include <set>
#include <tuple>
#include <utility>

#include "common/units.hpp"

namespace elbow {

namespace {

using Pairs = std::vector<std::pair<int, int>>;

Pairs without(const Pairs& edges, const std::set<int>& nets)
{
    Pairs kept;
    for (const auto& edge : edges) {
        if (!nets.count(edge.first) && !nets.count(edge.second)) kept.push_back(edge);
    }
    return kept;
}

// least vertex cover of a graph without loops or parallel edges
int cover_simple(const Pairs& edges)
{
    if (edges.empty()) return 0;
    std::map<int, std::vector<int>> neighbours;
    for (const auto& [a, b] : edges) {
        neighbours[a].push_back(b);
        neighbours[b].push_back(a);
    }

    // taking the only neighbour of a net is never worse than taking the net
    for (const auto& [net, list] : neighbours) {
        if (list.size() == 1) return 1 + cover_simple(without(edges, {list[0]}));
    }

    auto widest = neighbours.begin();
    for (auto it = neighbours.begin(); it != neighbours.end(); ++it) {
        if (it->second.size() > widest->second.size()) widest = it;
    }

    // every net has two neighbours, so what is left is a set of cycles
    if (widest->second.size() == 2) {
        int total = 0;
        std::set<int> seen;
        for (const auto& entry : neighbours) {
            if (!seen.insert(entry.first).second) continue;
            int size = 0;
            std::vector<int> stack{entry.first};
            while (!stack.empty()) {
                int at = stack.back();
                stack.pop_back();
                ++size;
                for (int next : neighbours.at(at)) {
                    if (seen.insert(next).second) stack.push_back(next);
                }
            }
            total += (size + 1) / 2;
        }
        return total;
    }

    std::set<int> around(widest->second.begin(), widest->second.end());
    int taken = 1 + cover_simple(without(edges, {widest->first}));
    int left = static_cast<int>(around.size()) + cover_simple(without(edges, around));
    return std::min(taken, left);
}

int cover(Pairs edges)
{
    std::set<int> forced;
    for (auto& edge : edges) {
        if (edge.first == edge.second) forced.insert(edge.first);
        if (edge.first > edge.second) std::swap(edge.first, edge.second);
    }
    edges = without(edges, forced);
    std::sort(edges.begin(), edges.end());
    edges.erase(std::unique(edges.begin(), edges.end()), edges.end());
    return static_cast<int>(forced.size()) + cover_simple(edges);
}

struct Arc {
    int left = 0;   // source
    int right = 0;  // drain
    int gate = 0;
    int fingers = 1;
    bool odd() const { return fingers % 2 == 1; }
};

// A device of odd finger count is an edge of the diffusion graph between its source and drain. One
// of even count starts and ends on the same net, so it is a loop at whichever of the two it
// starts on. A row is then split into the fewest trails, and every trail after the first costs
// a break.
class RowGraph {
public:
    RowGraph(std::vector<Arc> arcs, int nets) : arcs_(std::move(arcs)), nets_(nets) {}

    const std::vector<Arc>& arcs() const { return arcs_; }

    // the fewest trails that cover the remaining devices, one of them starting at start where it is
    // not negative
    int trails(const std::vector<char>& remaining, int start) const
    {
        std::vector<int> parent(nets_);
        std::iota(parent.begin(), parent.end(), 0);
        auto find = [&](int net) {
            while (parent[net] != net) net = parent[net] = parent[parent[net]];
            return net;
        };

        // components of the odd devices, with their odd-degree nets
        std::vector<char> odd_degree(nets_, 0), on_edge(nets_, 0);
        for (std::size_t i = 0; i < arcs_.size(); ++i) {
            const Arc& arc = arcs_[i];
            if (!remaining[i] || !arc.odd()) continue;
            parent[find(arc.left)] = find(arc.right);
            odd_degree[arc.left] ^= 1;
            odd_degree[arc.right] ^= 1;
            on_edge[arc.left] = on_edge[arc.right] = 1;
        }
        std::vector<int> odd_nets(nets_, 0);
        std::vector<char> component(nets_, 0);
        for (int net = 0; net < nets_; ++net) {
            if (!on_edge[net]) continue;
            component[find(net)] = 1;
            odd_nets[find(net)] += odd_degree[net];
        }
        int total = 0;
        for (int net = 0; net < nets_; ++net) {
            if (component[net]) total += std::max(1, odd_nets[net] / 2);
        }

        // an even device on a net of any odd device rides along; the others need nets of their own
        Pairs loops;
        for (std::size_t i = 0; i < arcs_.size(); ++i) {
            const Arc& arc = arcs_[i];
            if (remaining[i] && !arc.odd() && !on_edge[arc.left] && !on_edge[arc.right]) {
                loops.push_back({arc.left, arc.right});
            }
        }

        // a trail that starts on an even net of a component with odd nets is one more trail
        if (start >= 0) {
            if (on_edge[start]) {
                int root = find(start);
                if (odd_nets[root] > 0 && !odd_degree[start]) ++total;
            } else {
                ++total;
                loops = without(loops, {start});
            }
        }
        return total + cover(loops);
    }

    // the fewest breaks still needed after a device that ends on net end
    int breaks_after(const std::vector<char>& remaining, int end) const
    {
        bool touches = false;
        for (std::size_t i = 0; i < arcs_.size() && !touches; ++i) {
            touches = remaining[i] && (arcs_[i].left == end || arcs_[i].right == end);
        }
        return touches ? trails(remaining, end) - 1 : trails(remaining, -1);
    }

private:
    std::vector<Arc> arcs_;
    int nets_ = 0;
};

struct Side {
    Side(const std::vector<RowDevice>& devices, std::vector<Arc> arcs, int nets, int gates, const RowOrder* order)
        : row(&devices), graph(std::move(arcs), nets), fixed(order), remaining(devices.size(), 1),
          open_fingers(gates, 0)
    {
        for (const Arc& arc : graph.arcs()) open_fingers[arc.gate] += arc.fingers;
        least = devices.empty() ? 0 : graph.trails(remaining, -1) - 1;
    }

    bool done() const { return order.size() == row->size(); }
    int start_of(const Oriented& placed) const
    {
        const Arc& arc = graph.arcs()[placed.device];
        return placed.flipped ? arc.right : arc.left;
    }
    int end_of(const Oriented& placed) const
    {
        const Arc& arc = graph.arcs()[placed.device];
        int start = start_of(placed);
        return arc.odd() ? (start == arc.left ? arc.right : arc.left) : start;
    }

    const std::vector<RowDevice>* row;
    RowGraph graph;
    const RowOrder* fixed;
    std::vector<char> remaining;
    std::vector<int> open_fingers;  // by gate net, fingers not yet placed
    int least = 0;
    int end = -1;
    int breaks = 0;
    std::vector<int> columns;  // gate net of each column, -1 for a contact
    std::vector<Oriented> order;
};

struct Move {
    Oriented placed;
    bool breaks = false;
    int gain = 0;
};

class Search {
public:
    Search(Side& n, Side& p, int possible, long budget) : n_(n), p_(p), possible_(possible), budget_(budget) {}

    void run() { descend(); }

    int best = -1;
    long dead_ends = 0;
    std::vector<Oriented> best_n, best_p;

private:
    bool finished() const { return best >= 0 && (nodes_ >= budget_ || best == possible_); }

    // gates of the device that meet the same gate net at their position in the other row
    int gain(const Side& side, const Side& other, const Oriented& placed, bool breaks) const
    {
        std::size_t index = side.columns.size() + (side.order.empty() || breaks ? 1 : 0);
        const Arc& arc = side.graph.arcs()[placed.device];
        int found = 0;
        for (int finger = 0; finger < arc.fingers; ++finger, index += 2) {
            found += index < other.columns.size() && other.columns[index] == arc.gate;
        }
        return found;
    }

    std::vector<Move> moves(Side& side, const Side& other) const
    {
        std::vector<Move> list;
        auto add = [&](const Oriented& placed) {
            bool breaks = side.end >= 0 && side.start_of(placed) != side.end;
            list.push_back({placed, breaks, gain(side, other, placed, breaks)});
        };
        if (side.fixed) {
            add(side.fixed->devices[side.order.size()]);
            return list;
        }

        // devices alike in nets, gate and fingers give the same rows, so only the first is tried
        std::set<std::tuple<int, int, int, int>> tried;
        for (std::size_t device = 0; device < side.row->size(); ++device) {
            if (!side.remaining[device]) continue;
            const Arc& arc = side.graph.arcs()[device];
            for (bool flipped : {false, true}) {
                if (flipped && arc.left == arc.right) continue;
                Oriented placed{device, flipped};
                int start = side.start_of(placed);
                int other_net = start == arc.left ? arc.right : arc.left;
                if (!tried.insert({start, other_net, arc.gate, arc.fingers}).second) continue;

                bool breaks = side.end >= 0 && start != side.end;
                side.remaining[device] = 0;
                int later = side.graph.breaks_after(side.remaining, side.end_of(placed));
                side.remaining[device] = 1;
                if (side.breaks + breaks + later == side.least) add(placed);
            }
        }
        std::stable_sort(list.begin(), list.end(), [](const Move& a, const Move& b) {
            return a.gain != b.gain ? a.gain > b.gain : a.breaks < b.breaks;
        });
        return list;
    }

    // the gate nets of both rows that can still meet
    int bound() const
    {
        std::vector<int> n_open = n_.open_fingers, p_open = p_.open_fingers;
        std::size_t shared = std::min(n_.columns.size(), p_.columns.size());
        for (std::size_t i = shared; i < n_.columns.size(); ++i) {
            if (n_.columns[i] >= 0) ++n_open[n_.columns[i]];
        }
        for (std::size_t i = shared; i < p_.columns.size(); ++i) {
            if (p_.columns[i] >= 0) ++p_open[p_.columns[i]];
        }
        int total = 0;
        for (std::size_t gate = 0; gate < n_open.size(); ++gate) total += std::min(n_open[gate], p_open[gate]);
        return total;
    }

    void descend()
    {
        ++nodes_;
        if (n_.done() && p_.done()) {
            if (aligned_ > best) {
                best = aligned_;
                best_n = n_.order;
                best_p = p_.order;
            }
            return;
        }
        if (best >= 0 && aligned_ + bound() <= best) return;

        // the row with fewer columns goes next, so each gate is compared once the other row has
        // reached its position
        bool take_n = p_.done() || (!n_.done() && n_.columns.size() <= p_.columns.size());
        Side& side = take_n ? n_ : p_;
        Side& other = take_n ? p_ : n_;

        std::vector<Move> list = moves(side, other);
        if (list.empty()) ++dead_ends;
        for (const Move& move : list) {
            std::size_t columns = side.columns.size();
            int end = side.end;
            const Arc& arc = side.graph.arcs()[move.placed.device];

            if (side.order.empty() || move.breaks) side.columns.push_back(-1);
            for (int finger = 0; finger < arc.fingers; ++finger) {
                side.columns.push_back(arc.gate);
                side.columns.push_back(-1);
            }
            side.end = side.end_of(move.placed);
            side.breaks += move.breaks;
            side.remaining[move.placed.device] = 0;
            side.open_fingers[arc.gate] -= arc.fingers;
            side.order.push_back(move.placed);
            aligned_ += move.gain;

            descend();

            aligned_ -= move.gain;
            side.order.pop_back();
            side.open_fingers[arc.gate] += arc.fingers;
            side.remaining[move.placed.device] = 1;
            side.breaks -= move.breaks;
            side.end = end;
            side.columns.resize(columns);
            if (finished()) return;
        }
    }

    Side& n_;
    Side& p_;
    int possible_ = 0;
    long budget_ = 0;
    int aligned_ = 0;
    long nodes_ = 0;
};

std::vector<Arc> arcs_of(const std::vector<RowDevice>& row, std::map<std::string, int>& ids)
{
    auto id = [&](const std::string& net) {
        auto found = ids.emplace(net, static_cast<int>(ids.size()));
        return found.first->second;
    };
    std::vector<Arc> arcs;
    for (const RowDevice& device : row) {
        Arc arc;
        arc.left = id(device.source);
        arc.right = id(device.drain);
        arc.gate = id(device.gate);
        arc.fingers = device.fingers;
        arcs.push_back(arc);
    }
    return arcs;
}

void check_size(const std::vector<RowDevice>& row, const RowOrder* fixed, const std::string& name)
{
    if (!fixed && row.size() > row_device_limit) {
        throw Error(name + " holds " + std::to_string(row.size()) + " devices, over the limit of "
                    + std::to_string(row_device_limit) + " that elbow orders");
    }
}

}  // namespace

const std::string& left_net(const RowDevice& device, bool flipped)
{
    return flipped ? device.drain : device.source;
}

const std::string& right_net(const RowDevice& device, bool flipped)
{
    return flipped ? device.source : device.drain;
}

const std::string& end_net(const RowDevice& device, bool flipped)
{
    return device.fingers % 2 == 1 ? right_net(device, flipped) : left_net(device, flipped);
}

int count_breaks(const std::vector<RowDevice>& row, const std::vector<Oriented>& order)
{
    int breaks = 0;
    for (std::size_t i = 1; i < order.size(); ++i) {
        const Oriented& before = order[i - 1];
        const Oriented& placed = order[i];
        breaks += end_net(row[before.device], before.flipped) != left_net(row[placed.device], placed.flipped);
    }
    return breaks;
}

int least_breaks(const std::vector<RowDevice>& row)
{
    check_size(row, nullptr, "a row");
    if (row.empty()) return 0;
    std::map<std::string, int> ids;
    std::vector<Arc> arcs = arcs_of(row, ids);
    RowGraph graph(arcs, static_cast<int>(ids.size()));
    return graph.trails(std::vector<char>(row.size(), 1), -1) - 1;
}

std::vector<std::string> gate_columns(const std::vector<RowDevice>& row, const std::vector<Oriented>& order)
{
    std::vector<std::string> columns;
    for (std::size_t i = 0; i < order.size(); ++i) {
        const RowDevice& device = row[order[i].device];
        bool breaks = i > 0
                      && end_net(row[order[i - 1].device], order[i - 1].flipped)
                             != left_net(device, order[i].flipped);
        if (i == 0 || breaks) columns.emplace_back();
        for (int finger = 0; finger < device.fingers; ++finger) {
            columns.push_back(device.gate);
            columns.emplace_back();
        }
    }
    return columns;
}

int count_aligned(const std::vector<std::string>& n_columns, const std::vector<std::string>& p_columns)
{
    int aligned = 0;
    for (std::size_t i = 0; i < std::min(n_columns.size(), p_columns.size()); ++i) {
        aligned += !n_columns[i].empty() && n_columns[i] == p_columns[i];
    }
    return aligned;
}

int possible_alignment(const std::vector<RowDevice>& n, const std::vector<RowDevice>& p)
{
    std::map<std::string, int> n_fingers, p_fingers;
    for (const RowDevice& device : n) n_fingers[device.gate] += device.fingers;
    for (const RowDevice& device : p) p_fingers[device.gate] += device.fingers;
    int total = 0;
    for (const auto& [gate, fingers] : n_fingers) {
        auto found = p_fingers.find(gate);
        if (found != p_fingers.end()) total += std::min(fingers, found->second);
    }
    return total;
}

RowPair order_rows(const std::vector<RowDevice>& n, const std::vector<RowDevice>& p, const RowOrder* fixed_n,
                   const RowOrder* fixed_p, long budget)
{
    check_size(n, fixed_n, "the n row");
    check_size(p, fixed_p, "the p row");

    std::map<std::string, int> ids;
    std::vector<Arc> n_arcs = arcs_of(n, ids);
    std::vector<Arc> p_arcs = arcs_of(p, ids);
    int nets = static_cast<int>(ids.size());
    Side n_side(n, n_arcs, nets, nets, fixed_n);
    Side p_side(p, p_arcs, nets, nets, fixed_p);

    RowPair result;
    result.possible = possible_alignment(n, p);
    Search search(n_side, p_side, result.possible, budget);
    search.run();
    if (search.best < 0) throw Error("the row search ended without an order");

    result.n.devices = search.best_n;
    result.p.devices = search.best_p;
    result.n.breaks = count_breaks(n, result.n.devices);
    result.p.breaks = count_breaks(p, result.p.devices);
    result.aligned = search.best;
    result.dead_ends = search.dead_ends;
    return result;
}

RowOrder order_row(const std::vector<RowDevice>& row)
{
    return order_rows(row, {}).n;
}

}  // namespace elbow
