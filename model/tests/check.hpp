#pragma once

#include <cmath>
#include <cstdio>
#include <string>

namespace check {

inline int failures = 0;
inline int passes = 0;

inline void report(bool ok, const char* file, int line, const std::string& what)
{
    if (ok) {
        ++passes;
        return;
    }
    ++failures;
    std::printf("FAIL %s:%d: %s\n", file, line, what.c_str());
}

inline int finish()
{
    std::printf("%d checks, %d failed\n", passes + failures, failures);
    return failures == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(condition) check::report((condition), __FILE__, __LINE__, #condition)

#define CHECK_NEAR(actual, expected, tolerance)                                                   \
    do {                                                                                          \
        double a_ = (actual), e_ = (expected);                                                    \
        char text_[256];                                                                          \
        std::snprintf(text_, sizeof text_, "%s = %.12g, expected %.12g +- %g", #actual, a_, e_,   \
                      static_cast<double>(tolerance));                                            \
        check::report(std::abs(a_ - e_) <= (tolerance), __FILE__, __LINE__, text_);               \
    } while (0)

#define CHECK_THROWS(statement)                                                                   \
    do {                                                                                          \
        bool thrown_ = false;                                                                     \
        try {                                                                                     \
            statement;                                                                            \
        } catch (const model::Error&) {                                                          \
            thrown_ = true;                                                                       \
        }                                                                                         \
        check::report(thrown_, __FILE__, __LINE__, "no model::Error from " #statement);          \
    } while (0)
