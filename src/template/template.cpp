#include "template/template.hpp"

#include "compact/rules.hpp"

namespace elbow {

namespace {

// strip edges are shared with sky130_fd_sc_hd, whose cells abut elbow8 on both sides
Template make_elbow8()
{
    Template t;
    t.name = "elbow8";
    t.site = "unithd";
    t.site_width = 92;
    t.height = 544;
    t.rail_width = 96;
    t.nwell_bottom = 261;
    t.n_diffusion = {47, 178};
    t.p_diffusion = {302, 497};
    t.gate_track = 3;
    t.tracks = 8;
    t.nsdm = {-38, 203};
    t.psdm = {277, 582};
    t.hvtp = {250, 544};
    t.tap_x = {27, 65};
    t.ptap = {63, 170};
    t.ntap = {304, 481};
    t.tap_nsdm = {{-38, 38}, {279, 506}};
    t.tap_psdm = {{38, 195}, {506, 582}};
    return t;
}

Template make_elbow16()
{
    Template t;
    t.name = "elbow16";
    t.site = "elbow16";
    t.site_width = 92;
    t.height = 1088;
    t.rail_width = 192;
    t.nwell_bottom = 544;
    t.n_diffusion = {47, 455};
    t.p_diffusion = {580, 1041};
    t.gate_track = 7;
    t.tracks = 16;
    t.nsdm = {-38, 480};
    t.psdm = {555, 1126};
    t.hvtp = {544, 1088};
    t.tap_x = {27, 65};
    t.ptap = {63, 454};
    t.ntap = {581, 1025};
    t.tap_nsdm = {{-38, 38}, {556, 1050}};
    t.tap_psdm = {{38, 479}, {1050, 1126}};
    return t;
}

}  // namespace

Coord Template::tier_pitch() const
{
    return 72 + rules::diff_space;
}

int Template::special_tiers() const
{
    return static_cast<int>((n_diffusion.length() + rules::diff_space) / tier_pitch());
}

const std::vector<std::string>& template_names()
{
    static const std::vector<std::string> names = {"elbow8", "elbow16"};
    return names;
}

const Template& find_template(const std::string& name)
{
    static const Template elbow8 = make_elbow8();
    static const Template elbow16 = make_elbow16();
    if (name == elbow8.name) return elbow8;
    if (name == elbow16.name) return elbow16;
    throw Error("unknown template '" + name + "' (known: elbow8, elbow16)");
}

}  // namespace elbow
