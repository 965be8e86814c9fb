#include "place/channel.hpp"

#include <algorithm>
#include <cstdlib>
#include <limits>
#include <map>

#include "compact/rules.hpp"

namespace elbow {

namespace {

using namespace rules;

constexpr Coord far = std::numeric_limits<Coord>::max() / 4;

// A pad's poly reaches licon.8a past its contact above and below and licon.8 at the sides, so that
// a gate of another net a grid step away keeps poly.2; its li1 reaches li.5 above and below. Where
// a bar over the special fingers would come closer than poly.2 to such a pad (elbow8), the pad lies
// on its side instead.
struct PadShape {
    Coord poly_half_width, poly_half_height, li_half_width, li_half_height;
};
constexpr PadShape upright{licon_size / 2 + poly_licon_enclosure, licon_size / 2 + poly_licon_enclosure_end,
                           licon_size / 2, licon_size / 2 + li_licon_enclosure_end};
constexpr PadShape lying{licon_size / 2 + poly_licon_enclosure_end, licon_size / 2 + poly_licon_enclosure,
                         licon_size / 2 + li_licon_enclosure_end, licon_size / 2};

const PadShape& pad_shape(const Template& cell_template)
{
    int tiers = cell_template.special_tiers();
    Coord finger_top = cell_template.n_diffusion.low + (tiers - 1) * cell_template.tier_pitch() + special_finger;
    Coord bar_top = finger_top + poly_diff_space + poly_width;
    Coord upright_low = cell_template.channel_y(0) - upright.poly_half_height;
    return bar_top + poly_space <= upright_low ? upright : lying;
}

// segments of one net further apart than this keep pads of their own
constexpr Coord segment_reach = 4 * half_step;

struct Gate {
    const Column* column = nullptr;
    bool n = true;
    std::size_t index = 0;

    Coord x() const { return column->x; }
    Coord left() const { return column->x - column->length / 2; }
    Coord right() const { return column->x + column->length / 2; }
    const std::string& net() const { return column->net; }
};

struct User {
    Gate gate;
    bool drop = false;  // a p gate that goes on down to the bar of an n run
};

struct Run {
    std::vector<Gate> gates;
    int riser = -1;     // the gate that reaches the pad row, or -1 where a p gate drops
};

struct Segment {
    std::string net;
    std::vector<User> users;
    Coord left = 0, right = 0;
    Coord pad_x = 0;
    bool on_grid = false;
    Coord li_left = 0, li_right = 0;
};

bool is_hvt(const Column& column)
{
    return column.device->model == "pfet_01v8_hvt";
}

std::vector<Gate> gates_of(const PlacedRow& row, const std::set<std::string>& strapped)
{
    std::vector<Gate> gates;
    for (std::size_t i = 0; i < row.columns.size(); ++i) {
        const Column& column = row.columns[i];
        if (column.gate && !strapped.count(column.net)) gates.push_back({&column, row.n, i});
    }
    return gates;
}

// runs of consecutive special gates of one net in the n row
std::vector<Run> special_runs(const std::vector<Gate>& n_gates)
{
    std::vector<Run> runs;
    for (const Gate& gate : n_gates) {
        if (!gate.column->device->is_special()) continue;
        bool follows = !runs.empty() && runs.back().gates.back().net() == gate.net()
                       && &gate != &n_gates.front() && (&gate - 1)->column == runs.back().gates.back().column;
        if (follows) runs.back().gates.push_back(gate);
        else runs.push_back({{gate}, -1});
    }
    return runs;
}

Coord clearance(const Gate& gate, const std::vector<Gate>& p_gates)
{
    Coord least = far;
    for (const Gate& other : p_gates) {
        if (other.net() == gate.net()) continue;
        Coord gap = std::max(other.left() - gate.right(), gate.left() - other.right());
        least = std::min(least, gap);
    }
    return least;
}

Push push_of(const Gate& gate, const std::string& reason, int after = -1)
{
    return {gate.n, gate.index, reason, after};
}

// the first user of a segment moves right, apart from the segment before it
Push push_apart(const Segment& before, const Segment& after, const std::string& reason)
{
    int stays = -1;
    for (const User& user : before.users) stays = std::max(stays, user.gate.column->position);
    return push_of(after.users.front().gate, reason + " " + before.net + " and " + after.net, stays);
}

// y of the poly bar that joins a run of special gates of one net, above the top of their fingers
Span bar_over(const std::vector<Gate>& gates)
{
    Coord top = 0;
    for (const Gate& gate : gates) top = std::max(top, gate.column->diffusion.high);
    return {top + poly_diff_space, top + poly_diff_space + poly_width};
}

}  // namespace

Span pad_zone(const Template& cell_template)
{
    Coord y = cell_template.channel_y(0);
    const PadShape& shape = pad_shape(cell_template);
    return {y - shape.poly_half_height, y + shape.poly_half_height};
}

ChannelPlan plan_channel(const Placement& placement, const Template& cell_template,
                         const std::set<std::string>& strapped)
{
    ChannelPlan plan;
    std::vector<Gate> n_gates = gates_of(placement.n_row, strapped);
    std::vector<Gate> p_gates = gates_of(placement.p_row, strapped);
    const Span pad = pad_zone(cell_template);
    const Coord pad_y = cell_template.channel_y(0);
    const PadShape& shape = pad_shape(cell_template);

    // threshold classes in the p row: hvtp.4 keeps an hvt gate 0.36 from a pfet_01v8 gate
    std::vector<Gate> every_p;
    for (std::size_t i = 0; i < placement.p_row.columns.size(); ++i) {
        if (placement.p_row.columns[i].gate) every_p.push_back({&placement.p_row.columns[i], false, i});
    }
    for (std::size_t i = 1; i < every_p.size(); ++i) {
        const Gate& before = every_p[i - 1];
        const Gate& after = every_p[i];
        bool apart = after.left() - before.right() >= hvtp_pfet_enclosure + hvtp_pfet_space;
        if (is_hvt(*before.column) != is_hvt(*after.column) && !apart) {
            plan.pushes.push_back(push_of(after, "hvtp.4 between " + before.column->device->name + " and "
                                                     + after.column->device->name, before.column->position));
            return plan;
        }
    }

    // poly.7: where a wider finger shares a contact with a narrower one, the wider one's diffusion
    // reaches past its gate and stops poly.4 short of the narrower gate's poly
    for (const PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        const auto& columns = row->columns;
        for (std::size_t i = 2; i < columns.size(); ++i) {
            const Column& before = columns[i - 2];
            const Column& after = columns[i];
            bool same = before.segments.size() == after.segments.size()
                        && std::equal(before.segments.begin(), before.segments.end(), after.segments.begin(),
                                      [](const Span& a, const Span& b) { return a.low == b.low && a.high == b.high; });
            if (!before.gate || !after.gate || before.island != after.island || same) continue;
            // the contact stays beside the wider finger, whose diffusion must enclose it, and the
            // narrower gate moves off by poly.4 past that diffusion
            const Column& contact = columns[i - 1];
            Coord end = licon_size / 2 + diff_licon_enclosure_end;
            bool after_wider = covers(after, before);
            Coord gap = after_wider ? (contact.x - end) - (before.x + before.length / 2)
                                    : (after.x - after.length / 2) - (contact.x + end);
            if (gap < poly_diff_space) {
                plan.pushes.push_back({row->n, after_wider ? i - 1 : i,
                                       "poly.7 between " + before.device->name + " and " + after.device->name,
                                       after_wider ? before.position : contact.position});
                return plan;
            }
        }
    }

    // each run reaches the pad row through a same-net p gate over it, or else through its own riser
    std::vector<Run> runs = special_runs(n_gates);
    std::vector<User> users;
    std::set<const Column*> drops;
    for (Run& run : runs) {
        const Coord first = run.gates.front().x(), last = run.gates.back().x();
        const Coord middle = (first + last) / 2;
        const Gate* drop = nullptr;
        if (run.gates.size() > 1) {
            for (const Gate& p : p_gates) {
                if (p.net() != run.gates.front().net() || p.x() < first || p.x() > last || drops.count(p.column)) continue;
                if (!drop || std::abs(p.x() - middle) < std::abs(drop->x() - middle)) drop = &p;
            }
        }
        if (drop) {
            drops.insert(drop->column);
            continue;
        }
        Coord best = -far;
        for (std::size_t i = 0; i < run.gates.size(); ++i) {
            Coord room = clearance(run.gates[i], p_gates);
            bool better = room > best
                          || (room == best && std::abs(run.gates[i].x() - middle)
                                                  < std::abs(run.gates[run.riser].x() - middle));
            if (better) {
                best = room;
                run.riser = static_cast<int>(i);
            }
        }
        users.push_back({run.gates[run.riser], false});
    }
    for (const Gate& gate : n_gates) {
        if (!gate.column->device->is_special()) users.push_back({gate, false});
    }
    for (const Gate& gate : p_gates) users.push_back({gate, drops.count(gate.column) > 0});
    std::stable_sort(users.begin(), users.end(), [](const User& a, const User& b) {
        return a.gate.x() != b.gate.x() ? a.gate.x() < b.gate.x() : a.gate.n > b.gate.n;
    });

    // consecutive users of one net share a segment of the pad row
    std::vector<Segment> segments;
    for (const User& user : users) {
        bool joins = !segments.empty() && segments.back().net == user.gate.net()
                     && user.gate.left() - segments.back().right <= segment_reach;
        if (!joins) {
            segments.push_back({});
            segments.back().net = user.gate.net();
            segments.back().left = user.gate.left();
            segments.back().right = user.gate.right();
        }
        Segment& segment = segments.back();
        segment.users.push_back(user);
        segment.left = std::min(segment.left, user.gate.left());
        segment.right = std::max(segment.right, user.gate.right());
    }

    // the pad sits on a grid column between two users where there is one, so that its li1 is a
    // node of the maze router; else on the widest user, with a stub of li1 to a grid column
    Coord previous_li = -far;
    std::string previous_net;
    for (std::size_t s = 0; s < segments.size(); ++s) {
        Segment& segment = segments[s];
        const Coord first = segment.users.front().gate.x(), last = segment.users.back().gate.x();
        const Coord middle = (first + last) / 2;
        bool found = false;
        for (int position = 0; position <= placement.last_position; position += grid_step) {
            Coord x = position_x(position);
            if (x <= first || x >= last) continue;
            if (!found || std::abs(x - middle) < std::abs(segment.pad_x - middle)) segment.pad_x = x;
            found = true;
        }
        segment.on_grid = found;
        if (!found) {
            const User* widest = &segment.users.front();
            for (const User& user : segment.users) {
                if (user.gate.column->length > widest->gate.column->length) widest = &user;
            }
            segment.pad_x = widest->gate.x();
            segment.on_grid = widest->gate.column->position % grid_step == 0;
        }
        segment.left = std::min(segment.left, segment.pad_x - shape.poly_half_width);
        segment.right = std::max(segment.right, segment.pad_x + shape.poly_half_width);

        segment.li_left = segment.pad_x - shape.li_half_width;
        segment.li_right = segment.pad_x + shape.li_half_width;
        if (!segment.on_grid) {
            Coord left_column = segment.pad_x - half_step - li_width / 2;
            bool left_free = previous_net == segment.net || left_column - previous_li >= li_space;
            if (left_free) segment.li_left = left_column;
            else segment.li_right = segment.pad_x + half_step + li_width / 2;
        }
        if (previous_net != segment.net && segment.li_left - previous_li < li_space) {
            plan.pushes.push_back(push_apart(segments[s - 1], segment, "li.3 between the pads of"));
            return plan;
        }
        previous_li = segment.li_right;
        previous_net = segment.net;
    }

    // poly.2 between segments of different nets
    for (std::size_t s = 1; s < segments.size(); ++s) {
        const Segment& before = segments[s - 1];
        const Segment& after = segments[s];
        if (before.net == after.net || after.left - before.right >= poly_space) continue;
        plan.pushes.push_back(push_apart(before, after, "poly.2 between the pad row segments of"));
        return plan;
    }

    // shapes
    std::vector<Shape>& shapes = plan.channel.shapes;
    std::set<const Column*> on_bar;
    std::map<const Column*, Span> bars;
    for (const Run& run : runs) {
        if (run.gates.size() < 2) continue;
        const std::string& net = run.gates.front().net();
        Span bar = bar_over(run.gates);
        if (bar.high + poly_space > pad.low) {
            throw Error("the bar of " + net + " over its fingers comes closer than poly.2 to the pad row");
        }
        shapes.push_back({"poly", {run.gates.front().left(), bar.low, run.gates.back().right(), bar.high}, net});
        for (std::size_t i = 0; i < run.gates.size(); ++i) {
            if (static_cast<int>(i) != run.riser) on_bar.insert(run.gates[i].column);
        }
        for (const Gate& p : p_gates) {
            if (drops.count(p.column) && p.net() == net && p.x() >= run.gates.front().x() && p.x() <= run.gates.back().x()) {
                bars[p.column] = bar;
            }
        }
        for (const Gate& gate : run.gates) bars[gate.column] = bar;
    }
    for (const Gate& gate : n_gates) {
        Coord top = gate.column->diffusion.high;
        Coord end = on_bar.count(gate.column) ? bars[gate.column].high : pad.low;
        shapes.push_back({"poly", {gate.left(), top, gate.right(), end}, gate.net()});
    }
    for (const Gate& gate : p_gates) {
        Coord bottom = gate.column->diffusion.low;
        Coord end = drops.count(gate.column) ? bars[gate.column].low : pad.high;
        shapes.push_back({"poly", {gate.left(), end, gate.right(), bottom}, gate.net()});
    }
    for (const Segment& segment : segments) {
        shapes.push_back({"poly", {segment.left, pad.low, segment.right, pad.high}, segment.net});
        shapes.push_back({"polycont", {segment.pad_x - licon_size / 2, pad_y - licon_size / 2,
                                       segment.pad_x + licon_size / 2, pad_y + licon_size / 2}, segment.net});
        shapes.push_back({"locali", {segment.pad_x - shape.li_half_width, pad_y - shape.li_half_height,
                                     segment.pad_x + shape.li_half_width, pad_y + shape.li_half_height},
                          segment.net});
        shapes.push_back({"locali", {segment.li_left, pad_y - li_width / 2, segment.li_right, pad_y + li_width / 2},
                          segment.net});
    }

    // notches of the HVTP strip: hvtp.4 round each pfet_01v8 gate, from the strip's foot, joined
    // where the strip between them would be narrower than hvtp.1; each stays hvtp.2 from the sides
    if (placement.notched) {
        std::vector<Span>& notches = plan.channel.notches;
        for (const Gate& gate : every_p) {
            if (gate.column->device->model != "pfet_01v8") continue;
            Span notch{gate.left() - hvtp_pfet_space, gate.right() + hvtp_pfet_space};
            if (notch.low < hvtp_space) {
                plan.pushes.push_back(push_of(gate, "hvtp.2 between the notch round " + gate.column->device->name
                                                        + " and the cell's side"));
                return plan;
            }
            if (!notches.empty() && notch.low - notches.back().high < hvtp_width) notches.back().high = notch.high;
            else notches.push_back(notch);
        }
    }
    return plan;
}

}  // namespace elbow
