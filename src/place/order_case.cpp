#include "place/order_case.hpp"

#include <algorithm>
#include <set>
#include <sstream>

#include "common/text.hpp"
#include "common/units.hpp"

namespace elbow {

OrderCase parse_order_case(const std::string& text, const std::string& path)
{
    OrderCase parsed;
    parsed.path = path;
    std::set<std::string> names;

    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::string where = path + ":" + std::to_string(number);
        std::vector<std::string> words = words_of(line);
        if (words.empty()) continue;

        if (words[0] != "device") throw Error(where + ": unknown keyword '" + words[0] + "'");
        if (words.size() != 6 && words.size() != 7) {
            throw Error(where + ": expected 'device NAME n|p DRAIN GATE SOURCE [FINGERS]'");
        }
        for (std::size_t i : {1, 3, 4, 5}) {
            if (!is_name(words[i])) throw Error(where + ": bad name '" + words[i] + "'");
        }
        if (words[2] != "n" && words[2] != "p") {
            throw Error(where + ": row must be n or p, not '" + words[2] + "'");
        }
        if (!names.insert(words[1]).second) throw Error(where + ": device " + words[1] + " is named twice");

        RowDevice device;
        device.name = words[1];
        device.drain = words[3];
        device.gate = words[4];
        device.source = words[5];
        if (words.size() == 7) {
            const std::string& count = words[6];
            bool digits = !count.empty() && count.size() <= 9
                          && std::all_of(count.begin(), count.end(), [](char c) { return c >= '0' && c <= '9'; });
            if (!digits) throw Error(where + ": garbled finger count '" + count + "'");
            device.fingers = std::stoi(count);
            if (device.fingers < 1 || device.fingers > finger_limit) {
                throw Error(where + ": " + count + " fingers, where a device has 1 to "
                            + std::to_string(finger_limit));
            }
        }

        std::vector<RowDevice>& row = words[2] == "n" ? parsed.n : parsed.p;
        if (row.size() == row_device_limit) {
            throw Error(where + ": the " + words[2] + " row is over the limit of "
                        + std::to_string(row_device_limit) + " devices");
        }
        row.push_back(device);
    }
    if (parsed.n.empty() && parsed.p.empty()) throw Error(path + ": no device");
    return parsed;
}

OrderCase read_order_case(const std::string& path)
{
    return parse_order_case(read_text(path), path);
}

std::vector<std::string> report_order(const OrderCase& order_case)
{
    RowPair rows = order_rows(order_case.n, order_case.p);
    std::vector<std::string> lines;
    auto report = [&](const std::string& kind, const std::vector<RowDevice>& devices, const RowOrder& order) {
        if (devices.empty()) return;
        for (std::size_t i = 0; i < order.devices.size(); ++i) {
            const Oriented& placed = order.devices[i];
            const RowDevice& device = devices[placed.device];
            if (i > 0) {
                const Oriented& before = order.devices[i - 1];
                if (end_net(devices[before.device], before.flipped) != left_net(device, placed.flipped)) {
                    lines.push_back(kind + " break");
                }
            }
            lines.push_back(kind + " " + device.name + (placed.flipped ? " flipped " : " forward ")
                            + left_net(device, placed.flipped) + " " + right_net(device, placed.flipped));
        }
        lines.push_back(kind + " breaks " + std::to_string(order.breaks));
    };
    report("n", order_case.n, rows.n);
    report("p", order_case.p, rows.p);
    if (!order_case.n.empty() && !order_case.p.empty()) {
        lines.push_back("aligned " + std::to_string(rows.aligned) + " of " + std::to_string(rows.possible));
    }
    return lines;
}

}  // namespace elbow
