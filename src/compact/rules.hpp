#pragma once

#include "common/units.hpp"

namespace elbow::rules {

// sky130 periphery rules in units of 0.005 um, named as in the kit's rule manual

constexpr Coord diff_width = 30;                 // difftap.1
constexpr Coord diff_space = 54;                 // difftap.3
constexpr Coord nwell_pdiff_enclosure = 36;      // difftap.8
constexpr Coord nwell_ndiff_space = 68;          // difftap.9
constexpr Coord nwell_ntap_enclosure = 36;       // difftap.10
constexpr Coord nwell_ptap_space = 26;           // difftap.11

constexpr Coord poly_width = 30;                 // poly.1a
constexpr Coord poly_space = 42;                 // poly.2
constexpr Coord poly_diff_space = 15;            // poly.4
constexpr Coord diff_gate_extension = 50;        // poly.7
constexpr Coord poly_endcap = 26;                // poly.8

constexpr Coord licon_size = 34;                 // licon.1
constexpr Coord licon_space = 34;                // licon.2
constexpr Coord diff_licon_enclosure = 8;        // licon.5a
constexpr Coord diff_licon_enclosure_end = 12;   // licon.5c
constexpr Coord tap_licon_enclosure_end = 24;    // licon.7
constexpr Coord poly_licon_enclosure = 10;       // licon.8
constexpr Coord poly_licon_enclosure_end = 16;   // licon.8a
constexpr Coord polycont_psdm_space = 22;        // licon.9
constexpr Coord licon_gate_space = 11;           // licon.11
constexpr Coord polycont_diff_space = 38;        // licon.14

constexpr Coord li_width = 34;                   // li.1
constexpr Coord li_space = 34;                   // li.3
constexpr Coord li_licon_enclosure_end = 16;     // li.5
constexpr Coord li_area = 2244;                  // li.6, 0.0561 um2 in square units

constexpr Coord mcon_size = 34;                  // ct.1
constexpr Coord mcon_space = 38;                 // ct.2
constexpr Coord met1_width = 28;                 // m1.1
constexpr Coord met1_space = 28;                 // m1.2
constexpr Coord met1_mcon_enclosure = 6;         // m1.4
constexpr Coord met1_mcon_enclosure_end = 12;    // m1.5
constexpr Coord met1_area = 3320;                // m1.6, 0.083 um2 in square units

constexpr Coord implant_width = 76;              // nsd.1, psd.1
constexpr Coord implant_space = 76;              // nsd.2, psd.2
constexpr Coord implant_diff_enclosure = 25;     // nsd.5a, psd.5a
constexpr Coord hvtp_width = 76;                 // hvtp.1
constexpr Coord hvtp_space = 76;                 // hvtp.2
constexpr Coord hvtp_pfet_enclosure = 36;        // hvtp.3
constexpr Coord hvtp_pfet_space = 36;            // hvtp.4

}  // namespace elbow::rules
