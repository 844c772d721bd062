#include <sys/wait.h>

#include <cstdio>
#include <map>
#include <sstream>

#include "check.hpp"
#include "waveform.hpp"

namespace {

std::string tool;
std::string cases;
std::string scratch;

struct Result {
    int code = -1;
    std::string output;
    std::map<std::string, double> figures;
};

Result run(const std::string& arguments)
{
    Result result;
    std::string command = "'" + tool + "' " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line)) {
        auto fields = strobe::split_fields(line);
        double value;
        if (fields.size() == 3 && fields[1] == "=" && strobe::parse_number(fields[2], value))
            result.figures[fields[0]] = value;
    }
    return result;
}

double figure(const Result& result, const std::string& name)
{
    auto it = result.figures.find(name);
    check::report(it != result.figures.end(), __FILE__, __LINE__, "no figure " + name);
    return it == result.figures.end() ? std::nan("") : it->second;
}

void test_clock_case()
{
    // clock.txt: clk rises at 1.1 + 4k ns and falls 1 ns later, ref rises at 0.6 + 8k ns
    std::string file = "'" + cases + "/clock.txt' ";

    auto edges = run("edges " + file + "'v(clk)'");
    CHECK(edges.code == 0);
    CHECK(edges.output.rfind("1.1e-09\n5.1e-09\n", 0) == 0);
    auto falling = run("edges " + file + "'v(clk)' --falling --from 3e-9 --to 7e-9");
    CHECK(falling.code == 0 && falling.output == "6.1e-09\n");

    auto period = run("period " + file + "'v(clk)'");
    CHECK(period.code == 0);
    CHECK_NEAR(figure(period, "period_s"), 4e-9, 1e-18);
    CHECK(figure(period, "cycles") == 4);

    auto duty = run("duty " + file + "'v(clk)'");
    CHECK(duty.code == 0);
    CHECK_NEAR(figure(duty, "duty_pct"), 25, 1e-6);

    // Ramps are 0.2 ns, so a 0.3 V level moves rising edges 50 ps early and falling edges 50 ps late
    auto low = run("duty " + file + "'v(clk)' --level 0.3");
    CHECK_NEAR(figure(low, "duty_pct"), 27.5, 1e-6);

    auto steps = run("steps " + file + "'v(clk)' --t0 0 --dwell 10e-9 --count 2 --skip 0");
    CHECK(steps.code == 0);
    CHECK(steps.output == "0 4e-09 2\n1 4e-09 1\n");
    CHECK(run("steps " + file + "'v(clk)' --t0 0 --dwell 10e-9 --count 2").code == 2);

    // clk runs at twice the rate of ref, so it has no phase to ref
    CHECK(run("phase " + file + "'v(ref)' 'v(clk)'").code == 2);

    auto count = run("count " + file + "'v(ref)' 'v(clk)'");
    CHECK(count.code == 0);
    CHECK(figure(count, "count_min") == 2);
    CHECK(figure(count, "count_max") == 2);
    CHECK(figure(count, "periods") == 2);

    // 20 ns of data holds no 40 ns reference period
    CHECK(run("spur " + file + "'v(clk)' --fref 25e6").code == 2);
}

void test_generated_cases()
{
    auto spur = run("spur '" + scratch + "/pm.txt' 'v(ck)' --fref 25e6");
    CHECK(spur.code == 0);
    CHECK_NEAR(figure(spur, "spur_dbc"), -40, 0.15);
    CHECK(figure(spur, "ref_periods") == 16);

    auto dco = run("dco-figures '" + scratch + "/dco_table.csv'");
    CHECK(dco.code == 0);
    CHECK_NEAR(figure(dco, "fmin_mhz"), 1e6 / 3150, 1e-6);
    CHECK_NEAR(figure(dco, "fmax_mhz"), 1e6 / 1500, 1e-6);
    CHECK_NEAR(figure(dco, "overlap_min_mhz"), 1e6 / 3000 - 1e6 / 3050, 1e-6);
    CHECK(figure(dco, "fine_reversals") == 0);
    CHECK(figure(dco, "finefine_reversals") == 0);
    CHECK_NEAR(figure(dco, "fine_span_steps"), 1.26, 1e-9);
    CHECK_NEAR(figure(dco, "finefine_span_steps"), 8.96, 1e-9);
    CHECK_NEAR(figure(dco, "finefine_step_ps"), 0.35, 1e-9);
    CHECK_NEAR(figure(dco, "duty_pct"), 48.2, 1e-9);
}

void test_failures()
{
    std::string file = "'" + cases + "/clock.txt' ";

    // Bad input exits 2
    for (const char* name : {"empty.txt", "short_row.txt", "garbled_number.txt", "time_backwards.txt",
                             "header_only.txt", "no_header.txt", "no_such_file.txt"})
        CHECK(run(std::string("period '") + cases + "/" + name + "' 'v(clk)'").code == 2);
    CHECK(run("period " + file + "'v(nope)'").code == 2);
    CHECK(run("period " + file + "'v(clk)' --from 1.2e-9 --to 5e-9").code == 2);
    CHECK(run("edges " + file + "'v(clk)' --level 2").code == 2);
    for (const char* name : {"dco_no_duty_column.csv", "dco_garbled_period.csv", "dco_short_row.csv",
                             "empty.txt", "no_such_table.csv"})
        CHECK(run(std::string("dco-figures '") + cases + "/" + name + "'").code == 2);

    // Bad command line exits 1
    CHECK(run("").code == 1);
    CHECK(run("periods " + file + "'v(clk)'").code == 1);
    CHECK(run("period " + file).code == 1);
    CHECK(run("period " + file + "'v(clk)' --level").code == 1);
    CHECK(run("period " + file + "'v(clk)' --level 0.6V").code == 1);
    CHECK(run("period " + file + "'v(clk)' --fref 25e6").code == 1);
    CHECK(run("steps " + file + "'v(clk)' --t0 0 --dwell 1e-8").code == 1);
    CHECK(run("spur " + file + "'v(clk)'").code == 1);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::printf("usage: test_cli TOOL CASES_DIR SCRATCH_DIR\n");
        return 1;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];
    test_clock_case();
    test_generated_cases();
    test_failures();
    return check::finish();
}
