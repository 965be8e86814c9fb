#include "place/place.hpp"

#include <algorithm>
#include <map>

#include "compact/rules.hpp"

namespace elbow {

namespace {

PlacedRow expand(const Row& row, bool n, const std::map<std::string, const Folded*>& folded)
{
    PlacedRow placed;
    placed.n = n;
    if (row.items.empty()) return placed;

    int island = 0;
    auto contact = [&](const std::string& net) {
        Column column;
        column.net = net;
        column.island = island;
        placed.columns.push_back(column);
    };

    contact(row.items[0]);
    std::string current = row.items[0];
    for (std::size_t i = 1; i + 1 < row.items.size(); i += 2) {
        const Folded& device = *folded.at(row.items[i]);
        const std::string& left = row.items[i - 1];
        const std::string& right = row.items[i + 1];

        // an even finger count ends on the net it started from, so the next device needs a new island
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
    std::map<std::string, const Folded*> by_name;
    for (const Folded& device : folded) by_name[device.device->name] = &device;

    Placement placement;
    placement.n_row = expand(source.n_row, true, by_name);
    placement.p_row = expand(source.p_row, false, by_name);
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
