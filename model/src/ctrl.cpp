#include "ctrl.hpp"

#include <bitset>

#include "Vpll_ctrl.h"
#include "error.hpp"
#include "verilated.h"

namespace model {

// REGISTERS

namespace {

const std::map<std::string, std::pair<int, int>>& field_list()
{
    // name: reset value, width
    static const std::map<std::string, std::pair<int, int>> list = {
        {"n", {21, 5}},           {"ovr_en", {0, 1}},       {"ovr_track", {0, 1}},
        {"ovr_band", {8, 4}},     {"ovr_fine", {32, 6}},    {"ovr_ffine", {32, 7}},
        {"ovr_frac", {0, 6}},     {"ovr_stage", {0, 3}},    {"r_carry", {17, 5}},
        {"kp", {1, 3}},           {"m_len", {2, 3}},        {"ki_shift", {4, 3}},
        {"kp_acq", {2, 2}},       {"m_acq", {4, 3}},        {"ki_acq", {4, 3}},
        {"open_cycles", {4, 4}},  {"settle_run", {6, 3}},   {"lock_window", {32, 6}},
        {"lock_toggles", {6, 6}}, {"lol_run", {16, 6}},     {"freq_tol", {2, 3}},
    };
    return list;
}

// Fields that only some versions of the logic have are written where the port exists.
template <class Top>
auto write_stage(Top& top, int value, int) -> decltype(top.ovr_stage = 0, bool())
{
    top.ovr_stage = value;
    return true;
}

template <class Top>
bool write_stage(Top&, int value, long)
{
    return value == 0;
}

template <class Top>
auto write_ck(Top& top, bool level, int) -> decltype(top.ck_mon = 0, bool())
{
    top.ck_mon = level;
    return true;
}

template <class Top>
bool write_ck(Top&, bool, long)
{
    return false;
}

}  // namespace

Registers::Registers()
{
    for (const auto& [name, field] : field_list())
        fields_[name] = field.first;
}

void Registers::set(const std::string& field, int value)
{
    auto found = field_list().find(field);
    if (found == field_list().end())
        throw Error("no register field " + field);
    if (value < 0 || value >= (1 << found->second.second))
        throw Error("register field " + field + " cannot hold " + std::to_string(value));
    fields_[field] = value;
}

int Registers::get(const std::string& field) const
{
    auto found = fields_.find(field);
    if (found == fields_.end())
        throw Error("no register field " + field);
    return found->second;
}

bool Codes::operator==(const Codes& o) const
{
    return band == o.band && fine == o.fine && ffine == o.ffine && dco_en == o.dco_en && p == o.p &&
           s == o.s && cal == o.cal && restart == o.restart && lock == o.lock && cal_fail == o.cal_fail;
}

// ADAPTER

Ctrl::Ctrl() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vpll_ctrl>(context_.get(), "pll_ctrl");
    top_->ref_clk = 0;
    top_->q4 = 0;
    top_->rstb = 1;
    top_->early = 0;
    top_->dcc_dec = 0;
    write(Registers());
}

Ctrl::~Ctrl()
{
    top_->final();
}

void Ctrl::write(const Registers& r)
{
    Vpll_ctrl& t = *top_;
    t.n = r.get("n");
    t.ovr_en = r.get("ovr_en");
    t.ovr_track = r.get("ovr_track");
    t.ovr_band = r.get("ovr_band");
    t.ovr_fine = r.get("ovr_fine");
    t.ovr_ffine = r.get("ovr_ffine");
    t.ovr_frac = r.get("ovr_frac");
    t.r_carry = r.get("r_carry");
    t.kp = r.get("kp");
    t.m_len = r.get("m_len");
    t.ki_shift = r.get("ki_shift");
    t.kp_acq = r.get("kp_acq");
    t.m_acq = r.get("m_acq");
    t.ki_acq = r.get("ki_acq");
    t.open_cycles = r.get("open_cycles");
    t.settle_run = r.get("settle_run");
    t.lock_window = r.get("lock_window");
    t.lock_toggles = r.get("lock_toggles");
    t.lol_run = r.get("lol_run");
    t.freq_tol = r.get("freq_tol");
    if (!write_stage(t, r.get("ovr_stage"), 0))
        throw Error("this pll_ctrl has no ovr_stage field");
    t.eval();
}

void Ctrl::reset(bool asserted)
{
    top_->rstb = asserted ? 0 : 1;
    top_->eval();
}

void Ctrl::ref(bool level)
{
    top_->ref_clk = level;
    top_->eval();
}

void Ctrl::q4(bool level)
{
    top_->q4 = level;
    top_->eval();
}

void Ctrl::early(bool level)
{
    top_->early = level;
    top_->eval();
}

void Ctrl::ck(bool level)
{
    if (write_ck(*top_, level, 0))
        top_->eval();
}

Codes Ctrl::codes() const
{
    const Vpll_ctrl& t = *top_;
    Codes c;
    unsigned band = t.band;
    c.band = (band != 0 && (band & (band - 1)) == 0) ? __builtin_ctz(band) : -1;
    c.fine = std::bitset<64>(t.fine).count();
    c.ffine = std::bitset<64>(t.ffine).count();
    c.dco_en = t.dco_en;
    c.p = t.p;
    c.s = t.s;
    c.cal = t.cal;
    c.restart = t.restart;
    c.lock = t.lock;
    c.cal_fail = t.cal_fail;
    return c;
}

}  // namespace model
