#pragma once

#include <string>
#include <vector>

#include "common/units.hpp"

namespace elbow {

enum class Direction { input, output, inout, power, ground, nwell, pwell };

struct Port {
    std::string name;
    Direction direction = Direction::input;
    int track = 0;  // abstract track of the pin, for signal ports
    int line = 0;
    bool is_signal() const
    {
        return direction == Direction::input || direction == Direction::output
               || direction == Direction::inout;
    }
};

struct Device {
    std::string name;
    std::string model;  // kit name without the sky130_fd_pr__ prefix
    std::string drain, gate, source, body;
    Coord width = 0;    // at drive 1
    Coord length = 0;
    bool scaled = true; // width grows with the drive
    int line = 0;
    bool is_nmos() const { return model == "nfet_01v8" || model == "special_nfet_01v8"; }
    bool is_special() const { return model == "special_nfet_01v8"; }
};

// nets at even positions, device names at odd positions
struct Row {
    std::vector<std::string> items;
    int line = 0;
};

// a fixed sequence of a row's devices, whose flips elbow chooses
struct Sequence {
    std::vector<std::string> devices;
    int line = 0;
};

struct Track {
    std::string net;
    std::string layer;  // li1 or poly
    int track = 0;
    int line = 0;
};

struct Link {
    std::string net;
    int from = 0;
    int to = 0;
    bool right = true;
    int line = 0;
};

struct Source {
    std::string path;
    std::string family;
    std::vector<int> drives;  // empty for a cell without a drive, such as the tap
    std::string cell_class = "core";
    std::vector<Port> ports;
    std::vector<Device> devices;
    Row n_row, p_row;
    Sequence n_order, p_order;
    std::vector<Track> tracks;
    std::vector<Link> links;

    const Device* find_device(const std::string& name) const;
    const Port* find_port(const std::string& name) const;
    std::string function_name(int drive) const;
    std::string where(int line) const { return path + ":" + std::to_string(line); }
};

Source read_source(const std::string& path);
Source parse_source(const std::string& text, const std::string& path);

}  // namespace elbow
