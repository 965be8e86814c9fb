#include <string>
#include <vector>

#include <boost/test/unit_test.hpp>

#include "symbolic/source.hpp"

namespace {

const std::string cases = CASES_DIR "/symbolic/";

// the reader must fail with the file, the line and the reason
void expect_refusal(const std::string& name, int line, const std::string& reason)
{
    std::string path = cases + name + ".sym";
    try {
        elbow::read_source(path);
        BOOST_ERROR(name + " was accepted");
    } catch (const elbow::Error& error) {
        std::string message = error.what();
        BOOST_TEST_INFO(message);
        BOOST_TEST(message.find(path + ":" + std::to_string(line) + ": ") == 0);
        BOOST_TEST(message.find(reason) != std::string::npos);
    }
}

}  // namespace

BOOST_AUTO_TEST_CASE(inverter_source_is_read)
{
    elbow::Source source = elbow::read_source(CASES_DIR "/../../cells/inv.sym");
    BOOST_TEST(source.family == "inv");
    BOOST_TEST(source.drives.size() == 1u);
    BOOST_TEST(source.devices.size() == 2u);
    BOOST_TEST(source.n_row.items.size() == 3u);
    BOOST_TEST(source.find_device("MP")->width == 192);
    BOOST_TEST(source.function_name(4) == "inv_4");
}

BOOST_AUTO_TEST_CASE(missing_file)
{
    BOOST_CHECK_THROW(elbow::read_source(cases + "does_not_exist.sym"), elbow::Error);
}

BOOST_AUTO_TEST_CASE(unknown_keyword) { expect_refusal("unknown_keyword", 10, "unknown keyword 'wire'"); }

BOOST_AUTO_TEST_CASE(garbled_number) { expect_refusal("garbled_number", 8, "garbled number '0.6x4'"); }

BOOST_AUTO_TEST_CASE(width_just_below_the_least) { expect_refusal("width_below", 8, "below 0.360 um"); }

BOOST_AUTO_TEST_CASE(width_at_the_least)
{
    elbow::Source source = elbow::read_source(cases + "width_least.sym");
    BOOST_TEST(source.find_device("MN")->width == 72);
}

BOOST_AUTO_TEST_CASE(length_just_below_the_least) { expect_refusal("length_below", 8, "below 0.150 um"); }

BOOST_AUTO_TEST_CASE(port_off_the_grid) { expect_refusal("port_off_grid", 2, "off the track grid"); }

BOOST_AUTO_TEST_CASE(net_named_twice) { expect_refusal("net_named_twice", 8, "named twice"); }

BOOST_AUTO_TEST_CASE(rows_are_checked)
{
    const std::string head = "cell x 1\nport VPWR power\nport VGND ground\n"
                             "device MN nfet_01v8 Y A VGND VGND 0.64 0.15 scaled\n";
    BOOST_CHECK_THROW(elbow::parse_source(head + "row p VGND MN Y\n", "t.sym"), elbow::Error);
    BOOST_CHECK_THROW(elbow::parse_source(head + "row n VGND MN A\n", "t.sym"), elbow::Error);
    BOOST_CHECK_THROW(elbow::parse_source("port A input 0\n", "t.sym"), elbow::Error);
}

BOOST_AUTO_TEST_CASE(rows_may_be_left_to_elbow)
{
    const std::string head = "cell x 1\nport VPWR power\nport VGND ground\n"
                             "device MN nfet_01v8 Y A VGND VGND 0.64 0.15 scaled\n";
    elbow::Source source = elbow::parse_source(head, "t.sym");
    BOOST_TEST(source.n_row.items.empty());
    BOOST_TEST(source.p_row.items.empty());
}

BOOST_AUTO_TEST_CASE(a_stated_row_holds_every_device_of_its_kind)
{
    const std::string text = "cell x 1\nport VPWR power\nport VGND ground\n"
                             "device MA nfet_01v8 Y A x VGND 0.64 0.15 scaled\n"
                             "device MB nfet_01v8 x B VGND VGND 0.64 0.15 scaled\n"
                             "device MP pfet_01v8 Y A VPWR VPWR 0.84 0.15 scaled\n"
                             "row n x MA Y\n";
    try {
        elbow::parse_source(text, "t.sym");
        BOOST_ERROR("a stated n row without MB was accepted");
    } catch (const elbow::Error& error) {
        BOOST_TEST(std::string(error.what()) == "t.sym:5: device MB is missing from the n row on line 7");
    }
}

BOOST_AUTO_TEST_CASE(an_order_names_every_device_of_its_row_once)
{
    const std::string head = "cell x 1\nport VPWR power\nport VGND ground\n"
                             "device MA nfet_01v8 Y A x VGND 0.64 0.15 scaled\n"
                             "device MB nfet_01v8 x B VGND VGND 0.64 0.15 scaled\n"
                             "device MP pfet_01v8 Y A VPWR VPWR 0.84 0.15 scaled\n";
    elbow::Source source = elbow::parse_source(head + "order n MB MA\norder p MP\n", "t.sym");
    BOOST_TEST(source.n_order.devices == (std::vector<std::string>{"MB", "MA"}), boost::test_tools::per_element());
    BOOST_TEST(source.n_order.line == 7);
    BOOST_TEST(source.n_row.items.empty());

    struct Bad {
        const char* lines;
        const char* reason;
    };
    for (const Bad& each : {Bad{"order n MA MX\n", "t.sym:7: order names unknown device MX"},
                            Bad{"order n MA MB MP\n", "t.sym:7: device MP is in the wrong order"},
                            Bad{"order n MA MB MA\n", "t.sym:7: device MA is ordered twice"},
                            Bad{"order n MA\n", "t.sym:5: device MB is missing from the n order on line 7"},
                            Bad{"order n MA MB\norder n MB MA\n", "t.sym:8: a second n order"},
                            Bad{"order q MA MB\n", "t.sym:7: order kind must be n or p, not 'q'"},
                            Bad{"order n\n", "t.sym:7: expected 'order n|p DEVICE [DEVICE ...]'"},
                            Bad{"row n x MA Y\norder n MA MB\n", "t.sym:8: the n row is both stated and ordered"}}) {
        BOOST_TEST_CONTEXT(each.lines)
        {
            try {
                elbow::parse_source(head + each.lines, "t.sym");
                BOOST_ERROR("accepted");
            } catch (const elbow::Error& error) {
                BOOST_TEST(std::string(error.what()) == each.reason);
            }
        }
    }
}
