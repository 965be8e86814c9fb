#include "symbolic/source.hpp"

#include "common/text.hpp"

#include <algorithm>
#include <set>
#include <sstream>

namespace elbow {

namespace {

const std::vector<std::string> models = {"nfet_01v8", "special_nfet_01v8", "pfet_01v8",
                                         "pfet_01v8_hvt"};
constexpr Coord least_width = 72;   // 0.36 um, the special_nfet_01v8 finger
constexpr Coord least_length = 30;  // 0.15 um

class Parser {
public:
    Parser(const std::string& path) : path_(path) {}

    Source run(const std::string& text);

private:
    [[noreturn]] void fail(const std::string& reason) const
    {
        throw Error(path_ + ":" + std::to_string(line_) + ": " + reason);
    }

    void expect_count(const std::vector<std::string>& words, std::size_t least, std::size_t most,
                      const std::string& form) const
    {
        if (words.size() < least || words.size() > most) fail("expected '" + form + "'");
    }

    int parse_track(const std::string& word, const std::string& what) const;
    int parse_drive(const std::string& word) const;
    Coord parse_length(const std::string& word, const std::string& what) const;
    void check_name(const std::string& word, const std::string& what) const;

    void read_cell(const std::vector<std::string>& words);
    void read_port(const std::vector<std::string>& words);
    void read_device(const std::vector<std::string>& words);
    void read_row(const std::vector<std::string>& words);
    void read_order(const std::vector<std::string>& words);
    void read_track(const std::vector<std::string>& words);
    void read_link(const std::vector<std::string>& words);
    void check_whole() ;

    std::string path_;
    int line_ = 0;
    Source source_;
    bool have_cell_ = false;
};

int Parser::parse_track(const std::string& word, const std::string& what) const
{
    std::size_t position = (!word.empty() && (word[0] == '-' || word[0] == '+')) ? 1 : 0;
    bool digits = position < word.size()
                  && std::all_of(word.begin() + position, word.end(),
                                 [](char c) { return c >= '0' && c <= '9'; });
    if (digits && word.size() - position <= 4) return std::stoi(word);
    Coord ignored = 0;
    if (parse_um(word, ignored) || word.find('.') != std::string::npos) {
        fail(what + " '" + word + "' is off the track grid (a track is a whole number)");
    }
    fail("garbled track number '" + word + "' for " + what);
}

int Parser::parse_drive(const std::string& word) const
{
    bool digits = !word.empty() && word.size() <= 3
                  && std::all_of(word.begin(), word.end(), [](char c) { return c >= '0' && c <= '9'; });
    if (!digits || std::stoi(word) < 1) fail("garbled drive '" + word + "'");
    return std::stoi(word);
}

Coord Parser::parse_length(const std::string& word, const std::string& what) const
{
    Coord value = 0;
    if (!parse_um(word, value)) {
        std::istringstream probe(word);
        double number = 0;
        char rest = 0;
        if ((probe >> number) && !(probe >> rest)) {
            fail(what + " '" + word + "' is off the 0.005 um grid");
        }
        fail("garbled number '" + word + "' for " + what);
    }
    return value;
}

void Parser::check_name(const std::string& word, const std::string& what) const
{
    if (!is_name(word)) fail("bad " + what + " name '" + word + "'");
}

void Parser::read_cell(const std::vector<std::string>& words)
{
    if (have_cell_) fail("a second 'cell' line");
    expect_count(words, 2, 10, "cell FAMILY [DRIVE ...]");
    check_name(words[1], "cell");
    source_.family = words[1];
    for (std::size_t i = 2; i < words.size(); ++i) {
        int drive = parse_drive(words[i]);
        if (std::count(source_.drives.begin(), source_.drives.end(), drive)) {
            fail("drive " + words[i] + " listed twice");
        }
        source_.drives.push_back(drive);
    }
    have_cell_ = true;
}

void Parser::read_port(const std::vector<std::string>& words)
{
    expect_count(words, 3, 4, "port NAME DIRECTION [TRACK]");
    Port port;
    port.line = line_;
    check_name(words[1], "port");
    port.name = words[1];
    const std::string& direction = words[2];
    if (direction == "input") port.direction = Direction::input;
    else if (direction == "output") port.direction = Direction::output;
    else if (direction == "inout") port.direction = Direction::inout;
    else if (direction == "power") port.direction = Direction::power;
    else if (direction == "ground") port.direction = Direction::ground;
    else if (direction == "nwell") port.direction = Direction::nwell;
    else if (direction == "pwell") port.direction = Direction::pwell;
    else fail("unknown port direction '" + direction + "'");

    if (port.is_signal()) {
        if (words.size() != 4) fail("signal port " + port.name + " needs a track");
        port.track = parse_track(words[3], "track of port " + port.name);
    } else if (words.size() != 3) {
        fail("supply port " + port.name + " takes no track");
    }
    if (source_.find_port(port.name)) fail("net " + port.name + " is named twice");
    if (port.direction != Direction::input && port.direction != Direction::output
        && port.direction != Direction::inout) {
        for (const Port& other : source_.ports) {
            if (other.direction == port.direction) {
                fail("a second " + direction + " port " + port.name);
            }
        }
    }
    source_.ports.push_back(port);
}

void Parser::read_device(const std::vector<std::string>& words)
{
    expect_count(words, 10, 10, "device NAME MODEL DRAIN GATE SOURCE BODY W L scaled|fixed");
    Device device;
    device.line = line_;
    check_name(words[1], "device");
    device.name = words[1];
    if (source_.find_device(device.name)) fail("device " + device.name + " is named twice");
    device.model = words[2];
    if (std::find(models.begin(), models.end(), device.model) == models.end()) {
        fail("unknown model '" + device.model + "'");
    }
    for (int i = 3; i < 7; ++i) check_name(words[i], "net");
    device.drain = words[3];
    device.gate = words[4];
    device.source = words[5];
    device.body = words[6];
    device.width = parse_length(words[7], "width");
    device.length = parse_length(words[8], "length");
    if (device.width < least_width) {
        fail("width " + format_um(device.width) + " um of " + device.name + " is below 0.360 um");
    }
    if (device.length < least_length) {
        fail("length " + format_um(device.length) + " um of " + device.name + " is below 0.150 um");
    }
    if (words[9] == "scaled") device.scaled = true;
    else if (words[9] == "fixed") device.scaled = false;
    else fail("expected 'scaled' or 'fixed', not '" + words[9] + "'");
    source_.devices.push_back(device);
}

void Parser::read_row(const std::vector<std::string>& words)
{
    if (words.size() < 5 || words.size() % 2 == 0) {
        fail("expected 'row n|p NET DEVICE NET [DEVICE NET ...]'");
    }
    Row* row = nullptr;
    if (words[1] == "n") row = &source_.n_row;
    else if (words[1] == "p") row = &source_.p_row;
    else fail("row kind must be n or p, not '" + words[1] + "'");
    if (!row->items.empty()) fail("a second " + words[1] + " row");
    row->line = line_;
    row->items.assign(words.begin() + 2, words.end());
    for (const std::string& item : row->items) check_name(item, "row item");
}

void Parser::read_order(const std::vector<std::string>& words)
{
    if (words.size() < 3) fail("expected 'order n|p DEVICE [DEVICE ...]'");
    Sequence* order = nullptr;
    if (words[1] == "n") order = &source_.n_order;
    else if (words[1] == "p") order = &source_.p_order;
    else fail("order kind must be n or p, not '" + words[1] + "'");
    if (!order->devices.empty()) fail("a second " + words[1] + " order");
    order->line = line_;
    order->devices.assign(words.begin() + 2, words.end());
    for (const std::string& item : order->devices) check_name(item, "device");
}

void Parser::read_track(const std::vector<std::string>& words)
{
    expect_count(words, 4, 4, "track NET li1|poly TRACK");
    Track track;
    track.line = line_;
    check_name(words[1], "net");
    track.net = words[1];
    if (words[2] != "li1" && words[2] != "poly") fail("track layer must be li1 or poly, not '" + words[2] + "'");
    track.layer = words[2];
    track.track = parse_track(words[3], "track of net " + track.net);
    for (const Track& other : source_.tracks) {
        if (other.track == track.track && other.layer == track.layer) {
            fail(track.layer + " track " + words[3] + " is taken by net " + other.net);
        }
    }
    source_.tracks.push_back(track);
}

void Parser::read_link(const std::vector<std::string>& words)
{
    expect_count(words, 5, 5, "link NET TRACK TRACK left|right");
    Link link;
    link.line = line_;
    check_name(words[1], "net");
    link.net = words[1];
    link.from = parse_track(words[2], "track of link " + link.net);
    link.to = parse_track(words[3], "track of link " + link.net);
    if (words[4] == "left") link.right = false;
    else if (words[4] == "right") link.right = true;
    else fail("link side must be left or right, not '" + words[4] + "'");
    if (link.from == link.to) fail("link of " + link.net + " joins a track to itself");
    source_.links.push_back(link);
}

void Parser::check_whole()
{
    std::set<std::string> nets;
    for (const Port& port : source_.ports) nets.insert(port.name);
    for (const Device& device : source_.devices) {
        for (const std::string* net : {&device.drain, &device.gate, &device.source, &device.body}) {
            nets.insert(*net);
        }
    }

    std::set<std::string> placed;
    for (const Row* row : {&source_.n_row, &source_.p_row}) {
        bool n_row = row == &source_.n_row;
        line_ = row->line;
        for (std::size_t i = 1; i < row->items.size(); i += 2) {
            const Device* device = source_.find_device(row->items[i]);
            if (!device) fail("row names unknown device " + row->items[i]);
            if (device->is_nmos() != n_row) {
                fail("device " + device->name + " is in the wrong row");
            }
            if (!placed.insert(device->name).second) fail("device " + device->name + " is placed twice");
            const std::string& left = row->items[i - 1];
            const std::string& right = row->items[i + 1];
            bool forward = device->source == left && device->drain == right;
            bool backward = device->drain == left && device->source == right;
            if (!forward && !backward) {
                fail("device " + device->name + " does not join " + left + " and " + right);
            }
        }
    }
    std::set<std::string> ordered;
    for (const Sequence* order : {&source_.n_order, &source_.p_order}) {
        bool n_row = order == &source_.n_order;
        line_ = order->line;
        if (!order->devices.empty() && !(n_row ? source_.n_row : source_.p_row).items.empty()) {
            fail(std::string("the ") + (n_row ? "n" : "p") + " row is both stated and ordered");
        }
        for (const std::string& name : order->devices) {
            const Device* device = source_.find_device(name);
            if (!device) fail("order names unknown device " + name);
            if (device->is_nmos() != n_row) fail("device " + name + " is in the wrong order");
            if (!ordered.insert(name).second) fail("device " + name + " is ordered twice");
        }
    }

    // a row left out is ordered by elbow; a stated or ordered row must hold every device of its kind
    for (const Device& device : source_.devices) {
        const Row& row = device.is_nmos() ? source_.n_row : source_.p_row;
        const Sequence& order = device.is_nmos() ? source_.n_order : source_.p_order;
        if (!row.items.empty() && !placed.count(device.name)) {
            line_ = device.line;
            fail("device " + device.name + " is missing from the " + (device.is_nmos() ? "n" : "p")
                 + " row on line " + std::to_string(row.line));
        }
        if (!order.devices.empty() && !ordered.count(device.name)) {
            line_ = device.line;
            fail("device " + device.name + " is missing from the " + (device.is_nmos() ? "n" : "p")
                 + " order on line " + std::to_string(order.line));
        }
    }
    for (const Track& track : source_.tracks) {
        if (!nets.count(track.net)) {
            line_ = track.line;
            fail("track of unknown net " + track.net);
        }
    }
    for (const Link& link : source_.links) {
        line_ = link.line;
        if (!nets.count(link.net)) fail("link of unknown net " + link.net);
        for (int end : {link.from, link.to}) {
            bool found = std::any_of(source_.tracks.begin(), source_.tracks.end(), [&](const Track& t) {
                return t.net == link.net && t.layer == "li1" && t.track == end;
            });
            if (!found) fail("link of " + link.net + " ends on track " + std::to_string(end)
                             + ", which has no li1 wire of that net");
        }
    }
    // a port of a net with li1 tracks sits on one of them; the maze router reaches any other
    for (const Port& port : source_.ports) {
        auto li1_of = [&](const Track& t) { return t.net == port.name && t.layer == "li1"; };
        bool has_tracks = std::any_of(source_.tracks.begin(), source_.tracks.end(), li1_of);
        bool on_one = std::any_of(source_.tracks.begin(), source_.tracks.end(),
                                  [&](const Track& t) { return li1_of(t) && t.track == port.track; });
        if (port.is_signal() && has_tracks && !on_one) {
            line_ = port.line;
            fail("port " + port.name + " is on track " + std::to_string(port.track)
                 + ", which has no li1 wire of that net");
        }
    }
}

Source Parser::run(const std::string& text)
{
    source_.path = path_;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        ++line_;
        std::vector<std::string> words = words_of(line);
        if (words.empty()) continue;

        const std::string& keyword = words[0];
        if (keyword != "cell" && !have_cell_) fail("the first line must be 'cell'");
        if (keyword == "cell") read_cell(words);
        else if (keyword == "class") {
            expect_count(words, 2, 2, "class core|welltap");
            if (words[1] != "core" && words[1] != "welltap") fail("unknown class '" + words[1] + "'");
            source_.cell_class = words[1];
        } else if (keyword == "port") read_port(words);
        else if (keyword == "device") read_device(words);
        else if (keyword == "row") read_row(words);
        else if (keyword == "order") read_order(words);
        else if (keyword == "track") read_track(words);
        else if (keyword == "link") read_link(words);
        else fail("unknown keyword '" + keyword + "'");
    }
    if (!have_cell_) {
        line_ = 0;
        fail("no 'cell' line");
    }
    check_whole();
    return source_;
}

}  // namespace

const Device* Source::find_device(const std::string& name) const
{
    for (const Device& device : devices) {
        if (device.name == name) return &device;
    }
    return nullptr;
}

const Port* Source::find_port(const std::string& name) const
{
    for (const Port& port : ports) {
        if (port.name == name) return &port;
    }
    return nullptr;
}

std::string Source::function_name(int drive) const
{
    return drives.empty() ? family : family + "_" + std::to_string(drive);
}

Source parse_source(const std::string& text, const std::string& path)
{
    return Parser(path).run(text);
}

Source read_source(const std::string& path)
{
    return parse_source(read_text(path), path);
}

}  // namespace elbow
