#define BOOST_TEST_MODULE elbow
#include <boost/test/included/unit_test.hpp>
