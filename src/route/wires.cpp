#include "route/wires.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <set>

#include "compact/rules.hpp"
#include "place/channel.hpp"

namespace elbow {

namespace {

constexpr Coord unset = std::numeric_limits<Coord>::max();

struct Wire {
    const Track* track = nullptr;
    Coord y_low = 0, y_high = 0;
    Coord x_low = unset, x_high = std::numeric_limits<Coord>::min();

    void cover(Coord low, Coord high)
    {
        x_low = std::min(x_low, low);
        x_high = std::max(x_high, high);
    }
    bool used() const { return x_low != unset; }
    Rect box() const { return {x_low, y_low, x_high, y_high}; }
};

struct Strap {
    const Column* column = nullptr;
    bool n = true;
    bool rail = false;
    Wire* target = nullptr;  // none for a net that the maze router joins
};

class Router {
public:
    Router(const Source& source, const Placement& placement, const Template& cell_template, Layout& layout)
        : source_(source), placement_(placement), template_(cell_template), layout_(layout)
    {
    }

    std::vector<OpenNet> run();

private:
    [[noreturn]] void fail(const std::string& reason) const
    {
        throw Error(source_.path + ": " + layout_.name + ": " + reason);
    }

    Wire* wire(const std::string& net, const std::string& layer, int track)
    {
        for (Wire& candidate : wires_) {
            if (candidate.track->net == net && candidate.track->layer == layer && candidate.track->track == track) {
                return &candidate;
            }
        }
        return nullptr;
    }

    void make_wires();
    void choose_straps();
    void draw_links();
    void draw_gates();
    void place_pins();
    void draw_straps();
    std::vector<Shape> foreign_li1(const std::string& net, Coord x) const;

    const Source& source_;
    const Placement& placement_;
    const Template& template_;
    Layout& layout_;
    std::vector<Wire> wires_;
    std::vector<Strap> straps_;
    std::vector<Shape> li1_;  // every li1 shape drawn so far, by net
    std::vector<OpenNet> open_;
};

void Router::make_wires()
{
    using namespace rules;
    wires_.reserve(source_.tracks.size());
    for (const Track& track : source_.tracks) {
        if (!template_.has_channel_track(track.track)) {
            fail("track " + std::to_string(track.track) + " of net " + track.net + " is outside the "
                 + template_.name + " template");
        }
        Wire added;
        added.track = &track;
        Coord y = template_.channel_y(track.track);
        Coord half = track.layer == "poly" ? licon_size / 2 + poly_licon_enclosure : li_width / 2;

        // a gate strap keeps poly.2 from the pad row where the cell has pads
        if (track.layer == "poly") {
            const Span pad = pad_zone(template_);
            bool has_pads = std::any_of(placement_.channel.shapes.begin(), placement_.channel.shapes.end(),
                                        [](const Shape& shape) { return shape.layer == "polycont"; });
            if (has_pads && y + half + poly_space > pad.low && y - half - poly_space < pad.high) {
                fail("the poly track " + std::to_string(track.track) + " of " + track.net
                     + " comes closer than poly.2 to the pad row of the gate nets without a track");
            }
        }
        added.y_low = y - half;
        added.y_high = y + half;
        wires_.push_back(added);
    }
}

// each contacted column goes to its rail or to the nearest li1 wire of its net
void Router::choose_straps()
{
    for (const PlacedRow* row : {&placement_.n_row, &placement_.p_row}) {
        const Span& band = row->n ? template_.n_diffusion : template_.p_diffusion;
        Coord middle = (band.low + band.high) / 2;
        for (const Column& column : row->columns) {
            if (column.gate || column.bare) continue;
            Strap strap;
            strap.column = &column;
            strap.n = row->n;
            const Port* port = source_.find_port(column.net);
            Direction rail = row->n ? Direction::ground : Direction::power;
            if (port && port->direction == rail) {
                strap.rail = true;
            } else {
                Coord best = unset;
                for (Wire& candidate : wires_) {
                    if (candidate.track->net != column.net || candidate.track->layer != "li1") continue;
                    Coord y = (candidate.y_low + candidate.y_high) / 2;
                    Coord distance = std::abs(y - middle);
                    if (distance < best) {
                        best = distance;
                        strap.target = &candidate;
                    }
                }
                if (strap.target) {
                    strap.target->cover(column.x - rules::li_width / 2, column.x + rules::li_width / 2);
                } else if (std::none_of(open_.begin(), open_.end(),
                                        [&](const OpenNet& net) { return net.name == column.net; })) {
                    open_.push_back({column.net, nullptr});
                }
            }
            straps_.push_back(strap);
        }
    }
}

void Router::draw_links()
{
    using namespace rules;
    Coord left = unset, right = std::numeric_limits<Coord>::min();
    for (const PlacedRow* row : {&placement_.n_row, &placement_.p_row}) {
        for (const Column& column : row->columns) {
            if (column.gate) continue;
            left = std::min(left, column.x);
            right = std::max(right, column.x);
        }
    }
    for (const Link& link : source_.links) {
        Coord x = link.right ? right : left;
        Wire* from = wire(link.net, "li1", link.from);
        Wire* to = wire(link.net, "li1", link.to);
        if (!from || !to) fail("link of " + link.net + " has no wire to join");
        from->cover(x - li_width / 2, x + li_width / 2);
        to->cover(x - li_width / 2, x + li_width / 2);
        Coord low = std::min(from->y_low, to->y_low);
        Coord high = std::max(from->y_high, to->y_high);
        layout_.add("locali", {x - li_width / 2, low, x + li_width / 2, high}, link.net);
    }
}

// gate strap on poly with contacts to the li1 wire on the same track, and the pads of the channel
// for the other gate nets
void Router::draw_gates()
{
    using namespace rules;
    struct Gate {
        const Column* column;
        bool n;
    };
    std::map<std::string, std::vector<Gate>> gates;
    std::set<Coord> contact_columns;
    for (const PlacedRow* row : {&placement_.n_row, &placement_.p_row}) {
        for (const Column& column : row->columns) {
            if (column.gate) gates[column.net].push_back({&column, row->n});
            else contact_columns.insert(column.x);
        }
    }

    for (Wire& bar : wires_) {
        if (bar.track->layer != "poly") continue;
        const std::string& net = bar.track->net;
        auto found = gates.find(net);
        if (found == gates.end()) fail("poly track of " + net + ", which drives no gate");
        Wire* pad = wire(net, "li1", bar.track->track);
        if (!pad) fail("poly track of " + net + " has no li1 wire on the same track");

        Coord first = unset, last = std::numeric_limits<Coord>::min();
        Coord first_edge = unset, last_edge = std::numeric_limits<Coord>::min();
        for (const Gate& each : found->second) {
            const Column* gate = each.column;
            first = std::min(first, gate->x);
            last = std::max(last, gate->x);
            first_edge = std::min(first_edge, gate->x - gate->length / 2);
            last_edge = std::max(last_edge, gate->x + gate->length / 2);
        }

        // contacts sit on the contact columns between gates, or on a lone gate
        std::vector<Coord> contacts;
        if (first == last) {
            contacts.push_back(first);
            Coord half = licon_size / 2 + poly_licon_enclosure_end;
            first_edge = std::min(first_edge, first - half);
            last_edge = std::max(last_edge, first + half);
        } else {
            for (Coord x : contact_columns) {
                if (x > first && x < last) contacts.push_back(x);
            }
            if (contacts.empty()) fail("gate strap of " + net + " has no room for a contact");
        }
        bar.cover(first_edge, last_edge);
        layout_.add("poly", bar.box(), net);

        // the strap keeps poly.4 from the diffusion under it, and its contacts licon.14
        Coord y_middle = (bar.y_low + bar.y_high) / 2;
        for (const PlacedRow* row : {&placement_.n_row, &placement_.p_row}) {
            for (const Column& column : row->columns) {
                if (column.x + half_step <= bar.x_low - poly_diff_space || column.x - half_step >= bar.x_high + poly_diff_space) {
                    continue;
                }
                Coord gap = row->n ? bar.y_low - column.diffusion.high : column.diffusion.low - bar.y_high;
                Coord contact_gap = row->n ? y_middle - licon_size / 2 - column.diffusion.high
                                           : column.diffusion.low - y_middle - licon_size / 2;
                if (gap < poly_diff_space || contact_gap < polycont_diff_space) {
                    fail("the poly track " + std::to_string(bar.track->track) + " of " + net
                         + " comes too close to the diffusion at x " + format_um(column.x) + " um");
                }
            }
        }

        Coord y = (bar.y_low + bar.y_high) / 2;
        for (Coord x : contacts) {
            layout_.add("polycont", {x - licon_size / 2, y - licon_size / 2, x + licon_size / 2, y + licon_size / 2},
                        net);
            pad->cover(x - licon_size / 2 - li_licon_enclosure_end, x + licon_size / 2 + li_licon_enclosure_end);
        }

        for (const Gate& each : found->second) {
            const Column* gate = each.column;
            Coord half = gate->length / 2;
            Rect poly = each.n ? Rect{gate->x - half, gate->diffusion.high, gate->x + half, bar.y_high}
                              : Rect{gate->x - half, bar.y_low, gate->x + half, gate->diffusion.low};
            layout_.add("poly", poly, net);
        }
    }

    for (const Shape& shape : placement_.channel.shapes) layout_.add(shape.layer, shape.box, shape.net);
}

// a pin is a label box on the x track nearest the middle of its wire
void Router::place_pins()
{
    using namespace rules;
    for (const Port& port : source_.ports) {
        if (!port.is_signal()) continue;
        auto open = std::find_if(open_.begin(), open_.end(), [&](const OpenNet& net) { return net.name == port.name; });
        if (open != open_.end()) {
            open->port = &port;
            continue;
        }
        Wire* pin = wire(port.name, "li1", port.track);
        if (!pin || !pin->used()) fail("port " + port.name + " has no li1 wire on track " + std::to_string(port.track));
        Coord middle = (pin->x_low + pin->x_high) / 2;
        int best = -1;
        for (int k = 0; template_.track_x(k) + li_width / 2 <= placement_.width; ++k) {
            if (best < 0 || std::abs(template_.track_x(k) - middle) < std::abs(template_.track_x(best) - middle)) {
                best = k;
            }
        }
        if (best < 0) fail("no x track for port " + port.name);
        Coord x = template_.track_x(best);
        Coord y = template_.channel_y(port.track);
        Rect box{x - li_width / 2, y - li_width / 2, x + li_width / 2, y + li_width / 2};
        pin->cover(box.x1, box.x2);
        layout_.labels.push_back(pin_label(port, box));
    }
}

std::vector<Shape> Router::foreign_li1(const std::string& net, Coord x) const
{
    using namespace rules;
    std::vector<Shape> found;
    for (const Shape& shape : li1_) {
        if (shape.net == net) continue;
        if (shape.box.x2 + li_space <= x - li_width / 2 || shape.box.x1 - li_space >= x + li_width / 2) continue;
        found.push_back(shape);
    }
    return found;
}

// contacts of a column fill the part of its diffusion that no wire of another net passes over
void Router::draw_straps()
{
    using namespace rules;
    for (const Wire& wire : wires_) {
        if (wire.track->layer != "li1") continue;
        if (!wire.used()) fail("li1 track " + std::to_string(wire.track->track) + " of " + wire.track->net
                               + " connects nothing");
        Rect box = wire.box();
        Coord short_by = (li_area + box.height() - 1) / box.height() - box.width();
        if (short_by > 0) {
            box.x1 -= short_by / 2 + short_by % 2;
            box.x2 += short_by / 2;
        }
        layout_.add("locali", box, wire.track->net);
    }
    for (const Shape& shape : layout_.shapes) {
        if (shape.layer == "locali") li1_.push_back(shape);
    }

    for (const Strap& strap : straps_) {
        const Column& column = *strap.column;
        Coord x = column.x;
        bool open = !strap.rail && !strap.target;
        Span target = strap.rail ? (strap.n ? Span{-li_width / 2, li_width / 2}
                                            : Span{template_.height - li_width / 2, template_.height + li_width / 2})
                      : open     ? column.diffusion
                                 : Span{strap.target->y_low, strap.target->y_high};
        Coord aim = (target.low + target.high) / 2;

        // a rail strap keeps clear of the track next to the channel, which the maze router may need
        std::vector<Shape> others = foreign_li1(column.net, x);
        if (strap.rail) {
            Coord reserved = template_.channel_y(strap.n ? -1 : 1);
            others.push_back({"locali", {x - li_width / 2, reserved - li_width / 2, x + li_width / 2,
                                         reserved + li_width / 2}, ""});
        }

        Coord free_low = std::numeric_limits<Coord>::min(), free_high = unset;
        for (const Shape& other : others) {
            Coord low = other.box.y1 - li_space, high = other.box.y2 + li_space;
            if (low < aim && high > aim) {
                fail("li1 of " + other.net + " covers the way of " + column.net + " at x " + format_um(x) + " um");
            }
            if (high <= aim) free_low = std::max(free_low, high);
            else free_high = std::min(free_high, low);
        }

        // every tier of the column's diffusion gets its own contacts
        const std::string contact = strap.n ? "ndiffc" : "pdiffc";
        Coord first = unset, last = std::numeric_limits<Coord>::min();
        for (const Span& segment : column.segments) {
            Coord low = std::max(segment.low + diff_licon_enclosure, free_low + li_licon_enclosure_end);
            Coord high = std::min(segment.high - diff_licon_enclosure, free_high - li_licon_enclosure_end);
            if (high - low < licon_size) {
                fail("no room for a contact of " + column.net + " at x " + format_um(x) + " um, y "
                     + format_um(segment.low) + " um");
            }
            Coord count = (high - low - licon_size) / (licon_size + licon_space) + 1;
            Coord used = count * licon_size + (count - 1) * licon_space;
            Coord start = low + (high - low - used) / 2;
            for (Coord i = 0; i < count; ++i) {
                Coord y = start + i * (licon_size + licon_space);
                layout_.add(contact, {x - licon_size / 2, y, x + licon_size / 2, y + licon_size}, column.net);
            }
            first = std::min(first, start);
            last = std::max(last, start + used);
        }
        Coord li_low = first - li_licon_enclosure_end;
        Coord li_high = last + li_licon_enclosure_end;
        if (!open) {
            li_low = std::min(li_low, target.low);
            li_high = std::max(li_high, target.high);
        }
        Rect li{x - li_width / 2, li_low, x + li_width / 2, li_high};
        layout_.add("locali", li, column.net);
        li1_.push_back({"locali", li, column.net});
    }
}

std::vector<OpenNet> Router::run()
{
    make_wires();
    choose_straps();

    // a gate net with pads in the channel and no li1 track of its own is joined by the maze router
    for (const Shape& shape : placement_.channel.shapes) {
        if (shape.layer != "polycont") continue;
        bool open = std::any_of(open_.begin(), open_.end(), [&](const OpenNet& net) { return net.name == shape.net; });
        bool tracked = std::any_of(wires_.begin(), wires_.end(), [&](const Wire& wire) {
            return wire.track->net == shape.net && wire.track->layer == "li1";
        });
        if (!open && !tracked) open_.push_back({shape.net, nullptr});
    }
    draw_links();
    draw_gates();
    place_pins();
    draw_straps();
    return open_;
}

}  // namespace

std::vector<OpenNet> draw_wires(const Source& source, const Placement& placement, const Template& cell_template,
                                Layout& layout)
{
    return Router(source, placement, cell_template, layout).run();
}

void check_nets(const Layout& layout)
{
    using namespace rules;
    struct Rule {
        std::vector<std::string> layers;
        Coord space;
        const char* name;
        bool any_net = false;  // the rule holds between shapes of one net too
    };
    const std::vector<Rule> checks = {
        {{"locali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "viali"}, li_space, "li1"},
        {{"poly", "polycont", "scnmos", "scpmos", "scpmoshvt"}, poly_space, "poly"},
        {{"metal1"}, met1_space, "met1"},
        {{"viali"}, mcon_space, "mcon", true},
    };
    for (const Rule& rule : checks) {
        std::vector<const Shape*> shapes;
        for (const Shape& shape : layout.shapes) {
            if (!shape.net.empty() && std::count(rule.layers.begin(), rule.layers.end(), shape.layer)) {
                shapes.push_back(&shape);
            }
        }
        for (std::size_t i = 0; i < shapes.size(); ++i) {
            for (std::size_t j = i + 1; j < shapes.size(); ++j) {
                if (shapes[i]->net == shapes[j]->net && !rule.any_net) continue;
                Coord gap = separation(shapes[i]->box, shapes[j]->box);
                if (rule.any_net && gap == 0) continue;
                if (gap < rule.space) {
                    throw Error(layout.name + ": " + rule.name + " of " + shapes[i]->net + " and " + shapes[j]->net
                                + " are " + format_um(gap) + " um apart near x " + format_um(shapes[i]->box.x1)
                                + " um, y " + format_um(shapes[i]->box.y1) + " um");
                }
            }
        }
    }
}

}  // namespace elbow
