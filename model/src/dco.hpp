#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

struct DcoRow {
    int band;
    int fine;
    int ffine;
    double period_ps;
    bool probe = false;  // tier "probe": places its band only
    bool deck = false;   // tier "deck": the whole transistor deck's own period
};

// Reads tier,band,fine,ffine,period_ps,duty_pct rows of any tier; # lines are comments.
std::vector<DcoRow> read_dco_rows(const std::string& path);

// Measured curve of one tier against its code. Between measured codes it is interpolated, and
// outside them it continues with the least-squares slope of the measured sweep.
class Sweep {
public:
    void add(int code, double period_ps);
    double at(double code) const;
    double slope() const;
    int size() const { return static_cast<int>(points_.size()); }
    int first() const { return points_.begin()->first; }
    int last() const { return points_.rbegin()->first; }
    const std::map<int, double>& points() const { return points_; }

private:
    std::map<int, double> points_;
};

// Period against band, fine count and fine-fine count. Each swept band holds a fine sweep at one
// fine-fine count (its base) and a fine-fine sweep at one fine code. The fine-fine sweep is taken
// as a shift that does not depend on the fine code. A band without sweeps, which only the searches
// visit, is placed between the swept bands and the probe rows at fine 32 and fine-fine 32, with the
// mean slopes of the swept bands. Deck rows of a swept band replace its fine-fine sweep by the
// least-squares quadratic through them, taken from their lowest count to their highest.
class DcoTable {
public:
    DcoTable() = default;
    explicit DcoTable(const std::vector<DcoRow>& rows);

    bool has_band(int band) const;  // swept

    // Replaces each fine-fine sweep by the least-squares line through its points. The model
    // bench's points come from runs at 50 steps a cycle, whose 8-count segments disagree by up to
    // 7 times, where the tier run at 200 steps finds every step within 1.2 times the mean. Read
    // piecewise, a flat segment leaves the loop without gain. The base count keeps its period.
    void fit_finefine();
    double period_ps(int band, double fine, double ffine) const;
    double fine_step_ps(int band) const;
    double ffine_step_ps(int band) const;  // negative: more enables are faster

    // Band, fine code and fine-fine count (with a fraction) for a period, with the count as near
    // its middle (32) as the fine codes allow
    struct Code {
        int band;
        int fine;
        double ffine;
    };
    Code code_for(double target_ps) const;

    double shift_ps = 0.0;  // added to every period, such as the offset of a whole deck

private:
    struct Band {
        Sweep fine;
        int ffine_base;
        Sweep ffine;
    };
    const Band& band_of(int band) const;
    void fit_deck(int band, const std::vector<DcoRow>& rows);
    double unswept_ps(int band, double fine, double ffine) const;
    std::map<int, Band> bands_;
    std::map<int, double> anchors_;  // period at fine 32, fine-fine 32
    double mean_fine_ps_ = 0.0, mean_ffine_ps_ = 0.0;
};

}  // namespace model
