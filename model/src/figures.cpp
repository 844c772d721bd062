#include "figures.hpp"

#include <cmath>
#include <fstream>

#include "error.hpp"

namespace model {

std::map<std::string, double> read_figures(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::map<std::string, double> figures;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        auto equal = line.find('=');
        std::string where = path + ":" + std::to_string(number);
        if (equal == std::string::npos)
            throw Error(where + ": not 'name = number'");
        std::string name = line.substr(0, equal);
        name.erase(name.find_last_not_of(" \t") + 1);
        name.erase(0, name.find_first_not_of(" \t"));
        std::string text = line.substr(equal + 1);
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            throw Error(where + ": '" + text + "' is not a number");
        }
        if (text.find_first_not_of(" \t\r", used) != std::string::npos || !std::isfinite(value) || name.empty())
            throw Error(where + ": '" + line + "' is not 'name = number'");
        if (figures.count(name))
            throw Error(where + ": " + name + " given twice");
        figures[name] = value;
    }
    return figures;
}

Corner read_corner(const std::string& table_path, const std::string& figures_path)
{
    auto figures = read_figures(figures_path);
    auto need = [&](const char* name) {
        auto found = figures.find(name);
        if (found == figures.end())
            throw Error(figures_path + ": no " + name);
        return found->second;
    };
    Corner corner;
    corner.table = DcoTable(read_dco_rows(table_path));
    corner.prescaler.fb_delay_ps = need("fb_delay_ps");
    corner.prescaler.q4_delay_ps = need("q4_delay_ps");
    corner.prescaler.latency_extra = static_cast<int>(std::lround(need("latency_extra")));
    corner.bbpd.offset_ps = need("bbpd_offset_ps");
    corner.bbpd.aperture_ps = need("bbpd_aperture_ps");
    corner.bbpd.clk_to_early_ps = need("clk_to_early_ps");
    if (figures.count("code_delay_ps"))
        corner.code_delay_ps = figures["code_delay_ps"];
    if (corner.bbpd.aperture_ps < 0 || corner.prescaler.fb_delay_ps < 0 || corner.prescaler.q4_delay_ps < 0)
        throw Error(figures_path + ": a delay or aperture is negative");
    return corner;
}

}  // namespace model
