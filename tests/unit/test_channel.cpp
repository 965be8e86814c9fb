#include <algorithm>
#include <cmath>
#include <set>
#include <string>
#include <vector>

#include <boost/test/unit_test.hpp>

#include "build_cell/build_cell.hpp"
#include "common/text.hpp"
#include "compact/rules.hpp"
#include "fold/fold.hpp"
#include "place/channel.hpp"
#include "place/place.hpp"
#include "route/wires.hpp"

namespace {

using elbow::Coord;
using elbow::Rect;

const std::string cases = CASES_DIR "/symbolic/";

Coord um(double value)
{
    return std::llround(value * elbow::units_per_um);
}

elbow::Device special(Coord width)
{
    elbow::Device device;
    device.name = "MA";
    device.model = "special_nfet_01v8";
    device.width = width;
    device.length = 30;
    device.scaled = false;
    return device;
}

std::vector<const elbow::Shape*> shapes_of(const elbow::Layout& layout, const std::string& layer,
                                          const std::string& net)
{
    std::vector<const elbow::Shape*> found;
    for (const elbow::Shape& shape : layout.shapes) {
        if (shape.layer == layer && shape.net == net) found.push_back(&shape);
    }
    return found;
}

// the poly of one net that holds a box, with what it leaves round it on each side
bool enclosed(const elbow::Layout& layout, const std::string& layer, const Rect& inner, const std::string& net,
              Coord x_margin, Coord y_margin)
{
    for (const elbow::Shape* shape : shapes_of(layout, layer, net)) {
        const Rect& outer = shape->box;
        if (outer.x1 <= inner.x1 - x_margin && outer.x2 >= inner.x2 + x_margin && outer.y1 <= inner.y1 - y_margin
            && outer.y2 >= inner.y2 + y_margin) {
            return true;
        }
    }
    return false;
}

const elbow::Column* first_gate(const elbow::PlacedRow& row, const std::string& device)
{
    for (const elbow::Column& column : row.columns) {
        if (column.gate && column.device->name == device) return &column;
    }
    return nullptr;
}

std::string property(const elbow::Layout& layout, const std::string& key)
{
    for (const auto& [name, value] : layout.properties) {
        if (name == key) return value;
    }
    return "";
}

// the pieces that the shapes of one net fall into, where shapes join when they touch along an edge
// and share a conducting plane: poly, diffusion, li1 or met1, with the contacts on two planes
int pieces(const elbow::Layout& layout, const std::string& net)
{
    static const std::vector<std::pair<std::string, std::vector<int>>> planes = {
        {"poly", {0}}, {"scnmos", {0}}, {"scpmos", {0}}, {"scpmoshvt", {0}}, {"polycont", {0, 2}},
        {"ndiff", {1}}, {"pdiff", {1}}, {"ndiffc", {1, 2}}, {"pdiffc", {1, 2}}, {"locali", {2}},
        {"viali", {2, 3}}, {"metal1", {3}}};
    std::vector<std::pair<const Rect*, std::vector<int>>> shapes;
    for (const elbow::Shape& shape : layout.shapes) {
        if (shape.net != net) continue;
        for (const auto& [layer, on] : planes) {
            if (layer == shape.layer) shapes.push_back({&shape.box, on});
        }
    }
    std::vector<std::size_t> root(shapes.size());
    for (std::size_t i = 0; i < root.size(); ++i) root[i] = i;
    auto find = [&root](std::size_t i) {
        while (root[i] != i) i = root[i] = root[root[i]];
        return i;
    };
    for (std::size_t i = 0; i < shapes.size(); ++i) {
        for (std::size_t j = i + 1; j < shapes.size(); ++j) {
            const Rect& a = *shapes[i].first;
            const Rect& b = *shapes[j].first;
            Coord x = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
            Coord y = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
            bool touch = x >= 0 && y >= 0 && (x > 0 || y > 0);
            bool shared = false;
            for (int plane : shapes[i].second) {
                shared = shared || std::count(shapes[j].second.begin(), shapes[j].second.end(), plane);
            }
            if (touch && shared) root[find(i)] = find(j);
        }
    }
    std::set<std::size_t> roots;
    for (std::size_t i = 0; i < shapes.size(); ++i) roots.insert(find(i));
    return static_cast<int>(roots.size());
}

}  // namespace

BOOST_AUTO_TEST_CASE(special_fingers_stand_in_the_tallest_equal_tiers)
{
    // a tier is 0.36 um and 0.27 um of difftap.3: elbow16 holds three in its 2.04 um band, elbow8 one
    BOOST_TEST(elbow::find_template("elbow8").special_tiers() == 1);
    BOOST_TEST(elbow::find_template("elbow16").special_tiers() == 3);
    BOOST_TEST(elbow::find_template("elbow16").tier_pitch() == um(0.63));

    struct Case {
        int count, tiers, columns, high;
    };
    for (const Case& each : {Case{4, 3, 2, 2}, Case{6, 3, 2, 3}, Case{5, 3, 5, 1}, Case{3, 3, 1, 3},
                             Case{1, 3, 1, 1}, Case{6, 1, 6, 1}, Case{8, 3, 4, 2}}) {
        BOOST_TEST_CONTEXT(each.count << " fingers, " << each.tiers << " tiers at most")
        {
            elbow::Folded folded = elbow::fold_device(special(each.count * elbow::special_finger), 1, um(2.04),
                                                      each.tiers);
            BOOST_TEST(folded.fingers == each.columns);
            BOOST_TEST(folded.tiers == each.high);
            BOOST_TEST(folded.finger_width == elbow::special_finger);
        }
    }
}

BOOST_AUTO_TEST_CASE(a_pad_holds_its_contact_as_the_rules_ask)
{
    // upright in elbow16 (licon.8 0.05 at the sides, licon.8a 0.08 above and below); lying in elbow8,
    // where a bar over special fingers comes 0.205 under an upright pad
    struct Case {
        const char* template_name;
        double x_poly, y_poly, x_li, y_li;
    };
    elbow::Source source = elbow::read_source(cases + "pads_pair.sym");
    for (const Case& each : {Case{"elbow16", 0.05, 0.08, 0.0, 0.08}, Case{"elbow8", 0.08, 0.05, 0.08, 0.0}}) {
        BOOST_TEST_CONTEXT(each.template_name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.template_name);
            elbow::Layout layout = elbow::build_layout(source, cell_template, 1);
            for (const char* net : {"A", "B"}) {
                std::vector<const elbow::Shape*> contacts = shapes_of(layout, "polycont", net);
                BOOST_TEST_INFO(net);
                BOOST_REQUIRE(contacts.size() == 1u);
                const Rect& licon = contacts.front()->box;
                BOOST_TEST(licon.width() == um(0.17));
                BOOST_TEST((licon.y1 + licon.y2) / 2 == cell_template.channel_y(0));
                BOOST_TEST(enclosed(layout, "poly", licon, net, um(each.x_poly), um(each.y_poly)));
                BOOST_TEST(enclosed(layout, "locali", licon, net, um(each.x_li), um(each.y_li)));
            }
        }
    }
}

BOOST_AUTO_TEST_CASE(a_p_gate_over_a_run_drops_to_its_bar)
{
    // MA's six special fingers stand in one column each in elbow8 and three high in elbow16; the
    // bar joins them 0.075 over the top tier, and MPA, over the run, reaches down to it
    elbow::Source source = elbow::read_source(cases + "special_run.sym");
    for (const char* name : {"elbow8", "elbow16"}) {
        BOOST_TEST_CONTEXT(name)
        {
            const elbow::Template& cell_template = elbow::find_template(name);
            elbow::Placement placement = elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
            std::vector<const elbow::Column*> run;
            for (const elbow::Column& column : placement.n_row.columns) {
                if (column.gate && column.device->name == "MA") run.push_back(&column);
            }
            BOOST_REQUIRE(run.size() >= 2u);
            Coord top = run.front()->diffusion.high;
            Rect bar{run.front()->x - 15, top + um(0.075), run.back()->x + 15, top + um(0.225)};
            bool found = false;
            for (const elbow::Shape& shape : placement.channel.shapes) {
                found = found || (shape.layer == "poly" && shape.net == "A" && shape.box.x1 == bar.x1
                                  && shape.box.x2 == bar.x2 && shape.box.y1 == bar.y1 && shape.box.y2 == bar.y2);
            }
            BOOST_TEST(found);

            const elbow::Column* drop = first_gate(placement.p_row, "MPA");
            BOOST_REQUIRE(drop);
            BOOST_TEST((drop->x >= run.front()->x && drop->x <= run.back()->x));
            bool reaches = false;
            for (const elbow::Shape& shape : placement.channel.shapes) {
                reaches = reaches || (shape.layer == "poly" && shape.net == "A" && shape.box.x1 == drop->x - 15
                                      && shape.box.y1 == bar.y1 && shape.box.y2 == drop->diffusion.low);
            }
            BOOST_TEST(reaches);
        }
    }
}

BOOST_AUTO_TEST_CASE(a_run_with_no_p_gate_of_its_net_rises_through_one_gate)
{
    // MP's gate is Y, so exactly one of MA's gates runs on past the bar to the pad row
    elbow::Source source = elbow::read_source(cases + "lone_run.sym");
    for (const char* name : {"elbow8", "elbow16"}) {
        BOOST_TEST_CONTEXT(name)
        {
            const elbow::Template& cell_template = elbow::find_template(name);
            elbow::Placement placement = elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
            const elbow::Span pad = elbow::pad_zone(cell_template);
            int risers = 0, ending_on_the_bar = 0;
            for (const elbow::Column& column : placement.n_row.columns) {
                if (!column.gate) continue;
                for (const elbow::Shape& shape : placement.channel.shapes) {
                    if (shape.layer != "poly" || shape.box.x1 != column.x - 15 || shape.box.x2 != column.x + 15
                        || shape.box.y1 != column.diffusion.high) {
                        continue;
                    }
                    if (shape.box.y2 == pad.low) ++risers;
                    else if (shape.box.y2 == column.diffusion.high + um(0.225)) ++ending_on_the_bar;
                }
            }
            int columns = elbow::fold(source, 1, cell_template).front().fingers;
            BOOST_TEST(columns >= 2);
            BOOST_TEST(risers == 1);
            BOOST_TEST(ending_on_the_bar == columns - 1);
        }
    }
}

BOOST_AUTO_TEST_CASE(hvtp_is_notched_round_a_pfet_01v8_and_closed_above_it)
{
    // MPA's finger hangs from 0.56 under the top edge (hvtp.2 0.38 and hvtp.4 0.18), and its notch
    // keeps 0.38 from the cell's side, so its gate moves in to 0.56 + 0.075 from it
    struct Case {
        const char* template_name;
        double top, strip_low, height;
    };
    elbow::Source source = elbow::read_source(cases + "notched.sym");
    for (const Case& each : {Case{"elbow8", 2.16, 1.25, 2.72}, Case{"elbow16", 4.88, 2.72, 5.44}}) {
        BOOST_TEST_CONTEXT(each.template_name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.template_name);
            elbow::Placement placement = elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
            const elbow::Column* std_gate = first_gate(placement.p_row, "MPA");
            const elbow::Column* hvt_gate = first_gate(placement.p_row, "MPB");
            BOOST_REQUIRE(std_gate);
            BOOST_REQUIRE(hvt_gate);
            BOOST_TEST(std_gate->diffusion.high == um(each.top));
            BOOST_TEST(hvt_gate->diffusion.high == cell_template.p_diffusion.high);
            BOOST_TEST(std_gate->x - 15 >= um(0.56));

            BOOST_REQUIRE(placement.channel.notches.size() == 1u);
            const elbow::Span& notch = placement.channel.notches.front();
            BOOST_TEST(notch.low == std_gate->x - 15 - um(0.18));
            BOOST_TEST(notch.high >= std_gate->x + 15 + um(0.18));
            BOOST_TEST(notch.high <= hvt_gate->x - 15 - um(0.18));

            // the strip less the notch: the band along the top edge and a piece on each side
            elbow::Layout layout = elbow::build_layout(source, cell_template, 1);
            auto box = [&](Coord x1, double y1, Coord x2, double y2) {
                return std::to_string(x1) + " " + std::to_string(um(y1)) + " " + std::to_string(x2) + " "
                       + std::to_string(um(y2));
            };
            std::string expected = box(0, each.top + 0.18, layout.width, each.height) + " "
                                   + box(0, each.strip_low, notch.low, each.top + 0.18) + " "
                                   + box(notch.high, each.strip_low, layout.width, each.top + 0.18);
            BOOST_TEST(property(layout, "MASKHINTS_HVTP") == expected);
        }
    }
}

BOOST_AUTO_TEST_CASE(an_n_gate_goes_under_the_p_gate_of_its_net)
{
    // MNA's gate of A may not sit within a half step of MPB's gate of B
    elbow::Source source = elbow::read_source(cases + "apart.sym");
    for (const char* name : {"elbow8", "elbow16"}) {
        BOOST_TEST_CONTEXT(name)
        {
            const elbow::Template& cell_template = elbow::find_template(name);
            elbow::Placement placement = elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
            const elbow::Column* n_gate = first_gate(placement.n_row, "MNA");
            const elbow::Column* other = first_gate(placement.p_row, "MPB");
            const elbow::Column* own = first_gate(placement.p_row, "MPA");
            BOOST_REQUIRE(n_gate);
            BOOST_TEST(n_gate->x == own->x);
            BOOST_TEST(std::abs(n_gate->x - other->x) >= 2 * elbow::half_step);
        }
    }
}

BOOST_AUTO_TEST_CASE(a_contact_between_fingers_of_two_widths_stays_beside_the_wider)
{
    // MB's 0.64 finger must enclose the contact of m and reach poly.7 past its gate, so the contact
    // sits a half step from MB and MA's narrower gate moves off until it is poly.4 from that diffusion
    elbow::Source source = elbow::read_source(cases + "step.sym");
    for (const char* name : {"elbow8", "elbow16"}) {
        BOOST_TEST_CONTEXT(name)
        {
            const elbow::Template& cell_template = elbow::find_template(name);
            elbow::Placement placement = elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
            const auto& row = placement.n_row.columns;
            BOOST_REQUIRE(row.size() == 5u);
            BOOST_TEST(row[2].net == "m");
            BOOST_TEST(row[3].x - row[2].x == elbow::half_step);
            BOOST_TEST((row[2].x - 29) - (row[1].x + 15) >= elbow::rules::poly_diff_space);
            BOOST_TEST((row[3].x - 15) - (row[2].x - 29) >= elbow::rules::diff_gate_extension);

            // MB's diffusion runs licon.5c past the column of m, which is bare here: m joins nothing else
            elbow::Layout layout = elbow::build_layout(source, cell_template, 1);
            BOOST_TEST(row[2].bare);
            bool wide = false;
            for (const elbow::Shape& shape : layout.shapes) {
                wide = wide || (shape.layer == "ndiff" && shape.box.height() == row[3].finger_width
                                && shape.box.x1 == row[2].x - 29);
            }
            BOOST_TEST(wide);
        }
    }
}

BOOST_AUTO_TEST_CASE(an_ordered_row_takes_the_flips_with_the_fewest_breaks)
{
    // forward, MA ends on m and MB starts on m; the other flips would break the row
    elbow::Source source = elbow::read_source(cases + "step.sym");
    const elbow::Template& cell_template = elbow::find_template("elbow16");
    elbow::Placement placement = elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
    std::vector<std::string> nets;
    for (const elbow::Column& column : placement.n_row.columns) nets.push_back(column.net);
    BOOST_TEST(nets == (std::vector<std::string>{"VGND", "A", "m", "B", "Y"}), boost::test_tools::per_element());

    // and the order, not the orderer, decides the sequence: MB first breaks nothing either
    std::string text = elbow::read_text(cases + "step.sym");
    text.replace(text.find("order n MA MB"), 13, "order n MB MA");
    elbow::Source reversed = elbow::parse_source(text, "reversed.sym");
    elbow::Placement other = elbow::place(reversed, elbow::fold(reversed, 1, cell_template), cell_template);
    nets.clear();
    for (const elbow::Column& column : other.n_row.columns) nets.push_back(column.net);
    BOOST_TEST(nets == (std::vector<std::string>{"Y", "B", "m", "A", "VGND"}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(no_two_vias_of_a_routed_cell_are_closer_than_ct_2)
{
    for (const char* family : {"awp_buf_dr", "awp_and2_dr", "awp_xor2_dr"}) {
        BOOST_TEST_CONTEXT(family)
        {
            elbow::Source source = elbow::read_source(CASES_DIR "/../../cells/" + std::string(family) + ".sym");
            elbow::Layout layout = elbow::build_layout(source, elbow::find_template("elbow16"), source.drives.front());
            std::vector<Rect> vias;
            for (const elbow::Shape& shape : layout.shapes) {
                if (shape.layer == "viali") vias.push_back(shape.box);
            }
            BOOST_TEST(!vias.empty());
            int close = 0;
            for (std::size_t i = 0; i < vias.size(); ++i) {
                for (std::size_t j = i + 1; j < vias.size(); ++j) {
                    Coord gap = elbow::separation(vias[i], vias[j]);
                    if (gap > 0 && gap < elbow::rules::mcon_space) ++close;
                }
            }
            BOOST_TEST(close == 0);
        }
    }
}

BOOST_AUTO_TEST_CASE(a_net_with_gate_uses_is_joined_though_its_column_is_bare)
{
    elbow::Source source = elbow::read_source(cases + "mux_open.sym");
    elbow::Layout layout = elbow::build_layout(source, elbow::find_template("elbow16"), 1);
    BOOST_TEST(!shapes_of(layout, "scnmos", "M").empty());
    BOOST_TEST(pieces(layout, "M") == 1);
}

BOOST_AUTO_TEST_CASE(two_pins_asked_on_one_track_are_both_joined)
{
    elbow::Source source = elbow::read_source(cases + "mux_same_track.sym");
    elbow::Layout layout = elbow::build_layout(source, elbow::find_template("elbow16"), 1);
    for (const char* net : {"A", "B", "M", "X"}) {
        BOOST_TEST_CONTEXT(net) { BOOST_TEST(pieces(layout, net) == 1); }
    }
}

BOOST_AUTO_TEST_CASE(a_strap_too_close_to_diffusion_or_pads_is_refused)
{
    struct Expected {
        const char* source;
        const char* message;
    };
    for (const Expected& each :
         {Expected{"strap_near_diffusion.sym", "the poly track -1 of A comes too close to the diffusion at x 0.280 um"},
          Expected{"strap_and_pads.sym",
                   "the poly track 0 of A comes closer than poly.2 to the pad row of the gate nets without a track"}}) {
        elbow::Source source = elbow::read_source(cases + each.source);
        for (const char* name : {"elbow8", "elbow16"}) {
            BOOST_TEST_CONTEXT(each.source << " in " << name)
            {
                try {
                    elbow::build_layout(source, elbow::find_template(name), 1);
                    BOOST_ERROR("the strap was drawn");
                } catch (const elbow::Error& error) {
                    BOOST_TEST(std::string(error.what()).find(each.message) != std::string::npos);
                }
            }
        }
    }
}

BOOST_AUTO_TEST_CASE(random_sources_route_into_one_piece_a_net_and_keep_the_spacing)
{
    // fuzz_155 is refused in elbow8, where its eight signal nets share nodes after every round
    struct Case {
        const char* source;
        std::vector<const char*> templates;
    };
    for (const Case& each : {Case{"fuzz_150.sym", {"elbow8", "elbow16"}}, Case{"fuzz_155.sym", {"elbow16"}},
                             Case{"fuzz_1014.sym", {"elbow8", "elbow16"}}}) {
        elbow::Source source = elbow::read_source(cases + each.source);
        for (const char* name : each.templates) {
            BOOST_TEST_CONTEXT(each.source << " in " << name)
            {
                elbow::Layout layout = elbow::build_layout(source, elbow::find_template(name), 1);
                BOOST_CHECK_NO_THROW(elbow::check_nets(layout));
                std::set<std::string> nets;
                for (const elbow::Shape& shape : layout.shapes) {
                    if (!shape.net.empty() && shape.net != "VPB" && shape.net != "VNB") nets.insert(shape.net);
                }
                for (const std::string& net : nets) {
                    BOOST_TEST_CONTEXT(net) { BOOST_TEST(pieces(layout, net) == 1); }
                }
            }
        }
    }
}
