#include <string>

#include <boost/test/unit_test.hpp>

#include "build_cell/build_cell.hpp"
#include "common/text.hpp"
#include "fold/fold.hpp"
#include "place/place.hpp"

namespace {

const std::string cases = CASES_DIR "/symbolic/";

bool same_shapes(const elbow::Layout& a, const elbow::Layout& b)
{
    if (a.width != b.width || a.shapes.size() != b.shapes.size() || a.labels.size() != b.labels.size()) return false;
    for (std::size_t i = 0; i < a.shapes.size(); ++i) {
        const elbow::Shape& first = a.shapes[i];
        const elbow::Shape& second = b.shapes[i];
        if (first.layer != second.layer || first.net != second.net || first.box.x1 != second.box.x1
            || first.box.y1 != second.box.y1 || first.box.x2 != second.box.x2 || first.box.y2 != second.box.y2) {
            return false;
        }
    }
    return true;
}

int islands(const elbow::PlacedRow& row)
{
    return row.columns.empty() ? 0 : row.columns.back().island + 1;
}

}  // namespace

BOOST_AUTO_TEST_CASE(an_inverter_without_rows_places_as_the_stated_one)
{
    elbow::Source stated = elbow::read_source(CASES_DIR "/../../cells/inv.sym");
    elbow::Source free = elbow::read_source(cases + "inv_unordered.sym");
    BOOST_TEST(free.n_row.items.empty());
    for (const char* name : {"elbow8", "elbow16"}) {
        const elbow::Template& cell_template = elbow::find_template(name);
        BOOST_TEST(same_shapes(elbow::build_layout(stated, cell_template, 4),
                               elbow::build_layout(free, cell_template, 4)));
    }
}

BOOST_AUTO_TEST_CASE(parallel_devices_share_diffusion_and_gate_columns)
{
    elbow::Source source = elbow::read_source(cases + "parallel_unordered.sym");
    for (const char* name : {"elbow8", "elbow16"}) {
        const elbow::Template& cell_template = elbow::find_template(name);
        std::vector<elbow::Folded> folded = elbow::fold(source, 2, cell_template);
        elbow::Placement placement = elbow::place(source, folded, cell_template);
        const auto& n = placement.n_row.columns;
        const auto& p = placement.p_row.columns;
        BOOST_TEST(islands(placement.n_row) == 1);
        BOOST_TEST(islands(placement.p_row) == 1);
        BOOST_REQUIRE(n.size() == p.size());
        for (std::size_t i = 0; i < n.size(); ++i) {
            BOOST_TEST(n[i].gate == p[i].gate);
            BOOST_TEST(n[i].x == p[i].x);
        }
        BOOST_CHECK_NO_THROW(elbow::build_layout(source, cell_template, 2));
    }
}

BOOST_AUTO_TEST_CASE(special_fingers_stay_special_in_both_templates)
{
    // MA's four fingers stand in one tier in elbow8 and two in elbow16, where a column holds two of
    // them; in elbow8 MA starts on x to hand x on to MB, and in elbow16 its tiers may not share a
    // contact with MB's single finger, so MB starts an island of its own
    struct Expected {
        const char* name;
        int columns, tiers, islands;
    };
    elbow::Source source = elbow::read_source(cases + "special_unordered.sym");
    for (const Expected& each : {Expected{"elbow8", 4, 1, 1}, Expected{"elbow16", 2, 2, 2}}) {
        BOOST_TEST_CONTEXT(each.name)
        {
            const elbow::Template& cell_template = elbow::find_template(each.name);
            std::vector<elbow::Folded> folded = elbow::fold(source, 2, cell_template);
            elbow::Placement placement = elbow::place(source, folded, cell_template);
            int special = 0, other = 0;
            for (const elbow::Column& column : placement.n_row.columns) {
                if (!column.gate) continue;
                if (column.device->name == "MA") {
                    ++special;
                    BOOST_TEST(column.device->model == "special_nfet_01v8");
                    BOOST_TEST(column.finger_width == elbow::special_finger);
                    BOOST_TEST(column.tiers == each.tiers);
                    BOOST_TEST(column.segments.size() == static_cast<std::size_t>(each.tiers));
                    for (const elbow::Span& finger : column.segments) BOOST_TEST(finger.length() == elbow::special_finger);
                    BOOST_TEST(column.net == "A");
                } else {
                    ++other;
                    BOOST_TEST(column.device->model == "nfet_01v8");
                    BOOST_TEST(column.finger_width == 84);
                }
            }
            BOOST_TEST(special == each.columns);
            BOOST_TEST(other == 1);
            BOOST_TEST(islands(placement.n_row) == each.islands);
        }
    }
}

BOOST_AUTO_TEST_CASE(a_stated_row_wins)
{
    // started on VGND, MA ends on VGND, so MB needs a diffusion of its own
    std::string path = cases + "special_unordered.sym";
    std::string text = elbow::read_text(path) + "row n VGND MA x MB Y\n";
    elbow::Source source = elbow::parse_source(text, path);
    const elbow::Template& cell_template = elbow::find_template("elbow16");
    elbow::Placement placement = elbow::place(source, elbow::fold(source, 2, cell_template), cell_template);
    BOOST_TEST(islands(placement.n_row) == 2);
    BOOST_TEST(placement.n_row.columns.front().net == "VGND");
}

BOOST_AUTO_TEST_CASE(a_row_over_the_limit_fails_the_cell)
{
    std::string text = "cell wide 1\nport VPWR power\nport VGND ground\n";
    for (int i = 0; i <= 64; ++i) {
        text += "device M" + std::to_string(i) + " nfet_01v8 n" + std::to_string(i + 1) + " A n"
                + std::to_string(i) + " VGND 0.42 0.15 fixed\n";
    }
    elbow::Source source = elbow::parse_source(text, "wide.sym");
    const elbow::Template& cell_template = elbow::find_template("elbow16");
    try {
        elbow::build_layout(source, cell_template, 1);
        BOOST_ERROR("a row of 65 devices was ordered");
    } catch (const elbow::Error& error) {
        BOOST_TEST(std::string(error.what())
                   == "wide.sym: elbow16__wide_1: the n row holds 65 devices, over the limit of 64 that elbow orders");
    }
}

BOOST_AUTO_TEST_CASE(a_cell_one_site_past_the_tap_reach_is_refused)
{
    // the inverter of drive 66 places in 63 sites of elbow8, the taps' reach; drive 67 in 64
    elbow::Source source = elbow::read_source(CASES_DIR "/../../cells/inv.sym");
    const elbow::Template& cell_template = elbow::find_template("elbow8");
    elbow::Placement placement = elbow::place(source, elbow::fold(source, 66, cell_template), cell_template);
    BOOST_TEST(placement.width == elbow::Template::most_sites * cell_template.site_width);
    try {
        elbow::place(source, elbow::fold(source, 67, cell_template), cell_template);
        BOOST_ERROR("an inverter of 64 sites was placed");
    } catch (const elbow::Error& error) {
        BOOST_TEST(std::string(error.what()) == "the cell is 64 sites wide, over the 63 that fit between two taps");
    }
}
