#include "place/frame.hpp"

#include <sstream>
#include <utility>

#include "compact/rules.hpp"
#include "place/place.hpp"

namespace elbow {

namespace {

std::string boxes(const std::vector<Span>& spans, Coord width)
{
    std::ostringstream out;
    for (std::size_t i = 0; i < spans.size(); ++i) {
        out << (i ? " " : "") << 0 << ' ' << spans[i].low << ' ' << width << ' ' << spans[i].high;
    }
    return out.str();
}

std::string rects(const std::vector<Rect>& boxes)
{
    std::ostringstream out;
    for (std::size_t i = 0; i < boxes.size(); ++i) {
        out << (i ? " " : "") << boxes[i].x1 << ' ' << boxes[i].y1 << ' ' << boxes[i].x2 << ' ' << boxes[i].y2;
    }
    return out.str();
}

// the strip less its notches: a band along the top edge and the pieces between the notches below it
std::vector<Rect> notched_strip(const Template& t, const std::vector<Span>& notches, Coord width)
{
    Coord top = notched_top(t) + rules::hvtp_pfet_space;
    std::vector<Rect> pieces{{0, top, width, t.hvtp.high}};
    Coord from = 0;
    for (const Span& notch : notches) {
        pieces.push_back({from, t.hvtp.low, notch.low, top});
        from = notch.high;
    }
    pieces.push_back({from, t.hvtp.low, width, top});
    return pieces;
}

void column_of_contacts(Layout& layout, const std::string& contact, Coord x, Span tap, bool to_ground, Coord height,
                        const std::string& net)
{
    using namespace rules;
    Coord low = tap.low + tap_licon_enclosure_end;
    Coord high = tap.high - tap_licon_enclosure_end;
    Coord count = (high - low - licon_size) / (licon_size + licon_space) + 1;
    Coord used = count * licon_size + (count - 1) * licon_space;
    Coord start = low + (high - low - used) / 2;
    for (Coord i = 0; i < count; ++i) {
        Coord y = start + i * (licon_size + licon_space);
        layout.add(contact, {x - licon_size / 2, y, x + licon_size / 2, y + licon_size}, net);
    }
    Rect li = to_ground ? Rect{x - li_width / 2, -li_width / 2, x + li_width / 2, start + used + li_licon_enclosure_end}
                        : Rect{x - li_width / 2, start - li_licon_enclosure_end, x + li_width / 2, height + li_width / 2};
    layout.add("locali", li, net);
}

}  // namespace

void draw_frame(const Source& source, const Template& t, Layout& layout, const std::vector<Span>& notches)
{
    using namespace rules;
    const Coord width = layout.width;
    const Coord height = t.height;
    const auto [ground, power] = supply_nets(source);

    // rails on li1 and met1, with a via on every x track
    layout.add("locali", {0, -li_width / 2, width, li_width / 2}, ground);
    layout.add("locali", {0, height - li_width / 2, width, height + li_width / 2}, power);
    layout.add("metal1", {0, -t.rail_width / 2, width, t.rail_width / 2}, ground);
    layout.add("metal1", {0, height - t.rail_width / 2, width, height + t.rail_width / 2}, power);
    for (int k = 0; t.track_x(k) + mcon_size / 2 <= width; ++k) {
        Coord x = t.track_x(k);
        layout.add("viali", {x - mcon_size / 2, -mcon_size / 2, x + mcon_size / 2, mcon_size / 2}, ground);
        layout.add("viali", {x - mcon_size / 2, height - mcon_size / 2, x + mcon_size / 2, height + mcon_size / 2},
                   power);
    }

    // the n-well runs past both sides, as in sky130_fd_sc_hd, so that abutted wells merge
    Coord overhang = 38;
    layout.add("nwell", {-overhang, t.nwell_bottom, width + overhang, height + overhang});
    layout.add("pwell", {0, -li_width / 2, width, t.nwell_bottom - overhang});

    auto supply = [&](const std::string& layer, Rect box, const std::string& name, const std::string& use) {
        Label label;
        label.layer = layer;
        label.box = box;
        label.text = name;
        label.use = use;
        label.direction = "bidirectional";
        layout.labels.push_back(label);
    };
    supply("metal1", {0, -t.rail_width / 2, width, t.rail_width / 2}, ground, "ground");
    supply("metal1", {0, height - t.rail_width / 2, width, height + t.rail_width / 2}, power, "power");
    Coord x = t.track_x(0);
    for (const Port& port : source.ports) {
        if (port.direction == Direction::nwell) {
            supply("nwell", {x - li_width / 2, height - li_width / 2, x + li_width / 2, height + li_width / 2},
                   port.name, "power");
        }
        if (port.direction == Direction::pwell) {
            supply("pwell", {x - li_width / 2, -li_width / 2, x + li_width / 2, li_width / 2}, port.name, "ground");
        }
    }

    bool tap = source.cell_class == "welltap";
    layout.properties.push_back({"FIXED_BBOX", "0 0 " + std::to_string(width) + " " + std::to_string(height)});
    layout.properties.push_back({"LEFclass", tap ? "CORE WELLTAP" : "CORE"});
    layout.properties.push_back({"LEFsite", t.site});
    layout.properties.push_back({"LEFsymmetry", "X Y"});
    layout.properties.push_back({"MASKHINTS_NSDM", boxes(tap ? t.tap_nsdm : std::vector<Span>{t.nsdm}, width)});
    layout.properties.push_back({"MASKHINTS_PSDM", boxes(tap ? t.tap_psdm : std::vector<Span>{t.psdm}, width)});
    layout.properties.push_back({"MASKHINTS_HVTP", notches.empty() ? boxes({t.hvtp}, width)
                                                                   : rects(notched_strip(t, notches, width))});
}

std::pair<std::string, std::string> supply_nets(const Source& source)
{
    std::string ground, power;
    for (const Port& port : source.ports) {
        if (port.direction == Direction::ground) ground = port.name;
        if (port.direction == Direction::power) power = port.name;
    }
    if (ground.empty() || power.empty()) throw Error(source.path + ": the cell needs a power and a ground port");
    return {ground, power};
}

void draw_taps(const Source& source, const Template& t, Layout& layout)
{
    const auto [ground, power] = supply_nets(source);
    Coord x = (t.tap_x.low + t.tap_x.high) / 2;
    layout.add("psubdiff", {t.tap_x.low, t.ptap.low, t.tap_x.high, t.ptap.high}, ground);
    layout.add("nsubdiff", {t.tap_x.low, t.ntap.low, t.tap_x.high, t.ntap.high}, power);
    column_of_contacts(layout, "psubdiffcont", x, t.ptap, true, t.height, ground);
    column_of_contacts(layout, "nsubdiffcont", x, t.ntap, false, t.height, power);
}

}  // namespace elbow
