#include <algorithm>
#include <filesystem>
#include <random>
#include <string>

#include <boost/test/unit_test.hpp>

#include "place/order.hpp"
#include "place/order_case.hpp"

namespace {

using Row = std::vector<elbow::RowDevice>;

elbow::RowDevice device(const std::string& name, const std::string& drain, const std::string& gate,
                        const std::string& source, int fingers = 1)
{
    return {name, drain, gate, source, fingers};
}

// the case reader must fail with the file, the line and the reason
void expect_refusal(const std::string& text, int line, const std::string& reason)
{
    try {
        elbow::parse_order_case(text, "t.case");
        BOOST_ERROR("accepted: " + text);
    } catch (const elbow::Error& error) {
        std::string message = error.what();
        BOOST_TEST_INFO(message);
        BOOST_TEST(message.find("t.case:" + std::to_string(line) + ": ") == 0);
        BOOST_TEST(message.find(reason) != std::string::npos);
    }
}

std::string devices(int count, const std::string& kind)
{
    std::string text;
    for (int i = 0; i < count; ++i) {
        text += "device M" + kind + std::to_string(i) + " " + kind + " n" + std::to_string(i) + " A n"
                + std::to_string(i + 1) + "\n";
    }
    return text;
}

// the breaks that an order claims must be the ones it has, and it must place every device once
void check_order(const Row& row, const elbow::RowOrder& order)
{
    BOOST_TEST(order.devices.size() == row.size());
    std::vector<std::size_t> placed;
    for (const elbow::Oriented& each : order.devices) placed.push_back(each.device);
    std::sort(placed.begin(), placed.end());
    for (std::size_t i = 0; i < placed.size(); ++i) BOOST_TEST(placed[i] == i);
    BOOST_TEST(elbow::count_breaks(row, order.devices) == order.breaks);
}

}  // namespace

BOOST_AUTO_TEST_CASE(garbled_case_lines_name_file_and_line)
{
    const std::string good = "# a case\n\ndevice M1 n Y A VGND\n";
    expect_refusal(good + "device M2 n Y B VGND 2x\n", 4, "garbled finger count '2x'");
    expect_refusal(good + "device M2 n Y B VGND -1\n", 4, "garbled finger count '-1'");
    expect_refusal(good + "device M2 n Y B\n", 4, "expected 'device NAME n|p DRAIN GATE SOURCE [FINGERS]'");
    expect_refusal(good + "device M2 n Y B VGND 1 1\n", 4, "expected 'device NAME");
    expect_refusal(good + "device M2 x Y B VGND\n", 4, "row must be n or p, not 'x'");
    expect_refusal(good + "device M1 p Y B VPWR\n", 4, "device M1 is named twice");
    expect_refusal(good + "device M2 n Y- B VGND\n", 4, "bad name 'Y-'");
    expect_refusal(good + "wire M2 n Y B VGND\n", 4, "unknown keyword 'wire'");
}

BOOST_AUTO_TEST_CASE(a_missing_or_empty_case_names_its_file)
{
    BOOST_CHECK_EXCEPTION(elbow::read_order_case("does_not_exist.case"), elbow::Error, [](const elbow::Error& error) {
        return std::string(error.what()) == "does_not_exist.case: cannot read the file";
    });
    BOOST_CHECK_EXCEPTION(elbow::parse_order_case("# nothing\n", "t.case"), elbow::Error,
                          [](const elbow::Error& error) { return std::string(error.what()) == "t.case: no device"; });
}

BOOST_AUTO_TEST_CASE(finger_count_at_and_past_its_limits)
{
    BOOST_TEST(elbow::parse_order_case("device M1 n Y A VGND 99\n", "t.case").n[0].fingers == 99);
    BOOST_TEST(elbow::parse_order_case("device M1 n Y A VGND 1\n", "t.case").n[0].fingers == 1);
    expect_refusal("device M1 n Y A VGND 100\n", 1, "100 fingers, where a device has 1 to 99");
    expect_refusal("device M1 n Y A VGND 0\n", 1, "0 fingers, where a device has 1 to 99");
}

BOOST_AUTO_TEST_CASE(row_size_at_and_past_its_limit)
{
    elbow::OrderCase full = elbow::parse_order_case(devices(64, "n") + devices(64, "p"), "t.case");
    BOOST_TEST(full.n.size() == 64u);
    elbow::RowPair rows = elbow::order_rows(full.n, full.p);
    BOOST_TEST(rows.n.breaks == 0);
    BOOST_TEST(rows.p.breaks == 0);
    expect_refusal(devices(65, "n"), 65, "the n row is over the limit of 64 devices");

    Row longer = full.n;
    longer.push_back(device("M64", "n64", "A", "n65"));
    BOOST_CHECK_EXCEPTION(elbow::order_rows(longer, {}), elbow::Error, [](const elbow::Error& error) {
        return std::string(error.what()) == "the n row holds 65 devices, over the limit of 64 that elbow orders";
    });
    BOOST_CHECK_EXCEPTION(elbow::order_rows({}, longer), elbow::Error, [](const elbow::Error& error) {
        return std::string(error.what()).find("the p row holds 65 devices") == 0;
    });
}

BOOST_AUTO_TEST_CASE(a_row_of_one_device)
{
    for (int fingers : {1, 2, 3}) {
        Row row{device("M1", "Y", "A", "VGND", fingers)};
        elbow::RowOrder order = elbow::order_row(row);
        BOOST_TEST(order.breaks == 0);
        BOOST_REQUIRE(order.devices.size() == 1u);
        BOOST_TEST(!order.devices[0].flipped);
        BOOST_TEST(elbow::least_breaks(row) == 0);
    }
}

BOOST_AUTO_TEST_CASE(an_empty_row)
{
    elbow::RowPair rows = elbow::order_rows({}, {device("P1", "Y", "A", "VPWR")});
    BOOST_TEST(rows.n.devices.empty());
    BOOST_TEST(rows.p.devices.size() == 1u);
    BOOST_TEST(rows.aligned == 0);
    BOOST_TEST(rows.possible == 0);
}

BOOST_AUTO_TEST_CASE(equal_choices_in_both_orders_give_the_same_breaks)
{
    // b has three ends, so any of the three devices can stand alone
    Row star{device("M1", "b", "A", "a"), device("M2", "c", "B", "b"), device("M3", "d", "C", "b")};
    Row reversed(star.rbegin(), star.rend());
    elbow::RowOrder forward = elbow::order_row(star), backward = elbow::order_row(reversed);
    BOOST_TEST(forward.breaks == 1);
    BOOST_TEST(backward.breaks == 1);
    check_order(star, forward);
    check_order(reversed, backward);

    Row parallel{device("M1", "Y", "A", "VGND"), device("M2", "Y", "A", "VGND"), device("M3", "VGND", "A", "Y")};
    BOOST_TEST(elbow::order_row(parallel).breaks == 0);
    BOOST_TEST(elbow::order_row(Row(parallel.rbegin(), parallel.rend())).breaks == 0);
}

BOOST_AUTO_TEST_CASE(an_even_device_starts_on_the_net_it_shares)
{
    // M1 ends where it starts, so it must start on b: starting on a costs a break
    Row row{device("M1", "b", "A", "a", 2), device("M2", "c", "B", "b")};
    for (const Row& each : {row, Row(row.rbegin(), row.rend())}) {
        elbow::RowOrder order = elbow::order_row(each);
        BOOST_TEST(order.breaks == 0);
        check_order(each, order);
    }
    BOOST_TEST(elbow::count_breaks(row, {{0, false}, {1, false}}) == 1);
    BOOST_TEST(elbow::count_breaks(row, {{0, true}, {1, false}}) == 0);
}

BOOST_AUTO_TEST_CASE(even_devices_apart_from_the_odd_ones)
{
    // along a, b, c, d the two-finger devices need two start nets (b and c), so one break
    Row path{device("M1", "b", "A", "a", 2), device("M2", "c", "B", "b", 2), device("M3", "d", "C", "c", 2)};
    BOOST_TEST(elbow::order_row(path).breaks == 1);
    BOOST_TEST(elbow::order_row(Row(path.rbegin(), path.rend())).breaks == 1);

    // around one net they all share it
    Row star{device("M1", "b", "A", "a", 2), device("M2", "c", "B", "a", 2), device("M3", "a", "C", "d", 4)};
    BOOST_TEST(elbow::order_row(star).breaks == 0);

    // a shorted even device sits on its own net, which an odd device can share
    Row shorted{device("M1", "a", "A", "a", 2), device("M2", "b", "B", "c")};
    BOOST_TEST(elbow::order_row(shorted).breaks == 1);
    shorted.push_back(device("M3", "a", "C", "b"));
    BOOST_TEST(elbow::order_row(shorted).breaks == 0);
}

BOOST_AUTO_TEST_CASE(gate_columns_follow_breaks_and_fingers)
{
    Row row{device("M1", "b", "A", "a", 2), device("M2", "c", "B", "b")};
    std::vector<std::string> broken = elbow::gate_columns(row, {{0, false}, {1, false}});
    std::vector<std::string> joined = elbow::gate_columns(row, {{0, true}, {1, false}});
    BOOST_TEST(broken == (std::vector<std::string>{"", "A", "", "A", "", "", "B", ""}),
               boost::test_tools::per_element());
    BOOST_TEST(joined == (std::vector<std::string>{"", "A", "", "A", "", "B", ""}),
               boost::test_tools::per_element());
    BOOST_TEST(elbow::count_aligned(joined, broken) == 2);
    BOOST_TEST(elbow::count_aligned(broken, {"", "B", "", "A"}) == 1);
}

BOOST_AUTO_TEST_CASE(gates_align_in_both_orders)
{
    // the n stack runs VGND, A, B, C; the p stack C, B, A from VPWR, so one of them is laid out backwards
    Row n{device("MA", "x", "A", "VGND"), device("MB", "y", "B", "x"), device("MC", "Y", "C", "y")};
    Row p{device("PC", "u", "C", "VPWR"), device("PB", "v", "B", "u"), device("PA", "Y", "A", "v")};
    for (const auto& [n_row, p_row] :
         {std::pair<Row, Row>{n, p}, std::pair<Row, Row>{Row(n.rbegin(), n.rend()), Row(p.rbegin(), p.rend())},
          std::pair<Row, Row>{p, n}}) {
        elbow::RowPair rows = elbow::order_rows(n_row, p_row);
        BOOST_TEST(rows.aligned == 3);
        BOOST_TEST(rows.possible == 3);
        BOOST_TEST(rows.n.breaks == 0);
        BOOST_TEST(rows.p.breaks == 0);
        BOOST_TEST(elbow::count_aligned(elbow::gate_columns(n_row, rows.n.devices),
                                        elbow::gate_columns(p_row, rows.p.devices))
                   == 3);
    }
}

BOOST_AUTO_TEST_CASE(alignment_never_costs_a_break)
{
    // the n row must break between A and B, which moves B one column on; the p row would have to
    // break as well to meet it, so only A aligns
    Row n{device("MA", "x", "A", "VGND"), device("MB", "Y", "B", "z")};
    Row p{device("PA", "v", "A", "VPWR"), device("PC", "w", "C", "v"), device("PB", "Y", "B", "w")};
    for (const auto& [n_row, p_row] :
         {std::pair<Row, Row>{n, p}, std::pair<Row, Row>{Row(n.rbegin(), n.rend()), Row(p.rbegin(), p.rend())}}) {
        elbow::RowPair rows = elbow::order_rows(n_row, p_row);
        BOOST_TEST(rows.n.breaks == 1);
        BOOST_TEST(rows.p.breaks == 0);
        BOOST_TEST(rows.aligned == 1);
        BOOST_TEST(rows.possible == 2);
    }
}

BOOST_AUTO_TEST_CASE(alignment_budget_at_and_past_its_limit)
{
    // the first complete order starts the n row with N0 and aligns nothing; the sixth node of the
    // search starts it with N1, whose two B gates meet those of P0
    Row n{device("N0", "n0", "C", "n2", 2), device("N1", "n2", "B", "n1", 2)};
    Row p{device("P0", "n0", "B", "n1", 2)};
    elbow::RowPair first = elbow::order_rows(n, p, nullptr, nullptr, 5);
    elbow::RowPair found = elbow::order_rows(n, p, nullptr, nullptr, 6);
    BOOST_TEST(first.aligned == 0);
    BOOST_TEST(found.aligned == 2);
    BOOST_TEST(elbow::order_rows(n, p).aligned == 2);
    for (const elbow::RowPair& rows : {first, found}) {
        BOOST_TEST(rows.n.breaks == 0);
        BOOST_TEST(rows.p.breaks == 0);
        BOOST_TEST(rows.possible == 2);
    }

    // a budget of one node still completes an order
    elbow::RowPair least = elbow::order_rows(n, p, nullptr, nullptr, 1);
    BOOST_TEST(least.n.devices.size() == 2u);
    BOOST_TEST(least.n.breaks == 0);
}

BOOST_AUTO_TEST_CASE(a_stated_row_keeps_its_order)
{
    // the stated n order breaks once where none is needed; the p row follows it
    Row n{device("MA", "x", "A", "VGND"), device("MB", "Y", "B", "x")};
    Row p{device("PA", "Y", "A", "VPWR"), device("PB", "Y", "B", "VPWR")};
    elbow::RowOrder stated;
    stated.devices = {{1, false}, {0, false}};
    elbow::RowPair rows = elbow::order_rows(n, p, &stated, nullptr);
    BOOST_TEST(rows.n.breaks == 1);
    BOOST_REQUIRE(rows.n.devices.size() == 2u);
    BOOST_TEST(rows.n.devices[0].device == 1u);
    BOOST_TEST(!rows.n.devices[1].flipped);
    BOOST_TEST(rows.p.breaks == 0);
    BOOST_TEST(rows.aligned == 1);
}

BOOST_AUTO_TEST_CASE(least_breaks_agrees_with_the_order)
{
    Row row{device("M1", "b", "A", "a", 3), device("M2", "c", "B", "b", 2), device("M3", "d", "C", "b"),
            device("M4", "e", "D", "f", 2), device("M5", "a", "E", "a")};
    elbow::RowOrder order = elbow::order_row(row);
    BOOST_TEST(order.breaks == elbow::least_breaks(row));
    check_order(row, order);
}

BOOST_AUTO_TEST_CASE(report_of_a_case)
{
    elbow::OrderCase order_case = elbow::parse_order_case(
        "device M1 n b A a\ndevice M2 n c B b\ndevice M3 n d C b\ndevice P1 p Y A VPWR 2\n", "t.case");
    std::vector<std::string> lines = elbow::report_order(order_case);
    BOOST_TEST(std::count(lines.begin(), lines.end(), "n break") == 1);
    BOOST_TEST(std::count(lines.begin(), lines.end(), "n breaks 1") == 1);
    BOOST_TEST(std::count(lines.begin(), lines.end(), "p P1 forward VPWR Y") == 1);
    BOOST_TEST(std::count(lines.begin(), lines.end(), "p breaks 0") == 1);
    BOOST_TEST(lines.back() == "aligned 1 of 1");
}

BOOST_AUTO_TEST_CASE(the_search_never_meets_a_dead_end)
{
    // every move is checked against the exact count of breaks that the rest of the row needs, so
    // a wrong count shows as a partial order with no way on, even where backtracking hides it
    int cases_read = 0;
    for (const auto& entry : std::filesystem::directory_iterator(CASES_DIR "/order")) {
        if (entry.path().extension() != ".case") continue;
        elbow::OrderCase order_case = elbow::read_order_case(entry.path().string());
        elbow::RowPair rows = elbow::order_rows(order_case.n, order_case.p);
        BOOST_TEST_INFO(entry.path().string());
        BOOST_TEST(rows.dead_ends == 0);
        ++cases_read;
    }
    BOOST_TEST(cases_read >= 300);

    // longer rows than the exhaustive search can take, from a fixed seed
    std::mt19937 random(2028);
    for (int trial = 0; trial < 300; ++trial) {
        Row row;
        int count = 1 + static_cast<int>(random() % 16);
        int nets = 2 + static_cast<int>(random() % (count + 1));
        for (int i = 0; i < count; ++i) {
            row.push_back(device("M" + std::to_string(i), "n" + std::to_string(random() % nets), "A",
                                 "n" + std::to_string(random() % nets), 1 + static_cast<int>(random() % 4)));
        }
        elbow::RowPair rows = elbow::order_rows(row, {});
        BOOST_TEST(rows.dead_ends == 0);
        BOOST_TEST(rows.n.breaks == elbow::least_breaks(row));
        check_order(row, rows.n);
    }
}
