#include <algorithm>
#include <cmath>
#include <vector>

#include "check.hpp"
#include "corners.hpp"
#include "error.hpp"
#include "loop.hpp"

using namespace model;

namespace {

Registers search_start(int n)
{
    Registers r;
    r.set("n", n);
    r.set("m_acq", std::min(4, n / 4 - 1));
    return r;
}

Registers override_start(int n, int band, int fine, int ffine)
{
    Registers r;
    r.set("n", n);
    r.set("ovr_en", 1);
    r.set("ovr_band", band);
    r.set("ovr_fine", fine);
    r.set("ovr_ffine", ffine);
    r.set("open_cycles", 1);
    r.set("m_acq", std::min(4, n / 4 - 1));
    return r;
}

int lock_cycle(Loop& loop, int cycles)
{
    for (int k = 0; k < cycles; ++k) {
        const CycleRecord& record = loop.cycle();
        if (record.codes.lock)
            return record.cycle;
    }
    return -1;
}

}  // namespace

int main()
{
    // The ring steps by exactly the table's period: 1905 - 250 + 6 - 4 x 0.35 = 1659.6 ps at band 13,
    // fine 33, ffine 36, so CK edges come 3319.2 ps apart while the codes are held open.
    {
        // The override goes in after the searches, which a write of N does not stop.
        Corner corner = linear_corner();
        Loop loop(corner, 1);
        loop.write(search_start(21));
        loop.start();
        CHECK(lock_cycle(loop, 800) > 0);
        Registers r = override_start(21, 13, 33, 36);
        r.set("open_cycles", 15);
        loop.write(r);
        for (int guard = 0; guard < 200; ++guard) {
            const CycleRecord& record = loop.cycle();
            if (record.codes.band == 13 && record.codes.dco_en && !record.codes.cal)
                break;
        }
        loop.cycle();
        loop.record_ck(true);
        loop.run(6);
        const auto& edges = loop.ck_edges();
        CHECK(edges.size() > 40);
        double largest = 0;
        for (std::size_t i = 2; i < edges.size(); ++i)
            largest = std::max(largest, std::abs(edges[i] - edges[i - 1] - 3319.2));
        CHECK_NEAR(largest, 0.0, 1e-6);
    }

    // The divide-by-2's alternation of 10 ps: the cycle from an edge that CK rises at is 1664.6 ps and
    // the next 1654.6 ps, so CK keeps its 3319.2 ps period.
    {
        Corner corner = linear_corner();
        corner.divider_alternation_ps = 10.0;
        Loop loop(corner, 1);
        loop.write(search_start(21));
        loop.start();
        CHECK(lock_cycle(loop, 800) > 0);
        Registers r = override_start(21, 13, 33, 36);
        r.set("open_cycles", 15);
        loop.write(r);
        for (int guard = 0; guard < 200; ++guard) {
            const CycleRecord& record = loop.cycle();
            if (record.codes.band == 13 && record.codes.dco_en && !record.codes.cal)
                break;
        }
        loop.cycle();
        loop.record_ck(true);
        loop.record_dco(true);
        loop.run(6);
        const auto& ck = loop.ck_edges();
        const auto& dco = loop.dco_edges();
        CHECK(dco.size() > 80);
        int long_cycles = 0, short_cycles = 0;
        double largest = 0;
        for (std::size_t i = 2; i + 1 < dco.size(); ++i) {
            bool rises = std::any_of(ck.begin(), ck.end(), [&](double t) { return std::abs(t - dco[i]) < 1e-6; });
            double expected = rises ? 1664.6 : 1654.6;
            (rises ? long_cycles : short_cycles) += 1;
            largest = std::max(largest, std::abs(dco[i + 1] - dco[i] - expected));
        }
        CHECK_NEAR(largest, 0.0, 1e-6);
        CHECK(long_cycles > 30 && short_cycles > 30);
        for (std::size_t i = 2; i < ck.size(); ++i)
            CHECK_NEAR(ck[i] - ck[i - 1], 3319.2, 1e-6);
    }

    // The divide-by-2 set at restart: CK rises, or not, at the edge that launches the first fb edge,
    // and the reference still lands exactly the lead behind that fb edge.
    for (bool rises : {true, false}) {
        Corner corner = linear_corner();
        corner.divider_alternation_ps = 10.0;
        Loop loop(corner, 7);
        loop.write(search_start(21));
        loop.start();
        CHECK(lock_cycle(loop, 800) > 0);
        loop.write(override_start(21, 13, 33, 36));
        loop.align_after_restart(20.0);
        loop.divider_phase_at_fb(rises);
        loop.record_ck(true);
        const CycleRecord* aligned = nullptr;
        for (int guard = 0; guard < 200 && !aligned; ++guard) {
            const CycleRecord& record = loop.cycle();
            if (loop.aligned_ref_ps() > 0 && record.ref_ps > loop.aligned_ref_ps() - 1.0)
                aligned = &record;
        }
        CHECK(aligned != nullptr);
        if (aligned) {
            CHECK_NEAR(aligned->error_ps, 20.0, 1e-6);
            double launch = aligned->ref_ps - aligned->error_ps - corner.prescaler.fb_delay_ps;
            const auto& ck = loop.ck_edges();
            bool found = std::any_of(ck.begin(), ck.end(), [&](double t) { return std::abs(t - launch) < 1e-6; });
            CHECK(found == rises);
        }
    }

    // Lock at N = 21 from reset through the searches, and a phase error within a few kicks of zero
    {
        Corner corner = linear_corner();
        Loop loop(corner, 2);
        loop.write(search_start(21));
        loop.start();
        int locked = lock_cycle(loop, 800);
        CHECK(locked > 0 && locked < 500);
        double largest = 0;
        for (const auto& record : loop.run(100)) {
            CHECK(record.codes.lock);
            largest = std::max(largest, std::abs(record.error_ps));
        }
        CHECK(largest < 30.0);

        // A prescaler forced to 20 brings fb one oscillator period earlier each reference cycle.
        double period = loop.dco_period_ps();
        loop.force_modulus(20);
        auto slipped = loop.run(4);
        for (int k = 2; k < 4; ++k)
            CHECK_NEAR(slipped[k].error_ps - slipped[k - 1].error_ps, period, 10.0);
    }

    // the reference stopping drops lock, which returns after it comes back
    {
        Corner corner = linear_corner();
        Loop loop(corner, 3);
        loop.write(search_start(20));
        loop.start();
        CHECK(lock_cycle(loop, 800) > 0);
        loop.run(20);
        loop.ref_gap(12);
        const CycleRecord& after = loop.cycle();
        CHECK(!after.codes.lock);
        CHECK(lock_cycle(loop, 800) > 0);
    }

    // A fine-fine tier of the wrong sign never locks: the integral runs away from the target.
    {
        Corner corner = linear_corner(-0.35);
        Loop loop(corner, 4);
        loop.write(search_start(21));
        loop.start();
        CHECK(lock_cycle(loop, 800) < 0);
    }

    // a small frequency step in lock is absorbed without losing lock
    {
        Corner corner = linear_corner();
        Loop loop(corner, 5);
        loop.write(search_start(21));
        loop.start();
        CHECK(lock_cycle(loop, 800) > 0);
        loop.run(30);
        loop.period_step(0.1);
        bool held = true;
        for (const auto& record : loop.run(150))
            held = held && record.codes.lock;
        CHECK(held);
    }

    // the searches keep band 12 for N = 21 (1905 ps at fine 32)
    {
        Corner corner = linear_corner();
        Loop loop(corner, 6);
        loop.write(search_start(21));
        loop.start();
        CHECK(lock_cycle(loop, 800) > 0);
        CHECK(loop.cycle().codes.band == 12);
    }

    return check::finish();
}
