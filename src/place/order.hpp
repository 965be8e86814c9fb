#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "common/units.hpp"

namespace elbow {

// a device of one row; its fingers abut in turn, so an even count ends on the net it started from
struct RowDevice {
    std::string name;
    std::string drain, gate, source;
    int fingers = 1;
};

struct Oriented {
    std::size_t device = 0;  // index into the row's devices
    bool flipped = false;    // drain on the left
};

struct RowOrder {
    std::vector<Oriented> devices;
    int breaks = 0;
};

struct RowPair {
    RowOrder n, p;
    int aligned = 0;   // gate columns at the same position in both rows with the same gate net
    int possible = 0;  // the most that the two rows' gate nets allow
    long dead_ends = 0;  // partial orders that the search found no way on from; none where the count is exact
};

// the search for a free row is exact in its breaks and exponential only in rows of this size
constexpr std::size_t row_device_limit = 64;

// the alignment search stops at this many nodes, or later where it has no complete order yet
constexpr long alignment_budget = 20000;

const std::string& left_net(const RowDevice& device, bool flipped);
const std::string& right_net(const RowDevice& device, bool flipped);
const std::string& end_net(const RowDevice& device, bool flipped);

int count_breaks(const std::vector<RowDevice>& row, const std::vector<Oriented>& order);
int least_breaks(const std::vector<RowDevice>& row);

// gate net of every column, with an empty string for a contact column, as place() expands the row
std::vector<std::string> gate_columns(const std::vector<RowDevice>& row, const std::vector<Oriented>& order);
int count_aligned(const std::vector<std::string>& n_columns, const std::vector<std::string>& p_columns);
int possible_alignment(const std::vector<RowDevice>& n, const std::vector<RowDevice>& p);

// Each free row gets the fewest diffusion breaks, and then the two rows share as many gate
// columns as the search finds. A row passed as fixed keeps that order.
RowPair order_rows(const std::vector<RowDevice>& n, const std::vector<RowDevice>& p,
                   const RowOrder* fixed_n = nullptr, const RowOrder* fixed_p = nullptr,
                   long budget = alignment_budget);
RowOrder order_row(const std::vector<RowDevice>& row);

}  // namespace elbow
