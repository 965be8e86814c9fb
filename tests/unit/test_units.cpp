#include <boost/test/unit_test.hpp>

#include "common/units.hpp"

using elbow::Coord;

BOOST_AUTO_TEST_CASE(lengths_on_the_grid)
{
    Coord value = 0;
    BOOST_TEST(elbow::parse_um("0.36", value));
    BOOST_TEST(value == 72);
    BOOST_TEST(elbow::parse_um("-0.19", value));
    BOOST_TEST(value == -38);
    BOOST_TEST(elbow::parse_um("2", value));
    BOOST_TEST(value == 400);
    BOOST_TEST(elbow::parse_um("0.4250", value));
    BOOST_TEST(value == 85);
}

BOOST_AUTO_TEST_CASE(lengths_refused)
{
    Coord value = 0;
    BOOST_TEST(!elbow::parse_um("0.357", value));
    BOOST_TEST(!elbow::parse_um("0.3551", value));
    BOOST_TEST(!elbow::parse_um("0.6x4", value));
    BOOST_TEST(!elbow::parse_um("", value));
    BOOST_TEST(!elbow::parse_um(".", value));
    BOOST_TEST(!elbow::parse_um("1e-6", value));
}

BOOST_AUTO_TEST_CASE(lengths_printed)
{
    BOOST_TEST(elbow::format_um(72) == "0.360");
    BOOST_TEST(elbow::format_um(-38) == "-0.190");
    BOOST_TEST(elbow::format_um(1088) == "5.440");
}
