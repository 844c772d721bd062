#pragma once

#include <map>
#include <string>

#include "loop.hpp"

namespace model {

// "name = number" lines; # lines and blank lines are skipped
std::map<std::string, double> read_figures(const std::string& path);

// Corner from a dco table and a figures file holding fb_delay_ps, q4_delay_ps, latency_extra,
// bbpd_offset_ps, bbpd_aperture_ps and clk_to_early_ps (code_delay_ps may be left out)
Corner read_corner(const std::string& table_path, const std::string& figures_path);

}  // namespace model
