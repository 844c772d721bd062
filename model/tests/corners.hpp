#pragma once

#include <vector>

#include "loop.hpp"

namespace model {

// Plain table of bands 12 to 15: 250 ps a band, 6 ps a fine code, 0.35 ps a fine-fine unit
inline Corner linear_corner(double ffine_unit_ps = 0.35)
{
    std::vector<DcoRow> rows;
    for (int band = 12; band <= 15; ++band) {
        for (int fine = 0; fine <= 63; ++fine)
            rows.push_back({band, fine, 32, 1905.0 + (12 - band) * 250.0 + (fine - 32) * 6.0});
        for (int ffine = 0; ffine <= 64; ffine += 8)
            rows.push_back({band, 32, ffine, 1905.0 + (12 - band) * 250.0 - (ffine - 32) * ffine_unit_ps});
    }
    Corner corner;
    corner.table = DcoTable(rows);
    corner.bbpd.offset_ps = 1.0;
    corner.bbpd.aperture_ps = 0.1;
    return corner;
}

}  // namespace model
