#include "fold/fold.hpp"

#include "place/place.hpp"

#include <algorithm>

namespace elbow {

Folded fold_device(const Device& device, int drive, Coord largest_finger, int tiers)
{
    Coord total = device.scaled ? device.width * drive : device.width;
    Folded folded;
    folded.device = &device;

    // a special_nfet_01v8 finger is exactly 0.36 um, because its model ends at 0.42 um
    if (device.is_special()) {
        if (total % special_finger != 0) {
            throw Error("device " + device.name + ": " + format_um(total)
                        + " um is not a whole number of 0.36 um special_nfet_01v8 fingers");
        }
        if (largest_finger < special_finger) {
            throw Error("device " + device.name + ": a 0.36 um finger does not fit the row");
        }
        // fingers stack in the tallest equal tiers that the row holds
        int count = static_cast<int>(total / special_finger);
        folded.tiers = 1;
        for (int high = std::min(tiers, count); high > 1; --high) {
            if (count % high == 0) {
                folded.tiers = high;
                break;
            }
        }
        folded.fingers = count / folded.tiers;
        folded.finger_width = special_finger;
        return folded;
    }

    if (total < least_finger) {
        throw Error("device " + device.name + ": " + format_um(total) + " um " + device.model
                    + " is narrower than 0.42 um and cannot be folded");
    }
    for (Coord fingers = (total + largest_finger - 1) / largest_finger;; ++fingers) {
        if (total / fingers < least_finger) break;
        if (total % fingers != 0) continue;
        folded.fingers = static_cast<int>(fingers);
        folded.finger_width = total / fingers;
        return folded;
    }
    throw Error("device " + device.name + ": " + format_um(total)
                + " um cannot be split into equal on-grid fingers of 0.42 um to "
                + format_um(largest_finger) + " um");
}

std::vector<Folded> fold(const Source& source, int drive, const Template& cell_template)
{
    std::vector<Folded> result;
    bool notched = has_notches(source);
    for (const Device& device : source.devices) {
        Coord largest = device.is_nmos() ? cell_template.n_diffusion.length()
                                         : cell_template.p_diffusion.length();
        if (notched && device.model == "pfet_01v8") largest = notched_top(cell_template) - cell_template.p_diffusion.low;
        result.push_back(fold_device(device, drive, largest, cell_template.special_tiers()));
    }
    return result;
}

}  // namespace elbow
