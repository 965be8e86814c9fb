#pragma once

#include <set>
#include <string>
#include <vector>

#include "place/place.hpp"

namespace elbow {

// A column to move one grid step to the right, with what follows it in both rows, away from a
// position that must stay where it is (-1 where none must).
struct Push {
    bool n = true;
    std::size_t index = 0;
    std::string reason;
    int after = -1;
};

struct ChannelPlan {
    Channel channel;
    std::vector<Push> pushes;  // empty when the plan keeps every rule
};

// y of the poly of a gate pad, whose contact is centred on the gate strap's track
Span pad_zone(const Template& cell_template);

// Gate poly in the channel. Every p gate, every n gate other than a special_nfet_01v8, and one gate
// of each run of special gates (its riser) reach the pad row at the gate strap's track, where gates
// of one net that follow each other along x share a poly segment with one pad. The other gates of a
// run join it on a bar just above their fingers. A same-net p gate over the run drops to its bar in
// place of a riser.
ChannelPlan plan_channel(const Placement& placement, const Template& cell_template,
                         const std::set<std::string>& strapped);

}  // namespace elbow
