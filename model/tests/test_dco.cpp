#include <cstdio>
#include <fstream>
#include <string>

#include "check.hpp"
#include "dco.hpp"
#include "error.hpp"

using namespace model;

namespace {

// A band with a curved fine tier (steps of 5, 6 and 8 ps repeating) and a bowed fine-fine tier
double fine_curve(int fine)
{
    static const double steps[3] = {5.0, 6.0, 8.0};
    double period = 1900.0;
    for (int k = 0; k < fine - 28; ++k)
        period += steps[k % 3];
    return period;
}

double ffine_curve(int ffine)
{
    return -0.4 * (ffine - 32) + 0.002 * (ffine - 32) * (ffine - 32);
}

std::vector<DcoRow> rows()
{
    std::vector<DcoRow> list;
    for (int fine = 28; fine <= 36; ++fine)
        list.push_back({14, fine, 32, fine_curve(fine)});
    for (int ffine : {16, 24, 40, 48})
        list.push_back({14, 32, ffine, fine_curve(32) + ffine_curve(ffine)});
    return list;
}

std::string write(const std::string& folder, const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_dco SCRATCH_FOLDER\n");
        return 1;
    }
    std::string scratch = argv[1];
    DcoTable table(rows());

    // measured codes are exact, and codes between them follow the measured steps
    CHECK_NEAR(table.period_ps(14, 30, 32), fine_curve(30), 1e-9);
    CHECK_NEAR(table.period_ps(14, 33, 32) - table.period_ps(14, 32, 32), 6.0, 1e-9);
    CHECK_NEAR(table.period_ps(14, 34, 32) - table.period_ps(14, 33, 32), 8.0, 1e-9);

    CHECK_NEAR(table.period_ps(14, 32, 40) - table.period_ps(14, 32, 32), ffine_curve(40), 1e-9);
    CHECK_NEAR(table.period_ps(14, 32, 20), fine_curve(32) + (ffine_curve(16) + ffine_curve(24)) / 2, 1e-9);

    // the fine-fine shift applies at every fine code
    CHECK_NEAR(table.period_ps(14, 29, 48) - table.period_ps(14, 29, 32), ffine_curve(48), 1e-9);

    // Fitted, the fine-fine sweep is the least-squares line through its points: the curvature of
    // this sweep is even about count 32, so the line has the slope of -0.4 ps a count.
    {
        DcoTable fitted(rows());
        fitted.fit_finefine();
        CHECK_NEAR(fitted.period_ps(14, 32, 40) - fitted.period_ps(14, 32, 32), -3.2, 1e-9);
        CHECK_NEAR(fitted.period_ps(14, 32, 20) - fitted.period_ps(14, 32, 32), 4.8, 1e-9);
        CHECK_NEAR(fitted.period_ps(14, 29, 48) - fitted.period_ps(14, 29, 32), -6.4, 1e-9);
        CHECK_NEAR(fitted.ffine_step_ps(14), -0.4, 1e-9);
        CHECK_NEAR(fitted.period_ps(14, 33, 32), fine_curve(33), 1e-9);
    }

    // a point 2 ps off leaves a flat segment in the measured sweep and none in the fitted one
    {
        std::vector<DcoRow> list = rows();
        for (auto& row : list)
            if (row.fine == 32 && row.ffine == 24)
                row.period_ps += 2.0;
        DcoTable noisy(list);
        CHECK(noisy.period_ps(14, 32, 16) - noisy.period_ps(14, 32, 24) < 2.0);
        noisy.fit_finefine();
        double step = noisy.period_ps(14, 32, 16) - noisy.period_ps(14, 32, 24);
        CHECK_NEAR(step, noisy.period_ps(14, 32, 40) - noisy.period_ps(14, 32, 48), 1e-9);
        CHECK(step > 2.9 && step < 3.6);
        CHECK_NEAR(noisy.period_ps(14, 33, 32), fine_curve(33), 1e-9);
    }

    // Outside the sweep the least-squares slope continues from the end. The mean step is 19/3 ps,
    // where a line through the two ends of this sweep would give 6.25.
    double slope = table.fine_step_ps(14);
    CHECK(slope > 6.2 && slope < 6.5);
    CHECK_NEAR(table.period_ps(14, 38, 32) - fine_curve(36), 2 * slope, 1e-9);
    CHECK(table.ffine_step_ps(14) < 0);

    // the code for a period lands on it, with the count inside 16 to 48
    auto code = table.code_for(fine_curve(33) - 3.0);
    CHECK(code.band == 14);
    CHECK(code.ffine >= 16 && code.ffine <= 48);

    // two codes past the sweep on its slope, and no further
    auto beyond = table.code_for(fine_curve(36) + 2 * slope);
    CHECK(beyond.fine == 38);
    CHECK_NEAR(beyond.ffine, 32, 1e-6);
    CHECK_NEAR(table.period_ps(code.band, code.fine, code.ffine), fine_curve(33) - 3.0, 1e-6);

    // a shift moves every period
    DcoTable shifted = table;
    shifted.shift_ps = 2.5;
    CHECK_NEAR(shifted.period_ps(14, 31, 24) - table.period_ps(14, 31, 24), 2.5, 1e-12);

    // A band that only the searches visit lies between the swept band and a probe row, with the
    // swept band's slopes: band 10 probed at 2700 ps at fine 30 (2700 + 2 x 19/3 at fine 32).
    {
        auto list = rows();
        list.push_back({10, 30, 32, 2700.0, true});
        DcoTable placed(list);
        double probe_at_32 = 2700.0 + 2 * placed.fine_step_ps(14);
        double swept_at_32 = placed.period_ps(14, 32, 32);
        CHECK(!placed.has_band(12));
        CHECK_NEAR(placed.period_ps(12, 32, 32), (probe_at_32 + swept_at_32) / 2, 1e-9);
        CHECK_NEAR(placed.period_ps(12, 35, 40) - placed.period_ps(12, 32, 32),
                   3 * placed.fine_step_ps(14) + 8 * placed.ffine_step_ps(14), 1e-9);
        CHECK_NEAR(placed.period_ps(10, 32, 32), probe_at_32, 1e-9);
        CHECK(placed.code_for(fine_curve(33)).band == 14);
    }

    // A band beside a lone swept band lies a coarse step of 63 fine steps over 1.6 away.
    CHECK_NEAR(table.period_ps(13, 32, 32) - table.period_ps(14, 32, 32), 63 * table.fine_step_ps(14) / 1.6, 1e-9);

    // DECK ROWS
    // The whole deck's own periods replace the fine-fine sweep by their least-squares quadratic. Rows
    // on 1905 - 0.33 (g - 33) - 0.002 (g - 33)^2 give it back exactly: 16 units faster from 33 is
    // 5.792 ps shorter and 16 slower is 4.768 ps longer.
    {
        auto deck_period = [](int ffine) { return 1905.0 - 0.33 * (ffine - 33) - 0.002 * (ffine - 33) * (ffine - 33); };
        auto list = rows();
        for (int ffine : {17, 29, 37, 49}) {
            DcoRow row{14, 32, ffine, deck_period(ffine)};
            row.deck = true;
            list.push_back(row);
        }
        DcoTable deck(list);
        CHECK_NEAR(deck.period_ps(14, 32, 49) - deck.period_ps(14, 32, 33), -5.792, 1e-9);
        CHECK_NEAR(deck.period_ps(14, 32, 17) - deck.period_ps(14, 32, 33), 4.768, 1e-9);
        CHECK_NEAR(deck.period_ps(14, 32, 34) - deck.period_ps(14, 32, 33), -0.332, 1e-9);
        // the fine tier stays the dco bench's
        CHECK_NEAR(deck.period_ps(14, 33, 40) - deck.period_ps(14, 32, 40), 6.0, 1e-9);
        CHECK(deck.ffine_step_ps(14) < 0);

        // a deck row tier in a file
        auto read = read_dco_rows(write(scratch, "deck.csv",
                                        "tier,band,fine,ffine,period_ps,duty_pct\ndeck,14,32,17,1910.27,50\n"));
        CHECK(read.size() == 1 && read[0].deck && !read[0].probe);

        // too few counts, a band without sweeps, and a deck that slows as units are enabled
        auto two = rows();
        for (int ffine : {17, 49, 49}) {
            DcoRow row{14, 32, ffine, deck_period(ffine)};
            row.deck = true;
            two.push_back(row);
        }
        CHECK_THROWS(DcoTable{two});
        auto stray = rows();
        for (int ffine : {17, 33, 49}) {
            DcoRow row{12, 32, ffine, deck_period(ffine)};
            row.deck = true;
            stray.push_back(row);
        }
        CHECK_THROWS(DcoTable{stray});
        auto rising = rows();
        for (int ffine : {17, 33, 49}) {
            DcoRow row{14, 32, ffine, 2 * 1905.0 - deck_period(ffine)};
            row.deck = true;
            rising.push_back(row);
        }
        CHECK_THROWS(DcoTable{rising});
    }

    // bad input
    CHECK_THROWS(table.code_for(100.0));
    CHECK_THROWS(table.code_for(fine_curve(36) + 4 * slope));
    CHECK_THROWS(DcoTable({{14, 32, 32, 1900.0}}));
    CHECK_THROWS(read_dco_rows(scratch + "/no_such_table.csv"));
    CHECK_THROWS(read_dco_rows(write(scratch, "garbled.csv",
                                     "tier,band,fine,ffine,period_ps,duty_pct\npoint,14,32,32,19x0,50\n")));
    CHECK_THROWS(read_dco_rows(write(scratch, "short.csv",
                                     "tier,band,fine,ffine,period_ps,duty_pct\npoint,14,32,32,1900\n")));
    CHECK_THROWS(read_dco_rows(write(scratch, "no_period.csv", "tier,band,fine,ffine,duty_pct\npoint,14,32,32,50\n")));
    CHECK_THROWS(read_dco_rows(write(scratch, "band_range.csv",
                                     "tier,band,fine,ffine,period_ps,duty_pct\npoint,16,32,32,1900,50\n")));
    auto good = read_dco_rows(write(scratch, "good.csv",
                                    "# points\ntier,band,fine,ffine,period_ps,duty_pct\npoint,14,32,32,1900.5,50\n"));
    CHECK(good.size() == 1 && good[0].band == 14 && good[0].period_ps == 1900.5);

    return check::finish();
}
