#include <boost/test/unit_test.hpp>

#include "fold/fold.hpp"
#include "template/template.hpp"

namespace {

elbow::Device device(const std::string& model, elbow::Coord width, bool scaled = false)
{
    elbow::Device made;
    made.name = "M1";
    made.model = model;
    made.width = width;
    made.length = 30;
    made.scaled = scaled;
    return made;
}

}  // namespace

BOOST_AUTO_TEST_CASE(just_below_the_least_finger)
{
    BOOST_CHECK_THROW(elbow::fold_device(device("nfet_01v8", 83), 1, 136), elbow::Error);
}

BOOST_AUTO_TEST_CASE(just_above_the_least_finger)
{
    elbow::Folded folded = elbow::fold_device(device("nfet_01v8", 85), 1, 136);
    BOOST_TEST(folded.fingers == 1);
    BOOST_TEST(folded.finger_width == 85);
}

BOOST_AUTO_TEST_CASE(at_the_largest_finger)
{
    elbow::Folded folded = elbow::fold_device(device("pfet_01v8_hvt", 195), 1, 195);
    BOOST_TEST(folded.fingers == 1);
    BOOST_TEST(folded.finger_width == 195);

    folded = elbow::fold_device(device("pfet_01v8_hvt", 390), 1, 195);
    BOOST_TEST(folded.fingers == 2);
    BOOST_TEST(folded.finger_width == 195);
}

BOOST_AUTO_TEST_CASE(just_past_the_largest_finger)
{
    // 0.68 um fits, 0.685 um would need two fingers under 0.42 um
    BOOST_TEST(elbow::fold_device(device("nfet_01v8", 136), 1, 136).fingers == 1);
    BOOST_CHECK_THROW(elbow::fold_device(device("nfet_01v8", 137), 1, 136), elbow::Error);
}

BOOST_AUTO_TEST_CASE(fingers_stay_on_grid)
{
    // 2.6 um in rows of 0.68 um: three fingers are off the grid, four of 0.65 um are not
    elbow::Folded folded = elbow::fold_device(device("nfet_01v8", 130, true), 4, 136);
    BOOST_TEST(folded.fingers == 4);
    BOOST_TEST(folded.finger_width == 130);
}

BOOST_AUTO_TEST_CASE(a_special_device_keeps_its_fingers)
{
    elbow::Folded folded = elbow::fold_device(device("special_nfet_01v8", 72, true), 2, 408);
    BOOST_TEST(folded.fingers == 2);
    BOOST_TEST(folded.finger_width == 72);
    BOOST_CHECK_THROW(elbow::fold_device(device("special_nfet_01v8", 140), 1, 408), elbow::Error);
}

BOOST_AUTO_TEST_CASE(folding_in_two_would_leave_no_model)
{
    try {
        elbow::fold_device(device("nfet_01v8", 140), 1, 136);
        BOOST_ERROR("a 0.70 um device was folded into two 0.35 um fingers");
    } catch (const elbow::Error& error) {
        BOOST_TEST(std::string(error.what()).find("M1") != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(largest_finger_of_each_template)
{
    const elbow::Template& small = elbow::find_template("elbow8");
    const elbow::Template& tall = elbow::find_template("elbow16");
    elbow::Coord n_largest = small.n_diffusion.length();
    BOOST_TEST(elbow::fold_device(device("nfet_01v8", n_largest), 1, n_largest).fingers == 1);
    BOOST_TEST(elbow::fold_device(device("nfet_01v8", 2 * n_largest), 1, n_largest).fingers == 2);
    elbow::Coord p_largest = tall.p_diffusion.length();
    BOOST_TEST(elbow::fold_device(device("pfet_01v8_hvt", p_largest), 1, p_largest).fingers == 1);
    BOOST_TEST(elbow::fold_device(device("pfet_01v8_hvt", p_largest + 5), 1, p_largest).fingers == 2);
}
