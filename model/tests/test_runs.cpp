#include <cmath>
#include <optional>
#include <vector>

#include "check.hpp"
#include "corners.hpp"
#include "loop.hpp"
#include "runs.hpp"

using namespace model;

namespace {

constexpr int hold = 24;

// Lock rises at rise and falls at fall (never when negative), one cycle a microsecond
LockRun made_up_run(int rise, int fall, int cycles = 1000)
{
    LockWatch watch(hold);
    for (int k = 0; k < cycles; ++k) {
        bool lock = rise >= 0 && k >= rise && (fall < 0 || k < fall);
        if (watch.cycle(k, k * 1.0, lock))
            break;
    }
    return watch.run();
}

// Run from reset at N = 20, with the reference stopped for 12 cycles gap_after cycles after lock
// rises (never when negative)
LockRun loop_run(int gap_after)
{
    Loop loop(linear_corner(), 3);
    Registers registers;
    registers.set("n", 20);
    registers.set("m_acq", 4);
    loop.write(registers);
    loop.start();
    LockWatch watch(hold);
    int since_lock = -1;
    for (int k = 0; k < 1000; ++k) {
        const CycleRecord& record = loop.cycle();
        if (watch.cycle(record.cycle, (record.ref_ps - loop.reset_release_ps()) * 1e-6, record.codes.lock))
            break;
        if (watch.run().lock_cycle >= 0 && ++since_lock == gap_after)
            loop.ref_gap(12);
    }
    return watch.run();
}

std::vector<std::pair<double, double>> transfer(const std::vector<double>& gains)
{
    const std::vector<double> tones = {0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0};
    std::vector<std::pair<double, double>> points;
    for (std::size_t i = 0; i < gains.size(); ++i)
        points.push_back({tones[i], gains[i]});
    return points;
}

}  // namespace

int main()
{
    // LOCK WATCH
    {
        LockRun held = made_up_run(100, -1);
        CHECK(held.held);
        CHECK(held.lock_cycle == 100);
        CHECK_NEAR(held.lock_time_us, 100.0, 1e-9);
        CHECK(held.fell_cycle == -1);

        // held for exactly the hold, and one cycle short of it
        CHECK(made_up_run(100, 100 + hold).held);
        LockRun short_hold = made_up_run(100, 100 + hold - 1);
        CHECK(!short_hold.held);
        CHECK(short_hold.fell_cycle == 100 + hold - 1);
        CHECK_NEAR(short_hold.lock_time_us, 100.0, 1e-9);

        LockRun never = made_up_run(-1, -1);
        CHECK(!never.held);
        CHECK(never.lock_cycle == -1);
    }

    // WORST LOCK TIME
    // A run that locks early and drops withholds the figure, whether it would have been the worst
    // or not, and so does one that never locks.
    {
        std::vector<LockRun> runs = {made_up_run(300, -1), made_up_run(420, -1), made_up_run(350, -1)};
        auto worst = worst_lock_time_us(runs);
        CHECK(worst.has_value());
        CHECK_NEAR(worst.value_or(0), 420.0, 1e-9);

        auto early_drop = runs;
        early_drop.push_back(made_up_run(200, 210));
        CHECK(!worst_lock_time_us(early_drop));

        auto late_drop = runs;
        late_drop.push_back(made_up_run(600, 610));
        CHECK(!worst_lock_time_us(late_drop));

        auto never = runs;
        never.push_back(made_up_run(-1, -1));
        CHECK(!worst_lock_time_us(never));

        CHECK(!worst_lock_time_us({}));
    }

    // the loop itself: lock stays up through the hold, or falls when the reference stops inside it
    {
        LockRun held = loop_run(-1);
        CHECK(held.held);
        CHECK(held.lock_cycle > 0);
        CHECK(worst_lock_time_us({held}).has_value());

        LockRun dropped = loop_run(5);
        CHECK(!dropped.held);
        CHECK(dropped.lock_cycle == held.lock_cycle);
        CHECK(dropped.fell_cycle > dropped.lock_cycle && dropped.fell_cycle < dropped.lock_cycle + hold);
        CHECK(!worst_lock_time_us({held, dropped}));
    }

    // -3 DB POINT
    {
        // 1.2 at 1 MHz, 0.5 at 1.4 MHz: the corner lies where the log-frequency line crosses 0.7071
        auto corner = corner_frequency_mhz(
            transfer({1.0, 1.0, 1.05, 1.1, 1.2, 1.2, 0.5, 0.3, 0.2, 0.1, 0.1, 0.05, 0.05}));
        CHECK(corner.has_value());
        double x = (1.2 - 1 / std::sqrt(2.0)) / (1.2 - 0.5);
        CHECK_NEAR(corner.value_or(0), std::exp(std::log(1.0) + x * (std::log(1.4) - std::log(1.0))), 1e-12);

        // a low tone pulled under 0.7071 by wander does not set the corner
        auto wander = corner_frequency_mhz(
            transfer({0.6, 1.0, 1.05, 1.1, 1.2, 1.2, 0.5, 0.3, 0.2, 0.1, 0.1, 0.05, 0.05}));
        CHECK_NEAR(wander.value_or(0), corner.value_or(-1), 1e-12);

        // flat transfers, above and below 0.7071, have no -3 dB point among the tones
        CHECK(!corner_frequency_mhz(transfer(std::vector<double>(13, 1.0))));
        CHECK(!corner_frequency_mhz(transfer(std::vector<double>(13, 0.3))));
        CHECK(!corner_frequency_mhz(transfer({1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.6, 0.72})));
        CHECK(!corner_frequency_mhz(transfer({1.0, 1.0, NAN, 0.5})));
        CHECK(!corner_frequency_mhz({}));
    }

    // WORST BANDWIDTH
    {
        auto worst = worst_bandwidth_mhz({1.9, 2.2, 2.1});
        CHECK_NEAR(worst.value_or(0), 2.2, 1e-12);
        CHECK(!worst_bandwidth_mhz({1.9, std::nullopt, 2.1}));
        CHECK(!worst_bandwidth_mhz({std::nullopt, 1.9}));
        CHECK(!worst_bandwidth_mhz({1.9, NAN}));
        CHECK(!worst_bandwidth_mhz({}));
    }

    return check::finish();
}
