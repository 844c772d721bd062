#include <fstream>

#include "check.hpp"
#include "clock.hpp"
#include "signals.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

std::string scratch;  // build folder for the files written here
std::string cases;    // tests/cases/meas

std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

void test_ngspice_layout()
{
    // Header and row spacing as ngspice 45 wrdata writes them with wr_singlescale and wr_vecnames
    auto path = write_text("layout.txt",
                           " time            v(a)            v(b)           \n"
                           " 0.00000000e+00  0.00000000e+00  1.20000000e+00 \n"
                           " 1.00000000e-13  2.40000000e-03  1.19976002e+00 \n"
                           " 2.00000000e-13  4.80000000e-03  1.19952004e+00 \n");
    auto wave = read_waveform(path);
    CHECK(wave.names.size() == 3);
    CHECK(wave.names[0] == "time");
    CHECK(wave.time().size() == 3);
    CHECK_NEAR(wave.time()[2], 2e-13, 1e-25);
    CHECK_NEAR(wave.column("v(a)")[1], 2.4e-3, 1e-15);
    CHECK_NEAR(wave.column("v(b)")[2], 1.19952004, 1e-12);

    // Scale left unnamed
    auto unnamed = read_waveform(write_text("unnamed.txt", "v(out)\n0 0\n1e-9 1.2\n"));
    CHECK(unnamed.names[0] == "time");
    CHECK_NEAR(unnamed.column("v(out)")[1], 1.2, 1e-15);

    // Round trip of a generated clock
    auto clock = signals::square(2e-9, 0.4, 0.5e-9, 20e-9);
    auto merged = signals::merge({"v(ck)"}, {clock});
    signals::write(scratch + "/clock.txt", merged);
    auto back = read_waveform(scratch + "/clock.txt");
    auto rising = crossings(back.time(), back.column("v(ck)"), 0.6, Edge::rising);
    CHECK(rising.size() == 10);
    CHECK_NEAR(mean_period(rising).period_s, 2e-9, 1e-21);
}

void test_bad_input()
{
    CHECK_THROWS(read_waveform(scratch + "/no_such_file.txt"));
    CHECK_THROWS(read_waveform(write_text("empty.txt", "")));
    CHECK_THROWS(read_waveform(write_text("blank.txt", "\n  \n")));
    CHECK_THROWS(read_waveform(write_text("header_only.txt", " time v(a)\n")));
    CHECK_THROWS(read_waveform(write_text("no_header.txt", "0 0\n1e-9 1.2\n")));
    CHECK_THROWS(read_waveform(write_text("short.txt", "time v(a)\n0 0\n1e-9\n2e-9 1.2\n")));
    CHECK_THROWS(read_waveform(write_text("long.txt", "time v(a)\n0 0\n1e-9 1.2 3\n")));
    CHECK_THROWS(read_waveform(write_text("garbled.txt", "time v(a)\n0 0\n1e-9 1.2x\n")));
    CHECK_THROWS(read_waveform(write_text("nan.txt", "time v(a)\n0 0\n1e-9 nan\n")));
    CHECK_THROWS(read_waveform(write_text("backwards.txt", "time v(a)\n0 0\n2e-9 1\n1e-9 1.2\n")));
    CHECK_THROWS(read_waveform(write_text("repeat.txt", "time v(a)\n0 0\n1e-9 1\n1e-9 1.2\n")));
    CHECK_THROWS(read_waveform(write_text("one_row.txt", "time v(a)\n0 0\n")));
    CHECK_THROWS(read_waveform(write_text("names.txt", "time v(a) v(b) v(c)\n0 0\n1e-9 1.2\n")));

    // Without wr_singlescale every vector gets its own time column
    CHECK_THROWS(read_waveform(write_text("pairs.txt", "time v(a) time v(b)\n0 0 0 0\n1e-9 1 1e-9 1\n")));

    auto wave = read_waveform(write_text("good.txt", "time v(a)\n0 0\n1e-9 1.2\n"));
    CHECK_THROWS(wave.column("v(b)"));
    CHECK_THROWS(wave.column("a"));

    // Committed cases
    for (const char* name : {"empty.txt", "short_row.txt", "garbled_number.txt", "time_backwards.txt",
                             "header_only.txt", "no_header.txt"})
        CHECK_THROWS(read_waveform(cases + "/" + name));
    auto clock = read_waveform(cases + "/clock.txt");
    CHECK_THROWS(clock.column("v(nope)"));
}

void test_numbers()
{
    double value = 0;
    CHECK(parse_number("1.5e-9", value) && value == 1.5e-9);
    CHECK(parse_number("-3", value) && value == -3);
    CHECK(!parse_number("", value));
    CHECK(!parse_number("1.2.3", value));
    CHECK(!parse_number("1e999", value));
    CHECK(!parse_number("inf", value));
    CHECK(!parse_number("25meg", value));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::printf("usage: test_waveform SCRATCH_DIR CASES_DIR\n");
        return 1;
    }
    scratch = argv[1];
    cases = argv[2];
    test_ngspice_layout();
    test_bad_input();
    test_numbers();
    return check::finish();
}
