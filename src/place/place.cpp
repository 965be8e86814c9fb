#include "place/place.hpp"

#include <algorithm>
#include <array>
#include <cstdlib>
#include <limits>
#include <map>

#include "compact/rules.hpp"
#include "place/channel.hpp"
#include "place/order.hpp"

namespace elbow {

bool has_notches(const Source& source)
{
    return std::any_of(source.devices.begin(), source.devices.end(),
                       [](const Device& device) { return device.model == "pfet_01v8"; });
}

Coord notched_top(const Template& cell_template)
{
    using namespace rules;
    return cell_template.height - hvtp_space - hvtp_pfet_enclosure;
}

namespace {

// columns moved apart by the channel plan, one grid step each, before a cell fails
constexpr int move_limit = 2000;

struct PlacedDevice {
    const Folded* folded = nullptr;
    const RowDevice* keyed = nullptr;  // its diffusion nets with the span of its fingers
    bool flipped = false;
};

PlacedRow expand(const std::vector<PlacedDevice>& devices, bool n)
{
    PlacedRow placed;
    placed.n = n;
    if (devices.empty()) return placed;

    int island = 0;
    auto contact = [&](const std::string& net) {
        Column column;
        column.net = net;
        column.island = island;
        placed.columns.push_back(column);
    };

    std::string current = left_net(*devices.front().keyed, devices.front().flipped);
    contact(devices.front().flipped ? devices.front().folded->device->drain : devices.front().folded->device->source);
    for (const PlacedDevice& each : devices) {
        const Folded& device = *each.folded;
        const std::string& left = each.flipped ? device.device->drain : device.device->source;
        const std::string& right = each.flipped ? device.device->source : device.device->drain;

        // an even finger count ends on the net it started from, and fingers of another span do not
        // share a contact, so the next device may need a new island
        if (current != left_net(*each.keyed, each.flipped)) {
            ++island;
            contact(left);
        }
        for (int finger = 0; finger < device.fingers; ++finger) {
            Column gate;
            gate.gate = true;
            gate.net = device.device->gate;
            gate.device = device.device;
            gate.finger_width = device.finger_width;
            gate.tiers = device.tiers;
            gate.length = device.device->length;
            gate.island = island;
            placed.columns.push_back(gate);
            contact(finger % 2 == 0 ? right : left);
        }
        current = end_net(*each.keyed, each.flipped);
    }
    return placed;
}

// the devices of one row, and the order that the source states for it
struct RowInput {
    std::vector<const Folded*> folded;
    std::vector<RowDevice> devices;
    RowOrder stated;
    bool fixed = false;
};

// the flips of an ordered row that give it the fewest breaks, a device forward where it makes no
// difference
RowOrder flips_for(const RowInput& input, const Sequence& order)
{
    std::vector<std::size_t> devices;
    for (const std::string& name : order.devices) {
        auto found = std::find_if(input.devices.begin(), input.devices.end(),
                                  [&](const RowDevice& device) { return device.name == name; });
        devices.push_back(static_cast<std::size_t>(found - input.devices.begin()));
    }
    const std::size_t count = devices.size();
    std::vector<std::array<int, 2>> least(count, {0, 0});
    std::vector<std::array<int, 2>> from(count, {0, 0});
    for (std::size_t k = 1; k < count; ++k) {
        for (int flip : {0, 1}) {
            const std::string& left = left_net(input.devices[devices[k]], flip == 1);
            least[k][flip] = -1;
            for (int before : {0, 1}) {
                int breaks = least[k - 1][before] + (end_net(input.devices[devices[k - 1]], before == 1) != left ? 1 : 0);
                if (least[k][flip] < 0 || breaks < least[k][flip]) {
                    least[k][flip] = breaks;
                    from[k][flip] = before;
                }
            }
        }
    }
    RowOrder result;
    result.devices.resize(count);
    int flip = least[count - 1][1] < least[count - 1][0] ? 1 : 0;
    for (std::size_t k = count; k-- > 0;) {
        result.devices[k] = {devices[k], flip == 1};
        flip = from[k][flip];
    }
    result.breaks = count_breaks(input.devices, result.devices);
    return result;
}

// Diffusion nets are keyed where two devices may not share a contact: a p device by the top of its
// fingers, because a pfet_01v8 of a notched cell hangs from a lower top than an hvt device,
// and a special_nfet_01v8 in tiers by their count, as such fingers need not lie within another's. Fingers
// of other widths that hang from one edge share a contact, and the channel plan keeps their gates
// poly.7 apart.
RowInput row_input(const Row& row, const Sequence& order, bool n, const std::vector<Folded>& folded,
                   const Template& cell_template, bool notched)
{
    RowInput input;
    for (const Folded& each : folded) {
        if (each.device->is_nmos() != n) continue;
        input.folded.push_back(&each);
        const Device& device = *each.device;
        std::string span;
        if (!n) {
            Coord top = notched && device.model == "pfet_01v8" ? notched_top(cell_template) : cell_template.p_diffusion.high;
            span = "@" + std::to_string(top);
        } else if (each.tiers > 1) {
            span = "@" + std::to_string(each.tiers);
        }
        input.devices.push_back({device.name, device.drain + span, device.gate, device.source + span, each.fingers});
    }
    input.fixed = !row.items.empty() || !order.devices.empty();
    if (!order.devices.empty()) {
        input.stated = flips_for(input, order);
        return input;
    }
    for (std::size_t i = 1; i + 1 < row.items.size(); i += 2) {
        auto found = std::find_if(input.folded.begin(), input.folded.end(),
                                  [&](const Folded* each) { return each->device->name == row.items[i]; });
        const Device& device = *(*found)->device;
        bool forward = device.source == row.items[i - 1] && device.drain == row.items[i + 1];
        input.stated.devices.push_back({static_cast<std::size_t>(found - input.folded.begin()), !forward});
    }
    input.stated.breaks = count_breaks(input.devices, input.stated.devices);
    return input;
}

std::vector<PlacedDevice> placed_devices(const RowInput& input, const RowOrder& order)
{
    std::vector<PlacedDevice> devices;
    for (const Oriented& each : order.devices) {
        devices.push_back({input.folded[each.device], &input.devices[each.device], each.flipped});
    }
    return devices;
}

// half steps from one column to the next: a gate lies clear of its contacts by licon.11, and a
// break spaces two contacts by difftap.3 and licon.5c; contacts stay on even half steps
int steps(const Column& previous, const Column& next)
{
    using namespace rules;
    if (!previous.gate && !next.gate) {
        Coord needed = licon_size + 2 * diff_licon_enclosure_end + diff_space;
        int count = static_cast<int>((needed + half_step - 1) / half_step);
        return count + count % grid_step;
    }
    const Column& gate = previous.gate ? previous : next;
    Coord needed = licon_size / 2 + licon_gate_space + gate.length / 2;
    return static_cast<int>((needed + half_step - 1) / half_step);
}

void mark_bare(const Source& source, Placement& placement)
{
    // a gate of the net counts as a use, since its pad or strap must reach the diffusion
    std::map<std::string, int> uses;
    for (PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        for (const Column& column : row->columns) ++uses[column.net];
    }
    for (PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        for (Column& column : row->columns) {
            if (column.gate) continue;
            bool wired = uses[column.net] > 1 || source.find_port(column.net)
                         || std::any_of(source.tracks.begin(), source.tracks.end(),
                                        [&](const Track& t) { return t.net == column.net; });
            column.bare = !wired;
        }
    }
}

// A gate's fingers, one a tier, and the diffusion that a contact column may contact: what either
// neighbouring gate of its island has, so that no tier of a neighbour is left without a contact.
void set_diffusion(PlacedRow& row, const Template& cell_template, bool notched)
{
    const Span& band = row.n ? cell_template.n_diffusion : cell_template.p_diffusion;
    auto& columns = row.columns;
    for (Column& column : columns) {
        if (!column.gate) continue;
        column.segments.clear();
        if (row.n) {
            for (int tier = 0; tier < column.tiers; ++tier) {
                Coord low = band.low + tier * cell_template.tier_pitch();
                column.segments.push_back({low, low + column.finger_width});
            }
        } else {
            Coord top = notched && column.device->model == "pfet_01v8" ? notched_top(cell_template) : band.high;
            column.segments.push_back({top - column.finger_width, top});
        }
        column.diffusion = {column.segments.front().low, column.segments.back().high};
    }
    for (std::size_t i = 0; i < columns.size(); ++i) {
        if (columns[i].gate) continue;
        std::vector<Span> all;
        for (std::size_t j : {i - 1, i + 1}) {
            if (j >= columns.size() || !columns[j].gate || columns[j].island != columns[i].island) continue;
            all.insert(all.end(), columns[j].segments.begin(), columns[j].segments.end());
        }
        std::sort(all.begin(), all.end(), [](const Span& a, const Span& b) { return a.low < b.low; });
        columns[i].segments.clear();
        for (const Span& span : all) {
            if (!columns[i].segments.empty() && span.low <= columns[i].segments.back().high) {
                columns[i].segments.back().high = std::max(columns[i].segments.back().high, span.high);
            } else {
                columns[i].segments.push_back(span);
            }
        }
        if (!columns[i].segments.empty()) {
            columns[i].diffusion = {columns[i].segments.front().low, columns[i].segments.back().high};
        }
    }
}

}  // namespace

bool covers(const Column& outer, const Column& inner)
{
    for (const Span& span : inner.segments) {
        bool inside = std::any_of(outer.segments.begin(), outer.segments.end(), [&](const Span& other) {
            return other.low <= span.low && other.high >= span.high;
        });
        if (!inside) return false;
    }
    return true;
}

namespace {

// the gates whose poly runs from their finger up or down to the channel at their own x: every p
// gate and every n gate but a special one, which joins a bar (a strapped gate runs to its strap)
bool reaches_channel(const Column& column, bool n)
{
    return column.gate && (!n || !column.device->is_special());
}

// Both rows are placed by one dynamic program over the columns in order of x, at the least width
// that keeps every n gate and p gate of other nets that reach the pad row at least a grid step
// apart. A column goes at or past the other row's last one, so only the other row's last two
// columns can lie within a half step of it. A row more than `lead` half steps behind the other
// keeps only the parity of its last position, which is all its next column depends on.
void align_rows(PlacedRow& n, PlacedRow& p, const std::set<std::string>& supplies)
{
    constexpr int lead = 8;
    constexpr int extra_steps = 3;  // stretches beyond the least, for a later pair to line up
    const std::size_t n_count = n.columns.size(), p_count = p.columns.size();
    if (n_count == 0 || p_count == 0) {
        for (PlacedRow* row : {&n, &p}) {
            for (std::size_t i = 0; i < row->columns.size(); ++i) {
                row->columns[i].position = i == 0 ? 0 : row->columns[i - 1].position + steps(row->columns[i - 1], row->columns[i]);
            }
        }
        return;
    }
    auto gap = [](const PlacedRow& row, std::size_t i) { return steps(row.columns[i - 1], row.columns[i]); };
    auto user = [&](const PlacedRow& row, std::size_t i) { return reaches_channel(row.columns[i], row.n); };

    // a stretch before column i lengthens the diffusion of a signal net, which the program avoids
    // where the width allows
    auto signal = [&](const PlacedRow& row, std::size_t i) {
        const Column& before = row.columns[i - 1];
        const Column& after = row.columns[i];
        if (before.island != after.island) return 0;
        const Column& contact = before.gate ? after : before;
        return !contact.gate && !supplies.count(contact.net) ? 1 : 0;
    };

    // state: columns placed in each row, n's last position less p's, and whether each row's last
    // column sits a single half step after the one before it
    const int offsets = 2 * lead + 1;
    auto index_of = [&](std::size_t i, std::size_t j, int d, int flags) {
        return ((i * (p_count + 1) + j) * offsets + static_cast<std::size_t>(d + lead)) * 4 + static_cast<std::size_t>(flags);
    };
    const std::size_t states = (n_count + 1) * (p_count + 1) * offsets * 4;
    constexpr int unset = std::numeric_limits<int>::max();
    struct Best {
        int lead_position = unset;  // of the row that is ahead
        int stretch = 0;            // half steps added to signal diffusions
        int slack = 0;              // and to any gap
        std::size_t from = 0;
        int placed = 0;             // where the last column went
    };
    std::vector<Best> best(states);

    // the narrowest, then the one that lengthens signal diffusions least, then the most packed
    auto better = [](const Best& a, const Best& b) {
        if (a.lead_position != b.lead_position) return a.lead_position < b.lead_position;
        if (a.stretch != b.stretch) return a.stretch < b.stretch;
        return a.slack < b.slack;
    };
    auto clamp = [&](int d) {
        if (d > lead) return lead - ((d - lead) % 2);
        if (d < -lead) return -lead + ((-lead - d) % 2);
        return d;
    };
    best[index_of(1, 1, 0, 0)] = {0, 0, 0, states, 0};

    for (std::size_t i = 1; i <= n_count; ++i) {
        for (std::size_t j = 1; j <= p_count; ++j) {
            for (int d = -lead; d <= lead; ++d) {
                for (int flags = 0; flags < 4; ++flags) {
                    const std::size_t here = index_of(i, j, d, flags);
                    const Best& state = best[here];
                    if (state.lead_position == unset) continue;
                    const int at_n = d >= 0 ? state.lead_position : state.lead_position + d;
                    const int at_p = d >= 0 ? state.lead_position - d : state.lead_position;

                    // advance one row; `row_n` says which
                    for (bool row_n : {true, false}) {
                        PlacedRow& row = row_n ? n : p;
                        PlacedRow& other = row_n ? p : n;
                        const std::size_t next = row_n ? i : j;
                        const std::size_t other_last = row_n ? j - 1 : i - 1;
                        if (next >= row.columns.size()) continue;
                        const int last = row_n ? at_n : at_p;
                        const int other_at = row_n ? at_p : at_n;
                        const bool other_single = (flags >> (row_n ? 1 : 0)) & 1;
                        int least = last + gap(row, next);
                        while (least < other_at) least += grid_step;
                        for (int extra = 0; extra <= extra_steps; ++extra) {
                            const int x = least + extra * grid_step;
                            if (user(row, next)) {
                                const std::string& net = row.columns[next].net;
                                auto clash = [&](std::size_t k, int at) {
                                    return std::abs(x - at) <= 1 && user(other, k) && other.columns[k].net != net;
                                };
                                if (clash(other_last, other_at)) continue;
                                if (other_single && other_last > 0 && clash(other_last - 1, other_at - 1)) continue;
                            }
                            const bool single = x - last == 1;
                            int new_n = row_n ? x : at_n, new_p = row_n ? at_p : x;
                            int new_flags = row_n ? ((flags & 2) | (single ? 1 : 0)) : ((flags & 1) | (single ? 2 : 0));
                            const std::size_t there = index_of(row_n ? i + 1 : i, row_n ? j : j + 1,
                                                               clamp(new_n - new_p), new_flags);
                            const int added = x - last - gap(row, next);
                            Best candidate{std::max(new_n, new_p), state.stretch + added * signal(row, next),
                                           state.slack + added, here, x};
                            Best& target = best[there];
                            if (better(candidate, target)) target = candidate;
                        }
                    }
                }
            }
        }
    }

    std::size_t end = states;
    for (int d = -lead; d <= lead; ++d) {
        for (int flags = 0; flags < 4; ++flags) {
            std::size_t at = index_of(n_count, p_count, d, flags);
            if (best[at].lead_position == unset) continue;
            if (end == states || better(best[at], best[end])) end = at;
        }
    }
    if (end == states) throw Error("no placement of the rows keeps their pad row gates apart");

    // back from the end, each step having placed one column of one row
    std::size_t i = n_count, j = p_count;
    for (std::size_t at = end; best[at].from != states;) {
        const Best& state = best[at];
        std::size_t from = state.from;
        std::size_t from_i = from / 4 / offsets / (p_count + 1);
        if (from_i + 1 == i) n.columns[--i].position = state.placed;
        else p.columns[--j].position = state.placed;
        at = from;
    }
    n.columns[0].position = 0;
    p.columns[0].position = 0;
}

// whether room made in a row just before position `at` lengthens the diffusion of a signal net:
// not where the row has no diffusion there (a break, or beyond its ends) or where the diffusion is a
// supply's
bool lengthens_signal(const PlacedRow& row, int at, const std::set<std::string>& supplies)
{
    auto next = std::find_if(row.columns.begin(), row.columns.end(),
                             [&](const Column& column) { return column.position >= at; });
    if (next == row.columns.begin() || next == row.columns.end()) return false;
    const Column& before = *(next - 1);
    if (before.island != next->island) return false;
    const Column& contact = before.gate ? *next : before;
    return !contact.gate && !supplies.count(contact.net);
}

// One grid step of room before a column of a row and before everything at or past the same
// position in the other row, so that the rows keep their alignment. Where the column need only move
// away from an earlier position, the room goes at the position between the two that lengthens the
// fewest signal diffusions, the nearest to the column of those. An other net's gate at the very
// position of the column, which is what the room is made to clear, stays.
void shift(PlacedRow& row, PlacedRow& other, std::size_t index, int after, const std::set<std::string>& supplies)
{
    const int at = row.columns[index].position;
    if (after >= 0 && after < at) {
        int best = at, least = 3;
        for (int position = at; position > after; --position) {
            int harm = (lengthens_signal(row, position, supplies) ? 1 : 0)
                       + (lengthens_signal(other, position, supplies) ? 1 : 0);
            if (harm < least) {
                least = harm;
                best = position;
            }
        }
        for (PlacedRow* each : {&row, &other}) {
            for (Column& column : each->columns) {
                if (column.position >= best) column.position += grid_step;
            }
        }
        return;
    }
    const std::string& net = row.columns[index].net;
    for (std::size_t i = index; i < row.columns.size(); ++i) row.columns[i].position += grid_step;
    for (Column& column : other.columns) {
        bool past = column.position > at || (column.position == at && !(column.gate && column.net != net));
        if (past) column.position += grid_step;
    }
}

}  // namespace

std::string gate_layer(const Device& device)
{
    if (device.is_nmos()) return "scnmos";
    if (device.model == "pfet_01v8_hvt") return "scpmoshvt";
    return "scpmos";
}

Coord position_x(int position)
{
    return side_margin + position * half_step;
}

std::set<std::string> strapped_nets(const Source& source)
{
    std::set<std::string> nets;
    for (const Track& track : source.tracks) {
        if (track.layer == "poly") nets.insert(track.net);
    }
    return nets;
}

Placement place(const Source& source, const std::vector<Folded>& folded, const Template& cell_template,
                const std::vector<int>& room)
{
    // a row that the source states keeps its order
    const bool notched = has_notches(source);
    RowInput n = row_input(source.n_row, source.n_order, true, folded, cell_template, notched);
    RowInput p = row_input(source.p_row, source.p_order, false, folded, cell_template, notched);
    RowPair rows = order_rows(n.devices, p.devices, n.fixed ? &n.stated : nullptr, p.fixed ? &p.stated : nullptr);

    Placement placement;
    placement.n_row = expand(placed_devices(n, rows.n), true);
    placement.p_row = expand(placed_devices(p, rows.p), false);
    mark_bare(source, placement);
    placement.notched = notched;
    const std::set<std::string> strapped = strapped_nets(source);
    std::set<std::string> supplies;
    for (const Port& port : source.ports) {
        if (port.direction == Direction::power || port.direction == Direction::ground) supplies.insert(port.name);
    }

    // each row packed to its least gaps, then stretched where a gate of one row matches a gate of
    // the other on the same net; the channel plan then moves columns apart until its rules hold
    auto& p_columns = placement.p_row.columns;
    align_rows(placement.n_row, placement.p_row, supplies);
    for (int at : room) {
        for (PlacedRow* row : {&placement.n_row, &placement.p_row}) {
            for (Column& column : row->columns) {
                if (column.position >= at) column.position += grid_step;
            }
        }
    }
    for (int attempt = 0; attempt < move_limit; ++attempt) {
        placement.last_position = 0;
        for (PlacedRow* row : {&placement.n_row, &placement.p_row}) {
            for (Column& column : row->columns) column.x = position_x(column.position);
            if (!row->columns.empty()) placement.last_position = std::max(placement.last_position, row->columns.back().position);
        }
        Coord right = position_x(placement.last_position) + side_margin;
        for (const Column& column : p_columns) {
            if (column.gate && column.device->model == "pfet_01v8") {
                right = std::max(right, column.x + column.length / 2 + rules::hvtp_pfet_space + rules::hvtp_space);
            }
        }
        placement.width = (right + cell_template.site_width - 1) / cell_template.site_width * cell_template.site_width;
        set_diffusion(placement.n_row, cell_template, placement.notched);
        set_diffusion(placement.p_row, cell_template, placement.notched);

        ChannelPlan plan = plan_channel(placement, cell_template, strapped);
        if (plan.pushes.empty()) {
            if (placement.width > Template::most_sites * cell_template.site_width) {
                throw Error("the cell is " + std::to_string(placement.width / cell_template.site_width)
                            + " sites wide, over the " + std::to_string(Template::most_sites)
                            + " that fit between two taps");
            }
            placement.channel = std::move(plan.channel);
            return placement;
        }
        const Push& push = plan.pushes.front();
        shift(push.n ? placement.n_row : placement.p_row, push.n ? placement.p_row : placement.n_row, push.index,
              push.after, supplies);
    }
    throw Error("the gates of the channel keep no rule after " + std::to_string(move_limit) + " moves");
}

void draw_devices(const Placement& placement, const Template& cell_template, Layout& layout)
{
    using namespace rules;
    (void)cell_template;
    for (const PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        const std::string diffusion = row->n ? "ndiff" : "pdiff";
        const auto& columns = row->columns;
        for (std::size_t i = 0; i < columns.size(); ++i) {
            const Column& column = columns[i];
            if (!column.gate) continue;
            Coord half = column.length / 2;
            for (std::size_t tier = 0; tier < column.segments.size(); ++tier) {
                const Span& finger = column.segments[tier];
                layout.add(gate_layer(*column.device), {column.x - half, finger.low, column.x + half, finger.high},
                           column.net);
                if (tier + 1 < column.segments.size()) {
                    layout.add("poly", {column.x - half, finger.high, column.x + half, column.segments[tier + 1].low},
                               column.net);
                }
            }
            Rect endcap = row->n ? Rect{column.x - half, column.diffusion.low - poly_endcap, column.x + half,
                                        column.diffusion.low}
                                 : Rect{column.x - half, column.diffusion.high, column.x + half,
                                        column.diffusion.high + poly_endcap};
            layout.add("poly", endcap, column.net);

            // a gate's diffusion runs past the contact on each side by licon.5c, but stops poly.4 short
            // of a neighbour's poly where the neighbour's fingers do not cover it; the channel plan
            // keeps such neighbours poly.7 apart
            Coord end = licon_size / 2 + diff_licon_enclosure_end;
            Coord left = columns[i - 1].x - end, right = columns[i + 1].x + end;
            if (i >= 2 && columns[i - 2].gate && columns[i - 2].island == column.island && !covers(columns[i - 2], column)) {
                left = std::max(left, columns[i - 2].x + columns[i - 2].length / 2 + poly_diff_space);
            }
            if (i + 2 < columns.size() && columns[i + 2].gate && columns[i + 2].island == column.island
                && !covers(columns[i + 2], column)) {
                right = std::min(right, columns[i + 2].x - columns[i + 2].length / 2 - poly_diff_space);
            }
            for (const Span& finger : column.segments) layout.add(diffusion, {left, finger.low, right, finger.high}, "");
        }
    }
}

}  // namespace elbow
