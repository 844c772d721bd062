#pragma once

#include <algorithm>

// The filter's change flag and 6-bit run count of equal decisions, for a block clocked on its own
class DecisionRun {
public:
    void next(bool early)
    {
        changed = started_ && early != last_;
        length = changed || !started_ ? 1 : std::min(length + 1, 63);
        started_ = true;
        last_ = early;
    }

    bool changed = false;
    int length = 0;

private:
    bool started_ = false, last_ = false;
};
