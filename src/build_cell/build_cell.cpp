#include "build_cell/build_cell.hpp"

#include <algorithm>

#include "fold/fold.hpp"
#include "magic/writer.hpp"
#include "place/frame.hpp"
#include "place/place.hpp"
#include "route/cell_router.hpp"
#include "route/wires.hpp"

namespace elbow {

namespace {

// placements tried, each with one more grid step of room where routing stayed crowded
constexpr int room_limit = 8;

}  // namespace

Layout build_layout(const Source& source, const Template& cell_template, int drive)
{
    Layout layout;
    layout.name = cell_template.cell_name(source.function_name(drive));
    layout.height = cell_template.height;

    if (source.cell_class == "welltap") {
        if (!source.devices.empty()) throw Error(source.path + ": a tap cell has no devices");
        layout.width = cell_template.site_width;
        draw_frame(source, cell_template, layout);
        draw_taps(source, cell_template, layout);
        check_nets(layout);
    } else {
        std::vector<Folded> folded;
        try {
            folded = fold(source, drive, cell_template);
        } catch (const Error& error) {
            throw Error(source.path + ": " + layout.name + ": " + error.what());
        }

        // where the router leaves nodes shared, the cell is placed again with a grid step of room at
        // the column where most of them lay
        std::vector<int> room;
        for (int attempt = 0;; ++attempt) {
            Layout drawn = layout;
            Placement placement;
            try {
                placement = place(source, folded, cell_template, room);
            } catch (const Error& error) {
                throw Error(source.path + ": " + layout.name + ": " + error.what());
            }
            drawn.width = placement.width;
            draw_frame(source, cell_template, drawn, placement.channel.notches);
            draw_devices(placement, cell_template, drawn);
            std::vector<OpenNet> open = draw_wires(source, placement, cell_template, drawn);

            // the source's own wires and the channel are checked here; what the maze router adds is
            // legal by construction and is checked by sign-off's DRC and LVS
            check_nets(drawn);
            try {
                route_open_nets(open, placement, cell_template, drawn);
            } catch (const Congestion& congestion) {
                if (attempt + 1 >= room_limit) {
                    throw Error(std::string(congestion.what()) + ", with room added " + std::to_string(room_limit - 1)
                                + " times");
                }
                room.push_back(congestion.position);
                continue;
            }
            layout = std::move(drawn);
            break;
        }
    }

    for (Label& label : layout.labels) {
        auto found = std::find_if(source.ports.begin(), source.ports.end(),
                                  [&](const Port& port) { return port.name == label.text; });
        label.port = static_cast<int>(found - source.ports.begin()) + 1;
    }
    return layout;
}

std::vector<BuiltCell> build_cells(const Source& source, const Template& cell_template, int drive,
                                   const std::string& command)
{
    std::vector<int> drives = source.drives;
    if (drives.empty()) drives.push_back(1);
    if (drive != 0) {
        if (!source.drives.empty() && std::count(drives.begin(), drives.end(), drive) == 0) {
            throw Error(source.path + ": the source has no drive " + std::to_string(drive));
        }
        drives.assign(1, drive);
    }

    std::vector<BuiltCell> cells;
    for (int each : drives) {
        Layout layout = build_layout(source, cell_template, each);
        cells.push_back({layout.name, write_mag(layout, command)});
    }
    return cells;
}

}  // namespace elbow
