#pragma once

#include <string>
#include <vector>

#include "place/order.hpp"

namespace elbow {

struct OrderCase {
    std::string path;
    std::vector<RowDevice> n, p;
};

constexpr int finger_limit = 99;

// device NAME n|p DRAIN GATE SOURCE [FINGERS]
OrderCase parse_order_case(const std::string& text, const std::string& path);
OrderCase read_order_case(const std::string& path);

// for each row a line a device (ROW NAME forward|flipped LEFT RIGHT), a line at each break (ROW
// break) and ROW breaks N, then aligned A of B where the case has both rows
std::vector<std::string> report_order(const OrderCase& order_case);

}  // namespace elbow
