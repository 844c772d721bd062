#include "bbpd.hpp"
#include "check.hpp"

using namespace model;

namespace {

// fb rises at ref - lead and stays high for 17 ns
bool decision(double offset_ps, double lead_ps)
{
    BbpdFigures figures;
    figures.offset_ps = offset_ps;
    figures.aperture_ps = 0.2;
    Bbpd bbpd(figures, 1);
    double ref = 100000.0;
    bbpd.fb_rise(ref - 40000.0 - lead_ps);
    bbpd.fb_fall(ref - 40000.0 - lead_ps + 17000.0);
    bbpd.fb_rise(ref - lead_ps);
    bbpd.fb_fall(ref - lead_ps + 17000.0);
    return bbpd.decide(ref);
}

}  // namespace

int main()
{
    // fb ahead of ref by more than the offset is early, in both signs of the offset
    CHECK(decision(0.0, 5.0));
    CHECK(!decision(0.0, -5.0));
    CHECK(decision(1.5, 2.0));
    CHECK(!decision(1.5, 1.0));
    CHECK(decision(-1.5, -1.0));
    CHECK(!decision(-1.5, -2.0));
    CHECK(decision(0.0, 16000.0));
    CHECK(!decision(0.0, -16000.0));

    // fb that rose first but fell again before ref loses the race
    {
        Bbpd bbpd(BbpdFigures{}, 1);
        bbpd.fb_rise(50000.0);
        bbpd.fb_fall(67000.0);
        CHECK(!bbpd.decide(70000.0));
    }

    // the phase error is ref minus fb
    {
        Bbpd bbpd(BbpdFigures{}, 1);
        bbpd.fb_rise(10000.0);
        bbpd.fb_rise(50000.0);
        CHECK_NEAR(bbpd.phase_error_ps(50012.0), 12.0, 1e-9);
        CHECK_NEAR(bbpd.phase_error_ps(49990.0), -10.0, 1e-9);
    }

    // inside the aperture the decision is a coin, outside it never is
    {
        BbpdFigures figures;
        figures.offset_ps = 1.0;
        figures.aperture_ps = 0.4;
        Bbpd bbpd(figures, 7);
        int early = 0;
        for (int k = 0; k < 2000; ++k) {
            double ref = 40000.0 * (k + 1);
            bbpd.fb_rise(ref - 1.1);
            early += bbpd.decide(ref);
        }
        CHECK(early > 900 && early < 1100);
        CHECK(bbpd.undecided == 2000);
        Bbpd sharp(figures, 7);
        sharp.fb_rise(40000.0 - 1.3);
        CHECK(sharp.decide(40000.0) && sharp.undecided == 0);
    }

    // without any fb edge there is no early decision
    {
        Bbpd bbpd(BbpdFigures{}, 1);
        CHECK(!bbpd.decide(40000.0));
    }

    return check::finish();
}
