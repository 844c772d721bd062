#include "waveform.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstring>
#include <fstream>
#include <set>

namespace strobe {

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];

    std::string known;
    for (const auto& n : names)
        known += " " + n;
    throw Error(path + ": no column '" + name + "' (columns:" + known + ")");
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    const char* end = begin + token.size();
    if (begin != end && *begin == '+')
        ++begin;
    auto [stop, status] = std::from_chars(begin, end, value);
    return begin != end && status == std::errc() && stop == end && std::isfinite(value);
}

std::vector<std::string> split_fields(const std::string& line, char separator)
{
    std::vector<std::string> fields;

    // Whitespace-separated
    if (separator == 0) {
        std::size_t i = 0;
        while (i < line.size()) {
            while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
                ++i;
            std::size_t start = i;
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
                ++i;
            if (i > start)
                fields.push_back(line.substr(start, i - start));
        }
        return fields;
    }

    // Separator given, fields trimmed
    std::size_t start = 0;
    while (true) {
        std::size_t stop = line.find(separator, start);
        std::string field = line.substr(start, stop == std::string::npos ? std::string::npos : stop - start);
        std::size_t first = field.find_first_not_of(" \t\r");
        std::size_t last = field.find_last_not_of(" \t\r");
        fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
        if (stop == std::string::npos)
            break;
        start = stop + 1;
    }
    return fields;
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");

    Waveform wave;
    wave.path = path;

    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(in, line)) {
        ++line_number;
        header = split_fields(line);
    }
    if (header.empty())
        throw Error(path + ": empty file");

    double probe;
    if (parse_number(header.front(), probe))
        throw Error(path + ":" + std::to_string(line_number) +
                    ": no header line of names (write with set wr_vecnames)");

    std::size_t width = 0;
    std::vector<double> row;
    while (std::getline(in, line)) {
        ++line_number;
        auto where = [&] { return path + ":" + std::to_string(line_number) + ": "; };

        // Fields parsed in place, because tables run to millions of rows
        row.clear();
        const char* cursor = line.c_str();
        while (true) {
            while (std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (*cursor == '\0')
                break;
            double value = 0;
            auto [end, status] = std::from_chars(cursor, line.c_str() + line.size(), value);
            bool separated = *end == '\0' || std::isspace(static_cast<unsigned char>(*end));
            if (status != std::errc() || !separated || !std::isfinite(value)) {
                std::size_t length = std::strcspn(cursor, " \t\r\n");
                throw Error(where() + "not a number: '" + std::string(cursor, length) + "'");
            }
            row.push_back(value);
            cursor = end;
        }
        if (row.empty())
            continue;

        // Names from the first data row
        if (width == 0) {
            width = row.size();
            if (header.size() + 1 == width)
                header.insert(header.begin(), "time");  // scale left unnamed
            else if (header.size() != width)
                throw Error(where() + std::to_string(width) + " fields under a header of " +
                            std::to_string(header.size()) + " names");
            std::set<std::string> seen;
            for (const auto& name : header)
                if (!seen.insert(name).second)
                    throw Error(path + ": column '" + name +
                                "' appears twice (write with set wr_singlescale)");
            wave.names = header;
            wave.columns.assign(width, {});
        }

        if (row.size() != width)
            throw Error(where() + std::to_string(row.size()) + " fields, expected " +
                        std::to_string(width));

        auto& time = wave.columns.front();
        if (!time.empty() && !(row[0] > time.back()))
            throw Error(where() + "time does not increase");

        for (std::size_t i = 0; i < width; ++i)
            wave.columns[i].push_back(row[i]);
    }

    if (width == 0)
        throw Error(path + ": no data rows");
    if (wave.time().size() < 2)
        throw Error(path + ": fewer than two time points");
    return wave;
}

}  // namespace strobe
