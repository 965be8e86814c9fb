#include "place/place.hpp"

#include <algorithm>
#include <map>

#include "compact/rules.hpp"
#include "place/order.hpp"

namespace elbow {

namespace {

struct PlacedDevice {
    const Folded* folded = nullptr;
    bool flipped = false;
};

PlacedRow expand(const std::vector<PlacedDevice>& devices, bool n)
{
    PlacedRow placed;
    placed.n = n;
    if (devices.empty()) return placed;

    int island = 0;
    auto contact = [&](const std::string& net) {
        Column column;
        column.net = net;
        column.island = island;
        placed.columns.push_back(column);
    };

    const Device& first = *devices.front().folded->device;
    std::string current = devices.front().flipped ? first.drain : first.source;
    contact(current);
    for (const PlacedDevice& each : devices) {
        const Folded& device = *each.folded;
        const std::string& left = each.flipped ? device.device->drain : device.device->source;
        const std::string& right = each.flipped ? device.device->source : device.device->drain;

        // an even finger count ends on the net it started from, so the next device may need a new island
        if (current != left) {
            ++island;
            contact(left);
        }
        for (int finger = 0; finger < device.fingers; ++finger) {
            Column gate;
            gate.gate = true;
            gate.net = device.device->gate;
            gate.device = device.device;
            gate.finger_width = device.finger_width;
            gate.length = device.device->length;
            gate.island = island;
            placed.columns.push_back(gate);
            contact(finger % 2 == 0 ? right : left);
        }
        current = device.fingers % 2 == 1 ? right : left;
    }
    return placed;
}

// the devices of one row, and the order that the source states for it
struct RowInput {
    std::vector<const Folded*> folded;
    std::vector<RowDevice> devices;
    RowOrder stated;
    bool fixed = false;
};

RowInput row_input(const Row& row, bool n, const std::vector<Folded>& folded)
{
    RowInput input;
    for (const Folded& each : folded) {
        if (each.device->is_nmos() != n) continue;
        input.folded.push_back(&each);
        const Device& device = *each.device;
        input.devices.push_back({device.name, device.drain, device.gate, device.source, each.fingers});
    }
    input.fixed = !row.items.empty();
    for (std::size_t i = 1; i + 1 < row.items.size(); i += 2) {
        auto found = std::find_if(input.devices.begin(), input.devices.end(),
                                  [&](const RowDevice& device) { return device.name == row.items[i]; });
        const RowDevice& device = *found;
        bool forward = device.source == row.items[i - 1] && device.drain == row.items[i + 1];
        input.stated.devices.push_back({static_cast<std::size_t>(found - input.devices.begin()), !forward});
    }
    return input;
}

std::vector<PlacedDevice> placed_devices(const RowInput& input, const RowOrder& order)
{
    std::vector<PlacedDevice> devices;
    for (const Oriented& each : order.devices) devices.push_back({input.folded[each.device], each.flipped});
    return devices;
}

Coord pitch(const Column& previous, const Column& next)
{
    using namespace rules;
    if (previous.gate && next.gate) return previous.length / 2 + poly_space + next.length / 2;
    if (!previous.gate && !next.gate) {
        return licon_size + 2 * diff_licon_enclosure_end + diff_space;
    }
    const Column& gate = previous.gate ? previous : next;
    const Column& contact = previous.gate ? next : previous;
    if (contact.bare) return gate.length / 2 + poly_space / 2;
    return licon_size / 2 + licon_gate_space + gate.length / 2;
}

void mark_bare(const Source& source, Placement& placement)
{
    std::map<std::string, int> uses;
    for (PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        for (const Column& column : row->columns) {
            if (!column.gate) ++uses[column.net];
        }
    }
    for (PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        for (Column& column : row->columns) {
            if (column.gate) continue;
            bool wired = uses[column.net] > 1 || source.find_port(column.net)
                         || std::any_of(source.tracks.begin(), source.tracks.end(),
                                        [&](const Track& t) { return t.net == column.net; });
            column.bare = !wired;
        }
    }
}

// the y span of the contacts of each contact column: the narrower of its neighbouring fingers
void set_diffusion(PlacedRow& row, const Template& cell_template)
{
    const Span& band = row.n ? cell_template.n_diffusion : cell_template.p_diffusion;
    auto& columns = row.columns;
    for (std::size_t i = 0; i < columns.size(); ++i) {
        Coord width = 0;
        if (columns[i].gate) {
            width = columns[i].finger_width;
        } else {
            for (std::size_t j : {i - 1, i + 1}) {
                if (j < columns.size() && columns[j].gate && columns[j].island == columns[i].island) {
                    width = width == 0 ? columns[j].finger_width : std::min(width, columns[j].finger_width);
                }
            }
        }
        columns[i].diffusion = row.n ? Span{band.low, band.low + width} : Span{band.high - width, band.high};
    }
}

}  // namespace

std::string gate_layer(const Device& device)
{
    if (device.is_nmos()) return "scnmos";
    if (device.model == "pfet_01v8_hvt") return "scpmoshvt";
    return "scpmos";
}

Placement place(const Source& source, const std::vector<Folded>& folded, const Template& cell_template)
{
    // a row that the source states keeps its order
    RowInput n = row_input(source.n_row, true, folded);
    RowInput p = row_input(source.p_row, false, folded);
    RowPair rows = order_rows(n.devices, p.devices, n.fixed ? &n.stated : nullptr, p.fixed ? &p.stated : nullptr);

    Placement placement;
    placement.n_row = expand(placed_devices(n, rows.n), true);
    placement.p_row = expand(placed_devices(p, rows.p), false);
    mark_bare(source, placement);

    // gate columns of the two rows share x where both rows have a column of the same kind
    auto& n_columns = placement.n_row.columns;
    auto& p_columns = placement.p_row.columns;
    std::size_t count = std::max(n_columns.size(), p_columns.size());
    for (std::size_t i = 0; i < count; ++i) {
        Coord n_x = 0, p_x = 0;
        bool has_n = i < n_columns.size(), has_p = i < p_columns.size();
        if (has_n) n_x = i == 0 ? side_margin : n_columns[i - 1].x + pitch(n_columns[i - 1], n_columns[i]);
        if (has_p) p_x = i == 0 ? side_margin : p_columns[i - 1].x + pitch(p_columns[i - 1], p_columns[i]);
        if (has_n && has_p && n_columns[i].gate == p_columns[i].gate) n_x = p_x = std::max(n_x, p_x);
        if (has_n) n_columns[i].x = n_x;
        if (has_p) p_columns[i].x = p_x;
    }

    Coord right = side_margin;
    for (const PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        if (!row->columns.empty()) right = std::max(right, row->columns.back().x + side_margin);
    }
    Coord sites = (right + cell_template.site_width - 1) / cell_template.site_width;
    placement.width = sites * cell_template.site_width;

    set_diffusion(placement.n_row, cell_template);
    set_diffusion(placement.p_row, cell_template);
    return placement;
}

void draw_devices(const Placement& placement, const Template& cell_template, Layout& layout)
{
    using namespace rules;
    for (const PlacedRow* row : {&placement.n_row, &placement.p_row}) {
        const std::string diffusion = row->n ? "ndiff" : "pdiff";
        const Span& band = row->n ? cell_template.n_diffusion : cell_template.p_diffusion;
        const auto& columns = row->columns;
        auto span_of = [&](Coord width) {
            return row->n ? Span{band.low, band.low + width} : Span{band.high - width, band.high};
        };

        for (std::size_t i = 0; i < columns.size(); ++i) {
            const Column& column = columns[i];
            if (column.gate) {
                Span finger = span_of(column.finger_width);
                Coord half = column.length / 2;
                layout.add(gate_layer(*column.device), {column.x - half, finger.low, column.x + half, finger.high},
                           column.net);
                Rect endcap = row->n ? Rect{column.x - half, finger.low - poly_endcap, column.x + half, finger.low}
                                     : Rect{column.x - half, finger.high, column.x + half, finger.high + poly_endcap};
                layout.add("poly", endcap, column.net);
            }

            // diffusion between neighbours of one island, and past the contacts at the island's ends
            Coord end = licon_size / 2 + diff_licon_enclosure_end;
            bool starts = i == 0 || columns[i - 1].island != column.island;
            bool ends = i + 1 == columns.size() || columns[i + 1].island != column.island;
            if (!column.gate && starts) {
                Span span = span_of(columns[i + 1].finger_width);
                layout.add(diffusion, {column.x - end, span.low, column.x, span.high}, column.net);
            }
            if (!column.gate && ends) {
                Span span = span_of(columns[i - 1].finger_width);
                layout.add(diffusion, {column.x, span.low, column.x + end, span.high}, column.net);
            }
            if (!ends) {
                const Column& next = columns[i + 1];
                Span span = span_of(column.gate ? column.finger_width : next.finger_width);
                layout.add(diffusion, {column.x, span.low, next.x, span.high});
            }
        }
    }
}

}  // namespace elbow
