#include "common/units.hpp"

#include <cctype>
#include <sstream>

namespace elbow {

bool parse_um(const std::string& text, Coord& value)
{
    std::size_t position = 0;
    bool negative = false;
    if (position < text.size() && (text[position] == '-' || text[position] == '+')) {
        negative = text[position] == '-';
        ++position;
    }

    Coord whole = 0;
    std::size_t whole_digits = 0;
    while (position < text.size() && std::isdigit(static_cast<unsigned char>(text[position]))) {
        whole = whole * 10 + (text[position] - '0');
        if (whole > 1000000) return false;
        ++position;
        ++whole_digits;
    }

    // fraction in thousandths, so that 0.005 is exactly 5
    Coord thousandths = 0;
    std::size_t fraction_digits = 0;
    if (position < text.size() && text[position] == '.') {
        ++position;
        while (position < text.size() && std::isdigit(static_cast<unsigned char>(text[position]))) {
            int digit = text[position] - '0';
            if (fraction_digits < 3) {
                thousandths = thousandths * 10 + digit;
            } else if (digit != 0) {
                return false;
            }
            ++position;
            ++fraction_digits;
        }
    }
    if (position != text.size() || whole_digits + fraction_digits == 0) return false;
    for (std::size_t pad = fraction_digits; pad < 3; ++pad) thousandths *= 10;
    if (thousandths % 5 != 0) return false;

    value = whole * units_per_um + thousandths / 5;
    if (negative) value = -value;
    return true;
}

std::string format_um(Coord value)
{
    std::ostringstream out;
    if (value < 0) {
        out << '-';
        value = -value;
    }
    Coord thousandths = value * 5;
    out << thousandths / 1000 << '.';
    Coord fraction = thousandths % 1000;
    out << fraction / 100 << (fraction / 10) % 10 << fraction % 10;
    return out.str();
}

}  // namespace elbow
