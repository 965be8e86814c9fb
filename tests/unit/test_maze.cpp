#include <algorithm>

#include <boost/test/unit_test.hpp>

#include "common/units.hpp"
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
