#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <boost/test/unit_test.hpp>

#include "build_cell/build_cell.hpp"
#include "common/text.hpp"
#include "fold/fold.hpp"
#include "magic/writer.hpp"
#include "place/place.hpp"

namespace {

using elbow::Coord;
using elbow::Rect;

const std::string cases = CASES_DIR "/symbolic/";

Coord um(double value)
{
    return std::llround(value * elbow::units_per_um);
}

Rect box(double x1, double y1, double x2, double y2)
{
    return {um(x1), um(y1), um(x2), um(y2)};
}

std::string text(const Rect& r)
{
    std::ostringstream out;
    out << elbow::format_um(r.x1) << ' ' << elbow::format_um(r.y1) << ' ' << elbow::format_um(r.x2) << ' '
        << elbow::format_um(r.y2);
    return out.str();
}

// pitches of doc/symbolic.rst: the first contact 0.28 from the side (0.085 half contact, 0.06 licon.5c,
// 0.135 half of difftap.3), a contact 0.215 from a gate (0.085, 0.055 licon.11, 0.075 half gate), and
// the two contacts of a break four half steps apart, which the 0.56 of difftap.3 and licon.5c rounds
// up to on the grid of whole steps
constexpr double side = 0.28;
constexpr double contact_to_gate = 0.215;
constexpr double across_break = 4 * contact_to_gate;

// x of a row of `first` columns, a break, and `second` columns
std::vector<double> columns_x(int first, int second)
{
    std::vector<double> xs;
    for (int i = 0; i < first; ++i) xs.push_back(side + i * contact_to_gate);
    double start = side + (first - 1) * contact_to_gate + across_break;
    for (int i = 0; i < second; ++i) xs.push_back(start + i * contact_to_gate);
    return xs;
}

std::vector<Coord> placed_x(const elbow::PlacedRow& row)
{
    std::vector<Coord> xs;
    for (const elbow::Column& column : row.columns) xs.push_back(column.x);
    return xs;
}

bool drawn(const elbow::Layout& layout, const std::string& layer, const Rect& wanted, const std::string& net)
{
    for (const elbow::Shape& shape : layout.shapes) {
        if (shape.layer == layer && shape.net == net && shape.box.x1 == wanted.x1 && shape.box.y1 == wanted.y1
            && shape.box.x2 == wanted.x2 && shape.box.y2 == wanted.y2) {
            return true;
        }
    }
    return false;
}

std::vector<Coord> contact_bottoms(const elbow::Layout& layout, const std::string& layer, Coord x)
{
    std::vector<Coord> bottoms;
    for (const elbow::Shape& shape : layout.shapes) {
        if (shape.layer == layer && shape.box.x1 == x - um(0.085) && shape.box.x2 == x + um(0.085)) {
            bottoms.push_back(shape.box.y1);
        }
    }
    return bottoms;
}

std::vector<Coord> coords(const std::vector<double>& values)
{
    std::vector<Coord> result;
    for (double value : values) result.push_back(um(value));
    return result;
}

elbow::Placement placed(const elbow::Source& source, const elbow::Template& cell_template)
{
    return elbow::place(source, elbow::fold(source, 1, cell_template), cell_template);
}

// the longer row of each source has the break: MA folds to an even count, ends on the rail net and
// leaves x to a new island for MB
struct Break {
    const char* source;
    const char* template_name;
    bool n;
    int first, second;                 // columns before and after the break
    double width;
    double ma_low, ma_high;            // y of MA's fingers
    double mb_low, mb_high;            // y of MB's finger
    std::vector<double> last_contacts;  // bottoms of the contacts at the end of the first island
    std::vector<double> first_contacts; // and at the start of the second
};

// contacts are 0.17 at a pitch of 0.34 (licon.1, licon.2), centred in a room that starts 0.04 inside
// the diffusion (licon.5a) and stays 0.25 (li.3 0.17, li.5 0.08) clear of the li1 of another net: the
// row's rail, whose edge is 0.085 inside the cell, or for a rail strap the track next to the gate strap
const std::vector<Break> breaks = {
    // four fingers of 0.60 from 0.235; MB 0.42
    // last: room 0.275 to 0.515 (track -1 at 0.85), one contact at 0.31
    // first: room 0.335 (0.085 + 0.25) to 0.615 (0.655 - 0.04), one at 0.39
    {"break_long_n.sym", "elbow8", true, 9, 3, 3.68, 0.235, 0.835, 0.235, 0.655, {0.31}, {0.39}},

    // two fingers of 1.20 from 0.235
    // last: room 0.275 to 1.395, three contacts fill 0.85 and start at 0.41
    {"break_long_n.sym", "elbow16", true, 5, 3, 2.76, 0.235, 1.435, 0.235, 0.655, {0.41, 0.75, 1.09}, {0.39}},

    // four fingers of 0.80 down from 2.485
    // last: room 1.865 (track 1 at 1.53, 1.615 + 0.25) to 2.445, two contacts fill 0.51 and start at 1.90
    // first: room 2.105 to 2.385 (2.72 - 0.085 - 0.25), one at 2.16
    {"break_long_p.sym", "elbow8", false, 9, 3, 3.68, 1.685, 2.485, 2.065, 2.485, {1.90, 2.24}, {2.16}},

    // two fingers of 1.60 down from 5.205
    // last: room 3.645 to 5.165, four contacts fill 1.19 and start at 3.81
    // first: room 4.825 to 5.105 (5.44 - 0.085 - 0.25), one at 4.88
    {"break_long_p.sym", "elbow16", false, 5, 3, 2.76, 3.605, 5.205, 4.785, 5.205, {3.81, 4.15, 4.49, 4.83}, {4.88}},
};

}  // namespace

BOOST_AUTO_TEST_CASE(columns_of_the_longer_row_keep_their_own_pitch)
{
    for (const Break& each : breaks) {
        BOOST_TEST_CONTEXT(each.source << " in " << each.template_name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.template_name);
            elbow::Source source = elbow::read_source(cases + each.source);
            elbow::Placement placement = placed(source, cell_template);
            const elbow::PlacedRow& longer = each.n ? placement.n_row : placement.p_row;
            const elbow::PlacedRow& shorter = each.n ? placement.p_row : placement.n_row;

            BOOST_TEST(placed_x(longer) == coords(columns_x(each.first, each.second)),
                       boost::test_tools::per_element());

            // the shorter row is one device: 0.28, 0.495, 0.71
            BOOST_TEST(placed_x(shorter) == coords(columns_x(3, 0)), boost::test_tools::per_element());

            // the last contact and 0.28, up to whole sites of 0.46: 3.29 + 0.28 = 3.57 takes 8 sites in
            // elbow8, and 2.43 + 0.28 = 2.71 takes 6 in elbow16
            BOOST_TEST(placement.width == um(each.width));
        }
    }
}

BOOST_AUTO_TEST_CASE(the_island_after_a_break_has_diffusion_on_both_sides)
{
    // a gate's diffusion runs 0.145 past the contact on each side (0.085 half contact, 0.06 licon.5c)
    constexpr double end = 0.145;

    for (const Break& each : breaks) {
        BOOST_TEST_CONTEXT(each.source << " in " << each.template_name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.template_name);
            elbow::Source source = elbow::read_source(cases + each.source);
            elbow::Layout layout = elbow::build_layout(source, cell_template, 1);
            const std::string diffusion = each.n ? "ndiff" : "pdiff";

            std::vector<double> xs = columns_x(each.first, each.second);
            double before_last = xs[each.first - 3];
            double last = xs[each.first - 1];
            double first = xs[each.first];
            double gate = xs[each.first + 1];
            double right = xs.back();

            // MA's last finger closes the first island, MB's only finger makes the second
            Rect closing = box(before_last - end, each.ma_low, last + end, each.ma_high);
            Rect opening = box(first - end, each.mb_low, right + end, each.mb_high);
            BOOST_TEST_INFO("first island ends " << text(closing));
            BOOST_TEST(drawn(layout, diffusion, closing, ""));
            BOOST_TEST_INFO("second island " << text(opening));
            BOOST_TEST(drawn(layout, diffusion, opening, ""));

            // 0.86 - 2 * 0.145 leaves more than difftap.3 between the islands, and nothing of the row
            // lies in it
            BOOST_TEST(opening.x1 - closing.x2 == um(0.57));
            for (const elbow::Shape& shape : layout.shapes) {
                if (shape.layer != diffusion && shape.layer != "scnmos" && shape.layer != "scpmoshvt") continue;
                BOOST_TEST_INFO(shape.layer << " at " << text(shape.box));
                BOOST_TEST((shape.box.x2 <= closing.x2 || shape.box.x1 >= opening.x1));
            }

            // MB's gate, beyond the end of the shorter row: 0.15 long, centred on its column
            BOOST_TEST(drawn(layout, elbow::gate_layer(*source.find_device("MB")),
                             box(gate - 0.075, each.mb_low, gate + 0.075, each.mb_high), "B"));
        }
    }
}

BOOST_AUTO_TEST_CASE(contacts_on_both_sides_of_a_break)
{
    for (const Break& each : breaks) {
        BOOST_TEST_CONTEXT(each.source << " in " << each.template_name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.template_name);
            elbow::Source source = elbow::read_source(cases + each.source);
            elbow::Layout layout = elbow::build_layout(source, cell_template, 1);
            const std::string contact = each.n ? "ndiffc" : "pdiffc";

            std::vector<double> xs = columns_x(each.first, each.second);
            double last = xs[each.first - 1];
            double first = xs[each.first];
            BOOST_TEST(contact_bottoms(layout, contact, um(last)) == coords(each.last_contacts),
                       boost::test_tools::per_element());
            BOOST_TEST(contact_bottoms(layout, contact, um(first)) == coords(each.first_contacts),
                       boost::test_tools::per_element());

            // 0.17 square, centred on the column
            Rect top = box(first - 0.085, each.first_contacts.back(), first + 0.085, each.first_contacts.back() + 0.17);
            BOOST_TEST_INFO(text(top));
            BOOST_TEST(drawn(layout, contact, top, "x"));
        }
    }
}

BOOST_AUTO_TEST_CASE(well_labels_sit_on_the_first_x_track_at_the_cell_edges)
{
    // 0.17 squares like the pins, centred where x track 0 (0.23 + 0 * 0.46) crosses the VGND edge
    // (y 0) and the VPWR edge (the cell height)
    const Rect pwell = box(0.23 - 0.085, -0.085, 0.23 + 0.085, 0.085);

    struct Well {
        const char* template_name;
        double height;
    };
    for (const Well& each : {Well{"elbow8", 2.72}, Well{"elbow16", 5.44}}) {
        BOOST_TEST_CONTEXT(each.template_name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.template_name);
            elbow::Source source = elbow::read_source(cases + "break_long_n.sym");
            elbow::Layout layout = elbow::build_layout(source, cell_template, 1);
            const Rect nwell = box(0.23 - 0.085, each.height - 0.085, 0.23 + 0.085, each.height + 0.085);

            const elbow::Label* body = nullptr;
            const elbow::Label* tub = nullptr;
            for (const elbow::Label& label : layout.labels) {
                if (label.text == "VNB") body = &label;
                if (label.text == "VPB") tub = &label;
            }
            BOOST_REQUIRE(body);
            BOOST_REQUIRE(tub);

            BOOST_TEST(body->layer == "pwell");
            BOOST_TEST(body->use == "ground");
            BOOST_TEST_INFO("VNB at " << text(body->box));
            BOOST_TEST(body->box.x1 == pwell.x1);
            BOOST_TEST(body->box.x2 == pwell.x2);
            BOOST_TEST(body->box.y1 == pwell.y1);
            BOOST_TEST(body->box.y2 == pwell.y2);

            BOOST_TEST(tub->layer == "nwell");
            BOOST_TEST_INFO("VPB at " << text(tub->box));
            BOOST_TEST(tub->box.x1 == nwell.x1);
            BOOST_TEST(tub->box.x2 == nwell.x2);
            BOOST_TEST(tub->box.y1 == nwell.y1);
            BOOST_TEST(tub->box.y2 == nwell.y2);

            // each label lies on its own well
            for (const elbow::Shape& shape : layout.shapes) {
                const elbow::Label* label = shape.layer == "pwell" ? body : shape.layer == "nwell" ? tub : nullptr;
                if (!label) continue;
                BOOST_TEST(shape.box.x1 <= label->box.x1);
                BOOST_TEST(shape.box.y1 <= label->box.y1);
                BOOST_TEST(shape.box.x2 >= label->box.x2);
                BOOST_TEST(shape.box.y2 >= label->box.y2);
            }

            // and the .mag carries the same box, in units of 0.005 um
            std::string mag = elbow::write_mag(layout, "test");
            BOOST_TEST(mag.find("flabel pwell s 29 -17 63 17 ") != std::string::npos);
        }
    }
}

BOOST_AUTO_TEST_CASE(a_bare_column_keeps_the_pitch_of_a_contact_column)
{
    // the stack's bare column (m, which joins nothing but MA and MB) lies on the grid like any
    // contact column, so the two rows keep one column each at 0.28, 0.495, 0.71, 0.925 and 1.14
    const std::vector<double> expected = {side, side + contact_to_gate, side + 2 * contact_to_gate,
                                          side + 3 * contact_to_gate, side + 4 * contact_to_gate};

    for (const char* name : {"stack_bare_n.sym", "stack_bare_p.sym"}) {
        for (const char* template_name : {"elbow8", "elbow16"}) {
            BOOST_TEST_CONTEXT(name << " in " << template_name)
            {
                const elbow::Template& cell_template = elbow::find_template(template_name);
                std::string path = cases + name;
                // A and B strapped on poly, so that no pad of the channel moves a gate
                std::string text = elbow::read_text(path) + "track A poly 0\ntrack A li1 0\ntrack B poly 1\n"
                                   "track B li1 1\n";
                elbow::Source source = elbow::parse_source(text, path);
                elbow::Placement placement = placed(source, cell_template);
                const elbow::PlacedRow& stack = name == std::string("stack_bare_n.sym") ? placement.n_row
                                                                                          : placement.p_row;
                BOOST_REQUIRE(stack.columns.size() == 5u);
                BOOST_TEST(stack.columns[2].bare);
                BOOST_TEST(placed_x(placement.n_row) == coords(expected), boost::test_tools::per_element());
                BOOST_TEST(placed_x(placement.p_row) == coords(expected), boost::test_tools::per_element());
            }
        }
    }
}
