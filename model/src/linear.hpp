#pragma once

#include <array>
#include <cmath>
#include <cstddef>
#include <string>
#include <utility>

#include "error.hpp"

namespace model {

// N normal equations, each row its N coefficients and its right-hand side, solved by elimination
// with partial pivoting
template <std::size_t N>
std::array<double, N> solve(std::array<std::array<double, N + 1>, N> m, const std::string& singular)
{
    for (std::size_t c = 0; c < N; ++c) {
        std::size_t pivot = c;
        for (std::size_t r = c + 1; r < N; ++r)
            if (std::abs(m[r][c]) > std::abs(m[pivot][c]))
                pivot = r;
        std::swap(m[c], m[pivot]);
        if (std::abs(m[c][c]) < 1e-300)
            throw Error(singular);
        for (std::size_t r = 0; r < N; ++r) {
            if (r == c)
                continue;
            double f = m[r][c] / m[c][c];
            for (std::size_t k = c; k <= N; ++k)
                m[r][k] -= f * m[c][k];
        }
    }
    std::array<double, N> x{};
    for (std::size_t i = 0; i < N; ++i)
        x[i] = m[i][N] / m[i][i];
    return x;
}

}  // namespace model
