#include <algorithm>
#include <climits>

#include <boost/test/unit_test.hpp>

#include "common/units.hpp"
#include "route/grid_case.hpp"
#include "route/maze.hpp"

using elbow::Grid;
using elbow::Node;

BOOST_AUTO_TEST_CASE(a_straight_path_costs_its_steps)
{
    Grid grid(10, 3, 2, 3);
    elbow::Route route = elbow::route_net(grid, {{{0, 1, 0}}, {{9, 1, 0}}});
    BOOST_TEST(route.routed);
    BOOST_TEST(route.cost == 9);
}

BOOST_AUTO_TEST_CASE(a_wall_is_climbed_over)
{
    Grid grid(10, 3, 2, 3);
    for (int y = 0; y < 3; ++y) grid.block({5, y, 0});
    elbow::Route route = elbow::route_net(grid, {{{0, 1, 0}}, {{9, 1, 0}}});
    BOOST_TEST(route.routed);
    BOOST_TEST(route.cost == 9 + 2 * 3);
}

BOOST_AUTO_TEST_CASE(a_blocked_edge_is_not_crossed)
{
    Grid grid(3, 1, 1, 1);
    grid.block_edge({0, 0, 0}, {1, 0, 0});
    elbow::Route route = elbow::route_net(grid, {{{0, 0, 0}}, {{2, 0, 0}}});
    BOOST_TEST(!route.routed);
    BOOST_TEST(route.unreached == 1);
}

BOOST_AUTO_TEST_CASE(the_nearest_terminal_is_joined_first_in_either_order)
{
    Grid grid(12, 5, 1, 1);
    std::vector<Node> start{{0, 2, 0}}, near{{3, 2, 0}}, far{{11, 0, 0}};
    elbow::Route one = elbow::route_net(grid, {start, near, far});
    elbow::Route other = elbow::route_net(grid, {start, far, near});
    BOOST_TEST(one.routed);
    BOOST_TEST(one.cost == other.cost);
    BOOST_TEST(one.cost == 3 + 10);
    BOOST_TEST((one.edges.front().second == near[0] || one.edges.front().first == near[0]));
    BOOST_TEST((other.edges.front().second == near[0] || other.edges.front().first == near[0]));
}

BOOST_AUTO_TEST_CASE(bad_terminals_are_refused)
{
    Grid grid(4, 4, 1, 1);
    BOOST_CHECK_THROW(elbow::route_net(grid, {}), elbow::Error);
    BOOST_CHECK_THROW(elbow::route_net(grid, {{{0, 0, 0}}, {{9, 9, 0}}}), elbow::Error);
    BOOST_CHECK_THROW(elbow::route_net(grid, {{{0, 0, 0}}, {{0, 0, 0}}}), elbow::Error);
    BOOST_CHECK_THROW(Grid(0, 4, 1, 1), elbow::Error);
}

BOOST_AUTO_TEST_CASE(joins_are_reported_in_the_order_they_were_made)
{
    Grid grid(12, 5, 1, 1);
    std::vector<Node> start{{0, 2, 0}}, near{{3, 2, 0}}, far{{11, 0, 0}};
    elbow::Route route = elbow::route_net(grid, {start, far, near});
    BOOST_TEST(route.joins.size() == 2u);
    BOOST_TEST(route.joins[0].terminal == 2);
    BOOST_TEST(route.joins[0].cost == 3);
    BOOST_TEST(route.joins[1].terminal == 1);
    BOOST_TEST(route.joins[1].cost == 10);

    long total = 0;
    for (const elbow::Join& join : route.joins) {
        total += join.cost;
        BOOST_TEST(join.path.size() == static_cast<std::size_t>(join.cost) + 1);
    }
    BOOST_TEST(total == route.cost);
    BOOST_TEST((route.joins[0].path.front() == start[0]));
    BOOST_TEST((route.joins[0].path.back() == near[0]));
    BOOST_TEST((route.joins[1].path.back() == far[0]));
}

BOOST_AUTO_TEST_CASE(a_grid_at_the_node_limit_is_made_and_one_past_it_is_refused)
{
    BOOST_TEST(Grid::node_limit == 1000000);
    BOOST_CHECK_NO_THROW(Grid(1000, 1000, 1, 1));
    BOOST_CHECK_NO_THROW(Grid(100, 100, 100, 1));
    BOOST_CHECK_THROW(Grid(9901, 101, 1, 1), elbow::Error);
    BOOST_CHECK_THROW(Grid(46341, 46341, 1, 1), elbow::Error);
    BOOST_CHECK_THROW(Grid(999999, 999999, 9, 1), elbow::Error);
    BOOST_CHECK_THROW(Grid(INT_MAX, INT_MAX, INT_MAX, 1), elbow::Error);
    BOOST_TEST(Grid::within_node_limit(1, 1, 1000000));
    BOOST_TEST(!Grid::within_node_limit(1, 1, 1000001));
    BOOST_TEST(!Grid::within_node_limit(INT_MAX, 1, 1));
}

BOOST_AUTO_TEST_CASE(a_pin_named_twice_is_refused_with_its_line)
{
    std::string text = "grid 4 4 1\nvia 1\nnet a\npin 0 0 0\npin 0 3 3\npin 0 0 0\n";
    try {
        elbow::parse_grid_case(text, "twice.grid");
        BOOST_FAIL("a pin named twice was accepted");
    } catch (const elbow::Error& error) {
        BOOST_TEST(std::string(error.what()).rfind("twice.grid:6: ", 0) == 0);
    }
}
