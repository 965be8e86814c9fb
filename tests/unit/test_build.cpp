#include <algorithm>

#include <boost/test/unit_test.hpp>

#include "build_cell/build_cell.hpp"
#include "common/text.hpp"
#include "symbolic/source.hpp"

namespace {

const std::string cases = CASES_DIR "/symbolic/";

elbow::Coord count(const elbow::Layout& layout, const std::string& layer)
{
    elbow::Coord found = 0;
    for (const elbow::Shape& shape : layout.shapes) found += shape.layer == layer;
    return found;
}

}  // namespace

BOOST_AUTO_TEST_CASE(inverter_in_both_templates)
{
    elbow::Source source = elbow::read_source(CASES_DIR "/../../cells/inv.sym");
    elbow::Layout small = elbow::build_layout(source, elbow::find_template("elbow8"), 4);
    BOOST_TEST(small.name == "elbow8__inv_4");
    BOOST_TEST(small.width == 460);
    BOOST_TEST(count(small, "scnmos") == 4);
    BOOST_TEST(count(small, "scpmoshvt") == 4);

    elbow::Layout tall = elbow::build_layout(source, elbow::find_template("elbow16"), 4);
    BOOST_TEST(tall.height == 1088);
    BOOST_TEST(count(tall, "scnmos") == 2);
    BOOST_TEST(tall.width % 92 == 0);
}

BOOST_AUTO_TEST_CASE(a_track_outside_the_template_fails)
{
    elbow::Source source = elbow::read_source(cases + "track_outside_template.sym");
    BOOST_CHECK_THROW(elbow::build_layout(source, elbow::find_template("elbow8"), 4), elbow::Error);
    BOOST_CHECK_NO_THROW(elbow::build_layout(source, elbow::find_template("elbow16"), 4));
}

BOOST_AUTO_TEST_CASE(a_pin_on_the_row_beside_a_rail_fails)
{
    // the grid's first and last rows touch the li1 rails; the rows inside them hold pins
    struct Case {
        const char* name;
        int lowest, highest;
    };
    const std::string text = elbow::read_text(CASES_DIR "/../../cells/inv.sym");
    for (const Case& each : {Case{"elbow8", -2, 3}, Case{"elbow16", -6, 7}}) {
        const elbow::Template& cell_template = elbow::find_template(each.name);
        for (int track : {each.lowest - 1, each.lowest, each.highest, each.highest + 1}) {
            std::string moved = text;
            moved.replace(moved.find("port Y output -1"), 16, "port Y output " + std::to_string(track));
            elbow::Source source = elbow::parse_source(moved, "inv.sym");
            BOOST_TEST_CONTEXT(each.name << ", Y on track " << track)
            {
                if (track < each.lowest || track > each.highest) {
                    try {
                        elbow::build_layout(source, cell_template, 4);
                        BOOST_ERROR("the pin was drawn");
                    } catch (const elbow::Error& error) {
                        BOOST_TEST(std::string(error.what()).find("the pin track of Y lies outside the template")
                                   != std::string::npos);
                    }
                } else {
                    BOOST_CHECK_NO_THROW(elbow::build_layout(source, cell_template, 4));
                }
            }
        }
    }
}

BOOST_AUTO_TEST_CASE(an_unfoldable_device_is_named)
{
    elbow::Source source = elbow::read_source(cases + "unfoldable.sym");
    try {
        elbow::build_layout(source, elbow::find_template("elbow8"), 4);
        BOOST_ERROR("a 0.70 um nfet_01v8 was folded in elbow8");
    } catch (const elbow::Error& error) {
        BOOST_TEST(std::string(error.what()).find("device MN") != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(unknown_template)
{
    BOOST_CHECK_THROW(elbow::find_template("nokit"), elbow::Error);
}

BOOST_AUTO_TEST_CASE(the_output_is_routed_and_labelled)
{
    elbow::Source source = elbow::read_source(CASES_DIR "/../../cells/inv.sym");
    for (const char* name : {"elbow8", "elbow16"}) {
        const elbow::Template& cell_template = elbow::find_template(name);
        elbow::Layout layout = elbow::build_layout(source, cell_template, 4);
        auto pin = std::find_if(layout.labels.begin(), layout.labels.end(),
                                [](const elbow::Label& label) { return label.text == "Y"; });
        BOOST_REQUIRE(pin != layout.labels.end());
        BOOST_TEST(pin->layer == "locali");
        elbow::Coord x = (pin->box.x1 + pin->box.x2) / 2, y = (pin->box.y1 + pin->box.y2) / 2;
        BOOST_TEST((x - cell_template.track_x0) % cell_template.track_pitch_x == 0);
        BOOST_TEST(y == cell_template.channel_y(-1));
    }
}
